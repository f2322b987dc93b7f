* DAC range at the gates: each DAC on its own gate, reset, a row at code 0, then a row at full code
.include ../cells/bias_dac.spice
.include ../cells/offset_dac.spice

Vdda vdda 0 {vdd}
Vcmx vcmx 0 {vdd/2}
Rcm vcmx vcm 1k
XREFR vdda vcm 0 range_bias_lsbl range_bias_vtop range_offset_lsbh range_offset_vtop refs

* top-plate reset to 1 us at 3.3 V levels through 1 kohm
Vrst rst_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rrst rst_s rst 1k

* detector, MP1 and MN1 on the gates; the row at code 0 ends at 10.8 us, the row at full code starts at 11.5 us
Vrow row_s 0 pwl(0 0 1.5u 0 1.501u {vdd} 10.8u {vdd} 10.801u 0 11.5u 0 11.501u {vdd})
Rrow row_s row_en 1k
Vrowb rowb_s 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 10.8u 0 10.801u {vdd} 11.5u {vdd} 11.501u 0)
Rrowb rowb_s row_enb 1k
Vcode code_s 0 pwl(0 0 11u 0 11.001u {vdd})
Rcode code_s code 1k
XBR gbias code code code code code code code code code code code code code code rst range_bias_vtop vdda range_bias_lsbl vdda 0 bias_dac
XOR goffset code code code code code code code code code code code code code code rst range_offset_vtop range_offset_lsbh 0 vdda 0 offset_dac
XBD vdda pixel bolometer r25=100k shunt=1
XIN pixel det gbias sum row_en row_enb goffset src vdda 0 input_stage
XB1 src 0 bolometer r25=100k shunt=1
XB2 src 0 bolometer r25=100k shunt=1
XB3 src 0 bolometer r25=100k shunt=1
Vsum sumx vcm 0
Rsum sumx sum 100

.control
save gbias goffset
tran 20n 21u
meas tran gb0 find v(gbias) at=10.7u
meas tran gb1 find v(gbias) at=20.8u
meas tran go0 find v(goffset) at=10.7u
meas tran go1 find v(goffset) at=20.8u
let bias_range_v = gb1 - gb0
let offset_range_v = go1 - go0
let bias_gate_min_v = gb0
let bias_gate_max_v = gb1
let offset_gate_min_v = go0
let offset_gate_max_v = go1
print bias_range_v offset_range_v bias_gate_min_v bias_gate_max_v offset_gate_min_v offset_gate_max_v
.endc
.end
