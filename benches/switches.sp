* mdac_ota CMFB switch levels and on-resistance

* Harness
.include benches/hold_servo.inc

* Parameters
* The run sets the sizes of the complementary output switch (switch2_w, switch2_l, switch2_nf, switch2_p_w, switch2_p_l,
* switch2_p_nf, with w the total of all fingers), so they have no default here.
.param switch_w=2
.param switch_l=0.15
.param swing=0.35

* Test switches, gate at vdd, both ends held at one switched node's level
.subckt level_switch level vdd vss
xswitch level vdd level vss sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} nf=1
.ends

elevel1 n1 0 vol='v(xdut.vrep)'
elevel2 n2 0 vol='v(xdut.vbp)'
elevel3 n3 0 vol='0.5*(v(xdut.g2p)+v(xdut.g2n))'
elevel4 n4 0 vol='v(xdut.cmfb1)'
elevel5 n5 0 vol='v(vocm)'
elevel6 n6 0 vol='v(xdut.vlr)'
elevel7 n7 0 vol='v(vocm)+swing'
elevel8 n8 0 vol='v(vocm)-swing'
elevel9 n9 0 vol='v(xdut.cmfb2)'
xlevel1 n1 vdd vss level_switch
xlevel2 n2 vdd vss level_switch
xlevel3 n3 vdd vss level_switch
xlevel4 n4 vdd vss level_switch
xlevel5 n5 vdd vss level_switch
xlevel6 n6 vdd vss level_switch
xlevel7 n7 vdd vss level_switch
xlevel8 n8 vdd vss level_switch
xlevel9 n9 vdd vss level_switch

* Complementary output switch as in phase 2, nfet gate at vdd and pfet gate at 0, both ends held at one output level
* The pfet's body is the level, as each pfet sits in its own n-well tied to its output-side terminal.
.subckt output_switch level vdd vss
xn level vdd level vss sky130_fd_pr__nfet_01v8 w={switch2_w} l={switch2_l} nf={switch2_nf}
xp level vss level level sky130_fd_pr__pfet_01v8 w={switch2_p_w} l={switch2_p_l} nf={switch2_p_nf}
.ends

xoutput7 n7 vdd vss output_switch
xoutput8 n8 vdd vss output_switch

* The same switch at a level that the control section sweeps over the whole swing
vsweep sweep 0 0
esweep nsweep 0 vol='v(vocm)+v(sweep)'
xoutputsweep nsweep vdd vss output_switch

* Second measure of one on-resistance, from 10 mV across a switch at vocm
xcheck n5 vdd ncheck vss sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} nf=1
vcheck ncheck n5check 0
echeck n5check 0 vol='v(vocm)+0.01'

.csparam swing={swing}

