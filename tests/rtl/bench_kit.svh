// Shared clock, checks, schedule table and reference loops for the logic testbenches

localparam real PERIOD = 62.5;
localparam int  FIRST_COUNTED = RESET_CYCLES + (RELEASE_PHASE > 1 ? 1 : 0);

logic clk = 1'b0;
logic rst_n = 1'b1;
logic cmp = 1'b0;

wire [3:0] top, bot, sense, track;
wire [6:0] mag;
wire [5:0] share;
wire       chop, rst, sign, otrack, pre, latch, swap;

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
    .latch  (latch),
    .swap   (swap)
);

localparam int WIDTH = 36;
wire [WIDTH-1:0] outputs = {top, bot, sense, chop, rst, sign, mag, track, otrack, pre, share, latch, swap};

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

// Decision kinds, as the share lines select them
localparam int S1 = 0;
localparam int S2 = 1;
localparam int S3 = 2;
localparam int DIFFERENCE = 3;
localparam int COMMON_F = 4;
localparam int COMMON_R = 5;

// Reference loops, the rules of model/logic.py
localparam int PLAN_PAIRS = 0;
localparam int PLAN_DIFFERENCE = 1;
localparam int PLAN_COMMON = 2;
localparam int STAGE_COARSE = 0;
localparam int STAGE_SETTLING = 1;
localparam int STAGE_LOCKED = 2;

typedef struct packed {
    int shift;
    bit last;
    bit primed;
} gear_t;

int    ref_count [3];
gear_t ref_gear1, ref_gear2, ref_gear3, ref_gear_d, ref_gear_c;
int    ref_stage;
bit    ref_common;
int    ref_settled;
int    ref_pending;
bit    ref_toggle;
int    ref_net_d, ref_net_3;
bit    ref_first;
bit    ref_locked;
bit    ref_s [6];
int    updates = 0;

// Plan of the decisions under way, as the reference had it at the last phase-2 update
int plan_seen = PLAN_PAIRS;

function automatic int clamp(input int value, input int limit);
    if (value > limit)
        return limit;
    if (value < -limit)
        return -limit;
    return value;
endfunction

function automatic int step_of(input bit up, input int shift);
    return up ? (8 >> shift) : -(8 >> shift);
endfunction

function automatic int shifted(input int shift, input bit reversal);
    return reversal && shift != 3 ? shift + 1 : shift;
endfunction

// A gear after a decision: halved at a reversal of its own decision
function automatic gear_t taken(input gear_t gear, input bit up);
    gear.shift = shifted(gear.shift, gear.primed && up != gear.last);
    gear.last = up;
    gear.primed = 1'b1;
    return gear;
endfunction

function automatic int ref_plan();
    if (ref_stage == STAGE_SETTLING)
        return ref_common ? PLAN_COMMON : PLAN_DIFFERENCE;
    return PLAN_PAIRS;
endfunction

function automatic void ref_reset();
    for (int i = 0; i < 3; i++)
        ref_count[i] = 0;
    ref_gear1 = '{0, 1'b0, 1'b0};
    ref_gear2 = '{0, 1'b0, 1'b0};
    ref_gear3 = '{0, 1'b0, 1'b0};
    ref_gear_d = '{0, 1'b0, 1'b0};
    ref_gear_c = '{0, 1'b0, 1'b0};
    ref_stage = STAGE_COARSE;
    ref_common = 1'b0;
    ref_settled = 0;
    ref_pending = 0;
    ref_toggle = 1'b0;
    ref_net_d = 0;
    ref_net_3 = 0;
    ref_first = 1'b0;
    ref_locked = 1'b0;
endfunction

