* Settle: S/H buffer onto a 5 pF bus held 1 V away, timed from buf_en at the level shifter input
.include ../cells/sh_buffer.spice

* supplies, VCM through 1 kohm
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmr vcmr 0 {vdd/2}
Rcm vcmr vcm 1k
Xbias vcm vdda 0 ibo ibb bias

* integrator output stand-in: held value at mid-scale through 1 kohm
Rint vcm int 1k

* strobes at 1.2 V, 1 ns edges through 1 kohm, each through a level shifter
* the late read slot of the ping-pong S/H: side A tracks until 1 us, sel reads A, B is open and
* cleared to vcm (rst high); buf_en rises at 1.5 us; the bus driver lets go then
Vsmpi smpr 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
Rsmpi smpr smpi 1k
Xlsmp smpi smpa smpab vddd vdda 0 level_shifter
Xlsmpb 0 smpb smpbb vddd vdda 0 level_shifter
Vseli seli 0 {vddd}
Xlsel seli sel selb vddd vdda 0 level_shifter
Xlrst seli rst rstb vddd vdda 0 level_shifter
Veni enr 0 pwl(0 0 1.5u 0 1.501u {vddd})
Reni enr eni 1k
Xlen eni en enb vddd vdda 0 level_shifter
Vprei prer 0 pwl(0 {vddd} 1.5u {vddd} 1.501u 0)
Rprei prer prei 1k
Xlpre prei pre preb vddd vdda 0 level_shifter

* device under test
* own supply, to read the buffer's current parked and on
Vddb vddb 0 {vdd}
Xsh int bus vcm smpa smpab smpb smpbb sel selb rst en enb ibb vddb 0 sh_buffer

* bus: 5 pF wire (estimated), held 1 V off through 1 kohm and an hv T-gate
Cbus bus 0 5p
Vpre vpre 0 {vdd/2 - 1}
Rpre vpre busd 1k
XPN busd pre bus 0 sg13_hv_nmos w=10u l=0.45u
XPP busd preb bus vdda sg13_hv_pmos w=20u l=0.4u

* follower check: a second buffer, always on, unity gain into 5 pF, input through 1 kohm
Vfoli fonr 0 {vddd}
Xlfol fonr fon fonb vddd vdda 0 level_shifter
Xbias3 vcm vdda 0 ibo3 ibb3 bias
Vfol vfol 0 {vdd/2}
Rfol vfol fin 1k
Xfol fin fout fout fon fonb ibb3 vdda 0 miller_buf
Cfol fout 0 5p

* level shifter latches start in the state of their inputs, both buffers near their levels
* (parked, and on as a follower); without this the op fell back to a transient at ss_cold
.nodeset v(xlsmp.x)=0 v(xlsmp.y)={vdd} v(xlpre.x)=0 v(xlpre.y)={vdd} v(xlen.x)={vdd} v(xlen.y)=0
+ v(xlfol.x)=0 v(xlfol.y)={vdd} v(ibb)={vdd-0.8} v(ibb3)={vdd-0.8} v(xsh.hold_a)={vdd/2}
+ v(xsh.hold_b)={vdd/2} v(xsh.bin)={vdd/2} v(xlsmpb.x)={vdd} v(xlsmpb.y)=0 v(xlsel.x)=0 v(xlsel.y)={vdd}
+ v(xlrst.x)=0 v(xlrst.y)={vdd}
+ v(xsh.xbuf.d1)={vdd-0.03} v(xsh.xbuf.n1)={vdd-0.8} v(xsh.xbuf.tail)=1.14 v(xsh.xbuf.d6)={vdd}
+ v(xsh.xbuf.d7)=0 v(xsh.xbuf.tn)=0 v(xsh.xbuf.vbn)=0.8
+ v(xfol.d1)={vdd-0.8} v(xfol.n1)={vdd-0.8} v(xfol.d6)={vdd/2} v(xfol.d7)={vdd/2} v(xfol.tail)=0.63
+ v(xfol.tn)=0.63 v(xfol.vbn)=0.8 v(fout)={vdd/2}

.csparam vcm_c = {vdd/2}
.csparam vddd_c = {vddd}
.control
save v(bus) v(eni) i(vddb) v(fin) v(fout)
* follower error at VCM - 0.5 V and VCM + 0.5 V; these operating points
* also hold the parked buffer, with no shunt on any node
alter vfol dc = $&vcm_c - 0.5
op
let follow_err_lo_mv = 1e3*(v(fout) - v(fin))
print follow_err_lo_mv
alter vfol dc = $&vcm_c + 0.5
op
let follow_err_hi_mv = 1e3*(v(fout) - v(fin))
print follow_err_hi_mv
alter vfol dc = $&vcm_c

* rising step: bus from VCM - 1 V
tran 0.1n 1.8u 0 0.2n
meas tran t_en when v(eni) = $&vddd_c/2 rise = 1
meas tran v_final find v(bus) at = 1.8u
let err = abs(v(bus) - v_final)
meas tran t_last when err = 0.5m fall = last
let t_rise_ns = 1e9*(t_last - t_en)
print t_rise_ns
* bus and enable waveform, for the datasheet's settling plot
wrdata settle_rise.txt v(bus) v(eni)
* slew over 20 % to 80 % of the step
let v20 = vcm_c - 0.8
let v80 = vcm_c - 0.2
meas tran t20 when v(bus) = $&v20 rise = 1
meas tran t80 when v(bus) = $&v80 rise = 1
let slew_rise_vus = 0.6e-6/(t80 - t20)
print slew_rise_vus
set rise_ns = "$&t_rise_ns"
meas tran parked_ua avg i(vddb) from = 1.3u to = 1.5u
meas tran on_ua avg i(vddb) from = 1.7u to = 1.8u
let buf_parked_ua = -1e6*parked_ua
let buf_on_ua = -1e6*on_ua
print buf_parked_ua buf_on_ua

* falling step: bus from VCM + 1 V
alter vpre dc = $&vcm_c + 1
tran 0.1n 1.8u 0 0.2n
meas tran t_en when v(eni) = $&vddd_c/2 rise = 1
meas tran v_final find v(bus) at = 1.8u
let err = abs(v(bus) - v_final)
meas tran t_last when err = 0.5m fall = last
let t_fall_ns = 1e9*(t_last - t_en)
print t_fall_ns
wrdata settle_fall.txt v(bus) v(eni)
* slew over 20 % to 80 % of the step
let v20 = vcm_c + 0.8
let v80 = vcm_c + 0.2
meas tran t20 when v(bus) = $&v20 fall = 1
meas tran t80 when v(bus) = $&v80 fall = 1
let slew_fall_vus = 0.6e-6/(t80 - t20)
print slew_fall_vus

let t_settle_ns = max($rise_ns, t_fall_ns)
print t_settle_ns

.endc
.end
