* mdac_ota settling of the MDAC output step from -0.5 V to +0.5 V differential

* Stage of the specification
.include build/stage/mdac_stage.inc

* Parameters
* step is +1 for the step from -0.5 V to +0.5 V and -1 for the opposite one. The stage's input vinp - vinn sits at the
* sub-ADC's threshold vref_diff/4 with the sign of the step, and vref_diff is the step, so the decision D = step gives
* the residue -step/2 and D = 0 gives +step/2 (the residue is 2 (vinp - vinn) - D vref_diff). The periods before the
* measured one alternate between the two, and the measured period holds with D = 0.
.param vocm_level=0.6
.param ibias_ua=10
.param tclk={1/fclk}
.param tedge=0.5n
.param tgap=1n
.param hold_len=40n
.param warm_periods=4
.param step_size=1
.param vref_diff={step_size}
.param vin_cm=0.6
.param step=1
.param offset_uv=0
.param offset_3sigma_uv=3000
.param switch_w=10
.param precharge_w=100
.param reset_w=4
.param long=0

* Start from the schematic's state in the sampling phase before the measured hold
.include benches/start.inc

* Time line
* The schematic runs warm_periods periods before the measured one, each starting in the gap after a hold, and the run
* from its state begins start_lead into the measured period's sampling phase, where every capacitor plate is on a
* closed switch: a plate that floats in a gap takes its level from its parasitic capacitances, which extraction
* changes. t0 is the schematic's time at the run's start; every source below is written in the schematic's time.
.param start_lead=4n
.param t0={start_given > 0.5 ? warm_periods*tclk + start_lead : 0}
.param t_state={warm_periods*tclk + start_lead}
.param t_hold={warm_periods*tclk + tclk/2 + tgap/2 - t0}

* Sources
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias_ua*1u}
vocm vocm 0 {vocm_level}
vinp vinp 0 {vin_cm + step*vref_diff/8}
vinn vinn 0 {vin_cm - step*vref_diff/8}
vrefp refp 0 {vin_cm + vref_diff/2}
vrefn refn 0 {vin_cm - vref_diff/2}
vrefz refz 0 {vin_cm}

* Periods of the measured one's kind (sign 1, D = 0) and of the other (sign -1, D = step)
* The input is the same in every period, so the bottom plates move the summing nodes only in common mode when sampling
* starts, and each sampling phase precharges the outputs to where the hold before it left them. An input that changed
* between periods, or a precharge that moved the outputs by 1 V, would drive the open-loop OTA's first-stage outputs
* to the rails (through the summing nodes or through Cc), and its second stage would then hold the outputs hundreds of
* mV from the precharge level against the switches. The sign changes at each period's start, in the gap where every
* MDAC switch is open, and stays 1 from the measured period on.
.param sign_first={1 - 2*(warm_periods - 2*floor(warm_periods/2))}
valt alt 0 pulse({sign_first} {-sign_first} {tclk - t0} 0.1n 0.1n {tclk-0.1n} {2*tclk})
esign sign 0 vol='time < warm_periods*tclk - t0 ? v(alt) : 1'
edcode dcode 0 vol='step*(1 - v(sign))/2'
eprep prep 0 vol='vocm_level - v(sign)*step*step_size/4'
epren pren 0 vol='vocm_level + v(sign)*step*step_size/4'

* Clocks: each period starts in the gap after the hold, phase 1 samples from tgap/2 and phase 2 holds from tclk/2 + tgap/2
* The top-plate reset phi1e opens one edge ahead of the bottom-plate switches. After the measured period's sampling
* phase, phase 1 stays low and phase 2 stays high for hold_len.
vphi1t phi1t 0 pulse(0 {vdd} {tgap/2 - t0} {tedge} {tedge} {tclk/2-tgap-2*tedge} {tclk})
vphi1et phi1et 0 pulse(0 {vdd} {tgap/2 - t0} {tedge} {tedge} {tclk/2-tgap-3*tedge} {tclk})
vphi2t phi2t 0 pulse(0 {vdd} {tclk/2+tgap/2 - t0} {tedge} {tedge} {tclk/2-tgap-2*tedge} {tclk})
vlast last 0 pwl(0 0 {t_hold} 0 {t_hold+tedge} {vdd})
vmask mask 0 pwl(0 1 {t_hold} 1 {t_hold+1p} 0)
ephi1 phi1 0 vol='v(phi1t)*v(mask)'
ephi1e phi1e 0 vol='v(phi1et)*v(mask)'
ephi2 phi2 0 vol='max(v(phi2t), v(last))'

