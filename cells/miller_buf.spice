* Two-stage Miller buffer with enable, parked while off
.subckt miller_buf inp inn out en enb ibias vdda vss

* bias input: 5 uA sunk by the bias block, at the current density and length
* of XM6, so ibias is also the Miller node's operating level
XMB0 ibias ibias vdda vdda sg13_hv_pmos w=10u l=0.5u ng=2
* NMOS bias diode, 2.5 uA
XMB1 vbn ibias vdda vdda sg13_hv_pmos w=5u l=0.5u
XMBN vbn vbn vss vss sg13_hv_nmos w=2u l=1u
* 4 pF on vbn: holds the sinks' gate through the enable edge
XCBN vbn vss cap_cmim w=51.6u l=51.6u

* Enable switches sit in the drains of the current sources and of the output
* PMOS. Parked, each source holds its own drain at its rail with its gate
* still biased, so every inner node has a DC path; on, each switch is a
* cascode or a small series drop.

* tail 120 uA (48x): slew 20 (ss_cold) to 59 V/us (ff) on C_c
XMT tn vbn vss vss sg13_hv_nmos w=96u l=1u ng=48
XST tail en tn vss sg13_hv_nmos w=40u l=0.45u ng=4
* input pair: unity gain 36 MHz on C_c at ss_cold
XM1 d1 inn tail vss sg13_hv_nmos w=100u l=0.5u ng=10
XM2 n1 inp tail vss sg13_hv_nmos w=100u l=0.5u ng=10
* mirror load at the output stage's current density
XM3 d1 d1 vdda vdda sg13_hv_pmos w=120u l=0.5u ng=8
XM4 n1 d1 vdda vdda sg13_hv_pmos w=120u l=0.5u ng=8

* output stage 280 uA (112x): 35 V/us into 5 pF plus C_c
XM6 d6 n1 vdda vdda sg13_hv_pmos w=560u l=0.5u ng=28
XM7 d7 vbn vss vss sg13_hv_nmos w=224u l=1u ng=112
* output switches: cascodes when out is near the far rail
XS6 out enb d6 vdda sg13_hv_pmos w=200u l=0.45u ng=20
XS7 out en d7 vss sg13_hv_nmos w=80u l=0.45u ng=8

* compensation: 5 pF cmim, nulling resistor in series. The noise on the bus falls with C_c
* (0.19 to 0.16 of the Johnson power at ss_cold from 3 to 5 pF) while the slew, 120 uA on C_c,
* stretches the settling to 85 ns at ss; 9 pF would need a class-AB input stage (141 ns)
XCC cc n1 cap_cmim w=57.7u l=57.7u
XRZ out cc vss rppd w=2u l=7u b=0

* Miller node parked on ibias, its operating level
XSP n1 en ibias vdda sg13_hv_pmos w=2u l=0.45u
.ends miller_buf
