`timescale 1ns/1ps

// Three ripple reduction loops with gear shift and start-up lock.
// Each counter moves by its own step, which starts at 8 LSB and halves at every
// reversal of its own decision down to 1 LSB. Loops 1 and 2 count on their own until
// both steps are at 1 LSB, four more updates have passed and s1 and s2 differ, so the
// two counters straddle their targets. After that their sum is frozen and they move
// by 1 LSB in opposite directions, only when s1 and s2 differ.
module tarn_spin_loops (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              update,
    input  logic              s1,
    input  logic              s2,
    input  logic              s3,
    output logic signed [7:0] c1_next,
    output logic signed [7:0] c2_next,
    output logic signed [7:0] c3_next
);

    localparam logic [1:0] FINE = 2'd3;
    localparam logic [2:0] SETTLE_UPDATES = 3'd4;

    // Step 8 >> shift, counter saturated at +-127
    function automatic logic signed [7:0] advance(
        input logic signed [7:0] count,
        input logic              up,
        input logic [1:0]        shift
    );
        logic signed [8:0] step;
        logic signed [8:0] sum;
        step = 9'sd8 >>> shift;
        sum  = up ? count + step : count - step;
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

    logic signed [7:0] c1, c2, c3;
    logic       [1:0]  shift1, shift2, shift3;
    logic       [1:0]  shift1_next, shift2_next, shift3_next;
    logic              last1, last2, last3;
    logic              primed;
    logic       [2:0]  settle, settle_next;
    logic              locked, locked_next;
    logic              differ, room;

    // Gear shift
    assign shift1_next = shift_after(shift1, primed && s1 != last1);
    assign shift2_next = shift_after(shift2, primed && s2 != last2);
    assign shift3_next = shift_after(shift3, primed && s3 != last3);

    // The locked pair moves only if neither counter is at its limit, to keep the sum
    assign differ = s1 != s2;
    assign room   = (s1 ? c1 != 8'sd127 : c1 != -8'sd127)
                 && (s2 ? c2 != 8'sd127 : c2 != -8'sd127);

    always_comb begin
        c1_next     = c1;
        c2_next     = c2;
        c3_next     = c3;
        settle_next = settle;
        locked_next = locked;

        if (update) begin
            c3_next = advance(c3, s3, shift3_next);

            if (!locked) begin
                c1_next = advance(c1, s1, shift1_next);
                c2_next = advance(c2, s2, shift2_next);
                if (shift1 == FINE && shift2 == FINE) begin
                    // A lock while both sit on one side of their targets froze a
                    // common error of up to 2 LSB, so it waits for opposite decisions.
                    if (settle != SETTLE_UPDATES)
                        settle_next = settle + 3'd1;
                    locked_next = settle_next == SETTLE_UPDATES && differ;
                end
            end else if (differ && room) begin
                c1_next = advance(c1, s1, FINE);
                c2_next = advance(c2, s2, FINE);
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            c1     <= '0;
            c2     <= '0;
            c3     <= '0;
            shift1 <= '0;
            shift2 <= '0;
            shift3 <= '0;
            last1  <= 1'b0;
            last2  <= 1'b0;
            last3  <= 1'b0;
            primed <= 1'b0;
            settle <= '0;
            locked <= 1'b0;
        end else if (update) begin
            c1     <= c1_next;
            c2     <= c2_next;
            c3     <= c3_next;
            shift1 <= shift1_next;
            shift2 <= shift2_next;
            shift3 <= shift3_next;
            last1  <= s1;
            last2  <= s2;
            last3  <= s3;
            primed <= 1'b1;
            settle <= settle_next;
            locked <= locked_next;
        end
    end

endmodule
