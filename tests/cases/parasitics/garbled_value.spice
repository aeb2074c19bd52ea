* A capacitor with a value that is no number
.subckt garbled vdd vss outp outn
C0 g2p vss 1e-15
C1 g2p__n1 outp 1.0e-15x
.ends garbled
