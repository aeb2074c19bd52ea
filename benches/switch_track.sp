* mdac_ota refresh plate tracking through the complementary output switch

* Harness
.include benches/hold_servo.inc

* Parameters
* The run sets the switch sizes (switch2_w, switch2_l, switch2_nf, switch2_p_w, switch2_p_l, switch2_p_nf, with w the
* total of all fingers) and the refresh capacitance refresh_c at the corner's MIM density, so none has a default here.
.param swing=0.35
.param tphase=17.5n
.param tramp=10n
.param start1=1n
.param end1={start1+tedge+tphase}
.param start2={end1+tedge+tgap}
.param end2={start2+tedge+tphase}

* Control-script copies of the parameters
.csparam end1={end1}
.csparam end2={end2}
.csparam swing={swing}

* Bench clocks: phase 1 resets the plate, phase 2 joins it to the output, each high for 17.5 ns with a 1 ns gap
* They drive only the bench switches, on nets of their own, because the harness already clocks the cell's phi1 and phi2.
vtrack1 track1 0 pwl(0 0 {start1} 0 {start1+tedge} {vdd} {end1} {vdd} {end1+tedge} 0)
vtrack2 track2 0 pwl(0 0 {start2} 0 {start2+tedge} {vdd} {end2} {vdd} {end2+tedge} 0)
vtrack2b track2b 0 pwl(0 {vdd} {start2} {vdd} {start2+tedge} 0 {end2} 0 {end2+tedge} {vdd})

* Outputs arrive late, ramping from the cell's vocm to their level over the first 10 ns of phase 2
vramp ramp 0 pwl(0 0 {start2+tedge} 0 {start2+tedge+tramp} 1)
ehigh outhigh 0 vol='v(vocm) + swing*v(ramp)'
elow outlow 0 vol='v(vocm) - swing*v(ramp)'

* Devices
* Refresh top plate with its phase-1 reset switch to vocm and its complementary phase-2 switch to the output
* The pfet's body is the output, as each pfet sits in its own n-well tied to its output-side terminal.
.subckt refresh_plate plate out vocm phi1 phi2 phi2b vss
xreset plate phi1 vocm vss sky130_fd_pr__nfet_01v8 w={switch2_w} l={switch2_l} nf={switch2_nf}
+ ad={int((switch2_nf+1)/2)*switch2_w/switch2_nf*0.29} as={int((switch2_nf+2)/2)*switch2_w/switch2_nf*0.29}
+ pd={2*int((switch2_nf+1)/2)*(switch2_w/switch2_nf+0.29)} ps={2*int((switch2_nf+2)/2)*(switch2_w/switch2_nf+0.29)}
+ nrd={0.29/switch2_w} nrs={0.29/switch2_w}
xn plate phi2 out vss sky130_fd_pr__nfet_01v8 w={switch2_w} l={switch2_l} nf={switch2_nf}
+ ad={int((switch2_nf+1)/2)*switch2_w/switch2_nf*0.29} as={int((switch2_nf+2)/2)*switch2_w/switch2_nf*0.29}
+ pd={2*int((switch2_nf+1)/2)*(switch2_w/switch2_nf+0.29)} ps={2*int((switch2_nf+2)/2)*(switch2_w/switch2_nf+0.29)}
+ nrd={0.29/switch2_w} nrs={0.29/switch2_w}
xp plate phi2b out out sky130_fd_pr__pfet_01v8 w={switch2_p_w} l={switch2_p_l} nf={switch2_p_nf}
+ ad={int((switch2_p_nf+1)/2)*switch2_p_w/switch2_p_nf*0.29} as={int((switch2_p_nf+2)/2)*switch2_p_w/switch2_p_nf*0.29}
+ pd={2*int((switch2_p_nf+1)/2)*(switch2_p_w/switch2_p_nf+0.29)} ps={2*int((switch2_p_nf+2)/2)*(switch2_p_w/switch2_p_nf+0.29)}
+ nrd={0.29/switch2_p_w} nrs={0.29/switch2_p_w}
crefresh plate 0 {refresh_c}
.ends

xhigh platehigh outhigh vocm track1 track2 track2b vss refresh_plate
xlow platelow outlow vocm track1 track2 track2b vss refresh_plate

* Start each plate at the opposite level, where the previous phase 2 left it
.ic v(platehigh)={vocm_level-swing} v(platelow)={vocm_level+swing}

.control
set num_threads=1
tran 5p $&end2 0 5p

* Plate levels at the end of each phase
meas tran vocm_reset find v(vocm) at=$&end1
meas tran vocm_track find v(vocm) at=$&end2
meas tran reset_high find v(platehigh) at=$&end1
meas tran reset_low find v(platelow) at=$&end1
meas tran plate_high find v(platehigh) at=$&end2
meas tran plate_low find v(platelow) at=$&end2
meas tran out_high find v(outhigh) at=$&end2
meas tran out_low find v(outlow) at=$&end2
let reset_high_mv = 1000*(reset_high - vocm_reset)
let reset_low_mv = 1000*(reset_low - vocm_reset)
let track_high_mv = 1000*(plate_high - out_high)
let track_low_mv = 1000*(plate_low - out_low)
echo "bench: vocm at $&vocm_track V, plates after phase 1 at $&reset_high_mv and $&reset_low_mv mV from it"

* Figures only when both outputs reached their levels
if abs(out_high - vocm_track - swing) > 1u
  echo "bench: high output at $&out_high V, not at its level, no figure"
else
  if abs(out_low - vocm_track + swing) > 1u
    echo "bench: low output at $&out_low V, not at its level, no figure"
  else
    echo "track_high_mv = $&track_high_mv"
    echo "track_low_mv = $&track_low_mv"
  end
end
.endc

.end
