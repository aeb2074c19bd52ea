* mdac_ota output common-mode error in the clocked flip-around MDAC

* Options
* The trapezoidal rule with steps of at most 1 ns and reltol 3e-4, for cost. On the extracted netlist at tt, 27 C,
* 1.62 V one run took 104 CPU s with gear at 0.5 ns, 87 s with trap at 0.5 ns and 80 s with trap at 1 ns, and
* cm_error_mv read 3.69, 3.70 and 3.90 mV, all at reltol 1e-4. At ff, 27 C, 1.98 V and fs, 125 C, 1.98 V, reltol 3e-4
* against 1e-4 took 71 and 59 CPU s against 110 and 92, and cm_error_mv read 17.44 and 15.19 mV against 18.33 and
* 12.94 mV. The second point's figure comes from the sampling phase of the alternating run, which 24 periods at 1e-4
* take to 14.1 mV, so both tolerances miss it by about 1 mV there. At 3e-4 the first point read 16.90 mV on the
* extracted netlist of the two-core CI run of commit b058a80, which lists the same devices in another order: the
* geometric extrapolation of a few small steps moves by about 1 mV with the last digits of the run.
.option method=trap reltol=3e-4 klu

* Stage of the specification
.include build/stage/mdac_stage.inc

* Parameters
.param vocm_level=0.6
.param ibias_ua=10
.param tclk={1/fclk}
.param tedge=0.5n
.param tgap=1n
.param tlead=2n
.param residue=0.7
.param code=1
.param alternate=0
.param const_warm=8
.param const_periods=3
.param alt_warm=8
.param alt_periods=10
.param slow_ratio=0.9
.param settled_v=1m
.param rerun_factor=4
.param cmfb1_shift=0
.param cmfb2_shift=0
.param vin_level=0.6
.param vref_level=0.6
.param switch_w=10
.param reset_w=4
.param long=0
.param trace=0
.param vocm_step=0

* Start from the schematic's operating point, with the CMFB state of its periodic run
* The start form also runs the schematic for warm periods from that operating point and measures, late in the last
* hold, how far each CMFB control node lies from the DC charge balance that its servo sets: cmfb1_shift and
* cmfb2_shift, which the start gives to the run's servos. The clocked MDAC's CMFB loops converge by a ratio of about
* 0.85 a period, and from the DC balance alone the common mode at the end of the hold still moved by 0.5 mV a period
* after six periods on the extracted netlist at tt, 27 C, 1.62 V.
.include benches/start.inc

* Slow runs
* Three periods extrapolate the common mode geometrically only once a single mode is left. From the schematic's CMFB
* state the extracted netlist of other sizes moved 1.4 and then 1.6 mV a period at ss, -40 C, 1.62 V, a ratio above 1,
* and twelve periods read a ratio of 0.74 there. A run whose ratio is slow_ratio or more is therefore run once more with
* rerun_factor times its periods, an even factor that keeps the alternating run's last residue, and gives no figure
* if it is still slow then.

* Time line
* The sources are written on a line that begins 2 ns before the top-plate reset opens, late in a sampling phase. Each
* run begins from a DC solution at t0, 2.5 ns before phase 2 falls, late in a hold, where the MDAC holds a residue in
* closed loop, simulates run_periods periods and reads the last three. A run of constant residue takes const_warm and
* const_periods, the alternating run alt_warm and alt_periods. alt_warm is even, so that the start form measures the
* alternating run late in a hold of +residue, as its DC solution holds.
.param t0={tclk/2 + tedge}
.param warm={alternate > 0.5 ? alt_warm : const_warm}
.param run_periods={alternate > 0.5 ? alt_periods : const_periods}

* Control-script copies of the parameters
.csparam tclk={tclk}
.csparam tedge={tedge}
.csparam tgap={tgap}
.csparam tlead={tlead}
.csparam t0={t0}
.csparam warm={warm}
.csparam residue={residue}
.csparam run_periods={run_periods}
.csparam const_periods={const_periods}
.csparam slow_ratio={slow_ratio}
.csparam settled_v={settled_v}
.csparam rerun_factor={rerun_factor}
.csparam long={long}
.csparam trace={trace}
.csparam vocm_now={vocm_level}
.csparam vocm_step_now={vocm_step}

