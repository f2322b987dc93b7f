`timescale 1ns/1ps
// Self-checking bench of the row sequencer, for the RTL (rtl/sequencer.sv) and for the
// gate-level netlist on the kit's cells: both define the module sequencer, and this file is
// compiled with one of them.
//
// Two sequencers, a and b, share the clock, rst_n, fsync and lsync as two channels of one
// array do, each with its own slot and codes, and each runs beside its own reference model.
// The model (sequencer_model, below) is written from the row timing and not from the RTL:
// it keeps the row in progress as a kind and a position, and the reads as windows of
// absolute cycles. At every falling clock edge every output of both sequencers is compared
// with its model, and the rules are checked on the sequencers' own outputs:
//   - code is 0 on both arrays whenever dac_rst is high;
//   - dac_rst is low in the cycle before a row code is loaded (dac_load) and in that cycle;
//   - after rst_n no pixel row (row_en, dac_load) before dac_rst has fallen, which it does
//     only in the last cycle of the first blanking row;
//   - with both on one bus in slots three or more cycles apart, never buf_en on both;
//   - ping-pong S/H: both sample switches high only in the reset state before the first
//     blanking row; a pixel row's own side is the one sel did not select at its start, its
//     sample switch rises at the row's cycle 0 (with dac_load) and falls at cycle 93 with the
//     other side's open throughout; sel never moves in a cycle with buf_en high or low-to-high;
//   - each read starts after exactly one more pixel sample than there were reads before it,
//     and it reads, on the side sel selects, the sample of the row being read, with that
//     side's sample switch open: an early slot reads the previous pixel row's sample, a late
//     slot the row's own.
// Inputs change at the falling edge and are sampled at the rising one.
//
// The reset test comes first: from power-up with every flop unknown, rst_n low, then high,
// then one rising clock edge; every output bit of both sequencers that is not 0 or 1 then
// counts in unknown_after_reset.
//
// Prints "failures = N", "checks = N", "unknown_after_reset = N", then "logic_tb done".
// Plusargs: +seed=N (random rows, default 1), +rows=N (random rows, default 400).

module sequencer_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fsync,
    input  logic        lsync,
    input  logic [6:0]  slot,
    input  logic [13:0] bias_code,
    input  logic [13:0] offset_code,
    output logic [27:0] code,
    output logic        dac_load,
    output logic        row_en,
    output logic        rst,
    output logic        smp_a,
    output logic        smp_b,
    output logic        sel,
    output logic        buf_en,
    output logic        dac_rst
);
    // row timing of the channel (lethe/timing.py): 100 cycles a row
    localparam int ROW = 100;
    localparam int READ = 3;               // buf_en cycles of a read
    localparam int NONE = -1;
    localparam int SELECT = 84;            // sel moves to a pixel row's own side at this cycle

    typedef enum {IDLE, BLANK, PIXEL} kind_t;

    kind_t   kind;          // the row in progress
    int      pos;           // its cycle, 0 .. ROW-1
    bit      primed;        // a blanking row has ended since rst_n
    int      row_slot;      // read slot of the pixel row in progress
    int      owed;          // early slot owed to the next row, or NONE
    longint  now;           // rising edges since rst_n
    longint  read_first[$]; // first cycles of the reads to come
    bit      next_on_a;     // the S/H side that the next pixel row integrates on (1: A)
    bit      row_on_a;      // the side of the pixel row in progress, or of the last one
    bit      selected_a;    // the side the buffer reads (1: A)
    // for the bench's stimulus, kept across rst_n
    int      left = 0;      // cycles left in the row in progress after this one
    int      rows_started = 0;
    // what the run met, for the bench's coverage checks
    int      blank_rows = 0, pixel_rows = 0, early_reads = 0, late_reads = 0;
    int      refused = 0, ignored = 0;

    // slots 81 to 94 would meet the next sample, slots past the row do not exist: slot 95
    function automatic int legal_slot(input logic [6:0] s);
        if ((s >= 81 && s <= 94) || s >= ROW) return 95;
        return s;
    endfunction

    function automatic bit in_span(input int p, input int first, input int last);
        return p >= first && p <= last;
    endfunction

    task automatic drive();
        bit waiting = !primed && kind == IDLE;
        row_en  = kind == PIXEL && in_span(pos, 1, 94);
        rst     = !(kind == PIXEL && in_span(pos, 10, 93));
        // the pixel row's own side tracks int from cycle 0 to 92; from cycle 84 on it is the side read
        smp_a   = waiting || (kind == PIXEL && row_on_a && in_span(pos, 0, 92));
        smp_b   = waiting || (kind == PIXEL && !row_on_a && in_span(pos, 0, 92));
        if (kind == PIXEL && pos >= SELECT) selected_a = row_on_a;
        sel     = selected_a;
        dac_rst = waiting || (kind == BLANK && in_span(pos, 0, 98));
        left    = kind == IDLE ? 0 : ROW - 1 - pos;
        buf_en  = 1'b0;
        while (read_first.size() > 0 && read_first[0] + READ <= now) void'(read_first.pop_front());
        foreach (read_first[i]) if (now >= read_first[i] && now < read_first[i] + READ) buf_en = 1'b1;
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kind = IDLE; pos = 0; primed = 0; row_slot = 0; owed = NONE; now = 0;
            next_on_a = 1; row_on_a = 0; selected_a = 0;
            read_first.delete();
            code = '0; dac_load = 1'b0;
            drive();
        end else begin
            now++;
            dac_load = 1'b0;
            // the row in progress moves on, or ends after its last cycle
            if (kind != IDLE && pos == ROW - 1) begin
                if (kind == BLANK) primed = 1;
                if (kind == PIXEL && row_slot < 95) owed = row_slot;
                kind = IDLE;
            end else if (kind != IDLE) begin
                pos++;
            end
            if (lsync && kind != IDLE) ignored++;
            if (lsync && kind == IDLE && !fsync && !primed) refused++;
            // a new row on lsync, once idle; a pixel row only once primed
            if (kind == IDLE && lsync && (fsync || primed)) begin
                pos = 0;
                rows_started++;
                if (owed != NONE) begin
                    read_first.push_back(now + owed);
                    early_reads++;
                    owed = NONE;
                end
                if (fsync) begin
                    kind = BLANK;
                    blank_rows++;
                    code = '0;
                end else begin
                    kind = PIXEL;
                    pixel_rows++;
                    row_on_a = next_on_a;
                    next_on_a = !next_on_a;
                    code = {offset_code, bias_code};
                    dac_load = 1'b1;
                    row_slot = legal_slot(slot);
                    if (row_slot >= 95) begin
                        read_first.push_back(now + row_slot);
                        late_reads++;
                    end
                end
            end
            drive();
        end
    end
endmodule


module logic_tb;
    localparam real HALF = 50.0;             // 10 MHz
    localparam int  MAX_CYCLES = 2_000_000;  // a bench past this many cycles fails

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fsync = 1'b0;
    logic        lsync = 1'b0;
    logic [6:0]  slot_a = 7'd97, slot_b = 7'd20;
    logic [13:0] bias_a = 14'h1234, offset_a = 14'h2345, bias_b = 14'h0abc, offset_b = 14'h3def;

    logic [27:0] code_a, code_b, m_code_a, m_code_b;
    logic        load_a, row_a, rst_a, sa_a, sb_a, sel_a, buf_a, drst_a;
    logic        load_b, row_b, rst_b, sa_b, sb_b, sel_b, buf_b, drst_b;
    logic        m_load_a, m_row_a, m_rst_a, m_sa_a, m_sb_a, m_sel_a, m_buf_a, m_drst_a;
    logic        m_load_b, m_row_b, m_rst_b, m_sa_b, m_sb_b, m_sel_b, m_buf_b, m_drst_b;

    sequencer dut_a (.clk(clk), .rst_n(rst_n), .fsync(fsync), .lsync(lsync), .slot(slot_a),
        .bias_code(bias_a), .offset_code(offset_a), .code(code_a), .dac_load(load_a),
        .row_en(row_a), .rst(rst_a), .smp_a(sa_a), .smp_b(sb_a), .sel(sel_a), .buf_en(buf_a),
        .dac_rst(drst_a));
    sequencer dut_b (.clk(clk), .rst_n(rst_n), .fsync(fsync), .lsync(lsync), .slot(slot_b),
        .bias_code(bias_b), .offset_code(offset_b), .code(code_b), .dac_load(load_b),
        .row_en(row_b), .rst(rst_b), .smp_a(sa_b), .smp_b(sb_b), .sel(sel_b), .buf_en(buf_b),
        .dac_rst(drst_b));
    sequencer_model model_a (.clk(clk), .rst_n(rst_n), .fsync(fsync), .lsync(lsync),
        .slot(slot_a), .bias_code(bias_a), .offset_code(offset_a), .code(m_code_a),
        .dac_load(m_load_a), .row_en(m_row_a), .rst(m_rst_a), .smp_a(m_sa_a), .smp_b(m_sb_a),
        .sel(m_sel_a), .buf_en(m_buf_a), .dac_rst(m_drst_a));
    sequencer_model model_b (.clk(clk), .rst_n(rst_n), .fsync(fsync), .lsync(lsync),
        .slot(slot_b), .bias_code(bias_b), .offset_code(offset_b), .code(m_code_b),
        .dac_load(m_load_b), .row_en(m_row_b), .rst(m_rst_b), .smp_a(m_sa_b), .smp_b(m_sb_b),
        .sel(m_sel_b), .buf_en(m_buf_b), .dac_rst(m_drst_b));

    always #(HALF) clk = !clk;

    int failures = 0;
    int checks = 0;
    int unknown_before_reset = 0;
    int unknown_after_reset = 0;
    int cycles = 0;
    int seed = 1;
    int random_rows = 400;
    bit comparing = 0;   // off until the reset test is done
    bit bus_legal = 0;   // slots a and b legal and three or more cycles apart
    int bus_since = 0;   // model a's row count when the slots last changed
    int bus_cycles = 0;  // cycles checked on one bus

    // the bench's own random numbers, from +seed
    function automatic int rnd(input int lo, input int hi);
        int unsigned r = $random(seed);
        return lo + int'(r % (hi - lo + 1));
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at cycle %0d (%0d ns): %s", cycles, $time, what);
    endtask

    function automatic int unknown_bits();
        logic [71:0] all = {code_a, load_a, row_a, rst_a, sa_a, sb_a, sel_a, buf_a, drst_a,
                            code_b, load_b, row_b, rst_b, sa_b, sb_b, sel_b, buf_b, drst_b};
        int n = 0;
        for (int i = 0; i < 72; i++) n += $isunknown(all[i]);
        return n;
    endfunction

    // ---- comparison with the models, and the rules on the sequencers' own outputs
    typedef struct packed {
        bit drst_was;     // dac_rst in the cycle before
        bit released;     // dac_rst has fallen since rst_n
        bit buf_was;
        bit sa_was;       // smp_a, smp_b, sel and row_en in the cycle before
        bit sb_was;
        bit sel_was;
        bit row_was;
        bit own_a;        // the pixel row in progress integrates on A
        int pos;          // its cycle, counted from dac_load; -1 outside a pixel row
        int samples;      // pixel samples ended since rst_n
        int reads;        // reads started since rst_n
        int held_a;       // the sample that A holds (its number), 0 while it tracks or is cleared
        int held_b;
    } watch_t;
    watch_t wa, wb;

    // after rst_n: dac_rst and both sample switches high, sel low, no row, no samples and no reads
    function automatic watch_t fresh();
        watch_t w = '0;
        w.drst_was = 1; w.sa_was = 1; w.sb_was = 1; w.pos = -1;
        return w;
    endfunction

    task automatic compare(input string name, input logic [35:0] got, input logic [35:0] want);
        checks++;
        if (got !== want)
            fail($sformatf("%s outputs %h %b, model %h %b (code; dac_load row_en rst smp_a smp_b sel buf_en dac_rst)",
                 name, got[35:8], got[7:0], want[35:8], want[7:0]));
    endtask

    task automatic rules(input string name, inout watch_t w, input logic [27:0] code,
                         input logic load, input logic row, input logic rst, input logic sa,
                         input logic sb, input logic sel, input logic read, input logic drst);
        bit own, other;
        int held;
        // code 0 on both arrays during all of dac_rst
        checks++;
        if (drst !== 1'b0 && code !== '0) fail($sformatf("%s code %h during dac_rst", name, code));
        // dac_rst released a cycle before a row code is loaded, and low while it loads
        if (load === 1'b1) begin
            checks++;
            if (w.drst_was !== 1'b0 || drst !== 1'b0)
                fail($sformatf("%s row code loaded with dac_rst %b then %b", name, w.drst_was, drst));
        end
        // no pixel row before the first blanking row after rst_n has released dac_rst
        checks++;
        if (!w.released && (row !== 1'b0 || load !== 1'b0))
            fail($sformatf("%s pixel row before a blanking row after rst_n", name));
        if (w.drst_was && drst === 1'b0) w.released = 1;

        // both sample switches closed only in the reset state before the first blanking row
        checks++;
        if (sa !== 1'b0 && sb !== 1'b0 && (w.released || drst !== 1'b1 || row !== 1'b0))
            fail($sformatf("%s both sample switches high outside the reset state", name));
        // a pixel row starts (dac_load) with its own side's switch rising, on the side sel does
        // not select, the other side's open
        if (load === 1'b1) begin
            checks++;
            if (sa === sb || $isunknown({sa, sb}) || w.sa_was || w.sb_was)
                fail($sformatf("%s row start with sample switches %b %b after %b %b", name, sa, sb,
                               w.sa_was, w.sb_was));
            checks++;
            if (sel !== !sa) fail($sformatf("%s row starts on the selected side (sel %b, smp_a %b)", name, sel, sa));
            w.own_a = sa === 1'b1;
            w.pos = 0;
        end else if (w.pos >= 0) begin
            w.pos = w.pos < 99 ? w.pos + 1 : -1;
        end
        // the own side's switch closed over cycles 0 to 92, open from the sample instant at 93;
        // the other side's open; sel on the other side until cycle 83, on the own from 84
        if (w.pos >= 0) begin
            own = w.own_a ? sa === 1'b1 : sb === 1'b1;
            other = w.own_a ? sb !== 1'b0 : sa !== 1'b0;
            checks++;
            if (other || (w.pos <= 93 && own != (w.pos <= 92)))
                fail($sformatf("%s row cycle %0d: own sample switch %b, the other %b", name, w.pos, own, other));
            checks++;
            if (sel !== (w.pos >= 84 ? w.own_a : !w.own_a))
                fail($sformatf("%s row cycle %0d: sel %b with the own side %s", name, w.pos, sel, w.own_a ? "A" : "B"));
        end

        // what each side holds: a pixel sample ends where a sample switch falls inside a pixel
        // row; a side that tracks, or is cleared (rst, not selected, its switch open), holds none
        if (w.sa_was && sa === 1'b0 && w.row_was) begin w.samples++; w.held_a = w.samples; end
        if (w.sb_was && sb === 1'b0 && w.row_was) begin w.samples++; w.held_b = w.samples; end
        if (sa !== 1'b0 || (rst !== 1'b0 && sel !== 1'b1)) w.held_a = 0;
        if (sb !== 1'b0 || (rst !== 1'b0 && sel !== 1'b0)) w.held_b = 0;

        // sel never moves in a cycle of a read, nor as one starts or ends
        checks++;
        if ((read !== 1'b0 || w.buf_was) && sel !== w.sel_was)
            fail($sformatf("%s sel moved to %b during a read", name, sel));
        // a read starts after exactly one more sample than reads before it
        if (!w.buf_was && read === 1'b1) begin
            checks++;
            if (w.samples != w.reads + 1)
                fail($sformatf("%s read after %0d samples and %0d reads", name, w.samples, w.reads));
            w.reads++;
        end
        // and reads, on the selected side, that sample, with the side's switch open
        if (read !== 1'b0) begin
            held = sel === 1'b1 ? w.held_a : w.held_b;
            checks++;
            if ((sel === 1'b1 ? sa : sb) !== 1'b0)
                fail($sformatf("%s buf_en with the read side %s tracking", name, sel === 1'b1 ? "A" : "B"));
            checks++;
            if (held != w.reads)
                fail($sformatf("%s read %0d finds sample %0d on side %s", name, w.reads, held, sel === 1'b1 ? "A" : "B"));
        end
        w.drst_was = drst === 1'b1; w.buf_was = read === 1'b1;
        w.sa_was = sa === 1'b1; w.sb_was = sb === 1'b1; w.sel_was = sel === 1'b1;
        w.row_was = row === 1'b1;
    endtask

    always @(negedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            fail("bench ran past its cycle limit");
            finish_run();
        end
        if (comparing) begin
            compare("a", {code_a, load_a, row_a, rst_a, sa_a, sb_a, sel_a, buf_a, drst_a},
                    {m_code_a, m_load_a, m_row_a, m_rst_a, m_sa_a, m_sb_a, m_sel_a, m_buf_a, m_drst_a});
            compare("b", {code_b, load_b, row_b, rst_b, sa_b, sb_b, sel_b, buf_b, drst_b},
                    {m_code_b, m_load_b, m_row_b, m_rst_b, m_sa_b, m_sb_b, m_sel_b, m_buf_b, m_drst_b});
            rules("a", wa, code_a, load_a, row_a, rst_a, sa_a, sb_a, sel_a, buf_a, drst_a);
            rules("b", wb, code_b, load_b, row_b, rst_b, sa_b, sb_b, sel_b, buf_b, drst_b);
            // one bus: from the second row after the slots changed, every read is in them
            if (bus_legal && model_a.rows_started >= bus_since + 2) begin
                checks++;
                bus_cycles++;
                if (buf_a !== 1'b0 && buf_b !== 1'b0)
                    fail($sformatf("buf_en on both, slots %0d and %0d", slot_a, slot_b));
            end
        end
    end

    // ---- stimulus: inputs change just after a falling edge
    task automatic tick();
        @(negedge clk);
        #1;
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        wa = fresh();
        wb = fresh();
        tick();
        rst_n = 1'b1;
    endtask

    // One row request. gap: idle cycles between the end of the row in progress and lsync;
    // early: first an lsync (with or without fsync) inside the row, which starts nothing;
    // width: lsync's length in cycles. Codes are new for every request.
    task automatic row(input bit blank, input int gap, input bit early, input int width);
        int at;
        if (early && model_a.left > 1) begin
            at = rnd(1, model_a.left - 1);
            repeat (model_a.left - at) tick();
            lsync = 1'b1;
            fsync = rnd(0, 1);
            tick();
            lsync = 1'b0;
            fsync = 1'b0;
        end
        repeat (model_a.left + gap) tick();
        bias_a = rnd(0, 16383);
        offset_a = rnd(0, 16383);
        bias_b = rnd(0, 16383);
        offset_b = rnd(0, 16383);
        fsync = blank;
        lsync = 1'b1;
        repeat (width) tick();
        fsync = 1'b0;
        lsync = 1'b0;
    endtask

    // lsync and fsync high between two rising edges only: sampled on the edge, they start nothing
    task automatic glitch();
        #10;
        lsync = 1'b1;
        fsync = 1'b1;
        #20;
        lsync = 1'b0;
        #10;
        fsync = 1'b0;
        tick();
    endtask

    // read slots in the order a row meets them: 95 .. 99 of a row, then 0 .. 80 of the next
    function automatic int slot_place(input int s);
        return s >= 95 ? s - 95 : s + 5;
    endfunction

    function automatic bit apart(input int a, input int b);
        return slot_place(a) - slot_place(b) >= 3 || slot_place(b) - slot_place(a) >= 3;
    endfunction

    function automatic bit legal(input int s);
        return s <= 80 || (s >= 95 && s <= 99);
    endfunction

    task automatic slots(input int a, input int b);
        slot_a = a;
        slot_b = b;
        bus_legal = legal(a) && legal(b) && apart(a, b);
        bus_since = model_a.rows_started;
    endtask

    function automatic int random_legal_slot();
        int p = rnd(0, 85);
        return p < 5 ? p + 95 : p - 5;
    endfunction

    task automatic met(input string what, input int count);
        checks++;
        if (count == 0) fail($sformatf("the run met no %s", what));
    endtask

    task automatic finish_run();
        // the run must have met every case it is meant to check
        for (int m = 0; m < 2; m++) begin
            met("blanking row", m ? model_b.blank_rows : model_a.blank_rows);
            met("pixel row", m ? model_b.pixel_rows : model_a.pixel_rows);
            met("early-slot read", m ? model_b.early_reads : model_a.early_reads);
            met("late-slot read", m ? model_b.late_reads : model_a.late_reads);
            met("pixel row refused before blanking", m ? model_b.refused : model_a.refused);
            met("lsync inside a row", m ? model_b.ignored : model_a.ignored);
        end
        met("cycle on one bus", bus_cycles);
        $display("coverage: a %0d blanking and %0d pixel rows, %0d early and %0d late reads, %0d refused, %0d ignored; %0d cycles on one bus",
                 model_a.blank_rows, model_a.pixel_rows, model_a.early_reads, model_a.late_reads,
                 model_a.refused, model_a.ignored, bus_cycles);
        if (checks == 0) fail("no checks made");
        $display("unknown_before_reset = %0d", unknown_before_reset);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $display("logic_tb done");
        $finish;
    endtask

    int fallback[6] = '{81, 94, 100, 127, 96, 79};
    int a, b, pick;

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("rows=%d", random_rows));

        // ---- reset test: every flop unknown from power-up; rst_n low, high, one rising edge
        tick();
        tick();
        unknown_before_reset = unknown_bits();
        rst_n = 1'b0;
        tick();
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        unknown_after_reset = unknown_bits();

        // ---- directed rows
        reset_pulse();
        comparing = 1;
        slots(97, 20);
        repeat (5) tick();
        // pixel rows refused after rst_n, with lsync held two cycles too; fsync alone does nothing
        row(0, 0, 0, 1);
        repeat (3) tick();
        row(0, 2, 0, 2);
        repeat (3) tick();
        fsync = 1'b1;
        tick();
        fsync = 1'b0;
        repeat (3) tick();
        // the first blanking row, then pixel rows back to back
        row(1, 0, 0, 1);
        row(0, 0, 0, 1);
        row(0, 0, 0, 1);
        // lsync early in a row is ignored; late lsync leaves idle cycles
        row(0, 0, 1, 1);
        row(0, 7, 0, 1);
        repeat (model_a.left + 3) tick();
        glitch();
        repeat (3) tick();
        row(0, 0, 1, 3);
        row(0, 0, 0, 1);
        // early slots read in the next row, whatever its kind, and after idle cycles
        slots(0, 95);
        row(0, 0, 0, 1);
        row(0, 0, 0, 1);
        row(1, 0, 0, 1);
        row(0, 0, 0, 1);
        row(0, 40, 0, 1);
        row(0, 0, 0, 1);
        slots(80, 99);
        row(0, 0, 0, 1);
        row(0, 0, 0, 1);
        row(0, 3, 0, 1);
        row(0, 0, 0, 1);
        // a late read that runs into the next row, and an early one just after it
        slots(98, 1);
        row(0, 0, 0, 1);
        row(0, 0, 0, 1);
        row(0, 0, 0, 1);
        row(1, 0, 0, 1);
        row(0, 0, 0, 1);
        row(0, 0, 0, 1);
        // slots that fall back to 95 (b stays in 50)
        for (int i = 0; i < 6; i++) begin
            slots(fallback[i], 50);
            row(0, i % 2, 0, 1);
        end
        // rst_n inside a pixel row: pixel rows refused again until a blanking row
        slots(10, 96);
        repeat (30) tick();
        reset_pulse();
        row(0, 0, 0, 1);
        repeat (4) tick();
        row(1, 1, 0, 1);
        row(0, 0, 0, 1);
        row(0, 0, 0, 1);
        // rst_n inside a blanking row
        row(1, 0, 0, 1);
        repeat (50) tick();
        reset_pulse();
        row(1, 0, 0, 1);
        row(0, 0, 0, 1);
        row(0, 0, 0, 1);

        // ---- seeded random rows
        for (int r = 0; r < random_rows; r++) begin
            if (r % 25 == 0) begin
                // new slots: mostly two legal slots on one bus, sometimes any two
                if (rnd(0, 3) == 0) begin
                    slots(rnd(0, 127), rnd(0, 127));
                end else begin
                    a = random_legal_slot();
                    do b = random_legal_slot(); while (!apart(a, b));
                    slots(a, b);
                end
            end
            pick = rnd(0, 99);
            if (pick < 2) begin
                repeat (rnd(0, 120)) tick();
                reset_pulse();
            end else if (pick < 6) begin
                fsync = 1'b1;
                tick();
                fsync = 1'b0;
            end
            row(rnd(0, 99) < 15,
                rnd(0, 9) < 6 ? 0 : rnd(0, 9) < 8 ? rnd(1, 5) : rnd(6, 150),
                rnd(0, 9) < 2,
                rnd(0, 9) < 8 ? 1 : rnd(2, 3));
        end
        repeat (model_a.left + 5) tick();
        finish_run();
    end
endmodule
