* Nets of a small bench for the start
.include header.inc
vsupply vdd 0 1.8
eservo servo 0 vol='1000*(v(outp)-v(outn))'
lservo servo held 1G
cheld held 0 1
einp inpdrive 0 vol='v(vcm) + 0.5*v(held)'
sinp inpdrive inp release 0 switch_model
vrelease release 0 pwl(0 1 10p 1 11p 0)
rload outp out_load
+ 1k
xdut vdd 0 inp inn outp outn vcm amp
.subckt inner a b
rinner a inside 1k
cinner inside b 1p
.ends
.control
let x = 1 $ not a node
op
.endc
.end
