* mdac_ota open-loop differential gain, unity-gain frequency and clocked supply current

* Harness
.include benches/hold_servo.inc

.csparam vdd_now={vdd}

.control
* Operating point
op
let vod_mv = 1000*(v(outp)-v(outn))
let vicm_mv = 1000*(0.5*(v(inp)+v(inn)) - v(vcmi))
let vocm_error_mv = 1000*(0.5*(v(outp)+v(outn)) - v(vocm))
echo "op_vod_mv = $&vod_mv"
echo "op_vicm_mv = $&vicm_mv"
let idd_servo = -1000*i(vsupply)
echo "op_vocm_error_mv = $&vocm_error_mv"
echo "idd_servo_ma = $&idd_servo"

* Open-loop differential sweep
ac dec 10 10 10G
let gdiff = db(v(outp)-v(outn))
meas ac gain_low find gdiff at=10
meas ac ugf when gdiff=0
let ugf_mhz = ugf/1e6

* Open-loop phase margin: 180 degrees plus the continuous phase at the unity-gain frequency
let phase_deg = 180/pi*cph(v(outp)-v(outn))
meas ac phase_low find phase_deg at=10
meas ac phase_ugf find phase_deg at=$&ugf
let pm_open = 180 + phase_ugf - phase_low

* Clocked supply current over the second 40 ns clock period, only at 1.8 V where supply_current is judged
let clocked = 0
if abs(vdd_now - 1.8) < 1m
  let clocked = 1
  tran 0.1n 80n
  meas tran iavg avg i(vsupply) from=40n to=80n
  let idd = -1000*iavg
end

* Figures only from a centred operating point
setplot op1
if abs(vod_mv) > 10
  echo "bench: output difference at the operating point is over 10 mV, no figure"
else
  if abs(vicm_mv) > 10
    echo "bench: input common mode is over 10 mV from vcmi, no figure"
  else
    echo "gain_db = $&ac1.gain_low"
    echo "ugf_mhz = $&ac1.ugf_mhz"
    echo "pm_open_deg = $&ac1.pm_open"
    if ac1.clocked > 0.5
      echo "idd_ma = $&tran1.idd"
    end
  end
end
.endc

.end
