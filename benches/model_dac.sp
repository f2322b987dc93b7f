* DAC LSB steps at the gates: each DAC on its own gate at the row's MSB code, its LSB array stepped from 0 to 127

Vdda vdda 0 {vdd}
Vcmx vcmx 0 {vdd/2}
Rcm vcmx vcm 1k
XREFR vdda vcm 0 lsb_bias_lsbl lsb_bias_vtop lsb_offset_lsbh lsb_offset_vtop refs

* top-plate reset to 1 us at 3.3 V levels through 1 kohm
Vrst rst_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rrst rst_s rst 1k

* a row from 1.5 to 10.8 us at LSB code 0, then from 11.5 us at LSB code 127, as dac_load switches the
* bottom plates at a row's start
Vrow row_s 0 pwl(0 0 1.5u 0 1.501u {vdd} 10.8u {vdd} 10.801u 0 11.5u 0 11.501u {vdd})
Rrow row_s row_en 1k
Vrowb rowb_s 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 10.8u 0 10.801u {vdd} 11.5u {vdd} 11.501u 0)
Rrowb rowb_s row_enb 1k
Vlsb lsb_s 0 pwl(0 0 11u 0 11.001u {vdd})
Rlsb lsb_s lsb 1k

* MSB bits of each DAC at 0 through the top-plate reset, as dac_rst holds them, then at the row's
* code (bias_msb, offset_msb) from 1.2 us
Vbm0 bm0 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(bias_msb / 1) - 2 * floor(bias_msb / 2))})
Vbm1 bm1 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(bias_msb / 2) - 2 * floor(bias_msb / 4))})
Vbm2 bm2 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(bias_msb / 4) - 2 * floor(bias_msb / 8))})
Vbm3 bm3 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(bias_msb / 8) - 2 * floor(bias_msb / 16))})
Vbm4 bm4 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(bias_msb / 16) - 2 * floor(bias_msb / 32))})
Vbm5 bm5 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(bias_msb / 32) - 2 * floor(bias_msb / 64))})
Vbm6 bm6 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(bias_msb / 64) - 2 * floor(bias_msb / 128))})
Vom0 om0 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(offset_msb / 1) - 2 * floor(offset_msb / 2))})
Vom1 om1 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(offset_msb / 2) - 2 * floor(offset_msb / 4))})
Vom2 om2 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(offset_msb / 4) - 2 * floor(offset_msb / 8))})
Vom3 om3 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(offset_msb / 8) - 2 * floor(offset_msb / 16))})
Vom4 om4 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(offset_msb / 16) - 2 * floor(offset_msb / 32))})
Vom5 om5 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(offset_msb / 32) - 2 * floor(offset_msb / 64))})
Vom6 om6 0 pwl(0 0 1.2u 0 1.201u {vdd * (floor(offset_msb / 64) - 2 * floor(offset_msb / 128))})

XBR gbias bm0 bm1 bm2 bm3 bm4 bm5 bm6 lsb lsb lsb lsb lsb lsb lsb rst lsb_bias_vtop vdda lsb_bias_lsbl vdda 0 bias_dac
XOR goffset om0 om1 om2 om3 om4 om5 om6 lsb lsb lsb lsb lsb lsb lsb rst lsb_offset_vtop lsb_offset_lsbh 0 vdda 0 offset_dac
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
let bias_lsb_uv = abs(gb1 - gb0) / 127 * 1e6
let offset_lsb_uv = abs(go1 - go0) / 127 * 1e6
let bias_gate_v = gb0
let offset_gate_v = go0
print bias_lsb_uv offset_lsb_uv bias_gate_v offset_gate_v
.endc
.end
