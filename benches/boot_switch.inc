* Switch with its gate held at vdd above its lower terminal, standing for a bootstrapped switch
.subckt boot_switch a b on vdd vss
egate gate 0 vol='v(on)/v(vdd)*(min(v(a), v(b)) + v(vdd))'
xswitch a gate b vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 nf=1
.ends
