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
* 120 kohm above vcnr: vcl = vcn + 0.36 V, so that int, held a clamp Vgs below vcl, keeps the
* OTA's NMOS cascode a saturation voltage and a margin above its folding node (0.65 V held at
* 6 uA, ss_cold; clamp bench)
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
* 27 kohm below pcr: the high detector's gate vdh = pc - 0.1 V; 160 kohm more: the high clamp's
* gate vch = pc - 0.7 V, the mirror image of vcl (int held at 2.14 V at 6 uA, ss_cold, where the
* OTA's PMOS cascode keeps room to drive sum back; clamp bench)
XRXH pcr vdh vss rhigh w=0.5u l=10u b=0
XRXE vdh vch vss rhigh w=0.5u l=60u b=0
XRS vch vbnr vss vss sg13_hv_nmos w=5u l=10u

* ---- low side: int below its trip level
* detector: 4/1 um, gate at vcl, source on int; trips when it sinks more than the pull-up's
* 0.1 uA (1/10 um at ibias): int at 0.87 V at ss_cold, 0.95 V at ff_hot, 0.13 and 0.35 V past
* the swing edge (clamp bench). Its current flows into int only
XPUL dl ibias vdda vdda sg13_hv_pmos w=1u l=10u
XDL dl vcl int vss sg13_hv_nmos w=4u l=1u
* sharpening inverter: sl high when tripped
XIL1 sl dl vdda vdda sg13_hv_pmos w=1u l=0.4u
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
* clamp gate: vcl through an NMOS pass when set (ql at vdda, vcl about 1.5 V), vss otherwise
XGL1 vcl ql gl vss sg13_hv_nmos w=0.5u l=0.45u
XGL2 gl qbl vss vss sg13_hv_nmos w=0.5u l=0.45u
* clamp: 10/1 um, drain on sum, source on int through 10 kohm; holds int at vcl - Vgs - I*10k.
* Off inside the swing: Vgs = -int. Without the 10 kohm its gm (about 120 uS at 6 uA) with sum's
* 3 pF and int's 12 pF made a second loop around the OTA that kept ringing, sum +-60 mV and the
* clamp's current 3 to 8 uA at ss_cold (a run of the clamp bench without it); 10 kohm halves
* the gm and the loop settles. It also drops 60 mV at 6 uA
XCLL sum gl cls vss sg13_hv_nmos w=10u l=1u
XRDL cls int vss rhigh w=0.5u l=3.75u b=0
* booster: 3 uA out of int (a copy of XRBN) while set
XBL1 int ql bl vss sg13_hv_nmos w=1u l=0.45u
XBL2 bl vbnr vss vss sg13_hv_nmos w=4u l=10u

* ---- high side: int above its trip level, the mirror image
* detector: PMOS 8/1 um, gate at vdh, source and well on int (no body effect, so its threshold
* and not the supply sets the trip); trips when it passes more than the pull-down's 0.15 uA
* (0.5/20 um at vbn): int at 2.21 V at ss_cold, 2.58 V at ff_hot, 0.21 and 0.28 V past the swing
* edge (clamp bench). Its current flows out of int only
XPDH dh vbnr vss vss sg13_hv_nmos w=0.5u l=20u
XDH dh vdh int int sg13_hv_pmos w=8u l=1u
* sharpening inverter: sbh low when tripped
XIH1 sbh dh vdda vdda sg13_hv_pmos w=1u l=0.4u
XIH2 sbh dh vss vss sg13_hv_nmos w=0.5u l=0.45u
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
* clamp gate: vch through an NMOS pass when set, vdda otherwise
XGH1 vch qh gh vss sg13_hv_nmos w=0.5u l=0.45u
XGH2 gh qh vdda vdda sg13_hv_pmos w=1u l=0.4u
* clamp: PMOS 20/1 um (the NMOS's strength), drain on sum, source on int through 10 kohm (as the
* low side); holds int at vch + Vsg + I*10k
XCLH sum gh chs vdda sg13_hv_pmos w=20u l=1u
XRDH int chs vss rhigh w=0.5u l=3.75u b=0
* booster: 3 uA into int (a copy of XMB1) while set
XBH1 int qbh bh vdda sg13_hv_pmos w=2u l=0.4u
XBH2 bh ibias vdda vdda sg13_hv_pmos w=6u l=2u
.ends int_clamp
