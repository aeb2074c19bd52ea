* mdac_ota with its supplies, hold-phase clocks and CMFB servos

* Options
.option method=gear reltol=1e-4

* Stage of the specification
.include ../build/stage/mdac_stage.inc

* Parameters
.param vocm_level=0.6
.param ibias_ua=10
.param tclk={1/fclk}
.param tedge=0.5n
.param tgap=1n
.param offset_uv=0

* Sources
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias_ua*1u}
vocm vocm 0 {vocm_level}

* Clocks start in phase 2, so the refresh capacitors sit across the sense capacitors at the operating point
* Phase 2 falls at 18.5 ns and rises at 39.5 ns, phase 1 is high from 20 ns to 38.5 ns, each gap is 1 ns
vphi2 phi2 0 pulse({vdd} 0 {tclk/2-tgap-tedge} {tedge} {tedge} {tclk/2+tgap-tedge} {tclk})
vphi1 phi1 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-2*tgap-tedge} {tclk})

* CMFB servos hold each control node where the switched-capacitor loop settles
* They sit behind 10 MOhm, not 1 GH, because the transient does not converge with an ideal source behind an inductor on these
* capacitive nodes. Switch leakage through 10 MOhm moves a node by 10 mV per nA, and over a 40 ns transient the servo holds nothing.
ecmfb1 cmfb1drive 0 vol='v(xdut.vbp) + 0.5*(v(xdut.g2p)+v(xdut.g2n)) - v(xdut.vrep)'
rcmfb1 cmfb1drive xdut.cmfb1 10Meg
ecmfb2 cmfb2drive 0 vol='v(xdut.vlr) + 0.5*(v(outp)+v(outn)) - v(vocm)'
rcmfb2 cmfb2drive xdut.cmfb2 10Meg

* DUT
xdut vdd vss inp inn outp outn vcmi ibias vocm phi1 phi2 mdac_ota