* Sources
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias_ua*1u}
* vocm steps by vocm_step in the first sampling phase, which only the long form sets
vocm vocm 0 pwl(0 {vocm_level} {tclk - t0} {vocm_level} {tclk + tedge - t0} {vocm_level+vocm_step})
* With alternate=1 the input changes between periods, in the middle of each hold, so that the hold of the DC start
* holds +residue, the next one -residue and so on (the residue is 2 (vinn - vinp) with code 0). Otherwise both sides
* sample vin_level.
vinp vinp 0 pulse({vin_level - alternate*residue/4} {vin_level + alternate*residue/4} {tlead + tclk/4 - t0} {tedge}
+ {tedge} {tclk - tedge} {2*tclk})
vinn vinn 0 pulse({vin_level + alternate*residue/4} {vin_level - alternate*residue/4} {tlead + tclk/4 - t0} {tedge}
+ {tedge} {tclk - tedge} {2*tclk})
vrefa refa 0 {vref_level + code*residue/2}
vrefb refb 0 {vref_level - code*residue/2}

* Clocks: phase 1 samples and phase 2 holds, each gap 1 ns
* The top-plate reset opens 0.5 ns ahead of phase 1. Every phase that the figures read is entered from the other one.
* Each phase is high for 18 ns.
vphi1e phi1e 0 pulse({vdd} 0 {tlead - t0} {tedge} {tedge} {tclk/2+tgap+tedge} {tclk})
vphi1 phi1 0 pulse({vdd} 0 {tlead+tedge - t0} {tedge} {tedge} {tclk/2+tgap} {tclk})
vphi2 phi2 0 pulse(0 {vdd} {tlead+2*tedge+tgap - t0} {tedge} {tedge} {tclk/2-tgap-2*tedge} {tclk})

.include benches/boot_switch.inc

* Flip-around MDAC, each summing node fed back from the opposite output
* Sampling: both capacitors take vin and the summing nodes reset to vcmi
csp inp bsp {cs_stage}
cfp inp bfp {cf_stage}
csn inn bsn {cs_stage}
cfn inn bfn {cf_stage}
xsamplesp bsp vinp phi1 vdd vss boot_switch
xsamplefp bfp vinp phi1 vdd vss boot_switch
xsamplesn bsn vinn phi1 vdd vss boot_switch
xsamplefn bfn vinn phi1 vdd vss boot_switch
xresetp inp phi1e vcmi vss sky130_fd_pr__nfet_01v8 w={reset_w} l=0.15 nf=1
xresetn inn phi1e vcmi vss sky130_fd_pr__nfet_01v8 w={reset_w} l=0.15 nf=1

* Hold: the feedback capacitors flip to the outputs and the reference code sets the residue
xholdfp bfp outn phi2 vdd vss boot_switch
xholdfn bfn outp phi2 vdd vss boot_switch
xholdsp bsp refa phi2 vdd vss boot_switch
xholdsn bsn refb phi2 vdd vss boot_switch

* Loads
cloadp outp 0 {cl_stage}
cloadn outn 0 {cl_stage}

* Exact start, released after 10 ps
* Late in the hold the servos set the summing nodes about vcmi so that the outputs hold the residue, the charge that
* the MDAC's capacitors carry in closed loop, and hold each CMFB control node where its sense capacitors carry the
* refresh voltage, which is the DC charge balance of both loops, moved by the start's shifts. The residue servo is held
* within 0.3 V.
vrelease release 0 pwl(0 1 10p 1 11p 0)
.model release_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
eservo servo 0 vol='max(-0.3, min(0.3, 1000*((code + alternate)*residue - v(outp) + v(outn))))'
einp inpdrive 0 vol='v(vcmi) + 0.5*v(servo)'
einn inndrive 0 vol='v(vcmi) - 0.5*v(servo)'
sinp inpdrive inp release 0 release_switch
sinn inndrive inn release 0 release_switch
ecmfb1 cmfb1drive 0 vol='v(xdut.vbp) + 0.5*(v(xdut.g2p)+v(xdut.g2n)) - v(xdut.vrep) + cmfb1_shift'
scmfb1 cmfb1drive xdut.cmfb1 release 0 release_switch
ecmfb2 cmfb2drive 0 vol='v(xdut.vlr) + 0.5*(v(outp)+v(outn)) - v(vocm) + cmfb2_shift'
scmfb2 cmfb2drive xdut.cmfb2 release 0 release_switch

