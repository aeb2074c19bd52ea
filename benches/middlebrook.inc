* Middlebrook loop-gain probe between the summing nodes sp, sn and the OTA inputs inp, inn

* Sweep and limits of a figure
.param loop_fstart=100
.param loop_fstop=10G
.param loop_points=5
.param loop_gain_min_db=40
.param loop_phase_low_max_deg=90

.csparam loop_fstart={loop_fstart}
.csparam loop_fstop={loop_fstop}
.csparam loop_points={loop_points}
.csparam loop_gain_min_db={loop_gain_min_db}
.csparam loop_phase_low_max_deg={loop_phase_low_max_deg}

* Probe
* Each voltage source lies between its summing node and OTA input, and each current source injects into the OTA side.
* The voltage sources inject first; the control script then moves the injection to the current sources.
vinjp inp sp dc {offset_uv*1u} ac 0.5
vinjn inn sn dc 0 ac -0.5
iinjp 0 inp dc 0 ac 0
iinjn 0 inn dc 0 ac 0

.control
* Voltage injection: Tv is the returned difference over the injected one at the OTA inputs
ac dec $&loop_points $&loop_fstart $&loop_fstop
echo "bench: counts after voltage injection"
rusage totiter traniter
let tv = -(v(sp)-v(sn))/(v(inp)-v(inn))
set voltage_plot = $curplot

* Current injection: Ti is the current into the summing-node side over the current into the OTA side
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=-0.5
ac dec $&loop_points $&loop_fstart $&loop_fstop
echo "bench: counts after current injection"
rusage totiter traniter
let returned = i(vinjp) - i(vinjn)
let ti = returned/(1 - returned)

* Loop gain of the two injections
let tv = {$voltage_plot}.tv
let tloop = (tv*ti - 1)/(tv + ti + 2)
let log_frequency = log10(real(frequency))
let points = length(tloop)

* Low-frequency gain and phase
let loop_mag = db(tloop)
let loop_phase = 180/pi*cph(tloop)
let gain_low = loop_mag[0]
let phase_low = loop_phase[0]
echo "loop_gain_low_db = $&gain_low"
echo "loop_phase_low_deg = $&phase_low"
if gain_low <= loop_gain_min_db
  echo "bench: the loop's low-frequency gain is not above $&loop_gain_min_db dB, no figure"
  quit
end
if abs(phase_low) > loop_phase_low_max_deg
  echo "bench: the loop's low-frequency phase is $&phase_low deg, so the feedback is not negative, no figure"
  quit
end

* First unity crossing, interpolated in log frequency
let k = 0
let crossing = -1
while k < points - 1
  if crossing < 0
    if loop_mag[k] > 0
      if loop_mag[k+1] <= 0
        let crossing = k
      end
    end
  end
  let k = k + 1
end
if crossing < 0
  echo "bench: the loop gain has no unity crossing below $&loop_fstop Hz, no figure"
  quit
end
let share = loop_mag[crossing]/(loop_mag[crossing] - loop_mag[crossing+1])
let ugf_log = log_frequency[crossing] + share*(log_frequency[crossing+1] - log_frequency[crossing])
let ugf_loop = 10^ugf_log/1e6
let pm = 180 + loop_phase[crossing] + share*(loop_phase[crossing+1] - loop_phase[crossing])
echo "ugf_loop_mhz = $&ugf_loop"
echo "pm_deg = $&pm"

* Gain margin at the first phase crossing of -180 degrees
let k = 0
let turn = -1
while k < points - 1
  if turn < 0
    if loop_phase[k] > -180
      if loop_phase[k+1] <= -180
        let turn = k
      end
    end
  end
  let k = k + 1
end
if turn < 0
  echo "bench: the loop's phase does not reach -180 deg below $&loop_fstop Hz, so no gain margin"
else
  let share = (loop_phase[turn] + 180)/(loop_phase[turn] - loop_phase[turn+1])
  let gm = -(loop_mag[turn] + share*(loop_mag[turn+1] - loop_mag[turn]))
  echo "gain_margin_db = $&gm"
end

* Voltage injection alone, for information
* It reads high by about Cin / (Cs + Cf) of the loop, so it gates nothing.
let voltage_mag = db(tv)
let voltage_phase = 180/pi*cph(tv)
let k = 0
let crossing = -1
while k < points - 1
  if crossing < 0
    if voltage_mag[k] > 0
      if voltage_mag[k+1] <= 0
        let crossing = k
      end
    end
  end
  let k = k + 1
end
if crossing >= 0
  let share = voltage_mag[crossing]/(voltage_mag[crossing] - voltage_mag[crossing+1])
  let pm_voltage = 180 + voltage_phase[crossing] + share*(voltage_phase[crossing+1] - voltage_phase[crossing])
  echo "pm_voltage_deg = $&pm_voltage"
end
.endc
