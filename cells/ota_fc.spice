* Folded-cascode OTA, PMOS input, single-ended
.subckt ota_fc inp inn out ibias vdda vss

* bias input: 5 uA sunk by the bias block
XMB0 ibias ibias vdda vdda sg13_hv_pmos w=10u l=2u ng=2

* tail 22.5 uA (4.5x): gm and noise of the pair
XMT tail ibias vdda vdda sg13_hv_pmos w=45u l=2u ng=9

* input pair: 480 um2 each for flicker, weak inversion for gm/Id 22
* bulk on the tail node, so no body effect on the input headroom
XM1 fold1 inp tail tail sg13_hv_pmos w=480u l=1u ng=24
XM2 fold2 inn tail tail sg13_hv_pmos w=480u l=1u ng=24

* folding sinks 15 uA: long L keeps their gm, and so their noise, low
XMS1 fold1 vbn vss vss sg13_hv_nmos w=20u l=10u ng=4
XMS2 fold2 vbn vss vss sg13_hv_nmos w=20u l=10u ng=4

* NMOS cascodes, 3.75 uA each: wide for a high folding pole, L 1 um for gain
XMC1 pc vcn fold1 vss sg13_hv_nmos w=20u l=1u ng=2
XMC2 out vcn fold2 vss sg13_hv_nmos w=20u l=1u ng=2

* PMOS cascode mirror, self-biased through RP; long L for low noise
XMP3 x1 pb vdda vdda sg13_hv_pmos w=4u l=4u
XMP4 x2 pb vdda vdda sg13_hv_pmos w=4u l=4u
XMP5 pb pc x1 vdda sg13_hv_pmos w=10u l=1u
XMP6 out pc x2 vdda sg13_hv_pmos w=10u l=1u
* 40 kohm: 0.15 V of extra drain-source on XMP3, XMP4
XRP pb pc vss rhigh w=0.5u l=15u b=0

* NMOS bias branch, 3 uA
XMB1 vcn ibias vdda vdda sg13_hv_pmos w=6u l=2u
* 80 kohm: lifts the cascode gate so the sinks keep 0.5 V drain-source
XRN vcn vbn vss rhigh w=0.5u l=30u b=0
XMBC vbn vcn nb vss sg13_hv_nmos w=16u l=1u ng=2
XMBN nb vbn vss vss sg13_hv_nmos w=4u l=10u
.ends ota_fc
