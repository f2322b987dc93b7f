* Overload clamp across C_int, both polarities, switched by level.
* Per side: a level detector (source on int, gate at the clamp's gate level, a small pull on its
* drain) sets an SR latch once int passes its trip level past the swing edge; rst resets it. The
* clamp device has its gate at that same level at all times, its source on int through 10 kohm,
* and its drain on a node x. Inside the swing the switch from x to sum is open and x is held on
* int, so no channel current leaves sum but the open switch's leakage. Once set, the latch closes that switch, sends
* a fixed 1.5 uA through the clamp device by x (into x on the low side, out of it on the high
* side), and turns on a 6 uA booster on int. The clamp device then carries the excess plus the
* 1.5 uA: at the smallest excess it runs at several times the detector's current density at the
* trip, so it holds int just past the trip level, and its Vgs moves little with the excess. A
* saturated row thus reads past the swing edge on the side it saturated at every excess, and the
* latch holds until rst, so the clamp cannot relax-oscillate.
* The latch's outputs reach the switches through 200 kohm and 0.1 pF: with the switches driven
* straight from the latch, the trip was a step that stopped ngspice ("timestep too small",
* trouble with node vcm) in the whole channel's code search at ff_hot and in the clamp bench at
* ss_cold. With them `signoff sim signoff/channel.toml memory --corner ff_hot` ran to its end
* (extracted leaves, 2026-12-21, before x was held on int; its first code search deck, run
* alone since, also ends).
* The gate levels follow the OTA's own cascode biases (copies of XMB1/XRN/XMBC/XMBN and of
* XMP3/XMP5/XRP of the integrator stage, fed from its ibias pin), so the trip and held levels
* track the OTA's headroom over process, supply and temperature.
* The booster gives int 6 uA of the clamp's current (its 1.5 uA and 4.5 uA of the excess), so
* that the OTA need carry only the rest: its output carries +-5.8 uA at ss_cold, +-8.0 uA at tt,
* +-10.8 uA at ff_hot (a DC probe of the extracted integrator stage with int held at 0.7 to 2.5 V,
* 2026-12-21). At the smallest excess the OTA sinks the booster's surplus, about 4.2 uA.
* Detector, booster and bias currents return to int or to the supplies, never to sum.
* Figures below, unless said otherwise: `signoff sim signoff/channel.toml clamp --corner X`,
* 2026-12-21, with the extracted integrator and input stage leaves (the clamp is schematic).
*                          tt              ss_cold         ff_hot
*   trip, low / high (V)   0.941 / 2.235   0.874 / 2.050   0.951 / 2.443
*   past the edge (mV)     209 / 85        126 / 50        349 / 143
*   int held, 6 uA         0.778 / 2.385   0.685 / 2.233   0.813 / 2.558
*   int held, 0.3 uA       0.897 / 2.244   0.831 / 2.066   0.909 / 2.439
*   held_past_edge_mv      94              66              139
*   leak_na                3.4e-6          1.4e-6          2.6e-5
*   sum_hold_mv            10              87              24
* Supply current from vdda (i_idle_ua, i_set_low_ua, i_set_high_ua): 6.8 uA idle at tt (4.9 at
* ss_cold, 9.3 at ff_hot), the two replica branches and the detectors' pulls; with the low latch
* set 8.5 uA at tt (6.0, 11.4), with the high one set 12.8 uA at tt (9.1, 17.3): the 1.5 uA
* bias, and on the high side the 6 uA booster (the low one draws from int).
* On sum: the two switches' sources (2/0.45 um NMOS) and their gate overlaps, a few fF against
* sum's 3 pF.
.subckt int_clamp sum int rst rstb ibias vdda vss

* ---- replica of the OTA's NMOS cascode bias, 3 uA, and the low clamp's gate level vcl
* same devices as XMB1, XRN, XMBC, XMBN: vcnr and vbnr sit at the OTA's vcn and vbn
XRB1 vcl ibias vdda vdda sg13_hv_pmos w=6u l=2u
* 120 kohm above vcnr: vcl = vcn + 0.36 V; the low detector trips, and the low clamp holds int,
* a Vgs below vcl, past the swing edge and above the OTA's folding node
XRX vcl vcnr vss rhigh w=0.5u l=45u b=0
XRRN vcnr vbnr vss rhigh w=0.5u l=30u b=0
XRBC vbnr vcnr nbr vss sg13_hv_nmos w=16u l=1u ng=2
XRBN nbr vbnr vss vss sg13_hv_nmos w=4u l=10u

