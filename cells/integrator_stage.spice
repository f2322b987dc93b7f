* Integrator stage, drawn leaf: folded-cascode OTA, C_int, reset T-gate, output and reset loads.
* The OTA's inverting input is its own pin, fb; the parent (integrator) ties it to sum, so a
* stability bench can break the loop in place on the extraction too.
.subckt integrator_stage sum fb int vcm rst rstb ibias vdda vss

* ---- folded-cascode OTA, PMOS input, single-ended: non-inverting input vcm, inverting input fb, output int

* bias input: 5 uA sunk by the bias block
XMB0 ibias ibias vdda vdda sg13_hv_pmos w=10u l=2u ng=2

* tail 22.5 uA (4.5x): gm and noise of the pair
XMT tail ibias vdda vdda sg13_hv_pmos w=45u l=2u ng=9

* input pair: 480 um2 each for flicker, weak inversion for gm/Id 22
* bulk on the tail node, so no body effect on the input headroom
XM1 fold1 vcm tail tail sg13_hv_pmos w=480u l=1u ng=24
XM2 fold2 fb tail tail sg13_hv_pmos w=480u l=1u ng=24

* folding sinks 15 uA: long L keeps their gm, and so their noise, low
XMS1 fold1 vbn vss vss sg13_hv_nmos w=20u l=10u ng=4
XMS2 fold2 vbn vss vss sg13_hv_nmos w=20u l=10u ng=4

* NMOS cascodes, 3.75 uA each: wide for a high folding pole, L 1 um for gain
XMC1 pc vcn fold1 vss sg13_hv_nmos w=20u l=1u ng=2
XMC2 int vcn fold2 vss sg13_hv_nmos w=20u l=1u ng=2

* PMOS cascode mirror, self-biased through RP; long L for low noise
XMP3 x1 pb vdda vdda sg13_hv_pmos w=4u l=4u
XMP4 x2 pb vdda vdda sg13_hv_pmos w=4u l=4u
XMP5 pb pc x1 vdda sg13_hv_pmos w=10u l=1u
XMP6 int pc x2 vdda sg13_hv_pmos w=10u l=1u
* 40 kohm: 0.15 V of extra drain-source on XMP3, XMP4
XRP pb pc vss rhigh w=0.5u l=15u b=0

* NMOS bias branch, 3 uA
XMB1 vcn ibias vdda vdda sg13_hv_pmos w=6u l=2u
* 80 kohm: lifts the cascode gate so the sinks keep 0.5 V drain-source
XRN vcn vbn vss rhigh w=0.5u l=30u b=0
XMBC vbn vcn nb vss sg13_hv_nmos w=16u l=1u ng=2
XMBN nb vbn vss vss sg13_hv_nmos w=4u l=10u

* ---- C_int, reset and loads
* C_int 2 pF, 36.5 um square
XCI sum int cap_cmim w=36.5u l=36.5u

* reset T-gate, short. Wide, so the island of sum forgets the front end's fast current noise
* quickly: the charge frozen when rst opens fell from 0.37 to 0.26 of the Johnson power at
* ss_cold, going from 2/4 um to 20/40 um. The halves' channel charges differ by about 26 fC,
* a fixed step of int that the offset code trims
XRN1 sum rst int vss sg13_hv_nmos w=20u l=0.45u ng=4
XRP1 sum rstb int vdda sg13_hv_pmos w=40u l=0.4u ng=4

* output load 2 pF, 36.5 um square: phase margin with smp open
XCO int vss cap_cmim w=36.5u l=36.5u

* reset load 10 pF from int to vcm, shorted while integrating: it cuts the
* OTA and switch noise that rst freezes on sum. Its plate goes to vcm, where
* int is reset, so neither edge of rst moves charge onto int.
XCL int load cap_cmim w=81.6u l=81.6u
XLN load rst vcm vss sg13_hv_nmos w=2u l=0.45u
XLP load rstb vcm vdda sg13_hv_pmos w=4u l=0.4u
XSN load rstb int vss sg13_hv_nmos w=2u l=0.45u
XSP load rst int vdda sg13_hv_pmos w=4u l=0.4u
.ends integrator_stage
