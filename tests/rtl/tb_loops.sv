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

    // Phase values: plate offset plus the DAC times the chopper sign, all in LSB, kept for
    // every cycle. The amplifier output is zero while rst is high.
    localparam int MAX_CYCLES = 256;

    bit  trace;
    real offset [4];
    real held [4 * MAX_CYCLES];
    int  counters_held [3 * 4 * MAX_CYCLES];
    int  noise_seed;

    always @(negedge otrack) begin
        int t, phase, cycle, index;
        t = position();
        if (armed && rst_n === 1'b1 && t >= 0 && t / 64 < MAX_CYCLES) begin
            phase = (t / 16) % 4;
            cycle = t / 64;
            index = 4 * cycle + phase;
            held[index] = rst ? 0.0 : offset[phase] + port_dac() * (chop ? 1.0 : -1.0);
            counters_held[3 * index]     = dut.loops.c1;
            counters_held[3 * index + 1] = dut.loops.c2;
            counters_held[3 * index + 2] = dut.loops.c3;

            // c1 and c2 hold from phase 1 to phase 4, c3 from phase 3 to phase 2 of the next cycle
            if (phase != 0 && cycle > FIRST_COUNTED)
                check(counters_held[3 * index] == counters_held[3 * (index - 1)]
                      && counters_held[3 * index + 1] == counters_held[3 * (index - 1) + 1],
                      $sformatf("cycle %0d phase %0d held with c1, c2 = %0d %0d, the phase before with %0d %0d",
                                cycle, phase + 1, counters_held[3 * index], counters_held[3 * index + 1],
                                counters_held[3 * (index - 1)], counters_held[3 * (index - 1) + 1]));
            if (phase != 2 && cycle > FIRST_COUNTED)
                check(counters_held[3 * index + 2] == counters_held[3 * (index - 1) + 2],
                      $sformatf("cycle %0d phase %0d held with c3 = %0d, the phase before with %0d",
                                cycle, phase + 1, counters_held[3 * index + 2], counters_held[3 * (index - 1) + 2]));
        end
    end

    function automatic real value(input int cycle, input int phase);
        if (cycle < 0 || cycle >= MAX_CYCLES)
            return 0.0;
        return held[4 * cycle + phase];
    endfunction

    // Window F is V1 to V4 of a cycle, window R is V2, V3 and V4 of a cycle with V1 of the next
    function automatic bit decide(input int which, input int value_cycle);
        real v1, v2, v3, v4, r1, difference;
        v1 = value(value_cycle, 0);
        v2 = value(value_cycle, 1);
        v3 = value(value_cycle, 2);
        v4 = value(value_cycle, 3);
        r1 = value(value_cycle + 1, 0);
        case (which)
            S1:         difference = v1 - v2;
            S2:         difference = v3 - v4;
            DIFFERENCE: difference = (v1 - v2) - (v3 - v4);
            COMMON_F:   difference = (v1 - v2) + (v3 - v4);
            S3:         difference = (r1 + v2) - (v3 + v4);
            default:    difference = (r1 - v2) + (v3 - v4);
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

        for (int k = 0; k < 4; k++)
            offset[k] = case_offset[4 * index + k];
        for (int k = 0; k < 4 * MAX_CYCLES; k++)
            held[k] = 0.0;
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
                $display("%0s cycle %0d: counters %0d %0d %0d, plan %0d, locked %b",
                         case_name[index], cycle, count[0], count[1], count[2], dut.loops.plan,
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
