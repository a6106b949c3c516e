`timescale 1ns/1ps

// Schedule of every output, clock by clock, with seeded random decisions through every plan
module tb_schedule #(
    parameter int RESET_CYCLES  = 2,
    parameter int RELEASE_PHASE = 1,
    parameter int SEED          = 11,
    parameter int CYCLES        = 40
);

    `include "bench_kit.svh"

    int seed = SEED;
    int plans [3] = '{0, 0, 0};

    always @(posedge clk)
        if (position() >= 0 && position() % 64 == 0)
            plans[plan_seen]++;

    function automatic bit decide(input int which, input int value_cycle);
        return $dist_uniform(seed, 0, 1) == 1;
    endfunction

    initial begin
        #10 set_rst_n(1'b0);
        repeat (3) @(posedge clk);
        #20 set_rst_n(1'b1);

        wait_tick(64 * (FIRST_COUNTED + CYCLES) + 20);
        check(updates == CYCLES, $sformatf("%0d updates, expected %0d", updates, CYCLES));
        for (int plan = PLAN_PAIRS; plan <= PLAN_COMMON; plan++)
            check(plans[plan] > 0, $sformatf("plan %0d never ran", plan));
        check(ref_locked, "the loops never locked");
        finish_bench("tb_schedule");
    end

endmodule
