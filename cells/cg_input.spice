* Common-gate detector input with the column switch
.subckt cg_input column det gate sum row_enb vdda
* column switch, hv PMOS in deep triode (|V_GS| 2.3 V): 130 ohm at ff_hot, 4.7 mV at 36.6 uA.
* Its flicker falls as W^-3 at a fixed drop; 60 um gives a share of 0.006 at ff_hot, 40 um 0.012
XS1 column row_enb det vdda sg13_hv_pmos w=60u l=0.45u ng=6
* MP1: 5120 um2 for flicker; W/L 320 gives gm/Id 22 /V at 10 uA, the edge of weak inversion
* bulk on vdda: the gate's depletion charge then sits on a fixed node, so the bias DAC's
* floating gate does not follow det from blanking into the row
XM1 sum gate det vdda sg13_hv_pmos w=1280u l=4u ng=16
.ends cg_input
