* Small extracted netlist for the hand count of net g2p
.subckt small vdd vss outp outn
X0 outp__t1 g2p__t2 vdd__t3 vdd__t4 sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.3
R0 g2p g2p__n1 12.5
C0 g2p g2p__n1 1e-15
C1 g2p__n1 vss 2e-15
C2 vdd__n3 g2p 0.5f
C3 g2p 0 250a
C4 g2p__n1 outp__n2 3e-15
C5 cmfb1__x g2p__n4 1.5e-15
C6 g2p__n4 outp 1e-15
C7 g2p g2n__a 0.75e-15
C8 g2n__a vss 4e-15
C9 outp outn__b 2e-15
C10 g2p__n5
+ outn 0.2e-15
C11 g2px__n1 vss 9e-15
.ends small
