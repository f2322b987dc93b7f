* Stability: integrator loop in the six states of the row timing and the bus buffer, Middlebrook double injection
.include ../cells/integrator.spice
.include ../cells/sh_buffer.spice

* up to 400 direct Newton steps in each operating point before gmin stepping: with 100, at the
* crossing sf the MN1 gate search's second op failed gmin and source stepping, fell back to a
* transient op and left int railed (crossed stability at sf, schematic, 2026-12-21)
.options itl1=400

* supplies, VCM through 1 kohm
Vdda vdda 0 {vdd}
Vcmr vcmr 0 dc {vdd/2} ac 0
Rcm vcmr vcm 1k
Xbias vcm vdda 0 ibo ibb bias

* front end: shunted detector, column switch and MP1, MN1 with its row switch on
Xdet vdda column bolometer r25=100k shunt=1
Xin column det gate_p sum row_en 0 gate_n src vdda 0 input_stage
XB1 src 0 bolometer r25=100k shunt=1
XB2 src 0 bolometer r25=100k shunt=1
XB3 src 0 bolometer r25=100k shunt=1
Vrow row_en 0 {vdd}
* DAC outputs: top plates (17 pF, 40 pF estimated) held at mid-range
Vgp gate_pr 0 {vdd/2}
Rgp gate_pr gate_p 1k
Cgp gate_p 0 17p
Vgn gate_nr 0 0.95
Rgn gate_nr gate_n 1k
Cgn gate_n 0 40p

* integrator with its loop cut at the OTA's inverting input
Xint sum fb int vcm rst rstb ibo vdda 0 integrator_stage
Vinj fb sum dc 0 ac 0
Iinj 0 fb dc 0 ac 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* ping-pong S/H and parked bus buffer as the integrator's output load; the operating point
* is taken integrating on A, the buffer on B
Xsh int bus vcm smpa smpab smpb smpbb sel selb rst ben benb ibb vdda 0 sh_buffer
Vsmpa smpa 0 {vdd}
Vsmpab smpab 0 0
Vsmpb smpb 0 0
Vsmpbb smpbb 0 {vdd}
Vsel sel 0 0
Vselb selb 0 {vdd}
Vben ben 0 0
Vbenb benb 0 {vdd}
* bus wire 5 pF, estimated
Cbus bus 0 5p

* operating point: 1e12 H across C_int (over 6 Tohm from 1 Hz up) closes the
* OTA's loop at DC only; the MN1 gate is trimmed below so it carries no current
Lfb int sum 1e12

* operating point: a C_sh holds its sample behind an open T-gate, whose leakage
* alone leaves no operating point; 1 Gohm noiseless to int (corner 16 Hz, over
* the hot leakage) gives each the sampled level. The parked buffer and the
* parked bus need no such path.
Rholda xsh.hold_a int 1e9 noisy=0
Rholdb xsh.hold_b int 1e9 noisy=0

* bus buffer alone in unity gain into 5 pF, cut at its inverting input
Vbon bon 0 {vdd}
Vboff boff 0 0
Xbuf vcm bx bout bon boff ibb2 vdda 0 miller_buf
Xbias2 vcm vdda 0 ibo2 ibb2 bias
Vbinj bx bout dc 0 ac 0
Ibinj 0 bx dc 0 ac 0
Cbout bout 0 5p

.csparam vdd_c = {vdd}
.control
save all
set tvsuffix = ".tv"

* MN1 gate: secant steps null the detector-load imbalance in C_int's DC path
set vg0 = 0.95
alter vgn dc = $vg0
op
let probe = i(lfb)
set i0 = "$&probe"
set vg1 = 0.97
alter vgn dc = $vg1
op
let probe = i(lfb)
set i1 = "$&probe"
set n = 0
let go = abs($i1) gt 1e-10
while $&go
  let next = ($vg1) - ($i1)*(($vg1) - ($vg0))/(($i1) - ($i0))
  set vg0 = "$vg1"
  set i0 = "$i1"
  set vg1 = "$&next"
  alter vgn dc = $vg1
  op
  let probe = i(lfb)
  set i1 = "$&probe"
  let m = $n + 1
  set n = "$&m"
  let go = abs($i1) gt 1e-10 and abs($i1 - $i0) gt 1e-15 and $n lt 8
