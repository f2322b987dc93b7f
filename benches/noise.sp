* noise: electronics noise over the 8.3 us window, referred to integrator charge
* Method: .noise estimates, as ngspice has no periodic noise analysis and its devices are silent
* in transient. In copy F the OTA, as a follower, holds the summing node at VCM; the current it
* feeds in is the current noise into the integrator, which the post script integrates with
* |sin(pi f T)/(pi f)|^2 from 1 Hz. The OTA's own noise on that node is taken once more, at the
* sample. Copy I closes the integrator and gives the OTA's noise on sum when rst opens and the
* buffer's noise on the bus in its slot, each taken once. kT/C of the C_int reset and of the S/H
* come from the netlist's capacitances. Bolometers are shunted and noiseless, top plates are pinned
* by noiseless paths of over 1 Tohm at gate voltages searched so that the op shows 1.000 V across the
* detector and the load current within 1 % of it, as a code within one LSB would.
.include ../cells/offset_load.spice
.include ../cells/bias_dac.spice
.include ../cells/offset_dac.spice
.include ../cells/front_end.spice
.include ../cells/integrator.spice
.include ../cells/sh_buffer.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmx vcmx 0 {vdd/2}

* static logic: mid codes, dac_rst low, row_en high
Vhigh hi 0 {vddd}
XLSf0 0 kf0 kbf0 vddd vdda 0 level_shifter
XLSf1 0 kf1 kbf1 vddd vdda 0 level_shifter
XLSf2 0 kf2 kbf2 vddd vdda 0 level_shifter
XLSf3 0 kf3 kbf3 vddd vdda 0 level_shifter
XLSf4 0 kf4 kbf4 vddd vdda 0 level_shifter
XLSf5 0 kf5 kbf5 vddd vdda 0 level_shifter
XLSf6 hi kf6 kbf6 vddd vdda 0 level_shifter
XLSf7 0 kf7 kbf7 vddd vdda 0 level_shifter
XLSf8 0 kf8 kbf8 vddd vdda 0 level_shifter
XLSf9 0 kf9 kbf9 vddd vdda 0 level_shifter
XLSf10 0 kf10 kbf10 vddd vdda 0 level_shifter
XLSf11 0 kf11 kbf11 vddd vdda 0 level_shifter
XLSf12 0 kf12 kbf12 vddd vdda 0 level_shifter
XLSf13 hi kf13 kbf13 vddd vdda 0 level_shifter
XLSf14 0 kf14 kbf14 vddd vdda 0 level_shifter
XLSf15 0 kf15 kbf15 vddd vdda 0 level_shifter
XLSf16 0 kf16 kbf16 vddd vdda 0 level_shifter
XLSf17 0 kf17 kbf17 vddd vdda 0 level_shifter
XLSf18 0 kf18 kbf18 vddd vdda 0 level_shifter
XLSf19 0 kf19 kbf19 vddd vdda 0 level_shifter
XLSf20 hi kf20 kbf20 vddd vdda 0 level_shifter
XLSf21 0 kf21 kbf21 vddd vdda 0 level_shifter
XLSf22 0 kf22 kbf22 vddd vdda 0 level_shifter
XLSf23 0 kf23 kbf23 vddd vdda 0 level_shifter
XLSf24 0 kf24 kbf24 vddd vdda 0 level_shifter
XLSf25 0 kf25 kbf25 vddd vdda 0 level_shifter
XLSf26 0 kf26 kbf26 vddd vdda 0 level_shifter
XLSf27 hi kf27 kbf27 vddd vdda 0 level_shifter
XLDf 0 drstf drstbf vddd vdda 0 level_shifter
XLRf hi rowf rowbf vddd vdda 0 level_shifter
XLSi0 0 ki0 kbi0 vddd vdda 0 level_shifter
XLSi1 0 ki1 kbi1 vddd vdda 0 level_shifter
XLSi2 0 ki2 kbi2 vddd vdda 0 level_shifter
XLSi3 0 ki3 kbi3 vddd vdda 0 level_shifter
XLSi4 0 ki4 kbi4 vddd vdda 0 level_shifter
XLSi5 0 ki5 kbi5 vddd vdda 0 level_shifter
XLSi6 hi ki6 kbi6 vddd vdda 0 level_shifter
XLSi7 0 ki7 kbi7 vddd vdda 0 level_shifter
XLSi8 0 ki8 kbi8 vddd vdda 0 level_shifter
XLSi9 0 ki9 kbi9 vddd vdda 0 level_shifter
XLSi10 0 ki10 kbi10 vddd vdda 0 level_shifter
XLSi11 0 ki11 kbi11 vddd vdda 0 level_shifter
XLSi12 0 ki12 kbi12 vddd vdda 0 level_shifter
XLSi13 hi ki13 kbi13 vddd vdda 0 level_shifter
XLSi14 0 ki14 kbi14 vddd vdda 0 level_shifter
XLSi15 0 ki15 kbi15 vddd vdda 0 level_shifter
XLSi16 0 ki16 kbi16 vddd vdda 0 level_shifter
XLSi17 0 ki17 kbi17 vddd vdda 0 level_shifter
XLSi18 0 ki18 kbi18 vddd vdda 0 level_shifter
XLSi19 0 ki19 kbi19 vddd vdda 0 level_shifter
XLSi20 hi ki20 kbi20 vddd vdda 0 level_shifter
XLSi21 0 ki21 kbi21 vddd vdda 0 level_shifter
XLSi22 0 ki22 kbi22 vddd vdda 0 level_shifter
XLSi23 0 ki23 kbi23 vddd vdda 0 level_shifter
XLSi24 0 ki24 kbi24 vddd vdda 0 level_shifter
XLSi25 0 ki25 kbi25 vddd vdda 0 level_shifter
XLSi26 0 ki26 kbi26 vddd vdda 0 level_shifter
XLSi27 hi ki27 kbi27 vddd vdda 0 level_shifter
XLDi 0 drsti drstbi vddd vdda 0 level_shifter
XLRi hi rowi rowbi vddd vdda 0 level_shifter

