* Linearity through the real sample timing: seven rows, each sampled at its own instant
* Each row integrates a known test current for 8.3 us on C_int with its own C_sh on int from the
* reset on (ping-pong, cells/sh_buffer.spice), and is sampled when its sample switch opens at
* cycle 93. The held samples are fitted with the best straight line against the test charge
* that an ammeter integrated over each row's window (rst falling to the sample instant).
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

* test current: a source through about 4 Mohm of rhigh and an ammeter into the virtual ground.
* Row k moves int by n_k sixths of a volt, n = 0, 3, -3, 2, -2, 1, -1: the source sits n_k kstep
* below vcm, and draws current out of sum; each level is set in the reset before its row, at
* cycle 95.
* kstep (volts on the source for a sixth of a volt on int) is set from the resistor's value at
* the corner, taken in an operating point from the copy XRR, and C_int's at the corner, taken
* from the copy XCR (36.5 um square, as XCI) at 100 kHz
.param kstep = 0.16
Vtest vtest 0 pwl(0 {vdd/2} 9.5u {vdd/2} 9.501u {vdd/2 - 3*kstep} 19.5u {vdd/2 - 3*kstep} 19.501u {vdd/2 + 3*kstep} 29.5u {vdd/2 + 3*kstep} 29.501u {vdd/2 - 2*kstep} 39.5u {vdd/2 - 2*kstep} 39.501u {vdd/2 + 2*kstep} 49.5u {vdd/2 + 2*kstep} 49.501u {vdd/2 - 1*kstep} 59.5u {vdd/2 - 1*kstep} 59.501u {vdd/2 + 1*kstep})
XRT vtest xam 0 rhigh w=0.5u l=1500u b=0
Vam xam sum 0
Vrr1 rra 0 {vdd/2 + 0.5}
Vrr2 rrb 0 {vdd/2 - 0.5}
XRR rra rrb 0 rhigh w=0.5u l=1500u b=0
Vcr crc 0 dc 0 ac 1
XCR crc 0 cap_cmim w=36.5u l=36.5u

* strobes at 1.2 V, 1 ns edges through 1 kohm, each through a level shifter, 100 ns cycles,
* 10 us rows. rst high in cycles 94 to 9 (falls at 10); the row's own sample switch (A in even
* rows, B in odd rows) closes at cycle 0 and opens at cycle 93, the sample instant; sel (high:
* the buffer reads A) flips to the row's own C_sh at cycle 84; the buffer stays parked
Vrsti rstr 0 pwl(0u {vddd} 1u {vddd} 1.001u 0 9.4u 0 9.401u {vddd} 11u {vddd} 11.001u 0 19.4u 0 19.401u {vddd} 21u {vddd} 21.001u 0 29.4u 0 29.401u {vddd} 31u {vddd} 31.001u 0 39.4u 0 39.401u {vddd} 41u {vddd} 41.001u 0 49.4u 0 49.401u {vddd} 51u {vddd} 51.001u 0 59.4u 0 59.401u {vddd} 61u {vddd} 61.001u 0 69.4u 0 69.401u {vddd} 71u {vddd} 71.001u 0)
Rrsti rstr rsti 1k
Xlrst rsti rst rstb vddd vdda 0 level_shifter
Vsmpai smpar 0 pwl(0u {vddd} 9.3u {vddd} 9.301u 0 20u 0 20.001u {vddd} 29.3u {vddd} 29.301u 0 40u 0 40.001u {vddd} 49.3u {vddd} 49.301u 0 60u 0 60.001u {vddd} 69.3u {vddd} 69.301u 0)
Rsmpai smpar smpai 1k
Xlsmpa smpai smpa smpab vddd vdda 0 level_shifter
Vsmpbi smpbr 0 pwl(0u 0 10u 0 10.001u {vddd} 19.3u {vddd} 19.301u 0 30u 0 30.001u {vddd} 39.3u {vddd} 39.301u 0 50u 0 50.001u {vddd} 59.3u {vddd} 59.301u 0)
Rsmpbi smpbr smpbi 1k
Xlsmpb smpbi smpb smpbb vddd vdda 0 level_shifter
Vseli selr 0 pwl(0u 0 8.4u 0 8.401u {vddd} 18.4u {vddd} 18.401u 0 28.4u 0 28.401u {vddd} 38.4u {vddd} 38.401u 0 48.4u 0 48.401u {vddd} 58.4u {vddd} 58.401u 0 68.4u 0 68.401u {vddd} 78.4u {vddd} 78.401u 0)
Rseli selr seli 1k
Xlsel seli sel selb vddd vdda 0 level_shifter
Veni enr 0 0
Reni enr eni 1k
Xlen eni en enb vddd vdda 0 level_shifter

