* Two neighbours of outp, the larger written last
.subckt order vdd vss outp outn
C0 outp cmfb2__n1 1e-15
C1 outp__n2 cp 3e-15
C2 outp__n3 vss 0.5e-15
C3 outp__n4 cn 2e-15
C4 vbp outp__n5 0.25e-15
.ends order
