`timescale 1ns/1ps

// Loops 1 and 2 through start-up, settling and lock, driven from a decision table
module tb_lock #(
    parameter int RESET_CYCLES  = 2,
    parameter int RELEASE_PHASE = 1
);

    `include "bench_kit.svh"

    localparam int MAX_ROWS = 256;

    bit [2:0] row_decisions [MAX_ROWS];
    int       row_plan [MAX_ROWS];
    bit       row_second [MAX_ROWS];
    int       row_c1 [MAX_ROWS];
    int       row_c2 [MAX_ROWS];
    int       row_c3 [MAX_ROWS];
    int       row_stage [MAX_ROWS];
    int       sequence_start [16];
    int       sequence_rows [16];
    int       sequences = 0;
    int       rows = 0;
    int       current = 0;

    // first, second and third are bits 0 to 2; a decision of the wrong kind for the row's plan
    // is counted and fails the bench
    int wrong_kind = 0;

    function automatic bit decide(input int which, input int value_cycle);
        int row, slot;
        bit allowed;
        row = value_cycle - FIRST_COUNTED;
        if (row < 0 || row >= sequence_rows[current])
            return 1'b1;
        row = sequence_start[current] + row;
        case (which)
            S2:         begin slot = 0; allowed = row_plan[row] == PLAN_PAIRS; end
            DIFFERENCE: begin slot = 0; allowed = row_plan[row] == PLAN_DIFFERENCE; end
            COMMON_F:   begin slot = 0; allowed = row_plan[row] == PLAN_COMMON; end
            S1:         begin slot = 1; allowed = row_plan[row] == PLAN_PAIRS && row_second[row]; end
            S3:         begin slot = 2; allowed = row_plan[row] != PLAN_COMMON; end
            default:    begin slot = 2; allowed = row_plan[row] == PLAN_COMMON; end
        endcase
        if (!allowed)
            wrong_kind++;
        return row_decisions[row][slot];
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

    function automatic bit is_sign(input reg [8*8:1] field);
        return field == "+" || field == "-";
    endfunction

    task automatic load_table(input string path);
        int file, fields, c1, c2, c3, stage;
        string line;
        reg [8*8:1] plan, first, second, third;

        file = $fopen(path, "r");
        check(file != 0, {"cannot open ", path});
        if (file == 0)
            return;

        sequence_start[0] = 0;
        sequence_rows[0] = 0;
        sequences = 1;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            if (is_comment(line))
                continue;
            if (line.substr(0, 4) == "reset") begin
                sequence_start[sequences] = rows;
                sequence_rows[sequences] = 0;
                sequences++;
                continue;
            end
            fields = $sscanf(line, "%s %s %s %s %d %d %d %d", plan, first, second, third, c1, c2, c3, stage);
            check(fields == 8 && rows < MAX_ROWS, {"unreadable table line: ", line});
            if (fields != 8 || rows >= MAX_ROWS)
                continue;
            row_plan[rows] = plan == "P" ? PLAN_PAIRS : plan == "D" ? PLAN_DIFFERENCE : PLAN_COMMON;
            row_second[rows] = second != ".";
            row_decisions[rows] = {third == "+", second == "+", first == "+"};
            check((plan == "P" || plan == "D" || plan == "C") && is_sign(first) && is_sign(third)
                  && (is_sign(second) || second == ".") && (second != ".") == (plan == "P")
                  && stage >= 0 && stage <= 2,
                  {"unreadable plan, decision or stage: ", line});
            row_c1[rows] = c1;
            row_c2[rows] = c2;
            row_c3[rows] = c3;
            row_stage[rows] = stage;
            rows++;
            sequence_rows[sequences - 1]++;
        end
        $fclose(file);
        check(rows > 0, "empty decision table");
    endtask

    string table_path;
    int frozen_sum;
    bit have_sum;
    int row;

    initial begin
        if (!$value$plusargs("table=%s", table_path))
            table_path = "tests/cases/lock_decisions.txt";
        load_table(table_path);
        if (failures != 0)
            finish_bench("tb_lock");

        #10 set_rst_n(1'b0);
        for (int q = 0; q < sequences; q++) begin
            current = q;
            if (q == 0) begin
                repeat (3) @(posedge clk);
                #20 set_rst_n(1'b1);
            end else begin
                reset_dut(3);
            end

            have_sum = 1'b0;
            for (int r = 0; r < sequence_rows[q]; r++) begin
                row = sequence_start[q] + r;
                wait_tick(64 * (FIRST_COUNTED + 1 + r) + 40);
                check(dut.loops.c1 == row_c1[row] && dut.loops.c2 == row_c2[row]
                      && dut.loops.c3 == row_c3[row] && dut.loops.stage == row_stage[row],
                      $sformatf("sequence %0d row %0d: counters %0d %0d %0d stage %0d, table %0d %0d %0d %0d",
                                q, r, dut.loops.c1, dut.loops.c2, dut.loops.c3, dut.loops.stage,
                                row_c1[row], row_c2[row], row_c3[row], row_stage[row]));
                if (dut.loops.locked) begin
                    if (have_sum)
                        check(dut.loops.c1 + dut.loops.c2 == frozen_sum,
                              $sformatf("sequence %0d row %0d: c1 + c2 moved to %0d from %0d",
                                        q, r, dut.loops.c1 + dut.loops.c2, frozen_sum));
                    frozen_sum = dut.loops.c1 + dut.loops.c2;
                    have_sum = 1'b1;
                end
            end
        end

        check(updates == rows, $sformatf("%0d updates for %0d table rows", updates, rows));
        check(wrong_kind == 0, $sformatf("%0d decisions of a kind the row's plan does not make", wrong_kind));
        finish_bench("tb_lock");
    end

endmodule
