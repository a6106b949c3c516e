`timescale 1ns/1ps

// Per-phase code, sign and magnitude, with saturation of the counters and of the DAC
module tb_codes #(
    parameter int RESET_CYCLES  = 2,
    parameter int RELEASE_PHASE = 1,
    parameter int SEED          = 5,
    parameter int RANDOM_SETS   = 3000
);

    `include "bench_kit.svh"

    // Code on its own
    logic [1:0]        unit_phase;
    logic signed [7:0] unit_c1, unit_c2, unit_c3;
    logic              unit_sign;
    logic [6:0]        unit_mag;

    tarn_spin_code unit (
        .phase (unit_phase),
        .c1    (unit_c1),
        .c2    (unit_c2),
        .c3    (unit_c3),
        .sign  (unit_sign),
        .mag   (unit_mag)
    );

    int corners [12] = '{-127, -126, -64, -63, -2, -1, 0, 1, 2, 63, 64, 127};
    int seed = SEED;

    task automatic check_unit(input int c1, input int c2, input int c3);
        int expected, value;
        for (int phase = 0; phase < 4; phase++) begin
            unit_phase = phase;
            unit_c1 = c1;
            unit_c2 = c2;
            unit_c3 = c3;
            #1;
            expected = code_of(phase, c1, c2, c3);
            value = unit_sign ? -int'(unit_mag) : int'(unit_mag);
            check(value == expected && !(unit_sign && unit_mag == 0),
                  $sformatf("phase %0d, counters %0d %0d %0d: sign %b mag %0d, expected %0d",
                            phase + 1, c1, c2, c3, unit_sign, unit_mag, expected));
        end
    endtask

    // Whole logic: one decision pattern held until every counter sits at its limit
    bit [2:0] pattern;

    // Without a reversal the loops stay in their start-up stage, which decides s1, s2 and s3 only
    int other_kinds = 0;

    function automatic bit decide(input int which, input int value_cycle);
        if (which > S3) begin
            other_kinds++;
            return 1'b0;
        end
        if (value_cycle < FIRST_COUNTED)
            return !pattern[which];
        return pattern[which];
    endfunction

    task automatic run_pattern(input bit [2:0] decisions, input int c1, input int c2, input int c3,
                               input int dac1, input int dac2, input int dac3, input int dac4);
        int dac [4];
        int base;
        dac = '{dac1, dac2, dac3, dac4};
        pattern = decisions;
        reset_dut(3);
        base = 64 * (FIRST_COUNTED + 18);
        wait_tick(base + 8);
        check(dut.loops.c1 == c1 && dut.loops.c2 == c2 && dut.loops.c3 == c3,
              $sformatf("pattern %b: counters %0d %0d %0d, expected %0d %0d %0d",
                        decisions, dut.loops.c1, dut.loops.c2, dut.loops.c3, c1, c2, c3));
        for (int phase = 0; phase < 4; phase++) begin
            wait_tick(base + 16 * phase + 12);
            check(port_dac() == dac[phase],
                  $sformatf("pattern %b phase %0d: DAC %0d, expected %0d",
                            decisions, phase + 1, port_dac(), dac[phase]));
        end
    endtask

    initial begin
        foreach (corners[i])
            foreach (corners[j])
                foreach (corners[k])
                    check_unit(corners[i], corners[j], corners[k]);
        for (int n = 0; n < RANDOM_SETS; n++)
            check_unit($dist_uniform(seed, -127, 127), $dist_uniform(seed, -127, 127),
                       $dist_uniform(seed, -127, 127));

        #10 set_rst_n(1'b0);
        // s1 s2 s3 as bits 0 to 2
        run_pattern(3'b101,  127, -127,  127, -127,    0,  127,    0);
        run_pattern(3'b010, -127,  127, -127,  127,    0, -127,    0);
        run_pattern(3'b111,  127,  127,  127, -127,    0,    0, -127);
        run_pattern(3'b000, -127, -127, -127,  127,    0,    0,  127);
        run_pattern(3'b001,  127, -127, -127,    0, -127,    0,  127);
        check(other_kinds == 0, $sformatf("%0d decisions of another kind without a reversal", other_kinds));
        finish_bench("tb_codes");
    end

endmodule
