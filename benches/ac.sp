* mdac_ota open-loop differential gain, unity-gain frequency and clocked supply current

* Harness
.include benches/hold_servo.inc
.include benches/op_checks.inc
.include benches/start.inc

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

* Clocked supply current over the first clock period from the operating point, only at 1.8 V where supply_current is
* judged
* A step of at most 0.5 ns, as in the cmfb bench, moved idd_ma by 0.1 uA at tt, 27 C, 1.8 V and took 40 % less time.
* The transient starts from this run's own operating point, whose CMFB control nodes the servos hold at their DC charge
* balance. A start from the schematic's transient state carries the schematic's CMFB state instead: on the extracted
* netlist at sf and fs, 27 C, 1.8 V it read 1.110 and 0.942 mA, where six periods from the operating point approach
* 1.006 and 1.029 mA and the first period reads 0.988 and 1.003 mA.
if abs(vdd_now - 1.8) < 1m
  tran 0.1n $&tclk_now 0 0.5n
  echo "bench: counts after tran"
  rusage totiter traniter
  meas tran iavg avg i(vsupply) from=0 to=$&tclk_now
  let idd = -1000*iavg
  echo "idd_ma = $&idd"
end
.endc

.end