* integrator and the ping-pong S/H, parked buffer on a 5 pF bus
* (estimated wire)
Xint sum int vcm rst rstb ibo vdda 0 integrator
Xsh int bus vcm smpa smpab smpb smpbb sel selb rst en enb ibb vdda 0 sh_buffer
Cbus bus 0 5p

* 1 Tohm from every node to ground: parked nodes of the buffer float otherwise
.option rshunt=1e12
.nodeset v(xlrst.x)=0 v(xlrst.y)={vdd} v(xlsmpa.x)=0 v(xlsmpa.y)={vdd} v(xlsmpb.x)={vdd} v(xlsmpb.y)=0
+ v(xlsel.x)={vdd} v(xlsel.y)=0 v(xlen.x)={vdd} v(xlen.y)=0

.control
save v(int) v(sum) v(xsh.hold_a) v(xsh.hold_b) i(vam) i(vrr2) i(vcr)

* the test resistor and C_int at the corner: kstep = (1/6 V) x C_int x R / 8.3 us
op
let r_test = 1/abs(i(vrr2))
set r_test_s = "$&r_test"
ac lin 1 100k 100k
let c_int = abs(i(vcr))/(2*pi*100e3)
set c_int_s = "$&c_int"
let kfit = (1/6)*c_int*$r_test_s/8.3e-6
alterparam kstep = $&kfit
reset

tran 10n 69.9u 0 10n
* each row: test charge over its window, and its held sample before the next reset
meas tran q0 integ i(vam) from = 1u to = 9.3u
meas tran v0 find v(xsh.hold_a) at = 9.8u
meas tran q1 integ i(vam) from = 11u to = 19.3u
meas tran v1 find v(xsh.hold_b) at = 19.8u
meas tran q2 integ i(vam) from = 21u to = 29.3u
meas tran v2 find v(xsh.hold_a) at = 29.8u
meas tran q3 integ i(vam) from = 31u to = 39.3u
meas tran v3 find v(xsh.hold_b) at = 39.8u
meas tran q4 integ i(vam) from = 41u to = 49.3u
meas tran v4 find v(xsh.hold_a) at = 49.8u
meas tran q5 integ i(vam) from = 51u to = 59.3u
meas tran v5 find v(xsh.hold_b) at = 59.8u
meas tran q6 integ i(vam) from = 61u to = 69.3u
meas tran v6 find v(xsh.hold_a) at = 69.8u
let q = vector(7)
let vs = vector(7)
let q[0] = q0
let vs[0] = v0
let q[1] = q1
let vs[1] = v1
let q[2] = q2
let vs[2] = v2
let q[3] = q3
let vs[3] = v3
let q[4] = q4
let vs[4] = v4
let q[5] = q5
let vs[5] = v5
let q[6] = q6
let vs[6] = v6

* best straight line through the held samples against the test charge
let qm = mean(q)
let vm = mean(vs)
let slope = mean((q - qm)*(vs - vm))/mean((q - qm)*(q - qm))
let dev = vs - vm - slope*(q - qm)
* largest deviation as a share of 1 V, in percent
let max_dev_pct = 100*vecmax(abs(dev))
let swing_v = vecmax(vs) - vecmin(vs)
* the fitted gain as a capacitance (C_int seen through the sample), and the samples' ends
let c_fit_pf = -1e12/slope
let hold_top_v = vecmax(vs) - $&v0
let hold_bottom_v = vecmin(vs) - $&v0
let r_test_mohm = 1e-6*$r_test_s
let c_int_pf = 1e12*$c_int_s
print r_test_mohm c_int_pf swing_v hold_top_v hold_bottom_v c_fit_pf max_dev_pct
.endc
.end
