* Input stage, drawn leaf: column switch, MP1 (common gate), MN1 (offset load) and its drain switch
* The detector and the three load bolometers (on src) stay in the parent, front_end.
.subckt input_stage column det gate_p sum row_en row_enb gate_n src vdda vss
* column switch, hv PMOS in deep triode (|V_GS| 2.3 V): 130 ohm at ff_hot, 4.7 mV at 36.6 uA.
* Its flicker falls as W^-3 at a fixed drop; 60 um gives a share of 0.006 at ff_hot, 40 um 0.012
XS1 column row_enb det vdda sg13_hv_pmos w=60u l=0.45u ng=6
* MP1: 5120 um2 for flicker; W/L 320 gives gm/Id 22 /V at 10 uA, the edge of weak inversion
* bulk on vdda: the gate's depletion charge then sits on a fixed node, so the bias DAC's
* floating gate does not follow det from blanking into the row
XM1 sum gate_p det vdda sg13_hv_pmos w=1280u l=4u ng=16
* row switch in MN1's drain, in triode (6 mV at 36.6 uA); MN1's output resistance keeps its noise
* out of the load current
XS2 sum row_en drain vss sg13_hv_nmos w=20u l=0.45u ng=2
* park switch: while row_en is low, MN1's current goes to vdda instead of stopping, so MN1 keeps
* its channel charge (about 6 pC in 20480 um2 of gate) and src and gate_n their levels; with the
* drain left open, the charge came back out of sum at each row_en and the reset slewed past rst
XS3 vdda row_enb drain vss sg13_hv_nmos w=20u l=0.45u ng=2
* MN1: 20480 um2 for flicker; W/L 320 gives gm/Id 26 /V at 10 uA, weak inversion
XM2 drain gate_n src vss sg13_hv_nmos w=2560u l=8u ng=32
.ends input_stage
