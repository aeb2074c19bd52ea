* mdac_ota in the hold-phase load with its bench servos

* Harness
.include harness.inc

* Inputs about vcmi, with the differential servo and an optional offset in series with inp
einp inpx 0 vol='v(vcmi) + 0.5*v(servo)'
voffset inp inpx dc {offset_uv*1u} ac 0.5
einn innx 0 vol='v(vcmi) - 0.5*v(servo)'
vacn inn innx dc 0 ac -0.5

* Differential servo, a short at DC and open over the sweep
eservo servodrive 0 vol='-1000*(v(outp)-v(outn))'
lservo servodrive servo 1G
cservo servo 0 1

* Hold-phase load, CL plus Cs in series with Cf
.param chold={cl_stage + cs_stage*cf_stage/(cs_stage + cf_stage)}
cloadp outp 0 {chold}
cloadn outn 0 {chold}
