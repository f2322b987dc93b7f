* Front end: detector interface, offset load, both DACs and their reference taps
.subckt front_end vdda vss vcm column det sum gate_p gate_n row_en row_enb drst k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 r25=100k

* reference taps
XREFS vdda vcm vss bias_lsbl bias_vtop offset_lsbh offset_vtop refs

* bias DAC on MP1's gate: code[13:7] MSB array, code[6:0] LSB array
XBDAC gate_p k7 k8 k9 k10 k11 k12 k13 k0 k1 k2 k3 k4 k5 k6 drst bias_vtop vdda bias_lsbl vdda vss bias_dac
* offset DAC on MN1's gate: code[27:21] MSB array, code[20:14] LSB array
XODAC gate_n k21 k22 k23 k24 k25 k26 k27 k14 k15 k16 k17 k18 k19 k20 drst offset_vtop offset_lsbh vss vdda vss offset_dac

* column switch, MP1, MN1 and MN1's drain switch: the drawn leaf (cells/input_stage.spice)
XIN column det gate_p sum row_en row_enb gate_n src vdda vss input_stage
* offset load's degeneration, MN1's source to vss: three shunted bolometers, R_b/3 at 1/3 V
* carries the detector's current at 1 V
XB1 src vss bolometer r25={r25} shunt=1
XB2 src vss bolometer r25={r25} shunt=1
XB3 src vss bolometer r25={r25} shunt=1

* sum from the input stage to the integrator stage, beside the two leaves: an estimate of
* 100 um of metal3 and its vias (the wiring inside each leaf comes from its extraction)
Csum_wire sum vss 0.1p
.ends front_end
