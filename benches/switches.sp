* mdac_ota CMFB switch levels and on-resistance

* Harness
.include benches/hold_servo.inc

* Parameters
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
elevel6 n6 0 vol='v(ibias)'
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

* Second measure of one on-resistance, from 10 mV across a switch at vocm
xcheck n5 vdd ncheck vss sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} nf=1
vcheck ncheck n5check 0
echeck n5check 0 vol='v(vocm)+0.01'

.control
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
let ron_iv = 0.01/abs(i(vcheck))
echo "ron_iv5 = $&ron_iv"
.endc

.end
