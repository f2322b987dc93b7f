* Overload clamp across C_int, both polarities, switched by level.
* Inside the swing each clamp device (drain on sum, source on int) has its gate at its rail, so
* no channel current leaves sum. A level detector (source on int, a small pull on its drain)
* sets a latch once int passes its trip level past the swing edge; the latch then releases the
* clamp's gate from the rail to a replica level, and the clamp holds int there, past the swing
* edge and inside the OTA's output range, while the OTA carries the excess through it and keeps
* sum a virtual ground. The latch holds until rst, so the clamp cannot relax-oscillate and a
* saturated row reads as saturated. A booster, switched by the same latch, gives int 3 uA of the
* excess, so that the OTA need carry only the rest: its output carries +-5.8 uA at ss_cold,
* +-8.0 uA at tt, +-10.8 uA at ff_hot (a DC probe of the extracted integrator stage with int held
* at 0.7 to 2.5 V, 2026-12-21).
* The replica levels follow the OTA's own cascode biases (copies of XMB1/XRN/XMBC/XMBN and of
* XMP3/XMP5/XRP of the integrator stage, fed from its ibias pin), so the clamped levels track the
* OTA's headroom over process, supply and temperature.
* Detector, booster and latch currents return to int or to the supplies, never to sum.
* Figures below, unless said otherwise: `signoff sim signoff/channel.toml clamp --corner X`,
* 2026-12-21, with the extracted integrator and input stage leaves.
* On sum: the two clamp drains (10/1 um NMOS, 20/1 um PMOS) and their gate overlaps, some tens
* of fF against sum's 3 pF.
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
* 61 kohm below pcr: vch = pc - 0.23 V, the gate of the high detector and of the high clamp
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
* clamp: NMOS 20/1 um, gate at vcl always, from xl to int through 10 kohm; the detector's twin
* at a higher current density, so it holds int just past the trip level. It carries the
* excess and the 1.5 uA bias that the latch sends into xl, so its Vgs, and int's held level,
* move little with the excess
XCLL xl vcl cls vss sg13_hv_nmos w=40u l=1u ng=2
XRDL cls int vss rhigh w=0.5u l=3.75u b=0
* bias into xl while set: 1.5 uA (half of XRB1's copy), through a switch on qbl
XSL1 xl elb sbl vdda sg13_hv_pmos w=1u l=0.4u
XSL2 sbl ibias vdda vdda sg13_hv_pmos w=3u l=2u
* switch from sum to xl, closed while set; open, it leaves only its off leakage on sum
XTL xl el sum vss sg13_hv_nmos w=2u l=0.45u
* booster: 4.5 uA out of int while set (the clamp's bias, and 3 uA of the excess)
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
* clamp: PMOS 20/1 um, gate at vch always, well on int as the detector's, from int through
* 10 kohm to xh; carries the excess and the 1.5 uA that the latch draws from xh
XCLH xh vch chs chs sg13_hv_pmos w=120u l=1u ng=6
XRDH int chs vss rhigh w=0.5u l=3.75u b=0
* bias out of xh while set: 1.5 uA (half of XRBN's copy), through a switch on qh
XSH1 xh eh sbh2 vss sg13_hv_nmos w=0.5u l=0.45u
XSH2 sbh2 vbnr vss vss sg13_hv_nmos w=2u l=10u
* switch from xh to sum, closed while set
XTH xh eh sum vss sg13_hv_nmos w=2u l=0.45u
* booster: 4.5 uA into int while set
XBH1 int ehb bh vdda sg13_hv_pmos w=2u l=0.4u
XBH2 bh ibias vdda vdda sg13_hv_pmos w=12u l=2u
.ends int_clamp
