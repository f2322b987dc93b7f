* level_shifter delay and static current; bias sink currents
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* shifters under test, separate supplies for their static current
Vdda_light vdda_light 0 {vdd}
Vdda_heavy vdda_heavy 0 {vdd}
Vddd_light vddd_light 0 {vddd}
Vddd_heavy vddd_heavy 0 {vddd}

* logic input, 1 ns edges through the driving gate's 1 kohm
Vin src 0 pulse(0 {vddd} 20n 1n 1n 99n 200n)
Rin src in 1k

Xlight in out_light outb_light vddd_light vdda_light 0 level_shifter
Xheavy in out_heavy outb_heavy vddd_heavy vdda_heavy 0 level_shifter

* switch gate loads on both outputs
Cl1 out_light 0 100f
Cl2 outb_light 0 100f
Ch1 out_heavy 0 1p
Ch2 outb_heavy 0 1p

* bias sinks into consumer PMOS diodes, vcm through 1 kohm off chip
Vref ref 0 {vdd/2}
Rref ref vcm 1k
Xbias vcm vdda 0 ibo ibb bias
Vsense_o vdda so 0
XMdo ibo ibo so so sg13_hv_pmos w=4u l=2u
Vsense_b vdda sb 0
XMdb ibb ibb sb sb sg13_hv_pmos w=4u l=2u

.tran 20p 400n
.save v(vdda) v(vddd) v(in) v(out_light) v(outb_light) v(out_heavy) v(outb_heavy) i(vdda_light) i(vdda_heavy) i(vddd_light) i(vddd_heavy) i(vsense_o) i(vsense_b)

.control
run
let half_d = v(vddd)[0] / 2
let half_a = v(vdda)[0] / 2
let low_a = 0.1 * v(vdda)[0]
let high_a = 0.9 * v(vdda)[0]

* delay from the input's mid level to each output's
meas tran rise_light trig v(in) val=$&half_d rise=1 targ v(out_light) val=$&half_a rise=1
meas tran fall_light trig v(in) val=$&half_d fall=1 targ v(out_light) val=$&half_a fall=1
meas tran riseb_light trig v(in) val=$&half_d fall=1 targ v(outb_light) val=$&half_a rise=1
meas tran fallb_light trig v(in) val=$&half_d rise=1 targ v(outb_light) val=$&half_a fall=1
meas tran rise_heavy trig v(in) val=$&half_d rise=1 targ v(out_heavy) val=$&half_a rise=1
meas tran fall_heavy trig v(in) val=$&half_d fall=1 targ v(out_heavy) val=$&half_a fall=1
meas tran riseb_heavy trig v(in) val=$&half_d fall=1 targ v(outb_heavy) val=$&half_a rise=1
meas tran fallb_heavy trig v(in) val=$&half_d rise=1 targ v(outb_heavy) val=$&half_a fall=1

* output edge 10-90 % into 1 pF
meas tran slew_rise trig v(out_heavy) val=$&low_a rise=1 targ v(out_heavy) val=$&high_a rise=1
meas tran slew_fall trig v(out_heavy) val=$&high_a fall=1 targ v(out_heavy) val=$&low_a fall=1

* static current, both supplies, input high then low
meas tran ia_high avg i(vdda_light) from=100n to=118n
meas tran id_high avg i(vddd_light) from=100n to=118n
meas tran ia_low avg i(vdda_light) from=180n to=218n
meas tran id_low avg i(vddd_light) from=180n to=218n

* bias sinks
meas tran io avg i(vsense_o) from=300n to=400n
meas tran ib avg i(vsense_b) from=300n to=400n

let delay_light = max(max(rise_light, fall_light), max(riseb_light, fallb_light))
let delay_heavy = max(max(rise_heavy, fall_heavy), max(riseb_heavy, fallb_heavy))
let shifter_delay_ns = 1e9 * max(delay_light, delay_heavy)
let shifter_delay_light_ns = 1e9 * delay_light
let shifter_edge_ns = 1e9 * max(slew_rise, slew_fall)
let static_high = abs(ia_high) + abs(id_high)
let static_low = abs(ia_low) + abs(id_low)
let shifter_static_na = 1e9 * max(static_high, static_low)
let ibo_ua = 1e6 * io
let ibb_ua = 1e6 * ib
print shifter_delay_ns shifter_delay_light_ns shifter_edge_ns shifter_static_na ibo_ua ibb_ua
.endc
.end
