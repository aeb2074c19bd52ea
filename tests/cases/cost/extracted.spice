* extracted netlist case: 3 resistors, 2 capacitors, 2 devices
.subckt mdac_ota vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
R0 a a__1 12.5
R1 a__1 a__2 3.1
r2 b b__1 0.7
C0 a vss 1.2f
C1 b vss 0.4f
.ends
