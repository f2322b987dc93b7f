`timescale 1ns/1ps
// The synthesized sequencer for ngspice's d_cosim (Icarus): a timescale, and
// ports of at most 32 bits, since bits above 31 of a port read X in d_cosim.
// The d_cosim node lists run from each port's most significant bit.
module sequencer_cosim (
    input  wire [24:0] ctl,     // clk rst_n fsync lsync slot[6:0] bias_code[13:0]
    input  wire [13:0] offset,  // offset_code[13:0]
    output wire [27:0] code,
    output wire [7:0]  strobe   // dac_load row_en rst_n smp_a_n smp_b_n sel buf_en dac_rst_n
);

    // d_cosim's outputs are 0 until Icarus first runs, which is after the
    // operating point; rst, smp_a, smp_b and dac_rst leave inverted (and the
    // bridge inverts them back), so that the operating point sees the reset
    // state (sel is low there and leaves as it is)
    wire rst, smp_a, smp_b, dac_rst;
    assign strobe[5] = !rst;
    assign strobe[4] = !smp_a;
    assign strobe[3] = !smp_b;
    assign strobe[0] = !dac_rst;

    sequencer logic_netlist (
        .clk(ctl[24]),
        .rst_n(ctl[23]),
        .fsync(ctl[22]),
        .lsync(ctl[21]),
        .slot(ctl[20:14]),
        .bias_code(ctl[13:0]),
        .offset_code(offset),
        .code(code),
        .dac_load(strobe[7]),
        .row_en(strobe[6]),
        .rst(rst),
        .smp_a(smp_a),
        .smp_b(smp_b),
        .sel(strobe[2]),
        .buf_en(strobe[1]),
        .dac_rst(dac_rst)
    );

    // +vcd among d_cosim's sim_args: the netlist's activity into the run folder, for report_power
    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("sequencer.vcd");
            $dumpvars(0, logic_netlist);
        end
    end

endmodule
