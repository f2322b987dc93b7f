* noise bench, front deck: copies F and C, the gate searches, the capacitances and copy F's spectra
* The noise bench (benches/noise.py) runs three decks: this one, then the integrator deck (copy I)
* at the gate pins found here, then the probe deck. Copy I solves apart from copies F and C: in
* one deck of all three, every operating point at ss_cold took one to two minutes, and each noise
* analysis solves on ngspice's SPARSE solver, not KLU, so every equation that it carries costs.
* Method of the three decks. ngspice has no periodic noise analysis and its devices are silent in transient, so each
* term is a .noise estimate at the instant or over the window where it acts, counted once:
* - window: copy I integrating with its own C_sh (A) on int, as the ping-pong S/H has it from cycle
*   0 to the sample; a front-end generator's noise on A's hold node times
*   2 pi f C_int is the current it puts on C_int through the loop and the S/H, integrated with
*   |sin(pi f T)/(pi f)|^2 from 1 Hz. What rises above its flat low-frequency level is counted
*   at both ends of the window there, so half of it is kept: the end at rst's fall is the reset
*   term's. For MN1 that rise is its noise above the source corner, printed apart.
* - sample: the same state; the white noise of the OTA and the rest of the integrator on hold,
*   times C_int^2 (noise gain 1 + C_sum/C_int included), flat below 1/T, where its rise is the
*   current it drives through the front end's conductance, counted in copy F's window.
* - OTA flicker: copy F, a follower that holds the front end: once on its output times C_int^2,
*   and through the front end over the window.
* - reset: copy I in reset with its own C_sh joined (cycles 0 to 9), the buffer parked on the other
*   side; the white part of Q = (C_int + C_sum) v(sum) - C_int v(int),
*   frozen when rst opens. It holds the reset switch's kT/C; flicker is left to the window.
* - S/H kT/C from the netlist's C_sh; on the bus in the late slot, the buffer's own generators and
*   those of the select switch through which it reads the held side.
* Probes check that a fully-on hv switch and the kit's poly resistors give kT/C on 10 pF.
* Bolometers are shunted and noiseless; top plates are pinned by noiseless paths of over 1 Tohm
* at gate voltages searched so that the op shows 1.000 V across the detector and the load current
* within 1 % of it, as a code within one LSB would.

Vdda vdda 0 {vdd}
Vcmx vcmx 0 {vdd/2}