// Phase 1: first is s2, d or the common decision on window F, second is s1
function automatic void ref_update_pair(input bit first, input bit second);
    bit s1, s2, room;
    int move, add1, add2, net;

    ref_first = first;
    s1 = second;
    s2 = first;
    case (ref_stage)
        STAGE_COARSE: begin
            ref_gear1.shift = shifted(ref_gear1.shift, ref_gear1.primed && s1 != ref_gear1.last);
            ref_gear2.shift = shifted(ref_gear2.shift, ref_gear1.primed && s2 != ref_gear2.last);
            ref_count[0] = clamp(ref_count[0] + step_of(s1, ref_gear1.shift), 127);
            ref_count[1] = clamp(ref_count[1] + step_of(s2, ref_gear2.shift), 127);
            ref_gear1.last = s1;
            ref_gear2.last = s2;
            ref_gear1.primed = 1'b1;
            ref_gear2.primed = 1'b1;
        end
        STAGE_SETTLING: if (!ref_common) begin
            ref_gear_d = taken(ref_gear_d, first);
            move = step_of(first, ref_gear_d.shift);
            add1 = ref_pending;
            add2 = ref_pending;
            if (ref_pending == 1 || ref_pending == -1) begin
                add1 = ref_toggle ? 0 : ref_pending;
                add2 = ref_toggle ? ref_pending : 0;
                ref_toggle = !ref_toggle;
            end
            ref_count[0] = clamp(ref_count[0] + add1 + move, 127);
            ref_count[1] = clamp(ref_count[1] + add2 - move, 127);
            ref_pending = 0;
        end
        default: if (s1 != s2) begin
            net = ref_net_d + (s1 ? 1 : -1);
            room = s1 ? ref_count[0] != 127 && ref_count[1] != -127
                      : ref_count[0] != -127 && ref_count[1] != 127;
            if (net == 2 || net == -2) begin
                ref_net_d = 0;
                if (room) begin
                    ref_count[0] += s1 ? 1 : -1;
                    ref_count[1] -= s1 ? 1 : -1;
                end
            end else begin
                ref_net_d = net;
            end
        end
    endcase
endfunction

// Phase 2: third is s3 or the common decision on window R
function automatic void ref_update_quad(input bit third);
    bit agree, fine, reversal;
    int net;

    if (ref_stage == STAGE_SETTLING && ref_common) begin
        agree = third == ref_first;
        fine = ref_gear_c.shift == 3 && ref_gear_d.shift == 3;
        reversal = ref_gear_c.primed && third != ref_gear_c.last;
        if (agree) begin
            ref_gear_c = taken(ref_gear_c, third);
            ref_pending = step_of(third, ref_gear_c.shift);
        end
        ref_common = 1'b0;
        if (fine) begin
            if (ref_settled == 2 && agree && reversal) begin
                ref_stage = STAGE_LOCKED;
                ref_pending = 0;
            end else if (ref_settled != 2) begin
                ref_settled++;
            end
        end
    end else if (ref_stage == STAGE_LOCKED) begin
        net = ref_net_3 + (third ? 1 : -1);
        if (net == 2 || net == -2) begin
            ref_net_3 = 0;
            ref_count[2] = clamp(ref_count[2] + (third ? 1 : -1), 127);
        end else begin
            ref_net_3 = net;
        end
    end else begin
        ref_gear3 = taken(ref_gear3, third);
        ref_count[2] = clamp(ref_count[2] + step_of(third, ref_gear3.shift), 127);
        if (ref_stage == STAGE_SETTLING) begin
            ref_common = 1'b1;
        end else if (ref_gear1.shift >= 1 && ref_gear2.shift >= 1) begin
            ref_stage = STAGE_SETTLING;
            ref_common = 1'b0;
            ref_gear_d = '{2, 1'b0, 1'b0};
            ref_gear_c = '{2, 1'b0, 1'b0};
        end
    end
    ref_locked = ref_stage == STAGE_LOCKED;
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
    for (int i = 0; i < 6; i++)
        ref_s[i] = 1'b0;
end

// Comparator polarity: turned over at clock 0 of phase 3 of every even cycle
function automatic bit expected_swap(input int t);
    return t < 32 ? 1'b0 : bit'(((t - 32) / 128 + 1) % 2);
endfunction

