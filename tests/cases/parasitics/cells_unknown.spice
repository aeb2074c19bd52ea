* Cells of a bench run with a device of no known model
.subckt mdac_ota vdd vss inp inn outp outn
xM5P outp g2p vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.3 nf='40'
xR1 outp outn sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends mdac_ota
