* mdac_ota open-loop differential gain, unity-gain frequency and clocked supply current

* Harness
.include benches/hold_servo.inc
.include benches/op_checks.inc
.include benches/start.inc

* The clocked transient runs only at 1.8 V, where supply_current is judged, and averages over the clock period that
* begins 10 ns into the second phase 2, where every capacitor plate is on a closed switch. From a start the schematic
* runs up to that instant, and the extracted run begins there with its clocks at that time.
.param start_tran_len={abs(vdd - 1.8) < 1m ? tclk + tclk/4 : 0}
.param t0={start_given > 0.5 ? start_tran_len : 0}

* Control-script copies of the supply and the stage capacitors
.csparam vdd_now={vdd}
.csparam tclk_now={tclk}
.csparam cs_now={cs_stage}
.csparam cf_now={cf_stage}

.control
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

* Clocked supply current over one clock period from start_tran_len, only at 1.8 V where supply_current is judged
* A step of at most 0.5 ns, as in the cmfb bench, moved idd_ma by 0.1 uA at tt, 27 C, 1.8 V and took 40 % less time.
* From a start the transient begins at start_tran_len in the schematic's state there, so it runs that period only.
if abs(vdd_now - 1.8) < 1m
  set lead = 1
  if start_given_now > 0.5
    set lead = 0
    if start_tran_state_now < 0.5
      echo "bench: the start holds no transient state for offset_uv = $&offset_now, no figure"
      quit
    end
  end
  let t_to = $lead*start_tran_len + tclk_now
  tran 0.1n $&t_to 0 0.5n
  echo "bench: counts after tran"
  rusage totiter traniter
  let t_from = $lead*start_tran_len
  let t_to = $lead*start_tran_len + tclk_now
  meas tran iavg avg i(vsupply) from=$&t_from to=$&t_to
  let idd = -1000*iavg
  echo "idd_ma = $&idd"
end
.endc

.end
