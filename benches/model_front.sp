* model front deck: the input stage at the noise bench's gate pins, the detector's conductance through the common gate
* The detector bolometer is shunted (its temperature is the substrate's), behind the array's select switch
* and the column; the summing node is held at VCM. An AC source in series with the detector gives the
* conductance 1 / (R_b + r_in) into sum, and r_in is the input stage's resistance in series with the
* bolometer (select switch, column switch, 1/gm of MP1). The gates are ideal sources at pin_p, pin_n.

Vdda vdda 0 {vdd}
Vcmx vcmx 0 {vdd/2}
Vgp gate_p 0 {pin_p}
Vgn gate_n 0 {pin_n}
Vrow row_en 0 {vdd}
Vrowb row_enb 0 0

Vdet vdda topd dc 0 ac 1
XBD topd pixel bolometer r25=100k shunt=1
XRS column 0 pixel vdda sg13_hv_pmos w=24u l=0.4u ng=2
* the column's other 127 pixels, unselected and lumped as in lethe/bench.py: their bolometers in
* parallel (100k/127, shunted at the substrate's temperature as the read pixel's) behind their select
* switches held off (gate at vdda, m = 127); Ccolumn is the column line's wire
XBU vdda punsel bolometer r25=787.4 shunt=1
XRU column vdda punsel vdda sg13_hv_pmos w=24u l=0.4u ng=2 m=127
Ccolumn column 0 0.5p
XIN column det gate_p sum row_en row_enb gate_n src vdda 0 input_stage
XB1 src 0 bolometer r25=100k shunt=1
XB2 src 0 bolometer r25=100k shunt=1
XB3 src 0 bolometer r25=100k shunt=1
Vsum sum vcmx 0

.options itl1=400
.nodeset v(pixel)={vdd-1} v(column)={vdd-1.005} v(det)={vdd-1.01} v(src)=0.33

.control
op
let i_det = i(vdet)
let v_bolo = v(vdda) - v(pixel)
let r_bolo = v_bolo / i_det
let i_sum = i(vsum)
print i_det v_bolo r_bolo i_sum
set r_bolo = "$&r_bolo"
ac lin 1 10 10
let g_det = abs(real(i(vdet)))
let r_in = 1 / g_det - $r_bolo
print g_det r_in
.endc
.end
