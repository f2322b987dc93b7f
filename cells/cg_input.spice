* Common-gate detector input with the column switch
.subckt cg_input column det gate sum row_enb vdda
* column switch, hv PMOS in deep triode (|V_GS| 2.3 V): about 0.3 kohm at ff_hot, so its
* thermal and flicker noise stay near 0.01 of the bolometer's; W.L 45 um2 for its flicker
XS1 column row_enb det vdda sg13_hv_pmos w=100u l=0.45u ng=10
* MP1: 5120 um2 for flicker; W/L 320 gives gm/Id 22 /V at 10 uA, the edge of weak inversion
* bulk on vdda: the gate's depletion charge then sits on a fixed node, so the bias DAC's
* floating gate does not follow det from blanking into the row
XM1 sum gate det vdda sg13_hv_pmos w=1280u l=4u ng=16
.ends cg_input
