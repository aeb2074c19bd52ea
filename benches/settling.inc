* Runs of the MDAC step, its settling time and the checks that decide whether a figure is printed
* The including deck defines tclk, tedge, tgap, hold_len, t_state, t_hold, step, step_size, offset_uv,
* offset_3sigma_uv, vocm_level and long, includes benches/start.inc, and names its outputs outp and outn. The start
* form runs to t_state, where the run from its state begins, and every run holds from t_hold for hold_len.

* Options, which set how closely the transient follows the output and so the measurement's accuracy
* Gear integration damps a decaying mode at the largest step: with steps of at most 0.5 ns it read a 1.5 ns pole's
* settling 3.9 % short, and the extracted MDAC at tt, 27 C, 1.62 V 0.43 ns short of the 12.40 ns that 0.1 ns steps
* give. The trapezoidal rule at 0.5 ns read them 0.6 % and 0.01 ns short, with fewer time points than gear at 0.5 ns.
.option method=trap reltol=1e-4

* Limits of the measurement
* settle_ns is the time from the hold edge until the output difference stays within settle_band of its final value,
* the mean of its last final_window. A run gives no figure when the output moves more than drift_max over the last
* drift_window, when an output at either end of the step lies more than swing_half from vocm, when the precharged
* difference at the end of sampling is more than precharge_error_max from minus half the step, or when the step is
* more than step_error_max from step_size.
.param settle_band=1m
.param final_window=2n
.param drift_max=0.1m
.param drift_window=10n
.param swing_half=0.35
.param precharge_error_max=5m
.param step_error_max=20m

* Control-script copies of the parameters
.csparam tclk={tclk}
.csparam tedge={tedge}
.csparam tgap={tgap}
.csparam hold_len={hold_len}
.csparam t_state={t_state}
.csparam t_hold={t_hold}
.csparam step_size={step_size}
.csparam vocm_now={vocm_level}
.csparam long={long}
.csparam offset_3sigma={offset_3sigma_uv}
.csparam step_set={step}
.csparam offset_set={offset_uv}
.csparam settle_band={settle_band}
.csparam final_window={final_window}
.csparam drift_max={drift_max}
.csparam drift_window={drift_window}
.csparam swing_half={swing_half}
.csparam precharge_error_max={precharge_error_max}
.csparam step_error_max={step_error_max}

.control
set num_threads=1

* Every start is a DC solution: the pseudo-transient fallback of the operating point is deselected (step 0)
optran 1 1 1 0 1u 0

* Runs: the short form makes the deck's step with its offset (from -0.5 V to +0.5 V unless --at sets them); the long
* form adds the opposite step and the input offset moved by plus and minus three sigma
let steps = vector(4)
let offsets = vector(4)
let steps[0] = step_set
let steps[1] = -step_set
let steps[2] = step_set
let steps[3] = step_set
let offsets[0] = offset_set
let offsets[1] = offset_set
let offsets[2] = offset_set + offset_3sigma
let offsets[3] = offset_set - offset_3sigma
let runs = 1
if long > 0.5
  let runs = 4
end

* Start form: the schematic's state at the start of the measured period, one raw file for each run
if start_form_now > 0.5
  let run = 0
  while run < runs
    let step_now = steps[run]
    let offset_now = offsets[run]
    alterparam step = $&step_now
    alterparam offset_uv = $&offset_now
    reset
    let t_keep = t_state - 10p
    let number = run + 1
    tran 0.05n $&t_state $&t_keep 0.5n
    echo "bench: counts after tran of the start of run $&run"
    rusage totiter traniter
    echo "start: state step=$&step_now offset_uv=$&offset_now" >> start_ops.txt
    strcmp failed "$curplot" const
    if $failed = 0
      echo "start: failed" >> start_ops.txt
    else
      set filetype=ascii
      write start_tran_{$&number}.raw
      echo "start: transient start_tran_{$&number}.raw at=$&t_state" >> start_ops.txt
    end
    destroy all
    let run = run + 1
  end
  quit
end