* gate pins: noiseless integrating servos to searched levels. DC gain 1e5 into 1e-10 A/V holds each
* top plate within microvolts against the reset switches' leakage, and the pin is over 10 Tohm at 1 Hz
Vpinp pinp 0 1.5
Vpinn pinn 0 1.0
Bsgpfin 0 sgpf i = (v(pinp) - v(gpf)) * 1e-3 - v(sgpf) * 1e-8
Csgpf sgpf 0 1
Bsgpf 0 gpf i = v(sgpf) * 1e-10
Bsgnfin 0 sgnf i = (v(pinn) - v(gnf)) * 1e-3 - v(sgnf) * 1e-8
Csgnf sgnf 0 1
Bsgnf 0 gnf i = v(sgnf) * 1e-10
Bsgpiin 0 sgpi i = (v(pinp) - v(gpi)) * 1e-3 - v(sgpi) * 1e-8
Csgpi sgpi 0 1
Bsgpi 0 gpi i = v(sgpi) * 1e-10
Bsgniin 0 sgni i = (v(pinn) - v(gni)) * 1e-3 - v(sgni) * 1e-8
Csgni sgni 0 1
Bsgni 0 gni i = v(sgni) * 1e-10
* top-plate capacitance probe, off except for its own .ac
Iinj 0 gnf dc 0 ac 0
Bpinpf gpf pinp i = v(gpf, pinp) * 1e-12
Bpinnf gnf pinn i = v(gnf, pinn) * 1e-12
Bpinpi gpi pinp i = v(gpi, pinp) * 1e-12
Bpinni gni pinn i = v(gni, pinn) * 1e-12

* detector bolometers, shunted (noiseless), behind their pixel's closed row switch. The switch is
* the pixel array's, not the channel's: its noise is printed apart and left out of the ratio
Vdetf vdda topf 0
XBf topf pf bolometer r25=100k shunt=1
XRSf colf 0 pf vdda sg13_hv_pmos w=2u l=0.4u
Ccolf colf 0 0.5p
Vdeti vdda topi 0
XBi topi pi bolometer r25=100k shunt=1
XRSi coli 0 pi vdda sg13_hv_pmos w=2u l=0.4u
Ccoli coli 0 0.5p

