* noise bench, integrator deck: copy I at the gate pins that the front deck found
* (benches/noise.py writes pin_p, pin_n, c_int_front and c_sum_front; the method is in
* benches/noise_front.sp)
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmx vcmx 0 {vdd/2}

* static logic through the real level shifters: mid codes, dac_rst low, row_en high
Vhigh hi 0 {vddd}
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

* gate pins at the front deck's levels: noiseless integrating servos, as there
Vpinp pinp 0 {pin_p}
Vpinn pinn 0 {pin_n}
Bsgpiin 0 sgpi i = (v(pinp) - v(gpi)) * 1e-3 - v(sgpi) * 1e-8
Csgpi sgpi 0 1
Bsgpi 0 gpi i = v(sgpi) * 1e-10
Bsgniin 0 sgni i = (v(pinn) - v(gni)) * 1e-3 - v(sgni) * 1e-8
Csgni sgni 0 1
Bsgni 0 gni i = v(sgni) * 1e-10
Bpinpi gpi pinp i = v(gpi, pinp) * 1e-12
Bpinni gni pinn i = v(gni, pinn) * 1e-12

* detector bolometer, shunted (noiseless), behind the pixel's closed select switch (the array's)
Vdeti vdda topi 0
XBi topi pi bolometer r25=100k shunt=1
XRSi coli 0 pi vdda sg13_hv_pmos w=24u l=0.4u ng=2
* the column's other 127 pixels, unselected and lumped as in lethe/bench.py: their bolometers in
* parallel (100k/127, shunted at the substrate's temperature as the read pixel's) behind their select
* switches held off (gate at vdda, m = 127); Ccoli is the column line's wire
XBUi vdda pui bolometer r25=787.4 shunt=1
XRUi coli vdda pui vdda sg13_hv_pmos w=24u l=0.4u ng=2 m=127
Ccoli coli 0 0.5p

* copy I: the integrator closed, the ping-pong S/H and the buffer onto 5 pF. The row's own side is
* A; sel, both sample switches, rst and en are set per state in the run
Rcmi vcmx vcmi 1k
XBIASI vcmi vdda 0 iboi ibbi bias
XFI vdda 0 vcmi coli deti sumi gpi gni rowi rowbi drsti ki0 ki1 ki2 ki3 ki4 ki5 ki6 ki7 ki8 ki9 ki10 ki11 ki12 ki13 ki14 ki15 ki16 ki17 ki18 ki19 ki20 ki21 ki22 ki23 ki24 ki25 ki26 ki27 front_end
* reset closed at first; the run opens it to integrate
Vrst rstl 0 {vddd}
Vsmpa smpal 0 {vddd}
Vsmpb smpbl 0 0
Vsel sell 0 {vddd}
Ven enl 0 0
XLRST rstl irst irstb vddd vdda 0 level_shifter
XLSMPA smpal smpa smpab vddd vdda 0 level_shifter
XLSMPB smpbl smpb smpbb vddd vdda 0 level_shifter
XLSEL sell sel selb vddd vdda 0 level_shifter
XLEN enl en enb vddd vdda 0 level_shifter
* the integrator as cells/integrator.spice builds it: the drawn stage with fb on sum
XINTI sumi sumi inti vcmi irst irstb iboi vdda 0 integrator_stage
XSHI inti busi vcmi smpa smpab smpb smpbb sel selb irst en enb ibbi vdda 0 sh_buffer
* a held side's DC path to the level it sampled, when its switch is open: 1 Gohm, noiseless
* (corner 16 Hz on 10 pF); B's clear path holds it to vcm in the reset when it is not selected
Rholdai xshi.hold_a inti 1e9 noisy=0
Rholdbi xshi.hold_b inti 1e9 noisy=0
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

* the noise analyses' input source, coupled to nothing, noiseless (only output spectra are read)
Vac vac 0 dc 0 ac 1
Rac vac 0 1k noisy=0

* 1 Tohm from every node: a hold node floats while its sample switch is open, and so do the
* parked buffer's sources; 4kT/1e12 is far below any source counted here
.options rshunt=1e12

