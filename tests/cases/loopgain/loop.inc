* Differential loop of known gain, poles and feedback factor

* The OTA stands in as ideal stages: a transconductor into R1 || C1, two more RC poles and unity buffers, so that the
* feedback capacitors load no pole. Each summing node reaches ground through 1 GH for its DC level, as in the bench.
.param r1=1k
.param two_pi=6.283185307179586
.param beta={cf_stage/(cs_stage + cf_stage + cin)}
.param gm={t0/(2*r1*beta)}
.param offset_uv=0

* First pole
g1p 0 n1p inp inn {gm}
r1p n1p 0 {r1}
c1p n1p 0 {1/(two_pi*p1*r1)}
g1n 0 n1n inn inp {gm}
r1n n1n 0 {r1}
c1n n1n 0 {1/(two_pi*p1*r1)}

* Second and third poles
e2p m2p 0 n1p 0 1
r2p m2p n2p 1k
c2p n2p 0 {1/(two_pi*p2*1k)}
e2n m2n 0 n1n 0 1
r2n m2n n2n 1k
c2n n2n 0 {1/(two_pi*p2*1k)}
e3p m3p 0 n2p 0 1
r3p m3p n3p 1k
c3p n3p 0 {1/(two_pi*p3*1k)}
e3n m3n 0 n2n 0 1
r3n m3n n3n 1k
c3n n3n 0 {1/(two_pi*p3*1k)}

* Input capacitance, which takes the injected current on the OTA side
cinp inp 0 {cin}
cinn inn 0 {cin}

* Outputs
eop outp 0 n3p 0 1
eon outn 0 n3n 0 1

* Hold-phase capacitors, each summing node fed back from the opposite output
csp sp 0 {cs_stage}
cfp sp outn {cf_stage}
csn sn 0 {cs_stage}
cfn sn outp {cf_stage}
lsp sp 0 1G
lsn sn 0 1G
