`timescale 1ns/1ps

// Per-phase DAC code as sign and magnitude
module tarn_spin_code (
    input  logic [1:0]        phase,
    input  logic signed [7:0] c1,
    input  logic signed [7:0] c2,
    input  logic signed [7:0] c3,
    output logic              sign,
    output logic [6:0]        mag
);

    logic signed [9:0] value;
    logic signed [9:0] limited;

    // Phase code times the chopper sign (+1, -1, +1, -1)
    always_comb begin
        case (phase)
            2'd0:    value = -(10'(c1) + 10'(c3));
            2'd1:    value = 10'(c3) - 10'(c1);
            2'd2:    value = 10'(c3) - 10'(c2);
            default: value = -(10'(c2) + 10'(c3));
        endcase
    end

    always_comb begin
        if (value > 10'sd127)
            limited = 10'sd127;
        else if (value < -10'sd127)
            limited = -10'sd127;
        else
            limited = value;
    end

    assign sign = limited[9];
    assign mag  = limited[9] ? 7'(-limited) : 7'(limited);

endmodule