* Hold-phase enables of the reference switches, chosen by the decision D
edpos dpos 0 vol='v(dcode) > 0.5 ? v(phi2) : 0'
edneg dneg 0 vol='v(dcode) < -0.5 ? v(phi2) : 0'
edzero dzero 0 vol='abs(v(dcode)) < 0.5 ? v(phi2) : 0'

.include benches/boot_switch.inc

* Flip-around MDAC with bottom-plate sampling, each summing node fed back from the opposite output
* The capacitors on inn sample vinp and flip to outp, so the residue outp - outn is 2 (vinp - vinn) - D (refp - refn).
* D = 1 puts Cs on inn to refp and Cs on inp to refn, D = -1 the other way round, and D = 0 both to refz.
* Every switch that carries the signal, a reference or the precharge holds its VGS at vdd (boot_switch); the top-plate
* reset to vcmi is a plain nfet.
csn inn bsn {cs_stage}
cfn inn bfn {cf_stage}
csp inp bsp {cs_stage}
cfp inp bfp {cf_stage}
xsamplesn bsn vinp phi1 vdd vss boot_switch
xsamplefn bfn vinp phi1 vdd vss boot_switch
xsamplesp bsp vinn phi1 vdd vss boot_switch
xsamplefp bfp vinn phi1 vdd vss boot_switch
xresetn inn phi1e vcmi vss sky130_fd_pr__nfet_01v8 w={reset_w} l=0.15 nf=1
xresetp inp phi1e vcmi vss sky130_fd_pr__nfet_01v8 w={reset_w} l=0.15 nf=1
xholdfn bfn outp phi2 vdd vss boot_switch
xholdfp bfp outn phi2 vdd vss boot_switch
xrefpn bsn refp dpos vdd vss boot_switch
xrefnn bsn refn dneg vdd vss boot_switch
xrefzn bsn refz dzero vdd vss boot_switch
xrefpp bsp refn dpos vdd vss boot_switch
xrefnp bsp refp dneg vdd vss boot_switch
xrefzp bsp refz dzero vdd vss boot_switch

* Output precharge during sampling, standing for the next release's precharge buffer
xprep outp prep phi1 vdd vss boot_switch width={precharge_w}
xpren outn pren phi1 vdd vss boot_switch width={precharge_w}

* Next stage's sampling capacitors
cloadp outp 0 {cl_stage}
cloadn outn 0 {cl_stage}

* Input offset in series with the OTA's inp, which only the long form sets
voffset inp inpota {offset_uv*1u}

* DC start of the run without a start, released after 10 ps
* The run begins in the gap after a hold, with every MDAC switch open, so the servos set the state that the hold left:
* its residue, of the kind opposite to the first period's, on the outputs, the summing nodes about vcmi, the bottom plates on the reference of its decision and on the
* opposite outputs, and each CMFB control node where its sense capacitors carry the refresh voltage. A run from the
* schematic's state keeps them open.
vrelease release 0 pwl(0 {1 - start_given} 10p {1 - start_given} 11p 0)
.model release_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
eservo servo 0 vol='max(-0.3, min(0.3, 1000*(-v(sign)*step*step_size/2 - v(outp) + v(outn))))'
einp inpdrive 0 vol='v(vcmi) + 0.5*v(servo)'
einn inndrive 0 vol='v(vcmi) - 0.5*v(servo)'
sinp inpdrive inp release 0 release_switch
sinn inndrive inn release 0 release_switch
ebsn bsndrive 0 vol='v(sign) < 0 ? v(refz) : step > 0 ? v(refp) : v(refn)'
ebsp bspdrive 0 vol='v(sign) < 0 ? v(refz) : step > 0 ? v(refn) : v(refp)'
sbsn bsndrive bsn release 0 release_switch
sbsp bspdrive bsp release 0 release_switch
sbfn outp bfn release 0 release_switch
sbfp outn bfp release 0 release_switch
ecmfb1 cmfb1drive 0 vol='v(xdut.vbp) + 0.5*(v(xdut.g2p)+v(xdut.g2n)) - v(xdut.vrep)'
scmfb1 cmfb1drive xdut.cmfb1 release 0 release_switch
ecmfb2 cmfb2drive 0 vol='v(xdut.vlr) + 0.5*(v(outp)+v(outn)) - v(vocm)'
scmfb2 cmfb2drive xdut.cmfb2 release 0 release_switch

* DUT
xdut vdd vss inpota inn outp outn vcmi ibias vocm phi1 phi2 mdac_ota

* Runs, measurement and the checks that decide whether a figure is printed
.include benches/settling.inc

.end
