* noise: electronics noise over the 8.3 us window, referred to integrator charge
* Method. ngspice has no periodic noise analysis and its devices are silent in transient, so each
* term is a .noise estimate at the instant or over the window where it acts, counted once:
* - window: copy I integrating with smp closed; a front-end generator's noise on hold times
*   2 pi f C_int is the current it puts on C_int through the loop and the S/H, integrated with
*   |sin(pi f T)/(pi f)|^2 from 1 Hz. What rises above its flat low-frequency level is counted
*   at both ends of the window there, so half of it is kept: the end at rst's fall is the reset
*   term's. For MN1 that rise is its noise above the source corner, printed apart.
* - sample: the same state; the white noise of the OTA and the rest of the integrator on hold,
*   times C_int^2 (noise gain 1 + C_sum/C_int included), flat below 1/T, where its rise is the
*   current it drives through the front end's conductance, counted in copy F's window.
* - OTA flicker: copy F, a follower that holds the front end: once on its output times C_int^2,
*   and through the front end over the window.
* - reset: copy I in reset, smp open; the white part of Q = (C_int + C_sum) v(sum) - C_int v(int),
*   frozen when rst opens. It holds the reset switch's kT/C; flicker is left to the window.
* - S/H kT/C from the netlist's C_sh; the buffer's own generators on the bus in its slot.
* Probes check that a fully-on hv switch and the kit's poly resistors give kT/C on 10 pF.
* Bolometers are shunted and noiseless; top plates are pinned by noiseless paths of over 1 Tohm
* at gate voltages searched so that the op shows 1.000 V across the detector and the load current
* within 1 % of it, as a code within one LSB would.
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
Vpinn pinn 0 {0.993 - (vdd - 3.0) * 0.178}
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

