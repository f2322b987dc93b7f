* Linearity: integrator with its real loads, 1 V ramp around mid-scale from a high-impedance test current
.include ../cells/integrator.spice
.include ../cells/sh_buffer.spice

* supplies, VCM through 1 kohm
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmr vcmr 0 {vdd/2}
Rcm vcmr vcm 1k
Xbias vcm vdda 0 ibo ibb bias

* MP1 and MN1 on sum as loads, biased off so only the test current reaches C_int
Xdet vdda column bolometer r25=100k shunt=1
Xin column det vdda sum 0 0 gate_n src vdda 0 input_stage
XB1 src 0 bolometer r25=100k shunt=1
XB2 src 0 bolometer r25=100k shunt=1
XB3 src 0 bolometer r25=100k shunt=1
Rgn vcm gate_n 1k

* test current: a source through about 4 Mohm of rhigh into the virtual ground
* 1 to 3 us: 0.5 uA out of sum lifts int 0.5 V above mid-scale
* 3 to 11.3 us (8.3 us): 0.24 uA into sum ramps int down 1 V
* kscale is refined after a first run, since rhigh and C_int move with the corner
.param kscale = 1
Vtest vtest 0 pwl(0 {vdd/2} 1u {vdd/2} 1.001u {vdd/2 - 2.46*kscale} 3u {vdd/2 - 2.46*kscale} 3.001u {vdd/2 + 1.18*kscale})
XRT vtest sum 0 rhigh w=0.5u l=1500u b=0

* strobes at 1.2 V, 1 ns edges through 1 kohm, each through a level shifter
* rst until 1 us; smp holds mid-scale from reset and stays open through the ramp,
* so C_sh hangs on int through its open switch
Vrsti rstr 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
Rrsti rstr rsti 1k
Xlrst rsti rst rstb vddd vdda 0 level_shifter
Vsmpi smpr 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
Rsmpi smpr smpi 1k
Xlsmp smpi smp smpb vddd vdda 0 level_shifter
Veni enr 0 0
Reni enr eni 1k
Xlen eni en enb vddd vdda 0 level_shifter

* integrator and its S/H, parked buffer on a 5 pF bus (estimated wire)
Xint sum int vcm rst rstb ibo vdda 0 integrator
Xsh int bus smp smpb en enb ibb vdda 0 sh_buffer
Cbus bus 0 5p

* 1 Tohm from every node to ground: parked nodes of the buffer float otherwise
.option rshunt=1e12
.nodeset v(xlrst.x)=0 v(xlrst.y)={vdd} v(xlsmp.x)=0 v(xlsmp.y)={vdd} v(xlen.x)={vdd} v(xlen.y)=0

.control
save v(int) v(sum)

* first run: swing at kscale = 1
tran 10n 11.4u 0 10n
meas tran int_start find v(int) at = 3.2u
meas tran int_stop find v(int) at = 11.3u
let kfit = 8.3/8.1/(int_start - int_stop)
alterparam kscale = $&kfit
reset

* measured run, 1 V in 8.3 us
tran 10n 11.4u 0 10n
linearize v(int) v(sum)

* best straight line through int over the 1 V ramp, 3.2 to 11.3 us
let tw = time[320,1130]
let vw = v(int)[320,1130]
let tm = mean(tw)
let vm = mean(vw)
let slope = mean((tw - tm)*(vw - vm))/mean((tw - tm)*(tw - tm))
let dev = vw - vm - slope*(tw - tm)
let max_dev_pct = 100*vecmax(abs(dev))
let swing_v = -slope*8.3u
let int_top_v = vecmax(vw) - vm
let int_bottom_v = vecmin(vw) - vm
let sum_pp_mv = 1e3*(vecmax(v(sum)[320,1130]) - vecmin(v(sum)[320,1130]))
print swing_v int_top_v int_bottom_v sum_pp_mv max_dev_pct
.endc
.end