end
let imbalance_na = 1e9*i(lfb)
let mn1_gate_v = $vg1
let hold_a_v = v(xsh.hold_a)
let hold_b_v = v(xsh.hold_b)
let int_v = v(int)
print imbalance_na mn1_gate_v hold_a_v hold_b_v int_v

* op check: a railed OTA would give the margins of another loop
let off_int = abs(v(int) - v(vcm))
let off_hold = max(abs(v(xsh.hold_a) - v(vcm)), abs(v(xsh.hold_b) - v(vcm)))
let bad = off_int gt 0.05 or off_hold gt 0.05 or abs(imbalance_na) gt 10
if $&bad
  echo Error: the operating point is not the working loop's (int, hold or imbalance off)
  quit
end

* each state: series voltage then shunt current injected at the cut;
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(return)/v(forward), Ti = i(return)/i(forward)
* the states of the ping-pong timing, with A as the row's own side (B's are the same)

* state 1, reset state before the first blanking row: rst closed, both C_sh on int
alter vrst dc = $&vdd_c
alter vrstb dc = 0
alter vsmpa dc = $&vdd_c
alter vsmpab dc = 0
alter vsmpb dc = $&vdd_c
alter vsmpbb dc = 0
alter vsel dc = 0
alter vselb dc = $&vdd_c
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1 1g
let tv = -v(sum)/v(fb)
set first = "$curplot"
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g
let iy = i(vinj)
let ti = iy/(1 - iy)
let tv = $first$tvsuffix
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ota_gain_db find tdb at = 1
meas ac int_wait_ugf_hz when tdb = 0
meas ac int_wait_phase find tph at = $&int_wait_ugf_hz
let int_wait_pm_deg = 180 + int_wait_phase
print int_wait_pm_deg
set pm_wait = "$&int_wait_pm_deg"
alter iinj acmag = 0

* state 2, reset, cycles 0 to 9: rst closed, the row's own C_sh (A) on int, the buffer on B
alter vrst dc = $&vdd_c
alter vrstb dc = 0
alter vsmpa dc = $&vdd_c
alter vsmpab dc = 0
alter vsmpb dc = 0
alter vsmpbb dc = $&vdd_c
alter vsel dc = 0
alter vselb dc = $&vdd_c
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1 1g
let tv = -v(sum)/v(fb)
set first = "$curplot"
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g
let iy = i(vinj)
let ti = iy/(1 - iy)
let tv = $first$tvsuffix
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac int_rst_ugf_hz when tdb = 0
meas ac int_rst_phase find tph at = $&int_rst_ugf_hz
let int_rst_pm_deg = 180 + int_rst_phase
print int_rst_pm_deg
set pm_rst = "$&int_rst_pm_deg"
alter iinj acmag = 0

* state 3, reset, cycles 94 to 99: rst closed, both sample switches open, the buffer on A, B cleared
alter vrst dc = $&vdd_c
alter vrstb dc = 0
alter vsmpa dc = 0
alter vsmpab dc = $&vdd_c
alter vsmpb dc = 0
alter vsmpbb dc = $&vdd_c
alter vsel dc = $&vdd_c
alter vselb dc = 0
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1 1g
let tv = -v(sum)/v(fb)
set first = "$curplot"
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g
let iy = i(vinj)
let ti = iy/(1 - iy)
let tv = $first$tvsuffix
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac int_rst_open_ugf_hz when tdb = 0
meas ac int_rst_open_phase find tph at = $&int_rst_open_ugf_hz
let int_rst_open_pm_deg = 180 + int_rst_open_phase
print int_rst_open_pm_deg
set pm_rst_open = "$&int_rst_open_pm_deg"
alter iinj acmag = 0