* DUT
xdut vdd vss inp inn outp outn vcmi ibias vocm phi1 phi2 mdac_ota

.control
set num_threads=1

* Every start is a DC solution: the pseudo-transient fallback of the operating point is deselected (step 0), so that
* a start that Newton, gmin and source stepping cannot reach gives no figure
optran 1 1 1 0 1u 0

let period = tclk
let window = 2n
let settled = settled_v
let worst_mv = 0
let worst_ratio = 0
let kick_mv = 0
let excursion = 0
let step_ratio = 1e3
let long_check_mv = 1e3
let long_end_mv = 0
let bad = 0

* Runs: the short form holds +0.7 V and -0.7 V, and then alternates between them with an input that changes between
* periods with an input that changes between periods; the long form adds zero residue. The start form of the long
* form also gives the state of its vocm step, the fifth.
let codes = vector(5)
let codes[0] = 1
let codes[1] = -1
let codes[2] = 0
let codes[3] = 0
let codes[4] = 1
let alternates = vector(5)
let alternates[0] = 0
let alternates[1] = 0
let alternates[2] = 1
let alternates[3] = 0
let alternates[4] = 0
let vocm_steps = vector(5)
let vocm_steps[0] = 0
let vocm_steps[1] = 0
let vocm_steps[2] = 0
let vocm_steps[3] = 0
let vocm_steps[4] = 0.1
let runs = 3
if long > 0.5
  let runs = 4
  if start_form_now > 0.5
    let runs = 5
  end
end
echo "bench: $&runs runs"

* Stop a run as soon as an output leaves the swing by 0.3 V, which it only does when the loop has failed
let upper = vocm_now + residue/2 + 0.3
let lower = vocm_now - residue/2 - 0.3
stop when v(outp) > $&upper
stop when v(outn) > $&upper
stop when v(outp) < $&lower
stop when v(outn) < $&lower