* Measured runs, with the figures made before any analysis so that destroying a run's plot keeps them
let bad = 0
let worst_ns = 0
let settle_first = 1e3
let final_error = 1e3
let step_low = 1e3
let step_high = 1e3
let run = 0
while run < runs
  let step_now = steps[run]
  let offset_now = offsets[run]
  alterparam step = $&step_now
  alterparam offset_uv = $&offset_now
  reset
  if start_given_now > 0.5
    if start_tran_state_now < 0.5
      echo "bench: the start holds no state for step $&step_now and offset $&offset_now uV, no figure"
      let bad = 1
      break
    end
  end

  * Values that stand when a measure fails, so that the run gives no figure
  let settled_at = 1
  let final = 1e3
  let pre = 1e3
  let pre_p = 1e3
  let pre_n = 1e3
  let end_p = 1e3
  let end_n = 1e3
  let drift_high = 1e3
  let drift_low = -1e3

  let t_end = t_hold + hold_len
  tran 0.05n $&t_end 0 0.5n
  echo "bench: counts after tran of run $&run"
  rusage totiter traniter
  strcmp failed "$curplot" const
  if $failed = 0
    echo "bench: the transient of run $&run failed, no figure"
    let bad = 1
    break
  end
  let reached = time[length(time) - 1]
  if reached < t_end - 1p
    echo "bench: the transient of run $&run stopped at $&reached s, no figure"
    let bad = 1
  end

  * Ends of the step: the precharge when phase 1 starts to fall, and the mean of the last final_window
  let vod = v(outp) - v(outn)
  let t_pre = t_hold - tgap - tedge
  let t_final = t_end - final_window
  let t_drift = t_end - drift_window
  meas tran pre find vod at=$&t_pre
  meas tran pre_p find v(outp) at=$&t_pre
  meas tran pre_n find v(outn) at=$&t_pre
  meas tran final avg vod from=$&t_final to=$&t_end
  meas tran end_p avg v(outp) from=$&t_final to=$&t_end
  meas tran end_n avg v(outn) from=$&t_final to=$&t_end
  meas tran drift_high max vod from=$&t_drift to=$&t_end
  meas tran drift_low min vod from=$&t_drift to=$&t_end

  * Settling: the last time the error falls through the band after the hold edge
  let band_error = abs(vod - final)
  meas tran settled_at when band_error=$&settle_band fall=last from=$&t_hold to=$&t_end
  let settle_now = 1e9*(settled_at - t_hold)
  let step_v = final - pre
  let error_pct = 100*(final - step_now*step_size/2)/step_size
  let drift_mv = 1000*(drift_high - drift_low)
  echo "bench: run $&run, step $&step_now, offset $&offset_now uV: from $&pre to $&final V, settled in $&settle_now ns, drift $&drift_mv mV"

  * Checks of the run's own set-up
  let run_bad = 0
  if settled_at <= t_hold
    echo "bench: run $&run has no exit from the band after the hold edge, no figure"
    let run_bad = 1
  end
  if drift_high - drift_low > drift_max
    echo "bench: run $&run moves $&drift_mv mV over the last 10 ns, no figure"
    let run_bad = 1
  end
  let ends = vector(4)
  let ends[0] = pre_p
  let ends[1] = pre_n
  let ends[2] = end_p
  let ends[3] = end_n
  let end_number = 0
  while end_number < 4
    let level = ends[end_number]
    if abs(level - vocm_now) > swing_half
      echo "bench: run $&run has an output at $&level V, outside vocm plus or minus $&swing_half V, no figure"
      let run_bad = 1
    end
    let end_number = end_number + 1
  end
  if abs(pre + step_now*step_size/2) > precharge_error_max
    echo "bench: run $&run precharges to $&pre V, no figure"
    let run_bad = 1
  end
  if abs(step_v - step_now*step_size) > step_error_max
    echo "bench: run $&run steps by $&step_v V, no figure"
    let run_bad = 1
  end
  if run_bad > 0.5
    let bad = 1
  end

  * Figures: the short form's run, and the long form's runs by name, each only from a run whose set-up is right
  if run < 0.5
    let step_low = min(pre, final)
    let step_high = max(pre, final)
    let final_error = error_pct
    let settle_first = settle_now
  else
    if run_bad < 0.5
      echo "settle_run{$&run}_ns = $&settle_now"
    end
  end
  if settle_now > worst_ns
    let worst_ns = settle_now
  end
  destroy all
  let run = run + 1
end

if bad > 0.5
  echo "bench: a run's set-up is wrong, no figure"
else
  echo "settle_ns = $&settle_first"
  echo "final_error_pct = $&final_error"
  echo "step_low_v = $&step_low"
  echo "step_high_v = $&step_high"
  if long > 0.5
    echo "settle_worst_ns = $&worst_ns"
  end
end
.endc
