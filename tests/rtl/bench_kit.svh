// Shared clock, checks, schedule table and reference loops for the logic testbenches

localparam real PERIOD = 62.5;
localparam int  FIRST_COUNTED = RESET_CYCLES + (RELEASE_PHASE > 1 ? 1 : 0);

logic clk = 1'b0;
logic rst_n = 1'b1;
logic cmp = 1'b0;

wire [3:0] top, bot, sense, track;
wire [6:0] mag;
wire [2:0] share;
wire       chop, rst, sign, otrack, pre, latch;

tarn_spin_logic #(
    .RESET_CYCLES  (RESET_CYCLES),
    .RELEASE_PHASE (RELEASE_PHASE)
) dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .top    (top),
    .bot    (bot),
    .sense  (sense),
    .chop   (chop),
    .rst    (rst),
    .sign   (sign),
    .mag    (mag),
    .track  (track),
    .otrack (otrack),
    .pre    (pre),
    .share  (share),
    .latch  (latch)
);

wire [31:0] outputs = {top, bot, sense, chop, rst, sign, mag, track, otrack, pre, share, latch};

always #(PERIOD / 2) clk = ~clk;

// Check bookkeeping
int checks = 0;
int failures = 0;
int unknown_outputs = 0;
bit armed = 1'b0;

task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
        failures++;
        if (failures <= 25)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
endtask

// Simulated-time guard against a bench that never reaches its end
localparam real TIME_LIMIT = 20.0e6;