* copy F: the OTA as a follower holds the summing node at VCM plus its own noise, as the
* integrator's loop does; v(meas) is the current it feeds in, so the OTA's noise reaches it
* through the front end's output conductance and C_sum, and is weighted over the window
Rcmf vcmx vcmf 1k
XBIASF vcmf vdda 0 ibof ibbf bias
XOTAF vcmf hold hold ibof vdda 0 ota_fc
XF vdda 0 vcmf colf detf sumf gpf gnf rowf rowbf drstf kf0 kf1 kf2 kf3 kf4 kf5 kf6 kf7 kf8 kf9 kf10 kf11 kf12 kf13 kf14 kf15 kf16 kf17 kf18 kf19 kf20 kf21 kf22 kf23 kf24 kf25 kf26 kf27 front_end
Vsense hold held 0
Vac held sumf dc 0 ac 1
Hmeas meas 0 Vsense 1

* input capacitance of the OTA at a still output, for C_sum
Rcmc vcmx vcmc 1k
XBIASC vcmc vdda 0 iboc ibbc bias
Vinn innc vcmc dc 0 ac 0
Vout outc vcmc 0
XOTAC vcmc innc outc iboc vdda 0 ota_fc

* copy I: the integrator closed, the S/H and the buffer onto 5 pF
Rcmi vcmx vcmi 1k
XBIASI vcmi vdda 0 iboi ibbi bias
XFI vdda 0 vcmi coli deti sumi gpi gni rowi rowbi drsti ki0 ki1 ki2 ki3 ki4 ki5 ki6 ki7 ki8 ki9 ki10 ki11 ki12 ki13 ki14 ki15 ki16 ki17 ki18 ki19 ki20 ki21 ki22 ki23 ki24 ki25 ki26 ki27 front_end
* reset closed while the gate pins are searched, so copy I can sink any imbalance
Vrst rstl 0 {vddd}
Vsmp smpl 0 {vddd}
Ven enl 0 {vddd}
XLRST rstl irst irstb vddd vdda 0 level_shifter
XLSMP smpl smp smpb vddd vdda 0 level_shifter
XLEN enl en enb vddd vdda 0 level_shifter
XINTI sumi inti vcmi irst irstb iboi vdda 0 integrator
XSHI inti busi smp smpb en enb ibbi vdda 0 sh_buffer
Cintw inti 0 0.2p
Cbus busi 0 5p
* DC servo across C_int: noiseless, DC gain 1e5 and 1 pA/V into sum, loop gain 1e-5 at 1 Hz
Bservo_in 0 servo i = (v(inti) - v(vcmi)) * 1e-3 - v(servo) * 1e-8
Cservo servo 0 1
Bservo 0 sumi i = v(servo) * 1e-12

* bolometer temperature for the Johnson reference
Btemp tb 0 v = temper + 273.15
Rtemp tb 0 1meg noisy=0

* 1 Tohm from every node: the hold node floats while smp is open, and so do the
* parked buffer's sources; 4kT/1e12 is far below any source counted here
.options rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
* Each analysis makes a new plot, so values that must outlive one are kept in shell variables.

* bias gate: 1.000 V across the detector, by secant steps
set g0 = 1.4
set g1 = 1.5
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

* offset gate: load current equal to the detector's
set h0 = 0.9
set h1 = 1.0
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
alter vinn acmag = 0
alter iinj acmag = 1
ac lin 1 10k 10k
let c_top_offset = 1 / (62831.853 * abs(imag(v(gnf))))
print c_top_offset
alter iinj acmag = 0
alter vac acmag = 1
op
let c_int = @c.xinti.xloop.xci.c1[capacitance]
let c_sh = @c.xshi.xcs.c1[capacitance]
let t_window = 8.3e-6
print c_int c_sh t_window

* copy F: current into the held summing node
noise v(meas) vac dec 10 1 1g 1
setplot previous
wrdata noise_front.txt all

* copy F: the OTA's noise on the held node, for the sample
noise v(hold) vac dec 10 1 1g 1
setplot previous
wrdata noise_hold.txt all

* copy I integrating, smp closed: the buffer on the bus
alter vrst dc = 0
op
let int_offset_mv = 1000 * (v(inti) - v(vcmi))
print int_offset_mv
let vh = v(vddd)
set vh = "$&vh"
noise v(busi) vac dec 10 1 1g 1
setplot previous
wrdata noise_bus.txt all

* copy I in reset, smp open: the OTA's noise on sum, frozen when rst opens
alter vrst dc = $vh
alter vsmp dc = 0
alter ven dc = 0
noise v(sumi) vac dec 10 1 1g 1
setplot previous
wrdata noise_rst.txt all
.endc
.end
