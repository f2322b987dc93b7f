* Column channel, analog part: front end, integrator, ping-pong S/H with its buffer, and the 35 level shifters
.subckt channel_core vdda vddd vss vcm column det bus row_en row_enb c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 dac_rst_l row_en_l rst_l smp_a_l smp_b_l sel_l buf_en_l r25=100k

* code bits to 3.3 V
XLC0 c0 k0 kb0 vddd vdda vss level_shifter
XLC1 c1 k1 kb1 vddd vdda vss level_shifter
XLC2 c2 k2 kb2 vddd vdda vss level_shifter
XLC3 c3 k3 kb3 vddd vdda vss level_shifter
XLC4 c4 k4 kb4 vddd vdda vss level_shifter
XLC5 c5 k5 kb5 vddd vdda vss level_shifter
XLC6 c6 k6 kb6 vddd vdda vss level_shifter
XLC7 c7 k7 kb7 vddd vdda vss level_shifter
XLC8 c8 k8 kb8 vddd vdda vss level_shifter
XLC9 c9 k9 kb9 vddd vdda vss level_shifter
XLC10 c10 k10 kb10 vddd vdda vss level_shifter
XLC11 c11 k11 kb11 vddd vdda vss level_shifter
XLC12 c12 k12 kb12 vddd vdda vss level_shifter
XLC13 c13 k13 kb13 vddd vdda vss level_shifter
XLC14 c14 k14 kb14 vddd vdda vss level_shifter
XLC15 c15 k15 kb15 vddd vdda vss level_shifter
XLC16 c16 k16 kb16 vddd vdda vss level_shifter
XLC17 c17 k17 kb17 vddd vdda vss level_shifter
XLC18 c18 k18 kb18 vddd vdda vss level_shifter
XLC19 c19 k19 kb19 vddd vdda vss level_shifter
XLC20 c20 k20 kb20 vddd vdda vss level_shifter
XLC21 c21 k21 kb21 vddd vdda vss level_shifter
XLC22 c22 k22 kb22 vddd vdda vss level_shifter
XLC23 c23 k23 kb23 vddd vdda vss level_shifter
XLC24 c24 k24 kb24 vddd vdda vss level_shifter
XLC25 c25 k25 kb25 vddd vdda vss level_shifter
XLC26 c26 k26 kb26 vddd vdda vss level_shifter
XLC27 c27 k27 kb27 vddd vdda vss level_shifter

* strobes to 3.3 V
XLdac_rst dac_rst_l drst drstb vddd vdda vss level_shifter
XLrow_en row_en_l row_en row_enb vddd vdda vss level_shifter
XLrst rst_l irst irstb vddd vdda vss level_shifter
XLsmp_a smp_a_l smpa smpab vddd vdda vss level_shifter
XLsmp_b smp_b_l smpb smpbb vddd vdda vss level_shifter
XLsel sel_l sel selb vddd vdda vss level_shifter
XLbuf_en buf_en_l en enb vddd vdda vss level_shifter

* bias currents
XBIAS vcm vdda vss ibo ibb bias

* front end into the summing node
XFE vdda vss vcm column det sum gate_p gate_n row_en row_enb drst k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 front_end r25={r25}

* reset integrator and the ping-pong sample-and-hold onto the bus; its clear path takes the
* integrator's reset strobe
XINT sum int vcm irst irstb ibo vdda vss integrator
XSH int bus vcm smpa smpab smpb smpbb sel selb irst en enb ibb vdda vss sh_buffer

* int wiring to the S/H
Cint_wire int vss 0.2p
.ends channel_core