initial begin
    #(TIME_LIMIT);
    check(1'b0, "simulated time limit reached");
    finish_bench("bench");
end

task automatic finish_bench(input string name);
    $display("%s: checks = %0d, failures = %0d, unknown_outputs = %0d",
             name, checks, failures, unknown_outputs);
    if (failures != 0 || checks == 0 || unknown_outputs != 0)
        $fatal(1, "%s FAILED", name);
    $finish;
endtask

// Position: rising edges since the first clock 0 of phase 1, negative before it
int edges = 0;

always @(posedge clk)
    if (rst_n === 1'b1)
        edges = edges + 1;

always @(rst_n)
    if (rst_n !== 1'b1)
        edges = 0;

always @(negedge rst_n)
    armed = 1'b1;

function automatic int position();
    if (!armed || rst_n !== 1'b1 || edges < 3)
        return -1;
    return edges - 3;
endfunction

task automatic wait_tick(input int target);
    do begin
        @(posedge clk);
        #2;
    end while (position() < target);
endtask

realtime rst_n_moved = -1.0;

task automatic set_rst_n(input logic level);
    rst_n_moved = $realtime;
    rst_n = level;
endtask

// Assert rst_n for some clocks and release it in the middle of a high half
task automatic reset_dut(input int clocks);
    @(negedge clk);
    #5 set_rst_n(1'b0);
    repeat (clocks) @(posedge clk);
    #20 set_rst_n(1'b1);
endtask

// Reference loops
int ref_count [3];
int ref_step  [3];
bit ref_last  [3];
bit ref_primed;
int ref_settle;
bit ref_locked;
bit ref_s [3];
int updates = 0;

function automatic int clamp(input int value, input int limit);
    if (value > limit)
        return limit;
    if (value < -limit)
        return -limit;
    return value;
endfunction

function automatic void ref_reset();
    for (int i = 0; i < 3; i++) begin
        ref_count[i] = 0;
        ref_step[i] = 8;
        ref_last[i] = 1'b0;
    end
    ref_primed = 1'b0;
    ref_settle = 0;
    ref_locked = 1'b0;
endfunction

function automatic void ref_update(input bit d1, input bit d2, input bit d3);
    bit [2:0] d;
    int step [3];
    bit fine;
    int n1, n2;

    d = {d3, d2, d1};
    fine = ref_step[0] == 1 && ref_step[1] == 1;
    for (int i = 0; i < 3; i++) begin
        step[i] = ref_step[i];
        if (ref_primed && d[i] != ref_last[i] && step[i] > 1)
            step[i] = step[i] / 2;
    end

    ref_count[2] = clamp(ref_count[2] + (d[2] ? step[2] : -step[2]), 127);
    if (!ref_locked) begin
        ref_count[0] = clamp(ref_count[0] + (d[0] ? step[0] : -step[0]), 127);
        ref_count[1] = clamp(ref_count[1] + (d[1] ? step[1] : -step[1]), 127);
        if (fine) begin
            if (ref_settle < 4)
                ref_settle++;
            if (ref_settle == 4 && d[0] != d[1])
                ref_locked = 1'b1;
        end
    end else if (d[0] != d[1]) begin
        n1 = ref_count[0] + (d[0] ? 1 : -1);
        n2 = ref_count[1] + (d[1] ? 1 : -1);
        if (n1 >= -127 && n1 <= 127 && n2 >= -127 && n2 <= 127) begin
            ref_count[0] = n1;
            ref_count[1] = n2;
        end
    end

    for (int i = 0; i < 3; i++) begin
        ref_step[i] = step[i];
        ref_last[i] = d[i];
    end
    ref_primed = 1'b1;
endfunction

// DAC value of phase index 0 to 3: phase code times the chopper sign, saturated
function automatic int code_of(input int phase, input int c1, input int c2, input int c3);
    int code;
    case (phase)
        0: code = -(c1 + c3);
        1: code = c1 - c3;
        2: code = -c2 + c3;
        default: code = c2 + c3;
    endcase
    return clamp(phase % 2 == 0 ? code : -code, 127);
endfunction

function automatic int ref_dac(input int phase);
    return code_of(phase, ref_count[0], ref_count[1], ref_count[2]);
endfunction

function automatic int port_dac();
    return sign ? -int'(mag) : int'(mag);
endfunction

initial ref_reset();

always @(negedge rst_n) begin
    ref_reset();
    for (int i = 0; i < 3; i++)
        ref_s[i] = 1'b0;
end

// Expected outputs at a position, second half meaning after the falling edge
function automatic logic [31:0] expected_outputs(input int t, input bit second_half, input int dac);
    logic [3:0] e_top, e_bot, e_sense, e_track;
    logic [6:0] e_mag;
    logic [2:0] e_share;
    logic       e_chop, e_rst, e_sign, e_otrack, e_pre, e_latch;
    int cycle, phase, clock;
    bit tracking;

    if (t < 0)
        return {4'b0001, 4'b0100, 4'b0000, 1'b1, 1'b1, 1'b0, 7'd0, 4'b0000, 1'b0, 1'b0, 3'b000, 1'b0};

    cycle = t / 64;
    phase = (t / 16) % 4;
    clock = t % 16;

    e_top = 4'b0001 << phase;
    e_bot = 4'b0001 << ((phase + 2) % 4);
    if (clock == 0 && !second_half && t > 0) begin
        e_top |= 4'b0001 << ((phase + 3) % 4);
        e_bot |= 4'b0001 << ((phase + 1) % 4);
    end
    e_sense = clock == 0 ? 4'b0000 : 4'b0001 << phase;
    e_chop = phase == 0 || phase == 2;
    e_rst = cycle < RESET_CYCLES || (cycle == RESET_CYCLES && phase + 1 < RELEASE_PHASE);
    e_sign = dac < 0;
    e_mag = dac < 0 ? -dac : dac;

    tracking = clock >= 8 && !(clock == 15 && second_half);
    e_track = tracking ? 4'b0001 << phase : 4'b0000;
    e_otrack = clock >= 12 && !(clock == 15 && second_half);

    e_pre = (phase == 0 && (clock == 1 || clock == 4)) || (phase == 2 && clock == 1);
    e_share[0] = phase == 2 && (clock == 2 || clock == 3);
    e_share[1] = phase == 0 && (clock == 2 || clock == 3);
    e_share[2] = phase == 0 && (clock == 5 || clock == 6);
    e_latch = (phase == 0 && (clock == 3 || clock == 6)) || (phase == 2 && clock == 3);

    return {e_top, e_bot, e_sense, e_chop, e_rst, e_sign, e_mag, e_track, e_otrack, e_pre, e_share, e_latch};
endfunction

// Every output checked twice in each half clock
task automatic sample_outputs();
    int t;
    logic [31:0] expected;
    if (!armed)
        return;
    t = position();
    expected = expected_outputs(t, clk === 1'b0, t < 0 ? 0 : ref_dac((t / 16) % 4));
    if (outputs === expected)
        check(1'b1, "");
    else
        check(1'b0, $sformatf("tick %0d %s half: outputs %b, expected %b", t,
                              clk ? "first" : "second", outputs, expected));
endtask

always @(posedge clk) begin
    #7 sample_outputs();
    #16 sample_outputs();
end

always @(negedge clk) begin
    #7 sample_outputs();
    #16 sample_outputs();
end

// Outputs may move only at a clock edge (every 31.25 ns from zero) or at rst_n, and
// only once per bit and time step
realtime last_change [32];
logic [31:0] last_outputs;

function automatic bit at_edge();
    longint ps;
    ps = longint'($realtime * 1000.0);
    return ps % 31250 == 0 || $realtime == rst_n_moved;
endfunction

initial
    for (int i = 0; i < 32; i++)
        last_change[i] = -1.0;

always @(outputs) begin
    if (armed) begin
        check(at_edge(), $sformatf("outputs moved away from an edge: %b", outputs));
        for (int i = 0; i < 32; i++)
            if (outputs[i] !== last_outputs[i]) begin
                check(last_change[i] != $realtime, $sformatf("output bit %0d glitched", i));
                last_change[i] = $realtime;
            end
    end
    last_outputs = outputs;
end

// Unknowns are judged 1 ps after a change, once the time step has settled
always begin
    @(outputs);
    #0.001;
    if (armed && ^outputs === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
            $display("FAIL at %0.3f ns: unknown output %b", $realtime, outputs);
    end
end

bit unknown_cmp_uncounted = 1'b0;

// Comparator: answers while latch is high and turns over after the sampling edge,
// so a decision taken at the wrong edge reads the opposite sign
always @(posedge latch) begin
    int t, which, value_cycle;
    bit answer;
    #3;
    t = position();
    which = share == 3'b001 ? 0 : share == 3'b010 ? 1 : share == 3'b100 ? 2 : -1;
    check(which >= 0 && t >= 0, $sformatf("latch at tick %0d with share %b", t, share));
    if (which >= 0 && t >= 0) begin
        value_cycle = t / 64 - (which == 0 ? 0 : 1);
        answer = decide(which, value_cycle);
        cmp = unknown_cmp_uncounted && value_cycle < FIRST_COUNTED ? 1'bx : answer;
        ref_s[which] = answer;
        @(negedge latch);
        #2 cmp = !answer;
    end
end

// Reference update and counter comparison at clock 8 of phase 1
always @(posedge clk) begin
    int t;
    #1;
    t = position();
    if (t >= 0 && t % 64 == 8 && t / 64 - 1 >= FIRST_COUNTED) begin
        ref_update(ref_s[0], ref_s[1], ref_s[2]);
        updates++;
        check(dut.loops.c1 == ref_count[0] && dut.loops.c2 == ref_count[1]
              && dut.loops.c3 == ref_count[2] && dut.loops.locked == ref_locked,
              $sformatf("cycle %0d: counters %0d %0d %0d locked %b, reference %0d %0d %0d locked %b",
                        t / 64, dut.loops.c1, dut.loops.c2, dut.loops.c3, dut.loops.locked,
                        ref_count[0], ref_count[1], ref_count[2], ref_locked));
    end
end
