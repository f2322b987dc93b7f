* level_shifter: 1.2 V logic to vdda, buffered true and complement outputs
.subckt level_shifter in out outb vddd vdda vss

* input inverter, logic supply
XMinp inb in vddd vddd sg13_lv_pmos w=1.0u l=0.13u
XMinn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u

* cross-coupled core
* Pull-downs see only vddd on the gate (1.08 V at ss_cold), so they are made
* about 20x stronger than the long, narrow loads they must overpower.
XMna x in vss vss sg13_hv_nmos w=2.0u l=0.45u
XMnb y inb vss vss sg13_hv_nmos w=2.0u l=0.45u
XMpa x y vdda vdda sg13_hv_pmos w=0.5u l=1.0u
XMpb y x vdda vdda sg13_hv_pmos w=0.5u l=1.0u

* out buffer, y follows in
* first stage small to keep the core node light, taper about 5
XMo1p yb y vdda vdda sg13_hv_pmos w=2.0u l=0.4u
XMo1n yb y vss vss sg13_hv_nmos w=0.8u l=0.45u
* final stage: 1 pF of switch gates in about 2 ns
XMo2p out yb vdda vdda sg13_hv_pmos w=12u l=0.4u ng=2
XMo2n out yb vss vss sg13_hv_nmos w=5u l=0.45u ng=2

* outb buffer, from x
XMb1p xb x vdda vdda sg13_hv_pmos w=2.0u l=0.4u
XMb1n xb x vss vss sg13_hv_nmos w=0.8u l=0.45u
XMb2p outb xb vdda vdda sg13_hv_pmos w=12u l=0.4u ng=2
XMb2n outb xb vss vss sg13_hv_nmos w=5u l=0.45u ng=2

.ends level_shifter
