* sequencer's gate-level netlist (d_cosim in Icarus), strobes through level shifters
.include $ROOT/build/sequencer/sequencer_cosim.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Rows start at the clock edges of cycles 3 (blanking), 103 and 203 (pixel
* rows); edge c is at 50 ns + c * 100 ns. Inputs change 50 ns before an edge.
* The lsync pulses at cycles 1 (no blanking yet) and 153 (mid row) must be
* ignored.

* clock and controls, 1 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vddd} 49.5n 1n 1n 49n 100n)
Rclk clk_src clk 1k
Vrst rst_n_src 0 pwl(0 0 120n 0 121n {vddd})
Rrst rst_n_src rst_n 1k
Vlsync lsync_src 0 pwl(0 0 100n 0 101n {vddd} 200n {vddd} 201n 0
+ 300n 0 301n {vddd} 400n {vddd} 401n 0
+ 10.3u 0 10.301u {vddd} 10.4u {vddd} 10.401u 0
+ 15.3u 0 15.301u {vddd} 15.4u {vddd} 15.401u 0
+ 20.3u 0 20.301u {vddd} 20.4u {vddd} 20.401u 0)
Rlsync lsync_src lsync 1k
Vfsync fsync_src 0 pwl(0 0 300n 0 301n {vddd} 400n {vddd} 401n 0)
Rfsync fsync_src fsync 1k

* A bus bit: value a until 15 us, b until 25 us, then a again. Row 103
* latches a, row 203 latches b, and the return to a mid row must not show.
.subckt input_bit out vddd a=0 b=0
V1 src 0 pwl(0 {a*vddd} 15u {a*vddd} 15.001u {b*vddd} 25u {b*vddd} 25.001u {a*vddd})
R1 src out 1k
.ends input_bit

* slot 10 for row 103 (read in row 203), slot 97 for row 203
Xs0 slot_0 vddd input_bit a=0 b=1
Xs1 slot_1 vddd input_bit a=1 b=0
Xs2 slot_2 vddd input_bit a=0 b=0
Xs3 slot_3 vddd input_bit a=1 b=0
Xs4 slot_4 vddd input_bit a=0 b=0
Xs5 slot_5 vddd input_bit a=0 b=1
Xs6 slot_6 vddd input_bit a=0 b=1

* codes: bias 0x2a5c, offset 0x15a3, then every bit inverted
Xb0 bias_code_0 vddd input_bit a=0 b=1
Xb1 bias_code_1 vddd input_bit a=0 b=1
Xb2 bias_code_2 vddd input_bit a=1 b=0
Xb3 bias_code_3 vddd input_bit a=1 b=0
Xb4 bias_code_4 vddd input_bit a=1 b=0
Xb5 bias_code_5 vddd input_bit a=0 b=1
Xb6 bias_code_6 vddd input_bit a=1 b=0
Xb7 bias_code_7 vddd input_bit a=0 b=1
Xb8 bias_code_8 vddd input_bit a=0 b=1
Xb9 bias_code_9 vddd input_bit a=1 b=0
Xb10 bias_code_10 vddd input_bit a=0 b=1
Xb11 bias_code_11 vddd input_bit a=1 b=0
Xb12 bias_code_12 vddd input_bit a=0 b=1
Xb13 bias_code_13 vddd input_bit a=1 b=0
Xo0 offset_code_0 vddd input_bit a=1 b=0
Xo1 offset_code_1 vddd input_bit a=1 b=0
Xo2 offset_code_2 vddd input_bit a=0 b=1
Xo3 offset_code_3 vddd input_bit a=0 b=1
Xo4 offset_code_4 vddd input_bit a=0 b=1
Xo5 offset_code_5 vddd input_bit a=1 b=0
Xo6 offset_code_6 vddd input_bit a=0 b=1
Xo7 offset_code_7 vddd input_bit a=1 b=0
Xo8 offset_code_8 vddd input_bit a=1 b=0
Xo9 offset_code_9 vddd input_bit a=0 b=1
Xo10 offset_code_10 vddd input_bit a=1 b=0
Xo11 offset_code_11 vddd input_bit a=0 b=1
Xo12 offset_code_12 vddd input_bit a=1 b=0
Xo13 offset_code_13 vddd input_bit a=0 b=1