* static logic: mid codes, dac_rst low, row_en high
* copy F's bottom plates at the same static levels from ideal sources: its front end's own
* generators are not counted (copy I's are), and its 30 shifters' latches made the operating
* points at ss_cold take minutes
Vkf0 kf0 0 0
Vkbf0 kbf0 0 {vdd}
Vkf1 kf1 0 0
Vkbf1 kbf1 0 {vdd}
Vkf2 kf2 0 0
Vkbf2 kbf2 0 {vdd}
Vkf3 kf3 0 0
Vkbf3 kbf3 0 {vdd}
Vkf4 kf4 0 0
Vkbf4 kbf4 0 {vdd}
Vkf5 kf5 0 0
Vkbf5 kbf5 0 {vdd}
Vkf6 kf6 0 {vdd}
Vkbf6 kbf6 0 0
Vkf7 kf7 0 0
Vkbf7 kbf7 0 {vdd}
Vkf8 kf8 0 0
Vkbf8 kbf8 0 {vdd}
Vkf9 kf9 0 0
Vkbf9 kbf9 0 {vdd}
Vkf10 kf10 0 0
Vkbf10 kbf10 0 {vdd}
Vkf11 kf11 0 0
Vkbf11 kbf11 0 {vdd}
Vkf12 kf12 0 0
Vkbf12 kbf12 0 {vdd}
Vkf13 kf13 0 {vdd}
Vkbf13 kbf13 0 0
Vkf14 kf14 0 0
Vkbf14 kbf14 0 {vdd}
Vkf15 kf15 0 0
Vkbf15 kbf15 0 {vdd}
Vkf16 kf16 0 0
Vkbf16 kbf16 0 {vdd}
Vkf17 kf17 0 0
Vkbf17 kbf17 0 {vdd}
Vkf18 kf18 0 0
Vkbf18 kbf18 0 {vdd}
Vkf19 kf19 0 0
Vkbf19 kbf19 0 {vdd}
Vkf20 kf20 0 {vdd}
Vkbf20 kbf20 0 0
Vkf21 kf21 0 0
Vkbf21 kbf21 0 {vdd}
Vkf22 kf22 0 0
Vkbf22 kbf22 0 {vdd}
Vkf23 kf23 0 0
Vkbf23 kbf23 0 {vdd}
Vkf24 kf24 0 0
Vkbf24 kbf24 0 {vdd}
Vkf25 kf25 0 0
Vkbf25 kbf25 0 {vdd}
Vkf26 kf26 0 0
Vkbf26 kbf26 0 {vdd}
Vkf27 kf27 0 {vdd}
Vkbf27 kbf27 0 0
Vdrstf drstf 0 0
Vdrstbf drstbf 0 {vdd}
Vrowf rowf 0 {vdd}
Vrowbf rowbf 0 0

* gate pins: noiseless integrating servos to searched levels. DC gain 1e5 into 1e-10 A/V holds each
* top plate within microvolts against the reset switches' leakage, and the pin is over 10 Tohm at 1 Hz
Vpinp pinp 0 1.5
Vpinn pinn 0 {0.993 - (vdd - 3.0) * 0.178}
Bsgpfin 0 sgpf i = (v(pinp) - v(gpf)) * 1e-3 - v(sgpf) * 1e-8
Csgpf sgpf 0 1
Bsgpf 0 gpf i = v(sgpf) * 1e-10
Bsgnfin 0 sgnf i = (v(pinn) - v(gnf)) * 1e-3 - v(sgnf) * 1e-8
Csgnf sgnf 0 1
Bsgnf 0 gnf i = v(sgnf) * 1e-10
* top-plate capacitance probe, off except for its own .ac
Iinj 0 gnf dc 0 ac 0
Bpinpf gpf pinp i = v(gpf, pinp) * 1e-12
Bpinnf gnf pinn i = v(gnf, pinn) * 1e-12

* detector bolometers, shunted (noiseless), behind their pixel's closed select switch. The switch
* is the pixel array's, not the channel's: its noise is printed apart and left out of the ratio.
* 24/0.4 um is the size the array needs for a share of 0.05 or less at ff_hot
Vdetf vdda topf 0
XBf topf pf bolometer r25=100k shunt=1
XRSf colf 0 pf vdda sg13_hv_pmos w=24u l=0.4u ng=2
* the column's other 127 pixels, unselected and lumped as in lethe/bench.py: their bolometers in
* parallel (100k/127, shunted at the substrate's temperature as the read pixel's) behind their select
* switches held off (gate at vdda, m = 127); Ccolf is the column line's wire
XBUf vdda puf bolometer r25=787.4 shunt=1
XRUf colf vdda puf vdda sg13_hv_pmos w=24u l=0.4u ng=2 m=127
Ccolf colf 0 0.5p

* copy F: the integrator stage as a follower, its output, fb and sum on one node that holds the
* summing node at VCM, rst open (C_int with both plates on that node); v(meas) is the current it
* feeds into the front end, v(hold) its own noise there. Following through the closed reset
* T-gate instead made every operating point at ss_cold take 2 to 4 minutes against 6 s
Rcmf vcmx vcmf 1k
XBIASF vcmf vdda 0 ibof ibbf bias
Vrstf rstf 0 0
Vrstbf rstbf 0 {vdd}
XOTAF hold hold hold vcmf rstf rstbf ibof vdda 0 integrator_stage
XF vdda 0 vcmf colf detf sumf gpf gnf rowf rowbf drstf kf0 kf1 kf2 kf3 kf4 kf5 kf6 kf7 kf8 kf9 kf10 kf11 kf12 kf13 kf14 kf15 kf16 kf17 kf18 kf19 kf20 kf21 kf22 kf23 kf24 kf25 kf26 kf27 front_end
Vsense hold held 0
Vac held sumf dc 0 ac 1
Hmeas meas 0 Vsense 1

* copy C: the integrator stage integrating (rst open), its output held still: the OTA's input
* capacitance at fb, for C_sum, and C_int as the current into the held output from a step on sum
Rcmc vcmx vcmc 1k
XBIASC vcmc vdda 0 iboc ibbc bias
Vinn innc vcmc dc 0 ac 0
Vsumc sumc vcmc dc 0 ac 0
Vout outc vcmc 0
Vrstc rstc 0 0
Vrstbc rstbc 0 {vdd}
XOTAC sumc innc outc vcmc rstc rstbc iboc vdda 0 integrator_stage

* bolometer temperature for the Johnson reference
Btemp tb 0 v = temper + 273.15
Rtemp tb 0 1meg noisy=0

* 1 Tohm from every node: a hold node floats while its sample switch is open, and so do the
* parked buffer's sources; 4kT/1e12 is far below any source counted here
.options rshunt=1e12

* start of the operating point, with up to 400 direct Newton steps before gmin stepping. Without
* it every op takes dynamic gmin stepping, about a minute; with the shifters' outputs and inner
* nodes left out, or 100 steps, it still did at ss_cold and ff_hot (noise bench, 2026-12-20). The
* shifters of rst, the sample switches, sel and en change state during the run and are left out
.options itl1=400
.nodeset v(ibof)={vdd-0.93} v(iboc)={vdd-0.93} v(xotaf.tail)={vdd/2+0.65} v(xotaf.x1)={vdd-0.43} v(xotaf.x2)={vdd-0.43} v(xotaf.pb)={vdd-1.22}
+ v(xotaf.pc)={vdd-1.45} v(xotaf.fold1)=0.49 v(xotaf.fold2)=0.49 v(xotaf.nb)=0.49 v(xotaf.vbn)=1.0 v(xotaf.vcn)=1.29
+ v(xotac.tail)={vdd/2+0.65} v(xotac.x1)={vdd-0.43} v(xotac.x2)={vdd-0.43} v(xotac.pb)={vdd-1.22} v(xotac.pc)={vdd-1.45} v(xotac.fold1)=0.49
+ v(xotac.fold2)=0.49 v(xotac.nb)=0.49 v(xotac.vbn)=1.0 v(xotac.vcn)=1.29 v(pf)={vdd-1} v(colf)={vdd-1.005}
+ v(detf)={vdd-1.01} v(xf.xin.drain)={vdd/2} v(xf.src)=0.3 v(hold)={vdd/2} v(held)={vdd/2} v(sumf)={vdd/2}
+ v(xotaf.load)={vdd/2} v(xotac.load)={vdd/2}

.csparam gate_p_guess = {0.89 + (vdd - 3.0) * 1.19}
.csparam gate_n_guess = {0.993 - (vdd - 3.0) * 0.178}
.control
set wr_vecnames
set wr_singlescale
* Each analysis makes a new plot, so values that must outlive one are kept in shell variables.

* bias gate: 1.000 V across the detector, by secant steps
* first guesses from the searched gates at ss_cold (0.89 V) and tt (1.25 V)
set g0 = "$&gate_p_guess"
let g = $g0 + 0.02
set g1 = "$&g"
alter vpinp dc = $g0
op
let e = v(vdda) - v(pf) - 1
set e0 = "$&e"
alter vpinp dc = $g1
op
let e = v(vdda) - v(pf) - 1
set e1 = "$&e"
set n = 0
let go = abs($e1) gt 0.0002
while $&go
  let g = $g1 - $e1 * ($g1 - $g0) / ($e1 - $e0)
  set g0 = $g1
  set e0 = $e1
  set g1 = "$&g"
  alter vpinp dc = $g1
  op
  let e = v(vdda) - v(pf) - 1
  set e1 = "$&e"
  let m = $n + 1
  set n = "$&m"
  let go = abs($e1) gt 0.0002 and $n lt 12
end

* offset gate: load current equal to the detector's; first guesses from the searched gates at
* ss_cold (0.993 V) and ff_hot (0.886 V)
set h0 = "$&gate_n_guess"
let h = $h0 + 0.005
set h1 = "$&h"
alter vpinn dc = $h0
op
let d = i(vsense)
set d0 = "$&d"
alter vpinn dc = $h1
op
let d = i(vsense)
set d1 = "$&d"
set n = 0
let go = abs($d1) gt 1e-9
while $&go
  let h = $h1 - $d1 * ($h1 - $h0) / ($d1 - $d0)
  set h0 = $h1
  set d0 = $d1
  set h1 = "$&h"
  alter vpinn dc = $h1
  op
  let d = i(vsense)
  set d1 = "$&d"
  let m = $n + 1
  set n = "$&m"
  let go = abs($d1) gt 1e-9 and $n lt 12
end

* op check: 1.000 +- 0.001 V, load within 1 %
op
let op_vbolo = v(vdda) - v(pf)
let i_det = i(vdetf)
let op_load_error_pct = 100 * i(vsense) / i_det
let r_bolo = op_vbolo / i_det
let t_bolo = v(tb)
let gate_p = v(gpf)
let gate_n = v(gnf)
print op_vbolo op_load_error_pct r_bolo t_bolo gate_p gate_n i_det
let bad = abs(op_vbolo - 1) gt 0.001
if $&bad
  echo Error: the op misses 1.000 V across the detector
  quit
end
let bad = abs(op_load_error_pct) gt 1
if $&bad
  echo Error: the op misses the load current by more than 1 %
  quit
end

* offset gate to load current
let d = i(vsense)
set d_before = "$&d"
let h = $h1 + 0.001
set h2 = "$&h"
alter vpinn dc = $h2
op
let gm_offset = abs(i(vsense) - $d_before) / 0.001
print gm_offset
alter vpinn dc = $h1

* capacitances from the netlist: summing node (front end, then the OTA's input), top plate
ac lin 1 10k 10k
let c_front = abs(imag(i(vsense))) / 62831.853
print c_front
set c_front = "$&c_front"
alter vac acmag = 0
alter vinn acmag = 1
ac lin 1 10k 10k
let c_ota_in = abs(imag(i(vinn))) / 62831.853
let c_sum = $c_front + c_ota_in
print c_ota_in c_sum
set c_sum = "$&c_sum"
alter vinn acmag = 0
alter vsumc acmag = 1
ac lin 1 10k 10k
let c_int = abs(imag(i(vout))) / 62831.853
set c_int = "$&c_int"
alter vsumc acmag = 0
alter iinj acmag = 1
ac lin 1 10k 10k
let c_top_offset = 1 / (62831.853 * abs(imag(v(gnf))))
print c_top_offset
alter iinj acmag = 0
alter vac acmag = 1
let c_int = $c_int
let t_window = 8.3e-6
print c_int t_window

* copy F: current into the held summing node, and the OTA's noise on it
noise v(meas) vac dec 10 1 1g 1
setplot previous
wrdata noise_front.txt all
noise v(hold) vac dec 10 1 1g 1
setplot previous
wrdata noise_hold.txt all


* the gate pins for the integrator deck
let pin_p = $g1
let pin_n = $h1
print pin_p pin_n
.endc
.end