* start of the operating point: up to 400 direct Newton steps before gmin stepping, and node sets
* of the copy's analog nodes and its level shifters' latches. The shifters of rst, smp_a, smp_b,
* sel and en
* change state during the run and are left out
.options itl1=400
.nodeset v(iboi)={vdd-0.93} v(ibbi)={vdd-0.75} v(xinti.tail)={vdd/2+0.65} v(xinti.x1)={vdd-0.43} v(xinti.x2)={vdd-0.43} v(xinti.pb)={vdd-1.22}
+ v(xinti.pc)={vdd-1.45} v(xinti.fold1)=0.49 v(xinti.fold2)=0.49 v(xinti.nb)=0.49 v(xinti.vbn)=1.0 v(xinti.vcn)=1.29
+ v(pi)={vdd-1} v(coli)={vdd-1.005} v(deti)={vdd-1.01} v(xfi.xin.drain)={vdd/2} v(xfi.src)=0.3 v(sumi)={vdd/2}
+ v(inti)={vdd/2} v(xinti.load)={vdd/2} v(xshi.hold_a)={vdd/2} v(xshi.hold_b)={vdd/2} v(xshi.bin)={vdd/2} v(busi)={vdd/2} v(xshi.xbuf.d1)={vdd-0.76} v(xshi.xbuf.n1)={vdd-0.76}
+ v(xshi.xbuf.d6)={vdd/2} v(xshi.xbuf.d7)={vdd/2} v(xshi.xbuf.tail)={vdd/2-0.85} v(xshi.xbuf.tn)={vdd/2-0.85} v(xshi.xbuf.vbn)=0.78 v(xlsi0.inb)={vddd}
+ v(xlsi0.x)={vdd} v(xlsi0.y)=0 v(xlsi0.yb)={vdd} v(xlsi0.xb)=0 v(ki0)=0 v(kbi0)={vdd}
+ v(xlsi1.inb)={vddd} v(xlsi1.x)={vdd} v(xlsi1.y)=0 v(xlsi1.yb)={vdd} v(xlsi1.xb)=0 v(ki1)=0
+ v(kbi1)={vdd} v(xlsi2.inb)={vddd} v(xlsi2.x)={vdd} v(xlsi2.y)=0 v(xlsi2.yb)={vdd} v(xlsi2.xb)=0
+ v(ki2)=0 v(kbi2)={vdd} v(xlsi3.inb)={vddd} v(xlsi3.x)={vdd} v(xlsi3.y)=0 v(xlsi3.yb)={vdd}
+ v(xlsi3.xb)=0 v(ki3)=0 v(kbi3)={vdd} v(xlsi4.inb)={vddd} v(xlsi4.x)={vdd} v(xlsi4.y)=0
+ v(xlsi4.yb)={vdd} v(xlsi4.xb)=0 v(ki4)=0 v(kbi4)={vdd} v(xlsi5.inb)={vddd} v(xlsi5.x)={vdd}
+ v(xlsi5.y)=0 v(xlsi5.yb)={vdd} v(xlsi5.xb)=0 v(ki5)=0 v(kbi5)={vdd} v(xlsi6.inb)=0
+ v(xlsi6.x)=0 v(xlsi6.y)={vdd} v(xlsi6.yb)=0 v(xlsi6.xb)={vdd} v(ki6)={vdd} v(kbi6)=0
+ v(xlsi7.inb)={vddd} v(xlsi7.x)={vdd} v(xlsi7.y)=0 v(xlsi7.yb)={vdd} v(xlsi7.xb)=0 v(ki7)=0
+ v(kbi7)={vdd} v(xlsi8.inb)={vddd} v(xlsi8.x)={vdd} v(xlsi8.y)=0 v(xlsi8.yb)={vdd} v(xlsi8.xb)=0
+ v(ki8)=0 v(kbi8)={vdd} v(xlsi9.inb)={vddd} v(xlsi9.x)={vdd} v(xlsi9.y)=0 v(xlsi9.yb)={vdd}
+ v(xlsi9.xb)=0 v(ki9)=0 v(kbi9)={vdd} v(xlsi10.inb)={vddd} v(xlsi10.x)={vdd} v(xlsi10.y)=0
+ v(xlsi10.yb)={vdd} v(xlsi10.xb)=0 v(ki10)=0 v(kbi10)={vdd} v(xlsi11.inb)={vddd} v(xlsi11.x)={vdd}
+ v(xlsi11.y)=0 v(xlsi11.yb)={vdd} v(xlsi11.xb)=0 v(ki11)=0 v(kbi11)={vdd} v(xlsi12.inb)={vddd}
+ v(xlsi12.x)={vdd} v(xlsi12.y)=0 v(xlsi12.yb)={vdd} v(xlsi12.xb)=0 v(ki12)=0 v(kbi12)={vdd}
+ v(xlsi13.inb)=0 v(xlsi13.x)=0 v(xlsi13.y)={vdd} v(xlsi13.yb)=0 v(xlsi13.xb)={vdd} v(ki13)={vdd}
+ v(kbi13)=0 v(xlsi14.inb)={vddd} v(xlsi14.x)={vdd} v(xlsi14.y)=0 v(xlsi14.yb)={vdd} v(xlsi14.xb)=0
+ v(ki14)=0 v(kbi14)={vdd} v(xlsi15.inb)={vddd} v(xlsi15.x)={vdd} v(xlsi15.y)=0 v(xlsi15.yb)={vdd}
+ v(xlsi15.xb)=0 v(ki15)=0 v(kbi15)={vdd} v(xlsi16.inb)={vddd} v(xlsi16.x)={vdd} v(xlsi16.y)=0
+ v(xlsi16.yb)={vdd} v(xlsi16.xb)=0 v(ki16)=0 v(kbi16)={vdd} v(xlsi17.inb)={vddd} v(xlsi17.x)={vdd}
+ v(xlsi17.y)=0 v(xlsi17.yb)={vdd} v(xlsi17.xb)=0 v(ki17)=0 v(kbi17)={vdd} v(xlsi18.inb)={vddd}
+ v(xlsi18.x)={vdd} v(xlsi18.y)=0 v(xlsi18.yb)={vdd} v(xlsi18.xb)=0 v(ki18)=0 v(kbi18)={vdd}
+ v(xlsi19.inb)={vddd} v(xlsi19.x)={vdd} v(xlsi19.y)=0 v(xlsi19.yb)={vdd} v(xlsi19.xb)=0 v(ki19)=0
+ v(kbi19)={vdd} v(xlsi20.inb)=0 v(xlsi20.x)=0 v(xlsi20.y)={vdd} v(xlsi20.yb)=0 v(xlsi20.xb)={vdd}
+ v(ki20)={vdd} v(kbi20)=0 v(xlsi21.inb)={vddd} v(xlsi21.x)={vdd} v(xlsi21.y)=0 v(xlsi21.yb)={vdd}
+ v(xlsi21.xb)=0 v(ki21)=0 v(kbi21)={vdd} v(xlsi22.inb)={vddd} v(xlsi22.x)={vdd} v(xlsi22.y)=0
+ v(xlsi22.yb)={vdd} v(xlsi22.xb)=0 v(ki22)=0 v(kbi22)={vdd} v(xlsi23.inb)={vddd} v(xlsi23.x)={vdd}
+ v(xlsi23.y)=0 v(xlsi23.yb)={vdd} v(xlsi23.xb)=0 v(ki23)=0 v(kbi23)={vdd} v(xlsi24.inb)={vddd}
+ v(xlsi24.x)={vdd} v(xlsi24.y)=0 v(xlsi24.yb)={vdd} v(xlsi24.xb)=0 v(ki24)=0 v(kbi24)={vdd}
+ v(xlsi25.inb)={vddd} v(xlsi25.x)={vdd} v(xlsi25.y)=0 v(xlsi25.yb)={vdd} v(xlsi25.xb)=0 v(ki25)=0
+ v(kbi25)={vdd} v(xlsi26.inb)={vddd} v(xlsi26.x)={vdd} v(xlsi26.y)=0 v(xlsi26.yb)={vdd} v(xlsi26.xb)=0
+ v(ki26)=0 v(kbi26)={vdd} v(xlsi27.inb)=0 v(xlsi27.x)=0 v(xlsi27.y)={vdd} v(xlsi27.yb)=0
+ v(xlsi27.xb)={vdd} v(ki27)={vdd} v(kbi27)=0 v(xldi.inb)={vddd} v(xldi.x)={vdd} v(xldi.y)=0
+ v(xldi.yb)={vdd} v(xldi.xb)=0 v(drsti)=0 v(drstbi)={vdd} v(xlri.inb)=0 v(xlri.x)=0
+ v(xlri.y)={vdd} v(xlri.yb)=0 v(xlri.xb)={vdd} v(rowi)={vdd} v(rowbi)=0

