* Two-stage Miller buffer with enable, parked while off
.subckt miller_buf inp inn out en enb ibias vdda vss

* bias input: 5 uA sunk by the bias block
XMB0 ibias ibias vdda vdda sg13_hv_pmos w=10u l=1u ng=2
* NMOS bias diode, 2.5 uA
XMB1 vbn ibias vdda vdda sg13_hv_pmos w=5u l=1u
XMBN vbn vbn vss vss sg13_hv_nmos w=2u l=1u
* 4 pF on vbn: holds the sinks' gate through the enable edge
XCBN vbn vss cap_cmim w=51.6u l=51.6u

* Enable switches sit in the drains of the current sources and of the output
* PMOS. Parked, each source holds its own drain at its rail with its gate
* still biased, so every inner node has a DC path; on, each switch is a
* cascode or a small series drop.

* tail 150 uA (60x): slew 50 V/us on C_c
XMT tn vbn vss vss sg13_hv_nmos w=120u l=1u ng=60
XST tail en tn vss sg13_hv_nmos w=40u l=0.45u ng=4
* input pair: gm 1.3 mS, over 45 MHz on C_c at ss_cold
XM1 d1 inn tail vss sg13_hv_nmos w=100u l=0.5u ng=10
XM2 n1 inp tail vss sg13_hv_nmos w=100u l=0.5u ng=10
* mirror load at the output stage's current density
XM3 d1 d1 vdda vdda sg13_hv_pmos w=150u l=0.5u ng=10
XM4 n1 d1 vdda vdda sg13_hv_pmos w=150u l=0.5u ng=10

* output stage 350 uA (140x): 40 V/us into 5 pF plus C_c
XM6 d6 n1 vdda vdda sg13_hv_pmos w=700u l=0.5u ng=35
XM7 d7 vbn vss vss sg13_hv_nmos w=280u l=1u ng=140
* output switches: cascodes when out is near the far rail
XS6 out enb d6 vdda sg13_hv_pmos w=200u l=0.45u ng=20
XS7 out en d7 vss sg13_hv_nmos w=80u l=0.45u ng=8

* compensation: 3 pF cmim, nulling resistor in series
XCC cc n1 cap_cmim w=44.7u l=44.7u
XRZ out cc vss rppd w=2u l=7u b=0

* parking of the Miller node: replica of XM6 at 1/140 of its current
XMBR npark vbn vss vss sg13_hv_nmos w=2u l=1u
XMR npark npark vdda vdda sg13_hv_pmos w=5u l=0.5u
XSP n1 en npark vdda sg13_hv_pmos w=2u l=0.45u
.ends miller_buf
