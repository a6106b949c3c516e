`timescale 1ns/1ps

// Three ripple reduction loops, each with a step that starts at 8 LSB and halves at reversals.
// Loops 1 and 2 first count on their own, then settle their difference and their common level in
// alternate cycles, and the common level moves only when two decisions on windows one phase
// apart agree, so a linearly moving field cannot push it. Once it reverses at 1 LSB it is frozen,
// and from then on every counter moves by 1 LSB after two net decisions.
module tarn_spin_loops (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              update_pair,
    input  logic              update_quad,
    input  logic              first,
    input  logic              second,
    input  logic              third,
    output logic [1:0]        plan,
    output logic signed [7:0] c1_next,
    output logic signed [7:0] c2_next,
    output logic signed [7:0] c3_next
);

    localparam logic [1:0] FINE        = 2'd3;
    localparam logic [1:0] COARSE_STEP = 2'd1;
    localparam logic [1:0] SETTLE_STEP = 2'd2;
    localparam logic [1:0] SETTLE      = 2'd2;

    // Plans of a cycle, as the sequencer reads them
    localparam logic [1:0] PAIRS      = 2'd0;
    localparam logic [1:0] DIFFERENCE = 2'd1;
    localparam logic [1:0] COMMON     = 2'd2;

    // Stages
    localparam logic [1:0] COARSE   = 2'd0;
    localparam logic [1:0] SETTLING = 2'd1;
    localparam logic [1:0] LOCKED   = 2'd2;

    // Step 8 >> shift, counter saturated at +-127
    function automatic logic signed [7:0] advance(
        input logic signed [7:0] count,
        input logic signed [4:0] move
    );
        logic signed [8:0] sum;
        sum = count + move;
        if (sum > 9'sd127)
            return 8'sd127;
        else if (sum < -9'sd127)
            return -8'sd127;
        else
            return 8'(sum);
    endfunction

    function automatic logic [1:0] shift_after(
        input logic [1:0] shift,
        input logic       reversal
    );
        return (reversal && shift != FINE) ? shift + 2'd1 : shift;
    endfunction

    function automatic logic signed [4:0] step(
        input logic       up,
        input logic [1:0] shift
    );
        logic signed [4:0] size;
        size = 5'sd8 >>> shift;
        return up ? size : -size;
    endfunction

    logic signed [7:0] c1, c2, c3;
    logic [1:0]        stage, stage_next;
    logic              common, common_next;

    // Start-up gears of loops 1 and 2, loop 3's gear
    logic [1:0] shift1, shift2, shift3, shift1_next, shift2_next, shift3_next;
    logic       last1, last2, last3, last1_next, last2_next, last3_next;
    logic       primed12, primed3, primed12_next, primed3_next;

    // Settling gears of the difference and the common level
    logic [1:0]        shift_d, shift_c, shift_d_next, shift_c_next;
    logic              last_d, last_c, last_d_next, last_c_next;
    logic              primed_d, primed_c, primed_d_next, primed_c_next;
    logic [1:0]        settled, settled_next;
    logic signed [2:0] pending, pending_next;
    logic              toggle, toggle_next;

    // Filters after the lock
    logic signed [2:0] net_d, net_3, net_d_next, net_3_next;

    assign plan = stage == SETTLING ? (common ? COMMON : DIFFERENCE) : PAIRS;

    always_comb begin
        logic              s1, s2, agree, reversal, fine, straddle, room;
        logic signed [4:0] move_d, add1, add2;
        logic signed [2:0] net;

        s1       = second;
        s2       = first;
        agree    = third == first;
        fine     = shift_c == FINE && shift_d == FINE;
        reversal = primed_c && third != last_c;
        straddle = agree && reversal;
        room     = 1'b0;
        move_d   = '0;
        add1     = '0;
        add2     = '0;
        net      = '0;

        c1_next       = c1;
        c2_next       = c2;
        c3_next       = c3;
        stage_next    = stage;
        common_next   = common;
        shift1_next   = shift1;
        shift2_next   = shift2;
        shift3_next   = shift3;
        last1_next    = last1;
        last2_next    = last2;
        last3_next    = last3;
        primed12_next = primed12;
        primed3_next  = primed3;
        shift_d_next  = shift_d;
        shift_c_next  = shift_c;
        last_d_next   = last_d;
        last_c_next   = last_c;
        primed_d_next = primed_d;
        primed_c_next = primed_c;
        settled_next  = settled;
        pending_next  = pending;
        toggle_next   = toggle;
        net_d_next    = net_d;
        net_3_next    = net_3;

        // Phase 1: first is s2, d or the common decision of window F, second is s1
        if (update_pair) begin
            case (stage)
                COARSE: begin
                    shift1_next   = shift_after(shift1, primed12 && s1 != last1);
                    shift2_next   = shift_after(shift2, primed12 && s2 != last2);
                    c1_next       = advance(c1, step(s1, shift1_next));
                    c2_next       = advance(c2, step(s2, shift2_next));
                    last1_next    = s1;
                    last2_next    = s2;
                    primed12_next = 1'b1;
                end
                SETTLING: if (!common) begin
                    shift_d_next  = shift_after(shift_d, primed_d && first != last_d);
                    move_d        = step(first, shift_d_next);
                    last_d_next   = first;
                    primed_d_next = 1'b1;

                    // A one-LSB common move goes to one counter at a time, so c1 + c2 moves by 1
                    add1 = 5'(pending);
                    add2 = 5'(pending);
                    if (pending == 3'sd1 || pending == -3'sd1) begin
                        add1 = toggle ? 5'sd0 : 5'(pending);
                        add2 = toggle ? 5'(pending) : 5'sd0;
                        toggle_next = !toggle;
                    end
                    c1_next      = advance(c1, add1 + move_d);
                    c2_next      = advance(c2, add2 - move_d);
                    pending_next = '0;
                end
                default: if (s1 != s2) begin
                    net  = net_d + (s1 ? 3'sd1 : -3'sd1);
                    room = s1 ? (c1 != 8'sd127 && c2 != -8'sd127) : (c1 != -8'sd127 && c2 != 8'sd127);
                    if (net == 3'sd2 || net == -3'sd2) begin
                        net_d_next = '0;
                        if (room) begin
                            c1_next = advance(c1, s1 ? 5'sd1 : -5'sd1);
                            c2_next = advance(c2, s1 ? -5'sd1 : 5'sd1);
                        end
                    end else begin
                        net_d_next = net;
                    end
                end
            endcase
        end

        // Phase 2: third is s3 or the common decision of window R
        if (update_quad) begin
            if (stage == SETTLING && common) begin
                if (agree) begin
                    shift_c_next  = shift_after(shift_c, reversal);
                    pending_next  = 3'(step(third, shift_c_next));
                    last_c_next   = third;
                    primed_c_next = 1'b1;
                end
                common_next = 1'b0;
                if (fine) begin
                    if (settled == SETTLE && straddle) begin
                        stage_next   = LOCKED;
                        pending_next = '0;
                    end else if (settled != SETTLE) begin
                        settled_next = settled + 2'd1;
                    end
                end
            end else if (stage == LOCKED) begin
                net = net_3 + (third ? 3'sd1 : -3'sd1);
                if (net == 3'sd2 || net == -3'sd2) begin
                    net_3_next = '0;
                    c3_next    = advance(c3, third ? 5'sd1 : -5'sd1);
                end else begin
                    net_3_next = net;
                end
            end else begin
                shift3_next  = shift_after(shift3, primed3 && third != last3);
                c3_next      = advance(c3, step(third, shift3_next));
                last3_next   = third;
                primed3_next = 1'b1;
                if (stage == SETTLING) begin
                    common_next = 1'b1;
                end else if (shift1 >= COARSE_STEP && shift2 >= COARSE_STEP) begin
                    stage_next    = SETTLING;
                    common_next   = 1'b0;
                    shift_d_next  = SETTLE_STEP;
                    shift_c_next  = SETTLE_STEP;
                    primed_d_next = 1'b0;
                    primed_c_next = 1'b0;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            c1       <= '0;
            c2       <= '0;
            c3       <= '0;
            stage    <= COARSE;
            common   <= 1'b0;
            shift1   <= '0;
            shift2   <= '0;
            shift3   <= '0;
            last1    <= 1'b0;
            last2    <= 1'b0;
            last3    <= 1'b0;
            primed12 <= 1'b0;
            primed3  <= 1'b0;
            shift_d  <= '0;
            shift_c  <= '0;
            last_d   <= 1'b0;
            last_c   <= 1'b0;
            primed_d <= 1'b0;
            primed_c <= 1'b0;
            settled  <= '0;
            pending  <= '0;
            toggle   <= 1'b0;
            net_d    <= '0;
            net_3    <= '0;
        end else begin
            c1       <= c1_next;
            c2       <= c2_next;
            c3       <= c3_next;
            stage    <= stage_next;
            common   <= common_next;
            shift1   <= shift1_next;
            shift2   <= shift2_next;
            shift3   <= shift3_next;
            last1    <= last1_next;
            last2    <= last2_next;
            last3    <= last3_next;
            primed12 <= primed12_next;
            primed3  <= primed3_next;
            shift_d  <= shift_d_next;
            shift_c  <= shift_c_next;
            last_d   <= last_d_next;
            last_c   <= last_c_next;
            primed_d <= primed_d_next;
            primed_c <= primed_c_next;
            settled  <= settled_next;
            pending  <= pending_next;
            toggle   <= toggle_next;
            net_d    <= net_d_next;
            net_3    <= net_3_next;
        end
    end

    wire locked = stage == LOCKED;

endmodule
