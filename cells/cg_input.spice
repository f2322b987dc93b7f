* Common-gate detector input
.subckt cg_input det gate sum vdda
* MP1: 5120 um2 for flicker; W/L 320 gives gm/Id 22 /V at 10 uA, the edge of weak inversion
* bulk on vdda: the gate's depletion charge then sits on a fixed node, so the bias DAC's
* floating gate does not follow det from blanking into the row
XM1 sum gate det vdda sg13_hv_pmos w=1280u l=4u ng=16
.ends cg_input
