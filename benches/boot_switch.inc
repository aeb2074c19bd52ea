* Switch with its gate held at vdd above its lower terminal, standing for a bootstrapped switch
* Its width is switch_w unless the instance gives width.
.subckt boot_switch a b on vdd vss width={switch_w}
egate gate 0 vol='v(on)/v(vdd)*(min(v(a), v(b)) + v(vdd))'
xswitch a gate b vss sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf=1
.ends
