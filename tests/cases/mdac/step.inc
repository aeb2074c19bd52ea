* Made-up MDAC outputs for the settling measurement of benches/settling.inc
* The output difference is a step from -step/2 to +step/2 at the hold edge through a single pole (L = 0) or a series
* RLC (L > 0). pre_shift moves the level before the step, final_shift the level after it, cm_shift both outputs
* together, and drift adds a ramp of that many volts over the last drift_window of the hold. offset_gain moves the level
* before the step by that many times the input offset, as an OTA's offset moves the precharge that it fights.

.param vocm_level=0.6
.param tclk=40n
.param tedge=0.5n
.param tgap=1n
.param hold_len=40n
.param t_state=4n
.param t_hold={tclk/2 + tgap/2}
.param step=1
.param step_size=1
.param offset_uv=0
.param offset_3sigma_uv=3000
.param long=0
.param tau=1.5n
.param ind=0
.param pre_shift=0
.param final_shift=0
.param cm_shift=0
.param drift=0
.param offset_gain=0

* The step drives one pole, tau = R C, or a series R L C
vstep drive 0 pwl(0 {-step*step_size/2 + pre_shift + offset_gain*offset_uv*1u} {t_hold} {-step*step_size/2 + pre_shift + offset_gain*offset_uv*1u} {t_hold + 1p} {step*step_size/2 + final_shift})
rpole drive mid 1k
lpole mid node {ind + 1e-18}
cpole node 0 {tau/1k}

* Ramp over the last drift_window, which the drift check reads
.param t_end={t_hold + hold_len}
vramp ramp 0 pwl(0 0 {t_end - 10n} 0 {t_end} {drift})

eoutp outp 0 vol='vocm_level + cm_shift + (v(node) + v(ramp))/2'
eoutn outn 0 vol='vocm_level + cm_shift - (v(node) + v(ramp))/2'
rloadp outp 0 1k
rloadn outn 0 1k
