* A capacitor that lost its value
.subckt garbled vdd vss outp outn
C0 g2p vss 1e-15
C1 g2p__n1 outp
C2 g2p__n2 vss 1e-15
.ends garbled
