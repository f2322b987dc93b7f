* Column channel: analog part and its sequencer
.subckt channel vdda vddd vss clk rst_n fsync lsync slot_0 slot_1 slot_2 slot_3 slot_4 slot_5 slot_6 bias_code_0 bias_code_1 bias_code_2 bias_code_3 bias_code_4 bias_code_5 bias_code_6 bias_code_7 bias_code_8 bias_code_9 bias_code_10 bias_code_11 bias_code_12 bias_code_13 offset_code_0 offset_code_1 offset_code_2 offset_code_3 offset_code_4 offset_code_5 offset_code_6 offset_code_7 offset_code_8 offset_code_9 offset_code_10 offset_code_11 offset_code_12 offset_code_13 vcm column det bus row_en row_enb r25=100k

* sequencer on the 1.2 V logic supply; its view is the one included beside this file:
* build/sequencer/sequencer.spice (the kit's cells as transistors, with their SPICE) or
* build/sequencer/sequencer_cosim.spice (the gate-level netlist in Icarus by d_cosim)
XSEQ clk rst_n fsync lsync slot_0 slot_1 slot_2 slot_3 slot_4 slot_5 slot_6 bias_code_0 bias_code_1 bias_code_2 bias_code_3 bias_code_4 bias_code_5 bias_code_6 bias_code_7 bias_code_8 bias_code_9 bias_code_10 bias_code_11 bias_code_12 bias_code_13 offset_code_0 offset_code_1 offset_code_2 offset_code_3 offset_code_4 offset_code_5 offset_code_6 offset_code_7 offset_code_8 offset_code_9 offset_code_10 offset_code_11 offset_code_12 offset_code_13 code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 code_12 code_13 code_14 code_15 code_16 code_17 code_18 code_19 code_20 code_21 code_22 code_23 code_24 code_25 code_26 code_27 dac_load row_en_l rst_l smp_a_l smp_b_l sel_l buf_en_l dac_rst_l vddd vss sequencer

* analog part, strobes through its level shifters
XCORE vdda vddd vss vcm column det bus row_en row_enb code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 code_12 code_13 code_14 code_15 code_16 code_17 code_18 code_19 code_20 code_21 code_22 code_23 code_24 code_25 code_26 code_27 dac_rst_l row_en_l rst_l smp_a_l smp_b_l sel_l buf_en_l channel_core r25={r25}
.ends channel
