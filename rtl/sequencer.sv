// Row sequencer of the column channel.
// A row is exactly 100 clock cycles. It starts when lsync is sampled high while
// we are idle or in cycle 99, and fsync at that edge makes it a blanking row.
// Every strobe and the 28-bit code register are flip-flop outputs computed from
// the next cycle's state, so the level shifters and analog switches see no
// glitches. Pixel rows are refused after reset until one blanking row is done;
// until that row starts, the top plates stay in reset and both sample capacitors
// track, so no analog node is left floating from power-up.
// The S/H is a ping-pong of two sample capacitors, A and B. A pixel row integrates
// on its own side, the one that sel does not select at the row's start: its sample
// switch (smp_a or smp_b) is closed over cycles 0 to 92 and opens at 93, the sample
// instant. sel (high: the buffer reads A) flips to the row's own side at cycle 84,
// after the early read slots (which end by cycle 83), and keeps that side through
// blanking rows and idle time, so that no read ever sees sel move.
module sequencer (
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

    localparam logic [6:0] LAST_CYCLE      = 7'd99;
    localparam logic [6:0] ROW_ON_FIRST    = 7'd1;
    localparam logic [6:0] ROW_ON_LAST     = 7'd94;
    localparam logic [6:0] INTEGRATE_FIRST = 7'd10;
    localparam logic [6:0] INTEGRATE_LAST  = 7'd93;
    localparam logic [6:0] SAMPLE_LAST     = 7'd92;
    localparam logic [6:0] SELECT_FIRST    = 7'd84;
    localparam logic [6:0] DAC_RESET_LAST  = 7'd98;
    localparam logic [6:0] EARLY_SLOT_LAST = 7'd80;
    localparam logic [6:0] LATE_SLOT_FIRST = 7'd95;
    localparam logic [1:0] READ_CYCLES     = 2'd3;

    // row state
    logic [6:0] cycle;
    logic       active;
    logic       blanking;
    logic       primed;
    logic       side;      // the side of the last pixel row begun (1: A); B after reset

    // read slot bookkeeping
    logic [6:0] row_slot;
    logic       owed;
    logic       pending;
    logic [6:0] pending_slot;
    logic [1:0] read_left;

    // inverted strobes, so that every flop resets to 0 and these start high
    logic rst_inactive;
    logic smp_a_inactive;
    logic smp_b_inactive;
    logic dac_rst_inactive;
    logic waiting;

    logic [6:0] slot_legal;
    logic       row_end;
    logic       primed_now;
    logic       start;
    logic       owed_now;
    logic [6:0] next_cycle;
    logic       next_active;
    logic       next_blanking;
    logic       next_pixel;
    logic       next_side;
    logic       own_a;
    logic       own_b;
    logic       next_pending;
    logic [6:0] next_pending_slot;
    logic       read_early;
    logic       read_late;
    logic [1:0] next_read_left;

    // Slots 81 to 94 would collide with the next sample, and slots above 99
    // do not exist, so both fall back to the default slot 95.
    always_comb begin
        if (slot > EARLY_SLOT_LAST && slot < LATE_SLOT_FIRST) slot_legal = LATE_SLOT_FIRST;
        else if (slot > LAST_CYCLE)                           slot_legal = LATE_SLOT_FIRST;
        else                                                  slot_legal = slot;
    end

    // row start and counter
    always_comb begin
        row_end    = active && (cycle == LAST_CYCLE);
        primed_now = primed || (row_end && blanking);
        start      = lsync && (!active || row_end) && (fsync || primed_now);
        owed_now   = owed || (row_end && !blanking && row_slot <= EARLY_SLOT_LAST);

        if (start) begin
            next_cycle    = '0;
            next_active   = 1'b1;
            next_blanking = fsync;
        end else if (active && !row_end) begin
            next_cycle    = cycle + 7'd1;
            next_active   = 1'b1;
            next_blanking = blanking;
        end else begin
            next_cycle    = cycle;
            next_active   = 1'b0;
            next_blanking = blanking;
        end
        next_pixel = next_active && !next_blanking;
        waiting    = !primed_now && !next_active;
        // a pixel row takes the side that the last one did not
        next_side  = (start && !fsync) ? !side : side;
        own_a      = next_pixel && next_side && next_cycle <= SAMPLE_LAST;
        own_b      = next_pixel && !next_side && next_cycle <= SAMPLE_LAST;
    end

    // read slot: this row's late slot, or the previous pixel row's early slot
    // in the row after it, whatever kind that row is
    always_comb begin
        next_pending      = start ? owed_now : pending;
        next_pending_slot = start ? row_slot : pending_slot;
        read_early        = next_active && next_pending && (next_cycle == next_pending_slot);
        read_late         = next_pixel && !start && (next_cycle == row_slot)
                            && (row_slot >= LATE_SLOT_FIRST);

        if (read_early || read_late) next_read_left = READ_CYCLES;
        else if (read_left != 2'd0)  next_read_left = read_left - 2'd1;
        else                         next_read_left = 2'd0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= '0;
            active       <= 1'b0;
            blanking     <= 1'b0;
            primed       <= 1'b0;
            side         <= 1'b0;
            row_slot     <= '0;
            owed         <= 1'b0;
            pending      <= 1'b0;
            pending_slot <= '0;
            read_left    <= 2'd0;
            code         <= '0;
            dac_load     <= 1'b0;
            row_en       <= 1'b0;
            rst_inactive     <= 1'b0;
            smp_a_inactive   <= 1'b0;
            smp_b_inactive   <= 1'b0;
            sel              <= 1'b0;
            buf_en           <= 1'b0;
            dac_rst_inactive <= 1'b0;
        end else begin
            cycle        <= next_cycle;
            active       <= next_active;
            blanking     <= next_blanking;
            primed       <= primed_now;
            side         <= next_side;
            owed         <= owed_now && !start;
            pending      <= next_pending && !read_early;
            pending_slot <= next_pending_slot;
            read_left    <= next_read_left;

            if (start && !fsync) row_slot <= slot_legal;

            // codes latched at a pixel row's start; zero through blanking
            if (start) code <= fsync ? '0 : {offset_code, bias_code};

            dac_load     <= start && !fsync;
            row_en       <= next_pixel && next_cycle >= ROW_ON_FIRST && next_cycle <= ROW_ON_LAST;
            rst_inactive <= next_pixel && next_cycle >= INTEGRATE_FIRST && next_cycle <= INTEGRATE_LAST;
            smp_a_inactive <= !(waiting || own_a);
            smp_b_inactive <= !(waiting || own_b);
            // the previous pixel row's side until cycle 84 of a pixel row, the row's own from then on
            sel          <= (next_pixel && next_cycle < SELECT_FIRST) ? !next_side : next_side;
            buf_en       <= next_read_left != 2'd0;
            dac_rst_inactive <= !(waiting || next_active && next_blanking && next_cycle <= DAC_RESET_LAST);
        end
    end

    assign rst     = !rst_inactive;
    assign smp_a   = !smp_a_inactive;
    assign smp_b   = !smp_b_inactive;
    assign dac_rst = !dac_rst_inactive;

endmodule
