`timescale 1ns/1ps

// Loop convergence against a behavioural model of the held phase values
module tb_loops #(
    parameter int RESET_CYCLES  = 2,
    parameter int RELEASE_PHASE = 1,
    parameter int CONVERGE_BY   = 30,
    parameter int RUN_CYCLES    = 64,
    parameter int TOLERANCE     = 2,
    parameter int NOISE_MILLI   = 250,
    parameter int SEED          = 7
);

    `include "bench_kit.svh"

    localparam int MAX_CASES = 32;

    string case_name [MAX_CASES];
    real   case_offset [4 * MAX_CASES];
    int    case_target [3 * MAX_CASES];
    int    cases = 0;

    // Phase values: plate offset plus the DAC times the chopper sign, all in LSB.
    // The amplifier output is zero while rst is high.
    bit  trace;
    real offset [4];
    real held [4];
    int  noise_seed;
    int  hold_cycle = -1;
    int  hold_counters [3];

    always @(negedge otrack) begin
        int t, phase;
        t = position();
        if (armed && rst_n === 1'b1 && t >= 0) begin
            phase = (t / 16) % 4;
            held[phase] = rst ? 0.0 : offset[phase] + port_dac() * (chop ? 1.0 : -1.0);

            // One counter state for all four values of a cycle
            if (phase == 0) begin
                hold_cycle = t / 64;
                hold_counters = '{dut.loops.c1, dut.loops.c2, dut.loops.c3};
            end else if (hold_cycle == t / 64) begin
                check(dut.loops.c1 == hold_counters[0] && dut.loops.c2 == hold_counters[1]
                      && dut.loops.c3 == hold_counters[2],
                      $sformatf("cycle %0d phase %0d held with counters %0d %0d %0d, phase 1 with %0d %0d %0d",
                                t / 64, phase + 1, dut.loops.c1, dut.loops.c2, dut.loops.c3,
                                hold_counters[0], hold_counters[1], hold_counters[2]));
            end
        end
    end

    function automatic bit decide(input int which, input int value_cycle);
        real difference;
        case (which)
            0: difference = held[0] - held[1];
            1: difference = held[2] - held[3];
            default: difference = held[0] + held[1] - held[2] - held[3];
        endcase
        return difference + $dist_normal(noise_seed, 0, NOISE_MILLI) / 1000.0 > 0.0;
    endfunction

    function automatic bit is_comment(input string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#")
                return 1'b1;
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic load_cases(input string path);
        int file, fields, c1, c2, c3;
        real o1, o2, o3, o4;
        string line;
        reg [8*24:1] name;

        file = $fopen(path, "r");
        check(file != 0, {"cannot open ", path});
        if (file == 0)
            return;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            if (is_comment(line))
                continue;
            fields = $sscanf(line, "%s %f %f %f %f %d %d %d", name, o1, o2, o3, o4, c1, c2, c3);
            check(fields == 8 && cases < MAX_CASES, {"unreadable case line: ", line});
            if (fields != 8 || cases >= MAX_CASES)
                continue;
            case_name[cases] = $sformatf("%0s", name);
            case_offset[4 * cases]     = o1;
            case_offset[4 * cases + 1] = o2;
            case_offset[4 * cases + 2] = o3;
            case_offset[4 * cases + 3] = o4;
            case_target[3 * cases]     = c1;
            case_target[3 * cases + 1] = c2;
            case_target[3 * cases + 2] = c3;
            cases++;
        end
        $fclose(file);
        check(cases > 0, "no loop cases");
    endtask

    task automatic run_case(input int index);
        int target [3];
        int count [3];
        int settled, locked_at, frozen_sum;
        bit near;

        for (int k = 0; k < 4; k++) begin
            offset[k] = case_offset[4 * index + k];
            held[k] = 0.0;
        end
        for (int k = 0; k < 3; k++)
            target[k] = case_target[3 * index + k];
        noise_seed = SEED + 101 * index;

        if (index == 0) begin
            #10 set_rst_n(1'b0);
            repeat (3) @(posedge clk);
            #20 set_rst_n(1'b1);
        end else begin
            reset_dut(3);
        end

        settled = -1;
        locked_at = -1;
        for (int cycle = FIRST_COUNTED + 1; cycle < RUN_CYCLES; cycle++) begin
            wait_tick(64 * cycle + 8);
            count = '{dut.loops.c1, dut.loops.c2, dut.loops.c3};
            if (trace)
                $display("%0s cycle %0d: counters %0d %0d %0d, steps %0d %0d %0d, locked %b",
                         case_name[index], cycle, count[0], count[1], count[2],
                         8 >> dut.loops.shift1, 8 >> dut.loops.shift2, 8 >> dut.loops.shift3,
                         dut.loops.locked);
            near = 1'b1;
            for (int k = 0; k < 3; k++)
                if (count[k] > target[k] + TOLERANCE || count[k] < target[k] - TOLERANCE)
                    near = 1'b0;
            if (!near)
                settled = -1;
            else if (settled < 0)
                settled = cycle;

            if (cycle >= CONVERGE_BY)
                check(near, $sformatf("%0s cycle %0d: counters %0d %0d %0d, target %0d %0d %0d",
                                        case_name[index], cycle, count[0], count[1], count[2],
                                        target[0], target[1], target[2]));
            if (cycle == CONVERGE_BY)
                check(dut.loops.locked, $sformatf("%0s: loops 1 and 2 not locked by cycle %0d",
                                                  case_name[index], cycle));
            if (dut.loops.locked) begin
                if (locked_at < 0) begin
                    locked_at = cycle;
                    frozen_sum = count[0] + count[1];
                end else begin
                    check(count[0] + count[1] == frozen_sum,
                          $sformatf("%0s cycle %0d: c1 + c2 = %0d, frozen at %0d",
                                    case_name[index], cycle, count[0] + count[1], frozen_sum));
                end
            end
        end

        $display("%0s: settled within %0d LSB at cycle %0d, locked at cycle %0d, counters %0d %0d %0d",
                 case_name[index], TOLERANCE, settled, locked_at, count[0], count[1], count[2]);
    endtask

    string case_path;

    initial begin
        trace = $test$plusargs("trace");
        if (!$value$plusargs("cases=%s", case_path))
            case_path = "tests/cases/loop_offsets.txt";
        load_cases(case_path);
        if (failures != 0)
            finish_bench("tb_loops");
        for (int index = 0; index < cases; index++)
            run_case(index);
        finish_bench("tb_loops");
    end

endmodule
