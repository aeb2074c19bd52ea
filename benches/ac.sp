* mdac_ota open-loop differential gain, unity-gain frequency and clocked supply current

* Options
.option method=gear reltol=1e-4

* Parameters
.param vocm_level=0.6
.param ibias_ua=10
.param fclk=25e6
.param tclk={1/fclk}
.param tedge=0.5n
.param tgap=1n
.param offset_uv=0

* Sources
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias_ua*1u}
vocm vocm 0 {vocm_level}

* Clocks start in phase 2, so the refresh capacitors sit across the sense capacitors at the operating point
vphi1 phi1 0 pulse(0 {vdd} {tclk/2+tgap} {tedge} {tedge} {tclk/2-2*tgap-tedge} {tclk})
vphi2 phi2 0 pulse({vdd} 0 {tgap} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk} )

* Inputs about vcmi, with the differential servo and an optional offset in series with inp
einp inpx 0 vol='v(vcmi) + 0.5*v(servo)'
voffset inp inpx dc {offset_uv*1u} ac 0.5
einn innx 0 vol='v(vcmi) - 0.5*v(servo)'
vacn inn innx dc 0 ac -0.5

* Differential servo, a short at DC and open over the sweep
eservo servodrive 0 vol='-1000*(v(outp)-v(outn))'
lservo servodrive servo 1G
cservo servo 0 1

* CMFB servos hold each control node where the switched-capacitor loop settles
ecmfb1 cmfb1drive 0 vol='v(xdut.vbp) + 0.5*(v(xdut.g2p)+v(xdut.g2n)) - v(xdut.vrep)'
lcmfb1 cmfb1drive xdut.cmfb1 1G
ecmfb2 cmfb2drive 0 vol='v(ibias) + 0.5*(v(outp)+v(outn)) - v(vocm)'
lcmfb2 cmfb2drive xdut.cmfb2 1G

* DUT
xdut vdd vss inp inn outp outn vcmi ibias vocm phi1 phi2 mdac_ota

* Hold-phase load, CL plus Cs in series with Cf
cloadp outp 0 1.25p
cloadn outn 0 1.25p

.control
* Operating point
op
let vod_mv = 1000*(v(outp)-v(outn))
let vicm_mv = 1000*(0.5*(v(inp)+v(inn)) - v(vcmi))
let vocm_error_mv = 1000*(0.5*(v(outp)+v(outn)) - v(vocm))
echo "op_vod_mv = $&vod_mv"
echo "op_vicm_mv = $&vicm_mv"
echo "op_vocm_error_mv = $&vocm_error_mv"
let bad = 0
if abs(vod_mv) > 10
  echo "bench: output difference at the operating point is over 10 mV, no figure"
  let bad = 1
end
if abs(vicm_mv) > 10
  echo "bench: input common mode is over 10 mV from vcmi, no figure"
  let bad = 1
end

* Open-loop differential sweep
ac dec 20 1 10G
let gdiff = db(v(outp)-v(outn))
meas ac gain_low find gdiff at=10
meas ac ugf when gdiff=0
let ugf_mhz = ugf/1e6

* Clocked supply current over the second 40 ns clock period
tran 0.1n 80n
meas tran iavg avg i(vsupply) from=40n to=80n
let idd = -1000*iavg

if bad = 0
  echo "gain_db = $&gain_low"
  echo "ugf_mhz = $&ugf_mhz"
  echo "idd_ma = $&idd"
end
.endc

.end
