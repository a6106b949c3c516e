`timescale 1ns/1ps

// Reset levels, asynchronous reset in the middle of a run, and no unknown output after
// the first assertion of rst_n, with cmp unknown whenever a decision does not count
module tb_reset #(
    parameter int RESET_CYCLES  = 2,
    parameter int RELEASE_PHASE = 1,
    parameter int SEED          = 3
);

    `include "bench_kit.svh"

    int seed = SEED;

    function automatic bit decide(input int which, input int value_cycle);
        return $dist_uniform(seed, 0, 1) == 1;
    endfunction

    localparam logic [WIDTH-1:0] RESET_LEVELS =
        {4'b0001, 4'b0100, 4'b0000, 1'b1, 1'b1, 1'b0, 7'd0, 4'b0000, 1'b0, 1'b0, 6'b000000, 1'b0, 1'b0};

    // Right after an asynchronous assertion, outputs and loop state are at reset
    task automatic assert_now(input string where);
        set_rst_n(1'b0);
        #0.5;
        check(outputs === RESET_LEVELS,
              $sformatf("%0s: outputs %b right after rst_n fell", where, outputs));
        check(dut.loops.c1 === 8'sd0 && dut.loops.c2 === 8'sd0 && dut.loops.c3 === 8'sd0
              && dut.loops.locked === 1'b0 && dut.rst_q === 1'b1 && dut.slot === 6'd63,
              $sformatf("%0s: loop or sequencer state not cleared", where));
    endtask

    // A second copy starts with rst_n already low and no event on it, as under d_cosim,
    // so only the gating of the outputs by rst_n can hold them at their reset levels
    logic             cold_rst_n = 1'b0;
    wire  [WIDTH-1:0] cold_outputs;

    tarn_spin_logic #(
        .RESET_CYCLES  (RESET_CYCLES),
        .RELEASE_PHASE (RELEASE_PHASE)
    ) cold (
        .clk    (clk),
        .rst_n  (cold_rst_n),
        .cmp    (1'b0),
        .top    (cold_outputs[35:32]),
        .bot    (cold_outputs[31:28]),
        .sense  (cold_outputs[27:24]),
        .chop   (cold_outputs[23]),
        .rst    (cold_outputs[22]),
        .sign   (cold_outputs[21]),
        .mag    (cold_outputs[20:14]),
        .track  (cold_outputs[13:10]),
        .otrack (cold_outputs[9]),
        .pre    (cold_outputs[8]),
        .share  (cold_outputs[7:2]),
        .latch  (cold_outputs[1]),
        .swap   (cold_outputs[0])
    );

    initial begin
        #0.001;
        check(cold_outputs === RESET_LEVELS, $sformatf("cold start: outputs %b at 1 ps", cold_outputs));
        #20;
        check(cold_outputs === RESET_LEVELS, $sformatf("cold start: outputs %b at 20 ns", cold_outputs));
        check(cold.sync === 2'bxx, "cold start: the reset synchroniser was cleared before a clock edge");
        @(posedge clk);
        #1;
        check(cold_outputs === RESET_LEVELS && cold.sync === 2'b00,
              $sformatf("cold start: outputs %b after the first clock edge", cold_outputs));
    end

    always @(cold_outputs)
        if ($realtime > 0.0 && ^cold_outputs === 1'bx) begin
            unknown_outputs++;
            $display("FAIL at %0.3f ns: unknown cold-start output %b", $realtime, cold_outputs);
        end

    task automatic release_after(input int clocks);
        repeat (clocks) @(posedge clk);
        #20 set_rst_n(1'b1);
    endtask

    initial begin
        unknown_cmp_uncounted = 1'b1;
        cmp = 1'bx;

        // Clock runs with rst_n high and the logic unknown, then rst_n is asserted between edges
        #40 assert_now("power-up");
        release_after(4);

        // Mid-run, between edges in phase 3, after the loops have started
        wait_tick(64 * (FIRST_COUNTED + 3) + 32 + 7);
        #44 assert_now("phase 3");
        release_after(5);

        // During a hold, after the falling edge of clock 15
        wait_tick(64 * (FIRST_COUNTED + 2) + 16 + 15);
        #40 assert_now("hold");
        release_after(2);

        // A pulse shorter than a clock
        wait_tick(64 * (FIRST_COUNTED + 2) + 48 + 3);
        #10 assert_now("short pulse");
        #9.5 set_rst_n(1'b1);

        wait_tick(64 * (FIRST_COUNTED + 4) + 20);
        check(updates > 0, "no loop update after the last reset");
        finish_bench("tb_reset");
    end

endmodule