Xseq clk rst_n fsync lsync slot_0 slot_1 slot_2 slot_3 slot_4 slot_5 slot_6
+ bias_code_0 bias_code_1 bias_code_2 bias_code_3 bias_code_4 bias_code_5 bias_code_6
+ bias_code_7 bias_code_8 bias_code_9 bias_code_10 bias_code_11 bias_code_12 bias_code_13
+ offset_code_0 offset_code_1 offset_code_2 offset_code_3 offset_code_4 offset_code_5 offset_code_6
+ offset_code_7 offset_code_8 offset_code_9 offset_code_10 offset_code_11 offset_code_12 offset_code_13
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 code_12 code_13
+ code_14 code_15 code_16 code_17 code_18 code_19 code_20 code_21 code_22 code_23 code_24 code_25 code_26 code_27
+ dac_load row_en rst smp_a smp_b sel buf_en dac_rst vddd 0 sequencer

* one level shifter per strobe, 100 fF of switch gates on each output
.subckt shifted in out vddd vdda
X1 in out outb vddd vdda 0 level_shifter
C1 out 0 100f
C2 outb 0 100f
.ends shifted

Xhv_dac_load dac_load hv_dac_load vddd vdda shifted
Xhv_row_en row_en hv_row_en vddd vdda shifted
Xhv_rst rst hv_rst vddd vdda shifted
Xhv_smp_a smp_a hv_smp_a vddd vdda shifted
Xhv_smp_b smp_b hv_smp_b vddd vdda shifted
Xhv_sel sel hv_sel vddd vdda shifted
Xhv_buf_en buf_en hv_buf_en vddd vdda shifted
Xhv_dac_rst dac_rst hv_dac_rst vddd vdda shifted
Xhv_code_0 code_0 hv_code_0 vddd vdda shifted
Xhv_code_1 code_1 hv_code_1 vddd vdda shifted
Xhv_code_2 code_2 hv_code_2 vddd vdda shifted
Xhv_code_3 code_3 hv_code_3 vddd vdda shifted
Xhv_code_4 code_4 hv_code_4 vddd vdda shifted
Xhv_code_5 code_5 hv_code_5 vddd vdda shifted
Xhv_code_6 code_6 hv_code_6 vddd vdda shifted
Xhv_code_7 code_7 hv_code_7 vddd vdda shifted
Xhv_code_8 code_8 hv_code_8 vddd vdda shifted
Xhv_code_9 code_9 hv_code_9 vddd vdda shifted
Xhv_code_10 code_10 hv_code_10 vddd vdda shifted
Xhv_code_11 code_11 hv_code_11 vddd vdda shifted
Xhv_code_12 code_12 hv_code_12 vddd vdda shifted
Xhv_code_13 code_13 hv_code_13 vddd vdda shifted
Xhv_code_14 code_14 hv_code_14 vddd vdda shifted
Xhv_code_15 code_15 hv_code_15 vddd vdda shifted
Xhv_code_16 code_16 hv_code_16 vddd vdda shifted
Xhv_code_17 code_17 hv_code_17 vddd vdda shifted
Xhv_code_18 code_18 hv_code_18 vddd vdda shifted
Xhv_code_19 code_19 hv_code_19 vddd vdda shifted
Xhv_code_20 code_20 hv_code_20 vddd vdda shifted
Xhv_code_21 code_21 hv_code_21 vddd vdda shifted
Xhv_code_22 code_22 hv_code_22 vddd vdda shifted
Xhv_code_23 code_23 hv_code_23 vddd vdda shifted
Xhv_code_24 code_24 hv_code_24 vddd vdda shifted
Xhv_code_25 code_25 hv_code_25 vddd vdda shifted
Xhv_code_26 code_26 hv_code_26 vddd vdda shifted
Xhv_code_27 code_27 hv_code_27 vddd vdda shifted

