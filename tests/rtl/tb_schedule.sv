`timescale 1ns/1ps

// Schedule of every output, clock by clock, with seeded random decisions
module tb_schedule #(
    parameter int RESET_CYCLES  = 2,
    parameter int RELEASE_PHASE = 1,
    parameter int SEED          = 11
);

    `include "bench_kit.svh"

    int seed = SEED;

    function automatic bit decide(input int which, input int value_cycle);
        return $dist_uniform(seed, 0, 1) == 1;
    endfunction

    initial begin
        #10 set_rst_n(1'b0);
        repeat (3) @(posedge clk);
        #20 set_rst_n(1'b1);

        wait_tick(64 * (FIRST_COUNTED + 4) + 20);
        check(updates == 4, $sformatf("%0d updates, expected 4", updates));
        finish_bench("tb_schedule");
    end

endmodule