// Expected outputs at a position, second half meaning after the falling edge
function automatic logic [WIDTH-1:0] expected_outputs(input int t, input bit second_half, input int dac,
                                                      input int plan);
    logic [3:0] e_top, e_bot, e_sense, e_track;
    logic [6:0] e_mag;
    logic [5:0] e_share;
    logic       e_chop, e_rst, e_sign, e_otrack, e_pre, e_latch, e_swap;
    int cycle, phase, clock;
    bit tracking, early, late, pairs;

    if (t < 0)
        return {4'b0001, 4'b0100, 4'b0000, 1'b1, 1'b1, 1'b0, 7'd0, 4'b0000, 1'b0, 1'b0, 6'b000000, 1'b0, 1'b0};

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

    // Comparator: first decision in clocks 1 to 3 of phases 1 and 2, s1 in clocks 4 to 6 of phase 1
    pairs = plan == PLAN_PAIRS;
    early = clock == 2 || clock == 3;
    late = clock == 5 || clock == 6;
    e_pre = (phase <= 1 && clock == 1) || (phase == 0 && pairs && clock == 4);
    e_latch = (phase <= 1 && clock == 3) || (phase == 0 && pairs && clock == 6);
    e_share[0] = phase == 0 && (pairs ? late : early);
    e_share[1] = phase == 0 && early && plan != PLAN_DIFFERENCE;
    e_share[2] = phase == 0 && early && plan == PLAN_DIFFERENCE;
    e_share[3] = phase == 1 && early;
    e_share[4] = phase == 1 && early && plan != PLAN_COMMON;
    e_share[5] = phase == 1 && early && plan == PLAN_COMMON;
    e_swap = expected_swap(t);

    return {e_top, e_bot, e_sense, e_chop, e_rst, e_sign, e_mag, e_track, e_otrack, e_pre, e_share, e_latch,
            e_swap};
endfunction

// Every output checked twice in each half clock
task automatic sample_outputs();
    int t;
    logic [WIDTH-1:0] expected;
    if (!armed)
        return;
    t = position();
    expected = expected_outputs(t, clk === 1'b0, t < 0 ? 0 : ref_dac((t / 16) % 4), plan_seen);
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
realtime last_change [WIDTH];
logic [WIDTH-1:0] last_outputs;

function automatic bit at_edge();
    longint ps;
    ps = longint'($realtime * 1000.0);
    return ps % 31250 == 0 || $realtime == rst_n_moved;
endfunction

initial
    for (int i = 0; i < WIDTH; i++)
        last_change[i] = -1.0;

always @(outputs) begin
    if (armed) begin
        check(at_edge(), $sformatf("outputs moved away from an edge: %b", outputs));
        for (int i = 0; i < WIDTH; i++)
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

function automatic int kind_of(input logic [5:0] lines);
    case (lines)
        6'b000001: return S1;
        6'b000010: return S2;
        6'b000101: return DIFFERENCE;
        6'b000011: return COMMON_F;
        6'b011000: return S3;
        6'b101000: return COMMON_R;
        default:   return -1;
    endcase
endfunction

// Comparator: answers while latch is high, inverted while swap is high, and turns over after
// the sampling edge, so a decision taken at the wrong edge reads the opposite sign. Decisions in
// phase 1 are on the last cycle's values, in phase 2 on the window from phase 2 of the last cycle
// to phase 1 of this one, named by the last cycle.
always @(posedge latch) begin
    int t, which, value_cycle;
    bit answer;
    #3;
    t = position();
    which = kind_of(share);
    check(which >= 0 && t >= 0, $sformatf("latch at tick %0d with share %b", t, share));
    if (which >= 0 && t >= 0) begin
        value_cycle = t / 64 - 1;
        answer = decide(which, value_cycle);
        cmp = unknown_cmp_uncounted && value_cycle < FIRST_COUNTED ? 1'bx : answer ^ swap;
        ref_s[which] = answer;
        @(negedge latch);
        #2 cmp = !(answer ^ swap);
    end
end

always @(negedge rst_n)
    plan_seen = PLAN_PAIRS;

// Reference updates and counter comparison after the logic's updates at clock 7 of phase 1
// and clock 15 of phase 2
always @(posedge clk) begin
    int t;
    bit first;
    #1;
    t = position();
    if (t >= 0 && t / 64 - 1 >= FIRST_COUNTED && (t % 64 == 8 || t % 64 == 32)) begin
        if (t % 64 == 8) begin
            first = plan_seen == PLAN_PAIRS ? ref_s[S2] : plan_seen == PLAN_DIFFERENCE ? ref_s[DIFFERENCE]
                                                                                 : ref_s[COMMON_F];
            ref_update_pair(first, ref_s[S1]);
            updates++;
        end else begin
            ref_update_quad(plan_seen == PLAN_COMMON ? ref_s[COMMON_R] : ref_s[S3]);
            plan_seen = ref_plan();
        end
        check(dut.loops.c1 == ref_count[0] && dut.loops.c2 == ref_count[1]
              && dut.loops.c3 == ref_count[2] && dut.loops.locked == ref_locked
              && dut.loops.plan == ref_plan(),
              $sformatf("tick %0d: counters %0d %0d %0d locked %b plan %0d, reference %0d %0d %0d locked %b plan %0d",
                        t, dut.loops.c1, dut.loops.c2, dut.loops.c3, dut.loops.locked, dut.loops.plan,
                        ref_count[0], ref_count[1], ref_count[2], ref_locked, ref_plan()));
    end
end