let run = 0
let attempt = 0
while run < runs
  let code_now = codes[run]
  let alt_now = alternates[run]
  let vocm_step_set = vocm_steps[run]
  alterparam code = $&code_now
  alterparam alternate = $&alt_now
  alterparam vocm_step = $&vocm_step_set
  reset

  * Phase ends of the first period after the run's start, each 2 ns before the next phase's first edge
  let sample_end = tlead + tedge + tclk - t0
  let sample_start = sample_end - tclk/2 + tedge + tgap
  let hold_end = sample_end + tclk/2
  let hold_start = hold_end - tclk/2 + tgap + tedge

  * A run of constant residue reads its last three periods, each from the one before. The alternating run reads the
  * last three periods of each residue, two periods apart; the hold of the DC solution holds +residue, and each hold
  * after it the opposite residue of the one before.
  let periods = run_periods
  if attempt > 0.5
    let periods = rerun_factor*run_periods
    echo "bench: run $&run was slow, run again with $&periods periods"
  end
  let slow = 0
  let run_worst_mv = 0
  let run_worst_ratio = 0
  let run_kick_mv = 0
  let stride = 1
  let first_target = code_now*residue
  let last_target = code_now*residue
  if alt_now > 0.5
    let stride = 2
    let first_target = residue
    let last_target = (2*(periods - 2*floor(periods/2)) - 1)*(-residue)
    if warm - 2*floor(warm/2) > 0.5
      echo "bench: alt_warm is odd, so the start form would measure a hold of -residue, no figure"
      let bad = 1
      break
    end
  end
  let tstop = hold_end + (periods - 1)*period + tedge

  * Starting state of this residue: a start off the residue, far from vocm or with the inputs away from vcmi gives no
  * figure and runs no transient, so that a broken loop costs operating points only. A failed operating point leaves
  * the values set here.
  let start_vod = 1e3
  let start_cm = 1e3
  let start_vid = 1e3
  let start_icm = 1e3
  op
  echo "bench: counts after op of run $&run"
  rusage totiter traniter
  strcmp failed "$curplot" const

  * Start form: this operating point, then warm periods from it on the schematic and the CMFB shifts at their end
  if start_form_now > 0.5
    echo "start: state code=$&code_now alternate=$&alt_now vocm_step=$&vocm_step_now" >> start_ops.txt
    if $failed = 0
      echo "start: failed" >> start_ops.txt
    else
      print all >> start_ops.txt
      destroy all
      let t_warm = warm*period
      let t_keep = t_warm - 1n
      tran 0.05n $&t_warm $&t_keep 0.5n
      echo "bench: counts after tran of the start of run $&run"
      rusage totiter traniter
      strcmp failed "$curplot" const
      if $failed = 0
        echo "start: failed" >> start_ops.txt
      else
        let shift1 = v(xdut.cmfb1) - (v(xdut.vbp) + 0.5*(v(xdut.g2p)+v(xdut.g2n)) - v(xdut.vrep))
        let shift2 = v(xdut.cmfb2) - (v(xdut.vlr) + 0.5*(v(outp)+v(outn)) - v(vocm))
        let shift1_now = shift1[length(time) - 1]
        let shift2_now = shift2[length(time) - 1]
        echo "start: parameters" >> start_ops.txt
        echo "cmfb1_shift = $&shift1_now" >> start_ops.txt
        echo "cmfb2_shift = $&shift2_now" >> start_ops.txt
      end
    end
    destroy all
    let run = run + 1
    continue
  end
  if start_given_now > 0.5
    if start_state_now < 0.5
      echo "bench: the start holds no state for run $&run, no figure"
      let bad = 1
    end
  end

  let start_vod = v(outp) - v(outn)
  let start_cm = 0.5*(v(outp) + v(outn)) - v(vocm)
  let start_vid = v(inp) - v(inn)
  let start_icm = 0.5*(v(inp) + v(inn)) - v(vcmi)
  if abs(start_vid) > 0.01
    echo "bench: the start's inputs are $&start_vid V apart"
    let bad = 1
  end
  if abs(start_icm) > 0.01
    echo "bench: the start's input common mode is $&start_icm V from vcmi"
    let bad = 1
  end
  if abs(start_vod - first_target) > 0.05
    echo "bench: the start holds $&start_vod V, not the residue $&first_target V"
    let bad = 1
  end
  if abs(start_cm) > 0.1
    echo "bench: the start's common mode is $&start_cm V from vocm"
    let bad = 1
  end

  * Trace form: the tail at the start of the first residue, where the inputs sit at vcmi
  if trace > 0.5
    if run < 0.5
      let tail_vsd = v(vdd) - v(xdut.tail)
      let tail_vdsat = abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat])
      echo "tail_vsd_v = $&tail_vsd"
      echo "tail_vdsat_v = $&tail_vdsat"
    end
  end
  destroy all
  if bad > 0.5
    break
  end

  * Values that stand when a measure fails, so that the run gives no figure
  let vod_end = 1e3
  let e1 = 1e3
  let e2 = 1e3
  let e3 = 1e3
  let high = 1e3
  let low = 1e3
  let kick_high = 1e3
  let kick_low = 1e3
  let kick_base = 1e3

  tran 0.05n $&tstop 0 1n
  echo "bench: counts after tran of run $&run"
  rusage totiter traniter
  strcmp failed "$curplot" const
  if $failed = 0
    echo "bench: the transient failed"
    let bad = 1
  end
  let reached = time[length(time) - 1]
  if reached < tstop - 1p
    echo "bench: an output left the swing at $&reached s"
    let bad = 1
  end
  let cm = 0.5*(v(outp)+v(outn)) - v(vocm)
  let vod = v(outp) - v(outn)

  * Residue at the end of the last hold
  let at = hold_end + (periods - 1)*period
  meas tran vod_end find vod at=$&at
  if abs(vod_end - last_target) > 0.05
    echo "bench: residue $&vod_end V at the end of the hold, not $&last_target V"
    let bad = 1
  end

  * End-of-phase common mode of three periods of each residue, extrapolated geometrically
  let phase = 1
  while phase < 3
    let phase_end = sample_end
    let phase_start = sample_start
    if phase > 1.5
      let phase_end = hold_end
      let phase_start = hold_start
    end
    let sequence = 0
    while sequence < stride
      let t3 = phase_end + (periods - 1 - sequence)*period
      let t2 = t3 - stride*period
      let t1 = t2 - stride*period
      let w0 = t3 - window
      meas tran e1 find cm at=$&t1
      meas tran e2 find cm at=$&t2
      meas tran e3 find cm at=$&t3
      meas tran high max cm from=$&w0 to=$&t3
      meas tran low min cm from=$&w0 to=$&t3
      let d2 = e2 - e1
      let d3 = e3 - e2
      let ratio = 0
      let shift = 0
      let bound = 0
      if abs(d2) > settled
        let ratio = d3/d2
        let shift = d3*ratio/(1 - ratio)
        if abs(ratio) >= slow_ratio
          let slow = 1
        end
      else
        * Steps under 1 mV give no ratio, so the figure takes the drift that the slowest ratio allowed, 0.9, would add
        let bound = 9*d3
      end
      if abs(e3) > 0.5
        let bad = 1
      end
      let high_mv = 1000*max(abs(high + shift), abs(high + shift + bound))
      let low_mv = 1000*max(abs(low + shift), abs(low + shift + bound))
      let end_mv = 1000*(e3 + shift)
      echo "bench: code $&code_now, alternate $&alt_now, phase $&phase, sequence $&sequence: end $&end_mv mV, ratio $&ratio, last 2 ns from $&low_mv to $&high_mv mV"
      if abs(code_now) + alt_now > 0.5
        if high_mv > run_worst_mv
          let run_worst_mv = high_mv
        end
        if low_mv > run_worst_mv
          let run_worst_mv = low_mv
        end
        if abs(ratio) > run_worst_ratio
          let run_worst_ratio = abs(ratio)
        end
      end
      let sequence = sequence + 1
    end

    * Kick: the largest step of the common mode over the first 4 ns of the last phase
    let k0 = phase_start + (periods - 1)*period - tgap - tedge
    let k1 = k0 + 4n + tgap + tedge
    meas tran kick_base find cm at=$&k0
    meas tran kick_high max cm from=$&k0 to=$&k1
    meas tran kick_low min cm from=$&k0 to=$&k1
    let kick_now = 1000*max(abs(kick_high - kick_base), abs(kick_low - kick_base))
    echo "bench: code $&code_now, alternate $&alt_now, phase $&phase: kick $&kick_now mV"
    if kick_now > run_kick_mv
      let run_kick_mv = kick_now
    end
    let phase = phase + 1
  end

  * Largest common-mode excursion over the last period
  let x0 = tstop - period
  let x_high = 1e3
  let x_low = 1e3
  meas tran x_high max cm from=$&x0 to=$&tstop
  meas tran x_low min cm from=$&x0 to=$&tstop
  let excursion_now = max(abs(x_high), abs(x_low))

  * Trace form: the last hold of the first residue at ten instants
  if trace > 0.5
    if run < 0.5
      let cmfb2_vlr = v(xdut.cmfb2) - v(xdut.vlr)
      let cmfb2_ibias = v(xdut.cmfb2) - v(ibias)
      let tail_vsd_now = v(vdd) - v(xdut.tail)
      let icm = 0.5*(v(inp) + v(inn)) - v(vcmi)
      let step = 0
      while step < 10
        let at = hold_start + (periods - 1)*period + step*2n
        let in_hold = step*2
        meas tran trace_cm find cm at=$&at
        meas tran trace_vlr find cmfb2_vlr at=$&at
        meas tran trace_ibias find cmfb2_ibias at=$&at
        meas tran trace_tail find tail_vsd_now at=$&at
        meas tran trace_icm find icm at=$&at
        let cm_mv = 1000*trace_cm
        let vlr_mv = 1000*trace_vlr
        let ibias_mv = 1000*trace_ibias
        let icm_mv = 1000*trace_icm
        echo "hold_ns_0$&step = $&in_hold"
        echo "hold_cm_mv_0$&step = $&cm_mv"
        echo "hold_cmfb2_vlr_mv_0$&step = $&vlr_mv"
        echo "hold_cmfb2_ibias_mv_0$&step = $&ibias_mv"
        echo "hold_tail_vsd_v_0$&step = $&trace_tail"
        echo "hold_icm_mv_0$&step = $&icm_mv"
        let step = step + 1
      end
    end
  end
  destroy all

  * A slow run is run once more, longer; the figures take each run's last attempt
  if slow > 0.5
    if attempt < 0.5
      if bad < 0.5
        let attempt = 1
        continue
      end
    else
      echo "bench: run $&run is still slow after $&periods periods"
    end
    let bad = 1
  end
  if run_worst_mv > worst_mv
    let worst_mv = run_worst_mv
  end
  if run_worst_ratio > worst_ratio
    let worst_ratio = run_worst_ratio
  end
  if run_kick_mv > kick_mv
    let kick_mv = run_kick_mv
  end
  if excursion_now > excursion
    let excursion = excursion_now
  end
  let attempt = 0
  let run = run + 1
  if bad > 0.5
    let run = runs
  end
