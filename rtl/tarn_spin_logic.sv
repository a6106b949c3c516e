`timescale 1ns/1ps

// Sequencer, decision capture and DAC code of the tarn-spin front end.
// A spinning cycle is 64 clocks in four phases of 16. The comparator decides once or twice in
// phase 1 on the copies held in the previous cycle and once in phase 2 on a window that includes
// phase 1's new value, and the loops update after each group. Every control comes from registers
// through a single gate whose inputs never move together, so the switch drivers see no glitch.
module tarn_spin_logic #(
    parameter int RESET_CYCLES  = 2,
    parameter int RELEASE_PHASE = 1
) (
    // The Icarus shim of d_cosim takes each bus MSB first (top3 before top0)
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [3:0] top,
    output logic [3:0] bot,
    output logic [3:0] sense,
    output logic       chop,
    output logic       rst,
    output logic       sign,
    output logic [6:0] mag,
    output logic [3:0] track,
    output logic       otrack,
    output logic       pre,
    output logic [5:0] share,
    output logic       latch,
    output logic       swap
);

    localparam int CYCLE_WIDTH = $clog2(RESET_CYCLES + 2);
    localparam logic [CYCLE_WIDTH-1:0] RELEASE_COUNT = CYCLE_WIDTH'(RESET_CYCLES + 1);
    localparam logic [1:0] RELEASE_INDEX = 2'(RELEASE_PHASE - 1);

    // Slots as {phase index, clock}
    localparam logic [5:0] FIRST_SAMPLE  = {2'd0, 4'd3};
    localparam logic [5:0] SECOND_SAMPLE = {2'd0, 4'd6};
    localparam logic [5:0] UPDATE_PAIR   = {2'd0, 4'd7};
    localparam logic [5:0] THIRD_SAMPLE  = {2'd1, 4'd3};
    localparam logic [5:0] UPDATE_QUAD   = {2'd1, 4'd15};

    // Plans of a cycle
    localparam logic [1:0] PAIRS      = 2'd0;
    localparam logic [1:0] DIFFERENCE = 2'd1;
    localparam logic [1:0] COMMON     = 2'd2;

    // Contacts A to D on bits 0 to 3
    localparam logic [3:0] TOP_PHASE1 = 4'b0001;
    localparam logic [3:0] BOT_PHASE1 = 4'b0100;

    initial begin
        if (RESET_CYCLES < 0 || RELEASE_PHASE < 1 || RELEASE_PHASE > 4)
            $fatal(1, "tarn_spin_logic: RESET_CYCLES must be at least 0 and RELEASE_PHASE 1 to 4");
    end

    function automatic logic [3:0] contact(input logic [1:0] index);
        return 4'b0001 << index;
    endfunction

    // Reset synchroniser
    logic [1:0] sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign run_n = sync[1];

    // Position in the spinning cycle
    logic [5:0]             slot, slot_next;
    logic [1:0]             phase_next;
    logic [3:0]             clock_next;
    logic                   cycle_start;
    logic [CYCLE_WIDTH-1:0] cycles, cycles_next;
    logic                   rst_q, rst_next;

    assign slot_next   = slot + 6'd1;
    assign phase_next  = slot_next[5:4];
    assign clock_next  = slot_next[3:0];
    assign cycle_start = slot_next == 6'd0;

    always_comb begin
        cycles_next = cycles;
        if (cycle_start && cycles != RELEASE_COUNT)
            cycles_next = cycles + 1'b1;
    end

    always_comb begin
        rst_next = rst_q;
        if (cycles_next == RELEASE_COUNT && phase_next == RELEASE_INDEX && clock_next == 4'd0)
            rst_next = 1'b0;
    end

    // Loops and code
    logic              live, loops_on;
    logic              first, second, third;
    logic [1:0]        plan;
    logic signed [7:0] c1_next, c2_next, c3_next;
    logic              code_sign;
    logic [6:0]        code_mag;

    tarn_spin_loops loops (
        .clk         (clk),
        .reset_n     (run_n),
        .update_pair (loops_on && slot == UPDATE_PAIR),
        .update_quad (loops_on && slot == UPDATE_QUAD),
        .first       (first),
        .second      (second),
        .third       (third),
        .plan        (plan),
        .c1_next     (c1_next),
        .c2_next     (c2_next),
        .c3_next     (c3_next)
    );

    // The code is taken from the coming counter state, so phase 1 reloads at the update edge
    tarn_spin_code code (
        .phase (phase_next),
        .c1    (c1_next),
        .c2    (c2_next),
        .c3    (c3_next),
        .sign  (code_sign),
        .mag   (code_mag)
    );

    // Rising-edge registers
    logic [3:0] top_new, bot_new, sense_q, track_on;
    logic [5:0] share_q;
    logic [6:0] mag_q;
    logic       chop_q, sign_q, otrack_on, pre_q, latch_q, swap_q, swap_cycle;
    logic       phase1, phase2, pairs;

    assign phase1 = phase_next == 2'd0;
    assign phase2 = phase_next == 2'd1;
    assign pairs  = plan == PAIRS;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            slot      <= 6'd63;
            cycles    <= '0;
            rst_q     <= 1'b1;
            live      <= 1'b0;
            loops_on  <= 1'b0;
            first     <= 1'b0;
            second    <= 1'b0;
            third     <= 1'b0;
            top_new   <= TOP_PHASE1;
            bot_new   <= BOT_PHASE1;
            sense_q   <= 4'b0000;
            chop_q    <= 1'b1;
            sign_q    <= 1'b0;
            mag_q     <= 7'd0;
            track_on  <= 4'b0000;
            otrack_on <= 1'b0;
            pre_q     <= 1'b0;
            share_q   <= 6'b000000;
            latch_q   <= 1'b0;
            swap_q    <= 1'b0;
            swap_cycle <= 1'b0;
        end else begin
            slot   <= slot_next;
            cycles <= cycles_next;
            rst_q  <= rst_next;

            // A cycle counts if the amplifier ran through all of it
            if (cycle_start) begin
                live       <= !rst_next;
                loops_on   <= live;
                swap_cycle <= !swap_cycle;
            end

            // Decisions at the edge that ends latch, with the comparator's swap undone. The
            // if/else form makes an unknown level from the comparator bridge read as 0.
            if (slot == FIRST_SAMPLE) begin
                if (cmp) first <= !swap_q; else first <= swap_q;
            end
            if (slot == SECOND_SAMPLE) begin
                if (cmp) second <= !swap_q; else second <= swap_q;
            end
            if (slot == THIRD_SAMPLE) begin
                if (cmp) third <= !swap_q; else third <= swap_q;
            end

            // Comparator polarity, turned over every second cycle in phase 3, clear of decisions
            if (swap_cycle && phase_next == 2'd2 && clock_next == 4'd0)
                swap_q <= !swap_q;

            // Bias, sense and choppers
            top_new <= contact(phase_next);
            bot_new <= contact(phase_next + 2'd2);
            sense_q <= clock_next == 4'd0 ? 4'b0000 : contact(phase_next);
            chop_q  <= !phase_next[0];

            // DAC
            sign_q <= code_sign;
            mag_q  <= code_mag;

            // Sample and hold
            // The copies come back from a decision near the common mode, so they rejoin
            // at clock 8 and the pins only at clock 12, once the amplifier has recharged them.
            track_on  <= clock_next >= 4'd8 ? contact(phase_next) : 4'b0000;
            otrack_on <= clock_next >= 4'd12;

            // Comparator: one or two decisions on copies A in phase 1, one on copies B in phase 2
            pre_q   <= (phase1 || phase2) && clock_next == 4'd1 || phase1 && pairs && clock_next == 4'd4;
            share_q <= {phase2 && plan == COMMON && (clock_next == 4'd2 || clock_next == 4'd3),
                        phase2 && plan != COMMON && (clock_next == 4'd2 || clock_next == 4'd3),
                        phase2 && (clock_next == 4'd2 || clock_next == 4'd3),
                        phase1 && plan == DIFFERENCE && (clock_next == 4'd2 || clock_next == 4'd3),
                        phase1 && plan != DIFFERENCE && (clock_next == 4'd2 || clock_next == 4'd3),
                        phase1 && (plan != PAIRS && (clock_next == 4'd2 || clock_next == 4'd3)
                                   || pairs && (clock_next == 4'd5 || clock_next == 4'd6))};
            latch_q <= (phase1 || phase2) && clock_next == 4'd3 || phase1 && pairs && clock_next == 4'd6;
        end
    end

    // Falling-edge registers: old bias path and hold
    logic [3:0] top_old, bot_old;
    logic       hold;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            top_old <= TOP_PHASE1;
            bot_old <= BOT_PHASE1;
            hold    <= 1'b0;
        end else begin
            top_old <= top_new;
            bot_old <= bot_new;
            hold    <= slot[3:0] == 4'd15;
        end
    end

    // Outputs, also forced to their reset levels by rst_n itself. Under d_cosim Icarus
    // gets its first rst_n level before any process waits for it, so the asynchronous
    // reset lands only at the first clock edge. No gate here has two inputs moving at once.
    assign top    = (top_new | top_old) & {4{rst_n}} | TOP_PHASE1 & {4{!rst_n}};
    assign bot    = (bot_new | bot_old) & {4{rst_n}} | BOT_PHASE1 & {4{!rst_n}};
    assign sense  = sense_q & {4{rst_n}};
    assign chop   = chop_q | !rst_n;
    assign rst    = rst_q | !rst_n;
    assign sign   = sign_q & rst_n;
    assign mag    = mag_q & {7{rst_n}};
    assign track  = track_on & ~{4{hold}} & {4{rst_n}};
    assign otrack = otrack_on & !hold & rst_n;
    assign pre    = pre_q & rst_n;
    assign share  = share_q & {6{rst_n}};
    assign latch  = latch_q & rst_n;
    assign swap   = swap_q & rst_n;

endmodule
