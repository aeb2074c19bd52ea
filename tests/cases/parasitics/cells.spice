* Cells of a bench run
* mdac_ota
.subckt mdac_ota vdd vss inp inn outp outn
xM5P outp g2p vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.3 nf='40' ad='int((nf+1)/2) * w/nf * 0.29' mult='1' m='1'
xM1P spp inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf='8' mult='1' m='1'
xCCP cp outp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
+ mult='1' m='1'
.ends mdac_ota
