* mdac_ota loop gain in the MDAC hold phase by Middlebrook's voltage and current injection

* Harness
.include benches/harness.inc
.include benches/op_checks.inc
.include benches/start.inc
.include benches/boot_switch.inc
.include benches/middlebrook.inc

* Solver
* ngspice's default sparse solver. KLU gave the same figures within 0.001 at the 30 points on the extracted netlist
* of the sizes of commit 55c2104 in 193 CPU s against 473, but on the extracted netlist of the pinned sizer's sizes its
* Newton iteration from the schematic's operating point failed at ff, -40 C, 1.98 V and fell into gmin stepping, and
* seven more runs at -40 and 27 C had taken 10 to 12 CPU minutes each when they were stopped. The default solver
* reached every point of those sizes in 9 to 11 iterations.

* Parameters
.param switch_w=10
.param reset_w=4
.param vref_level=0.6
.param cin_added=0

* Hold phase, each summing node fed back from the opposite output
* Cs sits on the reference and Cf on the output through closed switches with VGS at vdd. The top-plate reset switch is
* open and adds its junction to the summing node.
vref ref 0 {vref_level}
csp sp bsp {cs_stage}
cfp sp bfp {cf_stage}
csn sn bsn {cs_stage}
cfn sn bfn {cf_stage}
xholdsp bsp ref phi2 vdd vss boot_switch
xholdsn bsn ref phi2 vdd vss boot_switch
xholdfp bfp outn phi2 vdd vss boot_switch
xholdfn bfn outp phi2 vdd vss boot_switch
xresetp sp phi1 vcmi vss sky130_fd_pr__nfet_01v8 w={reset_w} l=0.15 nf=1
xresetn sn phi1 vcmi vss sky130_fd_pr__nfet_01v8 w={reset_w} l=0.15 nf=1

* Next stage's sampling capacitors
cloadp outp 0 {cl_stage}
cloadn outn 0 {cl_stage}

* Added input capacitance, for the check that the probe still reads the loop
caddp inp 0 {cin_added}
caddn inn 0 {cin_added}

* Servos closed only at DC, behind 1 GH: the summing nodes about vcmi and the output difference nulled
eservo servodrive 0 vol='-1000*(v(outp)-v(outn))'
lservo servodrive servo 1G
cservo servo 0 1
espd spdrive 0 vol='v(vcmi) + 0.5*v(servo)'
lsp spdrive sp 1G
esnd sndrive 0 vol='v(vcmi) - 0.5*v(servo)'
lsn sndrive sn 1G
