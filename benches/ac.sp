* mdac_ota open-loop differential gain, unity-gain frequency and clocked supply current

* Harness
.include benches/hold_servo.inc
.include benches/start.inc

* Expected levels of the operating point
* The schematic put vcmi between 0.19 and 1.02 V and the tail's VSD between 0.19 and 0.29 V over the 30 points.
.param vcmi_low=0.1
.param vcmi_below_vdd=0.8
.param tail_vsd_low=0.15
.param tail_vsd_high=0.45
.param vocm_error_max_mv=10
.param vod_max_mv=10

* Stage capacitors of the specification, for the loop at the stage's feedback factor
.param cs_stage=0.5p
.param cf_stage=0.5p

* Control-script copies of the parameters
.csparam vdd_now={vdd}
.csparam offset_now={offset_uv}
.csparam vcmi_low={vcmi_low}
.csparam vcmi_high={vdd - vcmi_below_vdd}
.csparam tail_vsd_low={tail_vsd_low}
.csparam tail_vsd_high={tail_vsd_high}
.csparam vocm_error_max_mv={vocm_error_max_mv}
.csparam vod_max_mv={vod_max_mv}
.csparam cs_now={cs_stage}
.csparam cf_now={cf_stage}

.control
* Operating point
op
echo "bench: counts after op"
rusage totiter traniter
strcmp failed "$curplot" const

* Start form: this operating point alone, for the start of the extracted run
if start_form_now > 0.5
  echo "start: state offset_uv=$&offset_now" >> start_ops.txt
  if $failed = 0
    echo "start: failed" >> start_ops.txt
  else
    print all >> start_ops.txt
  end
  quit
end

* Checks of the operating point, each of which leaves the bench without a figure
let bad = 0
if $failed = 0
  echo "bench: the operating point failed, no figure"
  quit
end
if start_given_now > 0.5
  if start_state_now < 0.5
    echo "bench: the start holds no state for offset_uv = $&offset_now, no figure"
    let bad = 1
  end
end
let vod_mv = 1000*(v(outp)-v(outn))
let vocm_error_mv = 1000*(0.5*(v(outp)+v(outn)) - v(vocm))
let vcmi_v = v(vcmi)
let tail_vsd_v = v(vdd) - v(xdut.tail)
let idd_servo = -1000*i(vsupply)
echo "op_vod_mv = $&vod_mv"
echo "op_vocm_error_mv = $&vocm_error_mv"
echo "op_vcmi_v = $&vcmi_v"
echo "op_tail_vsd_v = $&tail_vsd_v"
echo "idd_servo_ma = $&idd_servo"
if abs(vod_mv) > vod_max_mv
  echo "bench: output difference at the operating point is over $&vod_max_mv mV, no figure"
  let bad = 1
end
if abs(vocm_error_mv) > vocm_error_max_mv
  echo "bench: output common mode is over $&vocm_error_max_mv mV from vocm, no figure"
  let bad = 1
end
if vcmi_v < vcmi_low
  echo "bench: vcmi is below $&vcmi_low V, no figure"
  let bad = 1
end
if vcmi_v > vcmi_high
  echo "bench: vcmi is above $&vcmi_high V, no figure"
  let bad = 1
end
if tail_vsd_v < tail_vsd_low
  echo "bench: the tail's VSD is below $&tail_vsd_low V, no figure"
  let bad = 1
end
if tail_vsd_v > tail_vsd_high
  echo "bench: the tail's VSD is above $&tail_vsd_high V, no figure"
  let bad = 1
end
if bad > 0.5
  quit
end

* Open-loop differential sweep, up to four times the highest unity-gain frequency
* Five points a decade move the unity-gain frequency by 0.1 % and the phase margin by 0.1 degree against twenty.
ac dec 5 10 1G
echo "bench: counts after ac"
rusage totiter traniter
let gdiff = db(v(outp)-v(outn))
meas ac gain_low find gdiff at=10
meas ac ugf when gdiff=0
let ugf_mhz = ugf/1e6

* Open-loop phase margin: 180 degrees plus the continuous phase at the unity-gain frequency
let phase_deg = 180/pi*cph(v(outp)-v(outn))
meas ac phase_low find phase_deg at=10
meas ac phase_ugf find phase_deg at=$&ugf
let pm_open = 180 + phase_ugf - phase_low
echo "gain_db = $&gain_low"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_open_deg = $&pm_open"

* Loop at the stage's feedback factor: the open-loop response times Cf / (Cs + Cf + Cin)
* Cin is read from the current into inp at 1 MHz, where the input admittance is capacitive. The phase of the loop is
* the open loop's, so the margin moves with the crossover only.
let cin_all = -imag(i(voffset))/(2*pi*frequency*0.5)
meas ac cin find cin_all at=1e6
let beta = cf_now/(cs_now + cf_now + cin)
let gbeta = gdiff + db(beta)
meas ac ugf_beta when gbeta=0
meas ac phase_beta find phase_deg at=$&ugf_beta
let ugf_beta_mhz = ugf_beta/1e6
let pm_beta = 180 + phase_beta - phase_low
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"
echo "ugf_beta_mhz = $&ugf_beta_mhz"
echo "pm_beta_deg = $&pm_beta"

* Clocked supply current over the second 40 ns clock period, only at 1.8 V where supply_current is judged
* A step of at most 0.5 ns, as in the cmfb bench, moved idd_ma by 0.1 uA at tt, 27 C, 1.8 V and took 40 % less time.
if abs(vdd_now - 1.8) < 1m
  tran 0.1n 80n 0 0.5n
  echo "bench: counts after tran"
  rusage totiter traniter
  meas tran iavg avg i(vsupply) from=40n to=80n
  let idd = -1000*iavg
  echo "idd_ma = $&idd"
end
.endc

.end
