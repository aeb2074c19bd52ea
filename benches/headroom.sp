* mdac_ota first-stage headroom of the input pair and its cascode

* Harness
.include benches/hold_servo.inc

.control
op
let pair_drain = v(xdut.spp)
let pair_source = v(xdut.tail)
let pair_vsd = pair_source - pair_drain
let pair_gm_gds = @m.xdut.xm1p.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xm1p.msky130_fd_pr__pfet_01v8[gds]
let pair_vdsat = @m.xdut.xm1p.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_vsd = v(xdut.spp) - v(xdut.g2p)
let cascode_gm_gds = @m.xdut.xm2p.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xm2p.msky130_fd_pr__pfet_01v8[gds]
let tail_vsd = vdd - v(xdut.tail)
let tail_gm_gds = @m.xdut.xmt.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xmt.msky130_fd_pr__pfet_01v8[gds]
let input_level = v(vcmi)
echo "vcmi_v = $&input_level"
echo "pair_drain_v = $&pair_drain"
echo "pair_vsd_v = $&pair_vsd"
echo "pair_vdsat_v = $&pair_vdsat"
echo "pair_gm_gds = $&pair_gm_gds"
echo "cascode_vsd_v = $&cascode_vsd"
echo "cascode_gm_gds = $&cascode_gm_gds"
echo "tail_vsd_v = $&tail_vsd"
echo "tail_gm_gds = $&tail_gm_gds"
.endc

.end
