* Operating point of a servo bench and the checks that decide whether it gives a figure

* Expected levels of the operating point
* The schematic put vcmi between 0.19 and 1.02 V and the tail's VSD between 0.19 and 0.29 V over the 30 points.
.param vcmi_low=0.1
.param vcmi_below_vdd=0.8
.param tail_vsd_low=0.15
.param tail_vsd_high=0.45
.param vocm_error_max_mv=10
.param vod_max_mv=10

* Control-script copies of the parameters
.csparam offset_now={offset_uv}
.csparam vcmi_low={vcmi_low}
.csparam vcmi_high={vdd - vcmi_below_vdd}
.csparam tail_vsd_low={tail_vsd_low}
.csparam tail_vsd_high={tail_vsd_high}
.csparam vocm_error_max_mv={vocm_error_max_mv}
.csparam vod_max_mv={vod_max_mv}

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
.endc