* state 4, integrating, cycles 10 to 83: own C_sh (A) on int, the buffer on B
alter vrst dc = 0
alter vrstb dc = $&vdd_c
alter vsmpa dc = $&vdd_c
alter vsmpab dc = 0
alter vsmpb dc = 0
alter vsmpbb dc = $&vdd_c
alter vsel dc = 0
alter vselb dc = $&vdd_c
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1 1g
let tv = -v(sum)/v(fb)
set first = "$curplot"
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g
let iy = i(vinj)
let ti = iy/(1 - iy)
let tv = $first$tvsuffix
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac int_track_ugf_hz when tdb = 0
meas ac int_track_phase find tph at = $&int_track_ugf_hz
let int_track_pm_deg = 180 + int_track_phase
print int_track_pm_deg
set pm_track = "$&int_track_pm_deg"
alter iinj acmag = 0

* state 5, integrating, cycles 84 to 92: own C_sh (A) on int and the buffer's input on it through A's select
alter vrst dc = 0
alter vrstb dc = $&vdd_c
alter vsmpa dc = $&vdd_c
alter vsmpab dc = 0
alter vsmpb dc = 0
alter vsmpbb dc = $&vdd_c
alter vsel dc = $&vdd_c
alter vselb dc = 0
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1 1g
let tv = -v(sum)/v(fb)
set first = "$curplot"
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g
let iy = i(vinj)
let ti = iy/(1 - iy)
let tv = $first$tvsuffix
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac int_track_sel_ugf_hz when tdb = 0
meas ac int_track_sel_phase find tph at = $&int_track_sel_ugf_hz
let int_track_sel_pm_deg = 180 + int_track_sel_phase
print int_track_sel_pm_deg
set pm_track_sel = "$&int_track_sel_pm_deg"
alter iinj acmag = 0

* state 6, cycle 93: rst still open after the sample instant, both sample switches open, the buffer on A
alter vrst dc = 0
alter vrstb dc = $&vdd_c
alter vsmpa dc = 0
alter vsmpab dc = $&vdd_c
alter vsmpb dc = 0
alter vsmpbb dc = $&vdd_c
alter vsel dc = $&vdd_c
alter vselb dc = 0
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1 1g
let tv = -v(sum)/v(fb)
set first = "$curplot"
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g
let iy = i(vinj)
let ti = iy/(1 - iy)
let tv = $first$tvsuffix
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac int_open_ugf_hz when tdb = 0
meas ac int_open_phase find tph at = $&int_open_ugf_hz
let int_open_pm_deg = 180 + int_open_phase
print int_open_pm_deg
set pm_open = "$&int_open_pm_deg"
alter iinj acmag = 0

* worst integrator state
let int_pm_deg = $pm_wait
if $pm_rst < int_pm_deg
  let int_pm_deg = $pm_rst
end
if $pm_rst_open < int_pm_deg
  let int_pm_deg = $pm_rst_open
end
if $pm_track < int_pm_deg
  let int_pm_deg = $pm_track
end
if $pm_track_sel < int_pm_deg
  let int_pm_deg = $pm_track_sel
end
if $pm_open < int_pm_deg
  let int_pm_deg = $pm_open
end
print int_pm_deg

* noise frozen on sum when rst opens: reset with the own C_sh on int, integrated from 1 Hz
alter vrst dc = $&vdd_c
alter vrstb dc = 0
alter vsmpa dc = $&vdd_c
alter vsmpab dc = 0
alter vsmpb dc = 0
alter vsmpbb dc = $&vdd_c
alter vsel dc = 0
alter vselb dc = $&vdd_c
alter vcmr acmag = 1
noise v(sum) vcmr dec 20 1 1g
let sum_rst_noise_uv = 1e6*onoise_total
print sum_rst_noise_uv
alter vcmr acmag = 0

* bus buffer
alter vbinj acmag = 1
alter ibinj acmag = 0
ac dec 20 1 1g
let tv = -v(bout)/v(bx)
set first = "$curplot"
alter vbinj acmag = 0
alter ibinj acmag = 1
ac dec 20 1 1g
let iy = i(vbinj)
let ti = iy/(1 - iy)
let tv = $first$tvsuffix
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac buf_ugf_hz when tdb = 0
meas ac buf_phase find tph at = $&buf_ugf_hz
let buf_pm_deg = 180 + buf_phase
print buf_pm_deg
alter ibinj acmag = 0
.endc
.end