* detector bolometers, shunted (noiseless), behind their pixel's closed select switch. The switch
* is the pixel array's, not the channel's: its noise is printed apart and left out of the ratio.
* 24/0.4 um is the size the array needs for a share of 0.05 or less at ff_hot
Vdetf vdda topf 0
XBf topf pf bolometer r25=100k shunt=1
XRSf colf 0 pf vdda sg13_hv_pmos w=24u l=0.4u ng=2
Ccolf colf 0 0.5p
Vdeti vdda topi 0
XBi topi pi bolometer r25=100k shunt=1
XRSi coli 0 pi vdda sg13_hv_pmos w=24u l=0.4u ng=2
Ccoli coli 0 0.5p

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
* DC path across C_int: 1e12 H, noiseless, closes the loop at DC only (corner 0.1 Hz, 1 % of
* C_int's current at 1 Hz). A servo in its place left the integrating op ill-conditioned: at tt it
* failed gmin and source stepping
Lcint inti sumi 1e12
* test current into sum, off except for its own .ac: C_int as the loop sees it
Iloop 0 sumi dc 0 ac 0
* charge frozen on sum when rst opens, in volts on 1 pF; gains set once C_sum is known
Eqs qs 0 sumi 0 1
Eqi q qs inti 0 -1

* noise probes: each device alone charges 10 pF from a stiff level, so it must give kT/C
Vprobe_p vprobe_p 0 {vdd - 1}
XPRP vprobe_p 0 probe_p vdda sg13_hv_pmos w=4u l=0.4u
Cprobe_p probe_p 0 10p
Vprobe_n vprobe_n 0 {vdd/2}
XPRN vprobe_n vdda probe_n 0 sg13_hv_nmos w=2u l=0.45u
Cprobe_n probe_n 0 10p
Vprobe_r vprobe_r 0 {vdd/2}
XPRR vprobe_r probe_r 0 rppd w=0.5u l=100u b=0
Cprobe_r probe_r 0 10p
XPRH vprobe_r probe_h 0 rhigh w=0.5u l=15u b=0
Cprobe_h probe_h 0 10p
* their sum through noiseless gains, for one sweep
Eprobe1 ps1 0 probe_p 0 1
Eprobe2 ps2 ps1 probe_n 0 1
Eprobe3 ps3 ps2 probe_r 0 1
Eprobe4 probe ps3 probe_h 0 1

* bolometer temperature for the Johnson reference
Btemp tb 0 v = temper + 273.15
Rtemp tb 0 1meg noisy=0

* 1 Tohm from every node: the hold node floats while smp is open, and so do the
* parked buffer's sources; 4kT/1e12 is far below any source counted here
.options rshunt=1e12

* start of the operating point, with up to 400 direct Newton steps before gmin stepping. Without
* it every op takes dynamic gmin stepping, about a minute; with the shifters' outputs and inner
* nodes left out, or 100 steps, it still did at ss_cold and ff_hot (noise bench, 2026-12-20). The
* shifters of rst, smp and en change state during the run and are left out
.options itl1=400
.nodeset v(ibof)={vdd-0.93} v(iboc)={vdd-0.93} v(iboi)={vdd-0.93} v(ibbi)={vdd-0.75}
+ v(xotaf.tail)={vdd/2+0.65} v(xotaf.x1)={vdd-0.43} v(xotaf.x2)={vdd-0.43} v(xotaf.pb)={vdd-1.22} v(xotaf.pc)={vdd-1.45}
+ v(xotaf.fold1)=0.49 v(xotaf.fold2)=0.49 v(xotaf.nb)=0.49 v(xotaf.vbn)=1.0 v(xotaf.vcn)=1.29
+ v(xotac.tail)={vdd/2+0.65} v(xotac.x1)={vdd-0.43} v(xotac.x2)={vdd-0.43} v(xotac.pb)={vdd-1.22} v(xotac.pc)={vdd-1.45}
+ v(xotac.fold1)=0.49 v(xotac.fold2)=0.49 v(xotac.nb)=0.49 v(xotac.vbn)=1.0 v(xotac.vcn)=1.29
+ v(xinti.xst.tail)={vdd/2+0.65} v(xinti.xst.x1)={vdd-0.43} v(xinti.xst.x2)={vdd-0.43} v(xinti.xst.pb)={vdd-1.22} v(xinti.xst.pc)={vdd-1.45}
+ v(xinti.xst.fold1)=0.49 v(xinti.xst.fold2)=0.49 v(xinti.xst.nb)=0.49 v(xinti.xst.vbn)=1.0 v(xinti.xst.vcn)=1.29
+ v(pf)={vdd-1} v(pi)={vdd-1} v(colf)={vdd-1.005} v(coli)={vdd-1.005} v(detf)={vdd-1.01} v(deti)={vdd-1.01}
+ v(xf.xin.drain)={vdd/2} v(xfi.xin.drain)={vdd/2} v(xf.src)=0.3 v(xfi.src)=0.3
+ v(sumi)={vdd/2} v(inti)={vdd/2} v(xinti.xst.load)={vdd/2} v(xshi.hold)={vdd/2} v(busi)={vdd/2}
+ v(xshi.xbuf.d1)={vdd-0.76} v(xshi.xbuf.n1)={vdd-0.76} v(xshi.xbuf.d6)={vdd/2} v(xshi.xbuf.d7)={vdd/2}
+ v(xshi.xbuf.tail)={vdd/2-0.85} v(xshi.xbuf.tn)={vdd/2-0.85} v(xshi.xbuf.vbn)=0.78
+ v(hold)={vdd/2} v(held)={vdd/2} v(sumf)={vdd/2} v(xotaf.load)={vdd/2} v(xotac.load)={vdd/2}
+ v(xlsi0.inb)={vddd} v(xlsi0.x)={vdd} v(xlsi0.y)=0 v(xlsi0.yb)={vdd} v(xlsi0.xb)=0 v(ki0)=0 v(kbi0)={vdd}
+ v(xlsi1.inb)={vddd} v(xlsi1.x)={vdd} v(xlsi1.y)=0 v(xlsi1.yb)={vdd} v(xlsi1.xb)=0 v(ki1)=0 v(kbi1)={vdd}
+ v(xlsi2.inb)={vddd} v(xlsi2.x)={vdd} v(xlsi2.y)=0 v(xlsi2.yb)={vdd} v(xlsi2.xb)=0 v(ki2)=0 v(kbi2)={vdd}
+ v(xlsi3.inb)={vddd} v(xlsi3.x)={vdd} v(xlsi3.y)=0 v(xlsi3.yb)={vdd} v(xlsi3.xb)=0 v(ki3)=0 v(kbi3)={vdd}
+ v(xlsi4.inb)={vddd} v(xlsi4.x)={vdd} v(xlsi4.y)=0 v(xlsi4.yb)={vdd} v(xlsi4.xb)=0 v(ki4)=0 v(kbi4)={vdd}
+ v(xlsi5.inb)={vddd} v(xlsi5.x)={vdd} v(xlsi5.y)=0 v(xlsi5.yb)={vdd} v(xlsi5.xb)=0 v(ki5)=0 v(kbi5)={vdd}
+ v(xlsi6.inb)=0 v(xlsi6.x)=0 v(xlsi6.y)={vdd} v(xlsi6.yb)=0 v(xlsi6.xb)={vdd} v(ki6)={vdd} v(kbi6)=0
+ v(xlsi7.inb)={vddd} v(xlsi7.x)={vdd} v(xlsi7.y)=0 v(xlsi7.yb)={vdd} v(xlsi7.xb)=0 v(ki7)=0 v(kbi7)={vdd}
+ v(xlsi8.inb)={vddd} v(xlsi8.x)={vdd} v(xlsi8.y)=0 v(xlsi8.yb)={vdd} v(xlsi8.xb)=0 v(ki8)=0 v(kbi8)={vdd}
+ v(xlsi9.inb)={vddd} v(xlsi9.x)={vdd} v(xlsi9.y)=0 v(xlsi9.yb)={vdd} v(xlsi9.xb)=0 v(ki9)=0 v(kbi9)={vdd}
+ v(xlsi10.inb)={vddd} v(xlsi10.x)={vdd} v(xlsi10.y)=0 v(xlsi10.yb)={vdd} v(xlsi10.xb)=0 v(ki10)=0 v(kbi10)={vdd}
+ v(xlsi11.inb)={vddd} v(xlsi11.x)={vdd} v(xlsi11.y)=0 v(xlsi11.yb)={vdd} v(xlsi11.xb)=0 v(ki11)=0 v(kbi11)={vdd}
+ v(xlsi12.inb)={vddd} v(xlsi12.x)={vdd} v(xlsi12.y)=0 v(xlsi12.yb)={vdd} v(xlsi12.xb)=0 v(ki12)=0 v(kbi12)={vdd}
+ v(xlsi13.inb)=0 v(xlsi13.x)=0 v(xlsi13.y)={vdd} v(xlsi13.yb)=0 v(xlsi13.xb)={vdd} v(ki13)={vdd} v(kbi13)=0
+ v(xlsi14.inb)={vddd} v(xlsi14.x)={vdd} v(xlsi14.y)=0 v(xlsi14.yb)={vdd} v(xlsi14.xb)=0 v(ki14)=0 v(kbi14)={vdd}
+ v(xlsi15.inb)={vddd} v(xlsi15.x)={vdd} v(xlsi15.y)=0 v(xlsi15.yb)={vdd} v(xlsi15.xb)=0 v(ki15)=0 v(kbi15)={vdd}
+ v(xlsi16.inb)={vddd} v(xlsi16.x)={vdd} v(xlsi16.y)=0 v(xlsi16.yb)={vdd} v(xlsi16.xb)=0 v(ki16)=0 v(kbi16)={vdd}
+ v(xlsi17.inb)={vddd} v(xlsi17.x)={vdd} v(xlsi17.y)=0 v(xlsi17.yb)={vdd} v(xlsi17.xb)=0 v(ki17)=0 v(kbi17)={vdd}
+ v(xlsi18.inb)={vddd} v(xlsi18.x)={vdd} v(xlsi18.y)=0 v(xlsi18.yb)={vdd} v(xlsi18.xb)=0 v(ki18)=0 v(kbi18)={vdd}
+ v(xlsi19.inb)={vddd} v(xlsi19.x)={vdd} v(xlsi19.y)=0 v(xlsi19.yb)={vdd} v(xlsi19.xb)=0 v(ki19)=0 v(kbi19)={vdd}
+ v(xlsi20.inb)=0 v(xlsi20.x)=0 v(xlsi20.y)={vdd} v(xlsi20.yb)=0 v(xlsi20.xb)={vdd} v(ki20)={vdd} v(kbi20)=0
+ v(xlsi21.inb)={vddd} v(xlsi21.x)={vdd} v(xlsi21.y)=0 v(xlsi21.yb)={vdd} v(xlsi21.xb)=0 v(ki21)=0 v(kbi21)={vdd}
+ v(xlsi22.inb)={vddd} v(xlsi22.x)={vdd} v(xlsi22.y)=0 v(xlsi22.yb)={vdd} v(xlsi22.xb)=0 v(ki22)=0 v(kbi22)={vdd}
+ v(xlsi23.inb)={vddd} v(xlsi23.x)={vdd} v(xlsi23.y)=0 v(xlsi23.yb)={vdd} v(xlsi23.xb)=0 v(ki23)=0 v(kbi23)={vdd}
+ v(xlsi24.inb)={vddd} v(xlsi24.x)={vdd} v(xlsi24.y)=0 v(xlsi24.yb)={vdd} v(xlsi24.xb)=0 v(ki24)=0 v(kbi24)={vdd}
+ v(xlsi25.inb)={vddd} v(xlsi25.x)={vdd} v(xlsi25.y)=0 v(xlsi25.yb)={vdd} v(xlsi25.xb)=0 v(ki25)=0 v(kbi25)={vdd}
+ v(xlsi26.inb)={vddd} v(xlsi26.x)={vdd} v(xlsi26.y)=0 v(xlsi26.yb)={vdd} v(xlsi26.xb)=0 v(ki26)=0 v(kbi26)={vdd}
+ v(xlsi27.inb)=0 v(xlsi27.x)=0 v(xlsi27.y)={vdd} v(xlsi27.yb)=0 v(xlsi27.xb)={vdd} v(ki27)={vdd} v(kbi27)=0
+ v(xldi.inb)={vddd} v(xldi.x)={vdd} v(xldi.y)=0 v(xldi.yb)={vdd} v(xldi.xb)=0 v(drsti)=0 v(drstbi)={vdd}
+ v(xlri.inb)=0 v(xlri.x)=0 v(xlri.y)={vdd} v(xlri.yb)=0 v(xlri.xb)={vdd} v(rowi)={vdd} v(rowbi)=0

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
op
let c_int = $c_int
let c_sh = @c.xshi.xcs.c1[capacitance]
let t_window = 8.3e-6
print c_int c_sh t_window
set c_int = "$&c_int"

* probes: every device's noise charges its own 10 pF
noise v(probe) vac dec 10 1 1g 1
setplot previous
wrdata noise_probe.txt all

* copy F: current into the held summing node, and the OTA's noise on it
noise v(meas) vac dec 10 1 1g 1
setplot previous
wrdata noise_front.txt all
noise v(hold) vac dec 10 1 1g 1
setplot previous
wrdata noise_hold.txt all

* copy I integrating, smp closed and the buffer in its slot
alter vrst dc = 0
op
let int_offset_mv = 1000 * (v(inti) - v(vcmi))
print int_offset_mv
let vh = v(vddd)
set vh = "$&vh"

* C_int as the loop sees it: a current into sum over the voltage it leaves on hold
alter iloop acmag = 1
ac lin 1 1k 1k
let c_int_loop = 1 / (6283.1853 * abs(v(xshi.hold)))
print c_int_loop
alter iloop acmag = 0

* the front end over the window and the integrator at the sample, on hold; the buffer on the bus
noise v(xshi.hold) vac dec 10 1 1g 1
setplot previous
wrdata noise_int.txt all
noise v(busi) vac dec 10 1 1g 1
setplot previous
wrdata noise_bus.txt all

* copy I in reset, smp open: the charge frozen on sum when rst opens
let gain_sum = ($c_int + $c_sum) * 1e12
let gain_int = -$c_int * 1e12
alter eqs gain = $&gain_sum
alter eqi gain = $&gain_int
alter vrst dc = $vh
alter vsmp dc = 0
alter ven dc = 0
noise v(q) vac dec 10 1 1g 1
setplot previous
wrdata noise_rst.txt all
.endc
.end