.csparam c_int_front = {c_int_front}
.csparam c_sum_front = {c_sum_front}
.control
set wr_vecnames
set wr_singlescale
* copy I integrating up to the sample instant (cycles 84 to 92): its own C_sh (A) on int through
* A's sample switch, the buffer's input on it through A's select switch, the buffer parked
alter vrst dc = 0
op
let int_offset_mv = 1000 * (v(inti) - v(vcmi))
let c_sh = @c.xshi.xcsa.c1[capacitance]
print int_offset_mv c_sh
let vh = v(vddd)
set vh = "$&vh"

* C_int as the loop sees it: a current into sum over the voltage it leaves on A's hold node
alter iloop acmag = 1
ac lin 1 1k 1k
let c_int_loop = 1 / (6283.1853 * abs(v(xshi.hold_a)))
print c_int_loop
alter iloop acmag = 0

* the front end over the window and the integrator at the sample, on A's hold node
noise v(xshi.hold_a) vac dec 10 1 1g 1
setplot previous
wrdata noise_int.txt all

* the late read slot (cycles 95 to 97): the buffer reads the held A through A's select switch onto
* the bus, both sample switches open, rst closed, B cleared to vcm
alter vrst dc = $vh
alter vsmpa dc = 0
alter ven dc = $vh
noise v(busi) vac dec 10 1 1g 1
setplot previous
wrdata noise_bus.txt all

* copy I in reset with the row's own C_sh joined (cycles 0 to 9: A's sample switch closed, the
* buffer parked on B, which holds the previous row's sample): the charge frozen on sum when rst opens
let gain_sum = (c_int_front + c_sum_front) * 1e12
let gain_int = -c_int_front * 1e12
alter eqs gain = $&gain_sum
alter eqi gain = $&gain_int
alter vsmpa dc = $vh
alter vsel dc = 0
alter ven dc = 0
noise v(q) vac dec 10 1 1g 1
setplot previous
wrdata noise_rst.txt all
.endc
.end