end

* Start form: every state is written
if start_form_now > 0.5
  quit
end

* Long form: vocm step and a long run at the first code
if long > 0.5
  let steps = 8
  alterparam code = 1
  alterparam alternate = 0
  alterparam vocm_step = 0.1
  reset
  if start_given_now > 0.5
    if start_state_now < 0.5
      echo "bench: the start holds no state for the vocm step, no figure"
      let bad = 1
    end
  end
  let sample_end = tlead + tedge + tclk - t0
  let hold_end = sample_end + tclk/2
  let tlong = hold_end + (steps - 1)*period + tedge
  tran 0.05n $&tlong 0 1n
  echo "bench: counts after tran of the vocm step"
  rusage totiter traniter
  strcmp failed "$curplot" const
  if $failed = 0
    let bad = 1
  end
  let cm = 0.5*(v(outp)+v(outn)) - v(vocm)
  let t1 = hold_end + 3*period
  let t2 = t1 + period
  let t3 = t2 + period
  let e1 = 1e3
  let e2 = 1e3
  let e3 = 1e3
  meas tran e1 find cm at=$&t1
  meas tran e2 find cm at=$&t2
  meas tran e3 find cm at=$&t3
  let step_ratio = (e3 - e2)/(e2 - e1)
  echo "bench: after the 100 mV vocm step: $&e1, $&e2, $&e3 V, ratio $&step_ratio"
  destroy all

  let periods_long = 100
  let tlong = hold_end + (periods_long - 1)*period + tedge
  alterparam vocm_step = 0
  reset
  tran 0.05n $&tlong 0 1n
  echo "bench: counts after tran of the long run"
  rusage totiter traniter
  strcmp failed "$curplot" const
  if $failed = 0
    let bad = 1
  end
  let cm = 0.5*(v(outp)+v(outn)) - v(vocm)
  let long_check_mv = 0
  let phase = 1
  while phase < 3
    let phase_end = sample_end
    if phase > 1.5
      let phase_end = hold_end
    end
    let e1 = 1e3
    let e2 = 1e3
    let e3 = 1e3
    let e_last = 1e3
    let t3 = phase_end + (const_periods - 1)*period
    let t2 = t3 - period
    let t1 = t2 - period
    let t_last = phase_end + (periods_long - 1)*period
    meas tran e1 find cm at=$&t1
    meas tran e2 find cm at=$&t2
    meas tran e3 find cm at=$&t3
    meas tran e_last find cm at=$&t_last
    let ratio = (e3 - e2)/(e2 - e1)
    let predicted = e3 + (e3 - e2)*ratio/(1 - ratio)
    let check_now = 1000*abs(e_last - predicted)
    let last_mv = 1000*e_last
    let predicted_mv = 1000*predicted
    echo "bench: phase $&phase after $&periods_long periods $&last_mv mV, extrapolated from three $&predicted_mv mV"
    if check_now > long_check_mv
      let long_check_mv = check_now
    end
    if abs(last_mv) > abs(long_end_mv)
      let long_end_mv = last_mv
    end
    let phase = phase + 1
  end
  destroy all
end

* Trace form: the largest excursion, which the tail check reads whether or not the run settled
if trace > 0.5
  echo "cm_excursion_v = $&excursion"
end

* Figures only from settled runs with the right residue
if bad > 0.5
  echo "bench: the common mode did not settle or the residue is wrong, no figure"
else
  echo "cm_error_mv = $&worst_mv"
  echo "cm_ratio = $&worst_ratio"
  echo "cm_kick_mv = $&kick_mv"
end

* Long form: its own figures, printed whether or not the short form settled
if long > 0.5
  echo "cm_step_ratio = $&step_ratio"
  echo "cm_long_check_mv = $&long_check_mv"
  echo "cm_long_end_mv = $&long_end_mv"
end
.endc

.end
