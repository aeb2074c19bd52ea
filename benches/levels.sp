* mdac_ota operating point of every biased device and every switched level

* Harness
.include benches/hold_servo.inc

.control
op

* Node levels
foreach net vcmi vocm
  let level = v($net)
  echo "$net = $&level"
end
foreach net tail spp g2p g2n cp vcasp vcasn vrep vbp cmfb1 vlr cmfb2 sr dr
  let level = v(xdut.$net)
  echo "$net = $&level"
end
let level = v(outp)
echo "outp = $&level"
let level = v(outn)
echo "outn = $&level"

* Drain current, drain-source voltage and the model's gm/gds of each biased device, as magnitudes
foreach device m4p m3p m6p m6r mb0 mb1 mb3 mb7 mb11 mb13
  let current = abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[id])
  let drain = abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[vds])
  let ratio = @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[gds]
  echo "{$device}_id = $&current"
  echo "{$device}_vds = $&drain"
  echo "{$device}_gm_gds = $&ratio"
end
foreach device mt m1p m2p m5p m5rp mb2 mb4 mb5 mb12 mb6 mb9 mb10
  let current = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[id])
  let drain = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[vds])
  let ratio = @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[gds]
  echo "{$device}_id = $&current"
  echo "{$device}_vds = $&drain"
  echo "{$device}_gm_gds = $&ratio"
end
.endc

.end
