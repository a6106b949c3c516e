`timescale 1ns/1ps

// Loops 1 and 2 through start-up and lock, driven from a decision table
module tb_lock #(
    parameter int RESET_CYCLES  = 2,
    parameter int RELEASE_PHASE = 1
);

    `include "bench_kit.svh"

    localparam int MAX_ROWS = 256;

    bit [2:0] row_decisions [MAX_ROWS];
    int       row_c1 [MAX_ROWS];
    int       row_c2 [MAX_ROWS];
    int       row_c3 [MAX_ROWS];
    bit       row_locked [MAX_ROWS];
    int       sequence_start [16];
    int       sequence_rows [16];
    int       sequences = 0;
    int       rows = 0;
    int       current = 0;

    function automatic bit decide(input int which, input int value_cycle);
        int row;
        row = value_cycle - FIRST_COUNTED;
        if (row < 0 || row >= sequence_rows[current])
            return 1'b1;
        return row_decisions[sequence_start[current] + row][which];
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

    task automatic load_table(input string path);
        int file, fields, c1, c2, c3, locked;
        string line;
        reg [8*8:1] s1, s2, s3;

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
            fields = $sscanf(line, "%s %s %s %d %d %d %d", s1, s2, s3, c1, c2, c3, locked);
            check(fields == 7 && rows < MAX_ROWS, {"unreadable table line: ", line});
            if (fields != 7 || rows >= MAX_ROWS)
                continue;
            row_decisions[rows] = {s3 == "+", s2 == "+", s1 == "+"};
            check((s1 == "+" || s1 == "-") && (s2 == "+" || s2 == "-") && (s3 == "+" || s3 == "-"),
                  {"decision not + or -: ", line});
            row_c1[rows] = c1;
            row_c2[rows] = c2;
            row_c3[rows] = c3;
            row_locked[rows] = locked != 0;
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
                wait_tick(64 * (FIRST_COUNTED + 1 + r) + 8);
                check(dut.loops.c1 == row_c1[row] && dut.loops.c2 == row_c2[row]
                      && dut.loops.c3 == row_c3[row] && dut.loops.locked == row_locked[row],
                      $sformatf("sequence %0d row %0d: counters %0d %0d %0d locked %b, table %0d %0d %0d %b",
                                q, r, dut.loops.c1, dut.loops.c2, dut.loops.c3, dut.loops.locked,
                                row_c1[row], row_c2[row], row_c3[row], row_locked[row]));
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
        finish_bench("tb_lock");
    end

endmodule