.control
set num_threads=1
op
let ron1 = 1/@m.xlevel1.xswitch.msky130_fd_pr__nfet_01v8[gds]
let level1 = v(n1)
echo "level1 = $&level1"
echo "ron1 = $&ron1"
let ron2 = 1/@m.xlevel2.xswitch.msky130_fd_pr__nfet_01v8[gds]
let level2 = v(n2)
echo "level2 = $&level2"
echo "ron2 = $&ron2"
let ron3 = 1/@m.xlevel3.xswitch.msky130_fd_pr__nfet_01v8[gds]
let level3 = v(n3)
echo "level3 = $&level3"
echo "ron3 = $&ron3"
let ron4 = 1/@m.xlevel4.xswitch.msky130_fd_pr__nfet_01v8[gds]
let level4 = v(n4)
echo "level4 = $&level4"
echo "ron4 = $&ron4"
let ron5 = 1/@m.xlevel5.xswitch.msky130_fd_pr__nfet_01v8[gds]
let level5 = v(n5)
echo "level5 = $&level5"
echo "ron5 = $&ron5"
let ron6 = 1/@m.xlevel6.xswitch.msky130_fd_pr__nfet_01v8[gds]
let level6 = v(n6)
echo "level6 = $&level6"
echo "ron6 = $&ron6"
let ron7 = 1/@m.xlevel7.xswitch.msky130_fd_pr__nfet_01v8[gds]
let level7 = v(n7)
echo "level7 = $&level7"
echo "ron7 = $&ron7"
let ron8 = 1/@m.xlevel8.xswitch.msky130_fd_pr__nfet_01v8[gds]
let level8 = v(n8)
echo "level8 = $&level8"
echo "ron8 = $&ron8"
let ron9 = 1/@m.xlevel9.xswitch.msky130_fd_pr__nfet_01v8[gds]
let level9 = v(n9)
echo "level9 = $&level9"
echo "ron9 = $&ron9"
let gds_n7 = @m.xoutput7.xn.msky130_fd_pr__nfet_01v8[gds]
let gds_p7 = @m.xoutput7.xp.msky130_fd_pr__pfet_01v8[gds]
let ron_nfet7 = 1/gds_n7
let ron_pfet7 = 1/gds_p7
let ron_pair7 = 1/(gds_n7 + gds_p7)
echo "ron_nfet7 = $&ron_nfet7"
echo "ron_pfet7 = $&ron_pfet7"
echo "ron_pair7 = $&ron_pair7"
let gds_n8 = @m.xoutput8.xn.msky130_fd_pr__nfet_01v8[gds]
let gds_p8 = @m.xoutput8.xp.msky130_fd_pr__pfet_01v8[gds]
let ron_nfet8 = 1/gds_n8
let ron_pfet8 = 1/gds_p8
let ron_pair8 = 1/(gds_n8 + gds_p8)
echo "ron_nfet8 = $&ron_nfet8"
echo "ron_pfet8 = $&ron_pfet8"
echo "ron_pair8 = $&ron_pair8"
let ron_iv = 0.01/abs(i(vcheck))
echo "ron_iv5 = $&ron_iv"

* Sweep the complementary switch over the swing in 25 mV steps, then in 2.5 mV steps about its highest on-resistance
* Its worst level lies inside the swing, where the nfet has turned off and the pfet is not yet fully on. Each step solves
* the whole harness again, so the coarse pass keeps the run short. The loop keeps its vectors in the const plot, which
* every dc plot can read.
save all @m.xoutputsweep.xn.msky130_fd_pr__nfet_01v8[gds] @m.xoutputsweep.xp.msky130_fd_pr__pfet_01v8[gds]
setplot const
let low = -swing
let high = swing
let step = 25m
let pass = 0
let level_sweep = 0
let ron_pair_sweep = 0
let ron_nfet_sweep = 0
let ron_pfet_sweep = 0
while pass < 2
  dc vsweep $&low $&high $&step
  let gds_n = @m.xoutputsweep.xn.msky130_fd_pr__nfet_01v8[gds]
  let gds_p = @m.xoutputsweep.xp.msky130_fd_pr__pfet_01v8[gds]
  let ron_pair = 1/(gds_n + gds_p)
  let k = 0
  let top = 0
  while k < length(ron_pair)
    if ron_pair[k] > ron_pair[top]
      let top = k
    end
    let k = k + 1
  end
  let const.level_sweep = v(nsweep)[top]
  let const.ron_pair_sweep = ron_pair[top]
  let const.ron_nfet_sweep = 1/gds_n[top]
  let const.ron_pfet_sweep = 1/gds_p[top]
  let const.low = max(v(sweep)[top] - step, -swing)
  let const.high = min(v(sweep)[top] + step, swing)
  setplot const
  let step = step/10
  let pass = pass + 1
end
echo "level_sweep = $&level_sweep"
echo "ron_nfet_sweep = $&ron_nfet_sweep"
echo "ron_pfet_sweep = $&ron_pfet_sweep"
echo "ron_pair_sweep = $&ron_pair_sweep"
.endc

.end