* one sample a cycle, 50 ns after its edge, from linearize
.tran 100n 30.6u
.save v(vdda) v(vddd) v(clk) v(hv_dac_load) v(hv_row_en) v(hv_rst) v(hv_smp_a) v(hv_smp_b) v(hv_sel) v(hv_buf_en) v(hv_dac_rst)
+ v(hv_code_0) v(hv_code_1) v(hv_code_2) v(hv_code_3) v(hv_code_4) v(hv_code_5) v(hv_code_6)
+ v(hv_code_7) v(hv_code_8) v(hv_code_9) v(hv_code_10) v(hv_code_11) v(hv_code_12) v(hv_code_13)
+ v(hv_code_14) v(hv_code_15) v(hv_code_16) v(hv_code_17) v(hv_code_18) v(hv_code_19) v(hv_code_20)
+ v(hv_code_21) v(hv_code_22) v(hv_code_23) v(hv_code_24) v(hv_code_25) v(hv_code_26) v(hv_code_27)

.control
run

* clock edge to shifted strobe, first row_en rise and fall
let half_d = v(vddd)[0] / 2
let half_a = v(vdda)[0] / 2
meas tran row_en_rise trig v(clk) val=$&half_d rise=105 targ v(hv_row_en) val=$&half_a rise=1
meas tran row_en_fall trig v(clk) val=$&half_d rise=199 targ v(hv_row_en) val=$&half_a fall=1
let seq_strobe_delay_ns = 1e9 * max(row_en_rise, row_en_fall)
* printed now: linearize starts a new plot without it
print seq_strobe_delay_ns

linearize
let half = v(vdda)[0] / 2
let samples = length(time)
let last = samples - 1
let before_last = samples - 2
let c = vector(samples) - 1

* expected strobes by cycle c (c = -1 is the reset state at time 0)
let blank1 = 3
let pixel1 = 103
let pixel2 = 203
let in_p1 = (c ge pixel1) and (c lt pixel1 + 100)
let in_p2 = (c ge pixel2) and (c lt pixel2 + 100)
let at_p1 = c - pixel1
let at_p2 = c - pixel2
let at_b1 = c - blank1
let e_dac_load = (c eq pixel1) or (c eq pixel2)
let e_row_en = (in_p1 and (at_p1 ge 1) and (at_p1 le 94)) or (in_p2 and (at_p2 ge 1) and (at_p2 le 94))
let e_rst = not ((in_p1 and (at_p1 ge 10) and (at_p1 le 93)) or (in_p2 and (at_p2 ge 10) and (at_p2 le 93)))
* from reset until the first blanking row, rst, both sample switches and dac_rst are high, sel low
let waiting = c lt blank1
* ping-pong S/H: the first pixel row samples on A, the second on B, each over its cycles 0 to 92;
* sel (high: A) flips to the row's own side at its cycle 84 and holds there
let e_smp_a = waiting or (in_p1 and (at_p1 le 92))
let e_smp_b = waiting or (in_p2 and (at_p2 le 92))
let e_sel = (c ge pixel1 + 84) and (c lt pixel2 + 84)
let e_buf_en = ((at_p2 ge 10) and (at_p2 le 12)) or ((at_p2 ge 97) and (at_p2 le 99))
let e_dac_rst = waiting or ((at_b1 ge 0) and (at_b1 le 98))

* expected code bits: {offset, bias} of the first set in row 103, inverted from row 203
compose code_a values 0 0 1 1 1 0 1 0 0 1 0 1 0 1 1 1 0 0 0 1 0 1 1 0 1 0 1 0
let code_b = 1 - code_a
let held_a = (c ge pixel1) and (c lt pixel2)
let held_b = c ge pixel2
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let e_code_$bit = code_a[$bit] * held_a + code_b[$bit] * held_b
end

* a wrong edge is a cycle where the output's change differs from the expected one
let seq_errors = 0
let seq_edges_checked = 0
foreach name dac_load row_en rst smp_a smp_b sel buf_en dac_rst code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 code_12 code_13 code_14 code_15 code_16 code_17 code_18 code_19 code_20 code_21 code_22 code_23 code_24 code_25 code_26 code_27
  let got = v(hv_$name) gt half
  let want = e_$name
  let got_step = got[1,$&last] - got[0,$&before_last]
  let want_step = want[1,$&last] - want[0,$&before_last]
  let wrong = abs(got[0] - want[0]) + mean(abs(got_step - want_step)) * (samples - 1)
  let seq_errors = seq_errors + wrong
  let seq_edges_checked = seq_edges_checked + mean(abs(want_step)) * (samples - 1)
  if wrong gt 0
    echo wrong edges on $name
  end
end
print seq_errors seq_edges_checked samples
.endc
.end