* ---- replica of the OTA's PMOS cascode branch, 3.75 uA, and the high clamp's gate level vch
* XMP3, XMP5, XRP again; the sink copies XMS1 at a quarter (5/10 um at vbn: 3.75 uA, the
* current of the OTA's cascode branch)
XRP3 x1r pbr vdda vdda sg13_hv_pmos w=4u l=4u
XRP5 pbr pcr x1r vdda sg13_hv_pmos w=10u l=1u
XRRP pbr pcr vss rhigh w=0.5u l=15u b=0
* 61 kohm below pcr: vch = pc - 0.23 V, the gate of the high detector and of the high clamp:
* the trip sits 50 mV past the swing edge at ss_cold, and int held at 6 uA (2.23 V) stays under
* the OTA's ceiling there (int stops at 2.30 V while sum is far off, clamp bench, ss_cold)
XRXH pcr vch vss rhigh w=0.5u l=23u b=0
XRS vch vbnr vss vss sg13_hv_nmos w=5u l=10u

* ---- low side: int below its trip level
* detector: 4/1 um, gate at vcl, source on int; trips when it sinks more than the pull-up's
* 0.1 uA (1/10 um at ibias). Its current flows into int only
XPUL dl ibias vdda vdda sg13_hv_pmos w=1u l=10u
XDL dl vcl int vss sg13_hv_nmos w=4u l=1u
* sharpening inverter: sl high when tripped. Its pull-up opens once the latch is set (ql high):
* int then sits near the trip level and dl between the rails, and the inverter would otherwise
* carry a crowbar current. ql, and not qbl, gates it: rst forces ql low, so a reset always
* restores the inverter (gated by qbl, sl high held qbl low through the reset, and the latch
* set again as rst fell)
XIL3 il ql vdda vdda sg13_hv_pmos w=1u l=0.4u
XIL1 sl dl il vdda sg13_hv_pmos w=1u l=0.4u
XIL2 sl dl vss vss sg13_hv_nmos w=0.5u l=0.45u
* SR latch of two NOR gates, set by sl, reset by rst: ql = NOR(rst, qbl), qbl = NOR(sl, ql)
XNL1 nl1 rst vdda vdda sg13_hv_pmos w=1u l=0.4u
XNL2 ql qbl nl1 vdda sg13_hv_pmos w=1u l=0.4u
XNL3 ql rst vss vss sg13_hv_nmos w=0.5u l=0.45u
XNL4 ql qbl vss vss sg13_hv_nmos w=0.5u l=0.45u
XNL5 nl2 sl vdda vdda sg13_hv_pmos w=1u l=0.4u
XNL6 qbl ql nl2 vdda sg13_hv_pmos w=1u l=0.4u
XNL7 qbl sl vss vss sg13_hv_nmos w=0.5u l=0.45u
XNL8 qbl ql vss vss sg13_hv_nmos w=0.5u l=0.45u
* the latch's outputs reach the switches through 200 kohm and 0.1 pF (tau 20 ns), so that the
* clamp engages over some tens of ns and not in a step
XFL1 ql el vss rhigh w=0.5u l=75u b=0
XCFL1 el vss cap_cmim w=8u l=8u
XFL2 qbl elb vss rhigh w=0.5u l=75u b=0
XCFL2 elb vss cap_cmim w=8u l=8u
* clamp: NMOS 40/1 um, gate at vcl always, from xl to int through 10 kohm; the detector's twin
* at a higher current density (1.8 uA in 40 um at the smallest excess against 0.1 uA in 4 um),
* so it holds int just past the trip level. Wide, to stay near weak inversion: its Vgs then
* moves little from 1.8 to 7.5 uA. The 10 kohm limits its gm: without it, a clamp's gm (about
* 120 uS at 6 uA) with sum's 3 pF and int's 12 pF made a second loop around the OTA that kept
* ringing, sum +-60 mV at ss_cold (the first cut's clamp bench)
XCLL xl vcl cls vss sg13_hv_nmos w=40u l=1u ng=2
XRDL cls int vss rhigh w=0.5u l=3.75u b=0
* bias into xl while set: 1.5 uA (half of XRB1's copy), through a switch on elb
XSL1 xl elb sbl vdda sg13_hv_pmos w=1u l=0.4u
XSL2 sbl ibias vdda vdda sg13_hv_pmos w=3u l=2u
* switch from sum to xl, closed while set; open, it leaves only its off leakage on sum
XTL xl el sum vss sg13_hv_nmos w=2u l=0.45u
* xl held on int while reset, so that it follows int linearly and couples nothing but a fixed
* capacitance onto sum through the open switch
XKL xl elb int vss sg13_hv_nmos w=1u l=0.45u
* booster: 6 uA out of int while set (the clamp's bias, and 4.5 uA of the excess)
XBL1 int el bl vss sg13_hv_nmos w=1u l=0.45u
XBL2 bl vbnr vss vss sg13_hv_nmos w=8u l=10u

* ---- high side: int above its trip level, the mirror image
* detector: PMOS 8/1 um, gate at vch, source and well on int (no body effect, so its threshold
* and not the supply sets the trip); trips when it passes more than the pull-down's 0.15 uA
* (0.5/20 um at vbn). Its current flows out of int only
XPDH dh vbnr vss vss sg13_hv_nmos w=0.5u l=20u
XDH dh vch int int sg13_hv_pmos w=8u l=1u
* sharpening inverter: sbh low when tripped; its pull-down opens once the latch is set (qbh
* low, which rstb forces high)
XIH1 sbh dh vdda vdda sg13_hv_pmos w=1u l=0.4u
XIH2 sbh dh ih vss sg13_hv_nmos w=0.5u l=0.45u
XIH3 ih qbh vss vss sg13_hv_nmos w=0.5u l=0.45u
* SR latch of two NAND gates, set by sbh low, reset by rstb low: qh = NAND(sbh, qbh),
* qbh = NAND(rstb, qh)
XNH1 qh sbh vdda vdda sg13_hv_pmos w=1u l=0.4u
XNH2 qh qbh vdda vdda sg13_hv_pmos w=1u l=0.4u
XNH3 qh sbh nh1 vss sg13_hv_nmos w=0.5u l=0.45u
XNH4 nh1 qbh vss vss sg13_hv_nmos w=0.5u l=0.45u
XNH5 qbh rstb vdda vdda sg13_hv_pmos w=1u l=0.4u
XNH6 qbh qh vdda vdda sg13_hv_pmos w=1u l=0.4u
XNH7 qbh rstb nh2 vss sg13_hv_nmos w=0.5u l=0.45u
XNH8 nh2 qh vss vss sg13_hv_nmos w=0.5u l=0.45u
* the outputs reach the switches through 200 kohm and 0.1 pF, as on the low side
XFH1 qh eh vss rhigh w=0.5u l=75u b=0
XCFH1 eh vss cap_cmim w=8u l=8u
XFH2 qbh ehb vss rhigh w=0.5u l=75u b=0
XCFH2 ehb vss cap_cmim w=8u l=8u
* clamp: PMOS 120/1 um, gate at vch always, from int through 10 kohm to xh; carries the excess
* and the 1.5 uA that the latch draws from xh. Its well on its source, so no body effect adds
* to the spread of its Vgs; three times the low clamp's width for the PMOS's lower mobility.
* At 80 um, int held at 6 uA sat at 2.25 V at ss_cold, so near the OTA's ceiling that sum took
* 4 us to come back after the trip (clamp bench, 2026-12-21)
XCLH xh vch chs chs sg13_hv_pmos w=120u l=1u ng=6
XRDH int chs vss rhigh w=0.5u l=3.75u b=0
* bias out of xh while set: 1.5 uA (half of XRBN's copy), through a switch on eh
XSH1 xh eh sbh2 vss sg13_hv_nmos w=0.5u l=0.45u
XSH2 sbh2 vbnr vss vss sg13_hv_nmos w=2u l=10u
* switch from xh to sum, closed while set
XTH xh eh sum vss sg13_hv_nmos w=2u l=0.45u
* xh held on int while reset, as xl
XKH xh eh int vdda sg13_hv_pmos w=1u l=0.4u
* booster: 6 uA into int while set
XBH1 int ehb bh vdda sg13_hv_pmos w=2u l=0.4u
XBH2 bh ibias vdda vdda sg13_hv_pmos w=12u l=2u

* operating-point hints, no circuit: the latches reset, as rst holds them in the reset state where
* every run starts, and the replica levels near their values at tt (1.2 to 1.7 V from vss, 0.4 to
* 1.7 V under vdda at every corner); without them the channel's operating points went through
* gmin stepping, and some failed (trim bench, tt)
.nodeset v(vcl)=1.7 v(vcnr)=1.28 v(vbnr)=0.99 v(nbr)=0.5 v(x1r)={vdd-0.4} v(pbr)={vdd-1.2}
+ v(pcr)={vdd-1.37} v(vch)={vdd-1.65} v(dl)={vdd} v(il)={vdd} v(sl)=0 v(ql)=0 v(nl2)={vdd} v(qbl)={vdd}
+ v(el)=0 v(elb)={vdd} v(sbl)={vdd} v(bl)=0 v(dh)=0 v(sbh)={vdd} v(ih)=0 v(qh)=0 v(nh1)=0 v(qbh)={vdd}
+ v(nh2)=0 v(eh)=0 v(ehb)={vdd} v(sbh2)=0 v(bh)={vdd}
.ends int_clamp
