* probe
V1 a 0 1
X1 a 0 bolometer r25=100k
Vd d 0 1.65
Vg g 0 1.0
Vs s 0 0.33
XM1 d g s 0 sg13_hv_nmos w=250u l=8u ng=10
Vdd p 0 3.3
XM2 0 gp p p sg13_hv_pmos w=100u l=40u ng=4
Vgp gp 0 2.0
.op
.control
run
let idn = -i(vd)
let idp = -i(vdd)
print idn idp
.endc
.end
