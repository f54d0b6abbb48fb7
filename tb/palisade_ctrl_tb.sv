// Self-checking bench of palisade_ctrl around a comparator model with a known offset

`timescale 1ns / 1ps

module palisade_ctrl_tb;

    localparam real CLOCK_NS = 100.0;

    // Edges counted from reset release, or from the edge before enable rises. power rises on the
    // second, the search starts there, and its wait, six bits of five clocks and the release follow.
    localparam int POWER_EDGE = 2;
    localparam int SEARCH_CLOCKS = 15 + 6 * 5 + 2;
    localparam int LAST_DECISION_EDGE = POWER_EDGE + 15 + 6 * 5;
    localparam int ROUND_EDGE = LAST_DECISION_EDGE + 1;
    localparam int DONE_EDGE = POWER_EDGE + SEARCH_CLOCKS;
    localparam int READY_EDGE = 20;
    localparam int WAKE_CLOCKS = 18;
    localparam int BLANK_CLOCKS = 2;
    localparam int IDLE_CLOCKS = 40;

    // decisions after power rises that the model leaves random, inside the SAR's wait
    localparam int START_CLOCKS = 10;

    localparam real HAIR_MV = 0.001;

    // float rounding allowance on the half-step test, for sweep points that land on a boundary
    localparam real ROUNDING_MV = 1e-9;
    localparam real SWEEP_MV = 50.0;
    localparam real SWEEP_STEP_MV = 0.25;

    // input levels well clear of every trip point in use
    localparam real HIGH_MV = 200.0;
    localparam real LOW_MV = -200.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic comp = 1'b0;
    logic enable = 1'b1;
    logic recal = 1'b0;
    logic [1:0] hyst = 2'd0;
    logic [1:0] filter = 2'd0;
    logic blank = 1'b0;
    logic trim_load = 1'b0;
    logic [5:0] trim_in = 6'd0;
    logic power;
    logic cal;
    logic [5:0] code;
    logic round;
    logic done;
    logic ready;
    logic flag;
    logic [5:0] trim_code;

    palisade_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .comp(comp),
        .enable(enable),
        .recal(recal),
        .hyst(hyst),
        .filter(filter),
        .blank(blank),
        .trim_load(trim_load),
        .trim_in(trim_in),
        .power(power),
        .cal(cal),
        .code(code),
        .round(round),
        .done(done),
        .ready(ready),
        .flag(flag),
        .trim_code(trim_code)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    int edges = 0;
    always @(posedge clk) edges++;

    // Comparator model
    // The trip point rises by one step a code and drops by half a step while round is on.
    // Each rising edge with power on decides from the code and round present at that edge, and
    // the output follows 1 ns later, so the logic reads every decision one clock after it was made.
    // With power off the latch clock is gated and the output holds. The first decisions after
    // power rises are random, as the analog blocks are still starting.
    real offset_mv = 0.0;
    real step_mv = 1.2;
    real input_mv = 0.0;
    logic random_input = 1'b1;
    int powered_edges = 0;

    function automatic real trip_mv(logic [5:0] trial, logic rounding);
        return offset_mv + step_mv * (real'(trial) - 32.0) - (rounding ? step_mv / 2.0 : 0.0);
    endfunction

    always @(posedge clk) begin : comparator
        logic decision;
        if (power) begin
            powered_edges++;
            if (powered_edges <= START_CLOCKS) begin
                decision = 1'($urandom_range(1));
            end else if (cal) begin
                decision = trip_mv(code, round) < 0.0;
            end else if (random_input) begin
                decision = 1'($urandom_range(1));
            end else begin
                decision = input_mv > trip_mv(code, round);
            end
            #1 comp = decision;
        end else begin
            powered_edges = 0;
        end
    end

    // Bookkeeping
    int failures = 0;
    string case_name = "";

    task automatic fail(string what);
        failures++;
        $display("FAIL %s: %s", case_name, what);
    endtask

    // applied code and round for a base code, flag and hysteresis setting
    function automatic logic [6:0] applied(logic [5:0] base, logic flag_value, logic [1:0] setting);
        int target;
        logic rounding;
        target = int'(base);
        rounding = 1'b0;
        case (setting)
            2'd0: ;
            2'd1: begin
                target += flag_value ? 0 : 1;
                rounding = 1'b1;
            end
            2'd2: target += flag_value ? -1 : 1;
            default: target += flag_value ? -2 : 2;
        endcase
        if (target < 0) target = 0;
        if (target > 63) target = 63;
        return {6'(target), rounding};
    endfunction

    function automatic int applied_code(logic [5:0] base, logic flag_value, logic [1:0] setting);
        logic [6:0] value;
        value = applied(base, flag_value, setting);
        return int'(value[6:1]);
    endfunction

    function automatic int applied_round(logic [5:0] base, logic flag_value, logic [1:0] setting);
        logic [6:0] value;
        value = applied(base, flag_value, setting);
        return int'(value[0]);
    endfunction

    // Invariants, checked on every edge with the values from the edge before
    logic [1:0] hyst_last = 2'd0;
    logic checking = 1'b0;

    always @(posedge clk) begin : invariants
        if (checking) begin
            if (!ready && flag) fail("flag high while ready is low");
            if (ready && !(done && power)) fail($sformatf("ready with done=%b power=%b", done, power));
            if (!done && !cal) fail("cal low without a valid code");
            if (done && !cal && {code, round} !== applied(trim_code, flag, hyst_last)) begin
                fail($sformatf("code %0d round %b with base %0d, flag %b, hyst %0d; expected %0d round %0d",
                               code, round, trim_code, flag, hyst_last,
                               applied_code(trim_code, flag, hyst_last), applied_round(trim_code, flag, hyst_last)));
            end
        end
        hyst_last = hyst;
    end

    // Events, each as the edge after which it showed
    int power_rise = -1, power_fall = -1, done_rise = -1, done_fall = -1;
    int ready_rise = -1, ready_fall = -1, flag_change = -1, search_start = -1, cal_fall = -1;
    int searches = 0;
    logic last_power = 1'b0, last_done = 1'b0, last_ready = 1'b0, last_flag = 1'b0, last_cal = 1'b0;
    logic last_searching = 1'b0;

    always @(negedge clk) begin : events
        if (power && !last_power) power_rise = edges;
        if (!power && last_power) power_fall = edges;
        if (done && !last_done) done_rise = edges;
        if (!done && last_done) done_fall = edges;
        if (ready && !last_ready) ready_rise = edges;
        if (!ready && last_ready) ready_fall = edges;
        if (flag != last_flag) flag_change = edges;
        if (!cal && last_cal) cal_fall = edges;
        // round and cal are both high only in the wait and the bits of a search
        if (cal && round && !last_searching) begin
            search_start = edges;
            searches++;
        end
        last_power = power;
        last_done = done;
        last_ready = ready;
        last_flag = flag;
        last_cal = cal;
        last_searching = cal && round;
    end

    // one clock, ending just after the falling edge, where inputs change
    task automatic tick(int count = 1);
        repeat (count) begin
            @(negedge clk);
            #1;
        end
    endtask

    // one-clock pulses of the synchronous requests
    task automatic load_code(logic [5:0] stored);
        trim_in = stored;
        trim_load = 1'b1;
        tick();
        trim_load = 1'b0;
    endtask

    task automatic pulse_recal();
        recal = 1'b1;
        tick();
        recal = 1'b0;
    endtask

    task automatic check_reset_values(string when);
        if (power !== 1'b0 || cal !== 1'b1 || code !== 6'b100000 || round !== 1'b0 || done !== 1'b0
            || ready !== 1'b0 || flag !== 1'b0 || trim_code !== 6'b100000) begin
            fail($sformatf("%s: power=%b cal=%b code=%b round=%b done=%b ready=%b flag=%b trim_code=%b, expected the reset values",
                           when, power, cal, code, round, done, ready, flag, trim_code));
        end
    endtask

    task automatic expect_value(string what, int actual, int expected);
        if (actual != expected) begin
            fail($sformatf("%s is %0d, expected %0d", what, actual, expected));
        end
    endtask

    task automatic expect_applied(string when, logic [5:0] base, logic flag_value, logic [1:0] setting);
        if ({code, round} !== applied(base, flag_value, setting) || trim_code !== base || flag !== flag_value) begin
            fail($sformatf("%s: code %0d round %b trim_code %0d flag %b, expected code %0d round %0d trim_code %0d flag %b",
                           when, code, round, trim_code, flag, applied_code(base, flag_value, setting),
                           applied_round(base, flag_value, setting), base, flag_value));
        end
    endtask

    // highest code whose trip point, with round on, is below zero
    function automatic int expected_code(real offset, real step);
        int best = 0;
        for (int trial = 0; trial < 64; trial++) begin
            if (offset + step * (real'(trial) - 32.0) - step / 2.0 < 0.0) begin
                best = trial;
            end
        end
        return best;
    endfunction

    task automatic set_level(real level);
        random_input = 1'b0;
        input_mv = level;
    endtask

    // Reset with the given enable, released just after a falling edge, so the next rising edge
    // is edge 1. Returns the edge count at release.
    task automatic power_on_reset(logic enable_level, output int release_edge);
        @(negedge clk);
        #1 rst_n = 1'b0;
        checking = 1'b1;
        enable = enable_level;
        recal = 1'b0;
        blank = 1'b0;
        trim_load = 1'b0;
        #1 check_reset_values("in reset");
        tick(2);
        check_reset_values("two clocks into reset");
        rst_n = 1'b1;
        release_edge = edges;
    endtask

    // Reset, one calibration from release to IDLE_CLOCKS past done, checking every edge
    task automatic calibrate(real offset, real step, int reset_at_edge = -1);
        int start;
        int power_changes = 0, round_changes = 0, cal_changes = 0, done_changes = 0, ready_changes = 0;
        int power_edge = -1, round_rise = -1, round_edge = -1, cal_edge = -1, done_edge = -1, ready_edge = -1;
        logic previous_power, previous_round, previous_cal, previous_done, previous_ready;
        logic [5:0] frozen_code;
        real residual_mv;
        int expected;

        offset_mv = offset;
        step_mv = step;
        random_input = 1'b1;
        hyst = 2'd0;
        filter = 2'd0;
        power_on_reset(1'b1, start);

        previous_power = power;
        previous_round = round;
        previous_cal = cal;
        previous_done = done;
        previous_ready = ready;
        for (int edge_count = 1; edge_count <= DONE_EDGE + IDLE_CLOCKS; edge_count++) begin
            tick();

            if (edge_count == reset_at_edge) begin
                // mid-run reset, asserted between edges: outputs must return at once
                return;
            end

            if (power !== previous_power) begin
                power_changes++;
                power_edge = edge_count;
            end
            if (round !== previous_round) begin
                round_changes++;
                if (round === 1'b1) round_rise = edge_count;
                else round_edge = edge_count;
            end
            if (cal !== previous_cal) begin
                cal_changes++;
                cal_edge = edge_count;
            end
            if (done !== previous_done) begin
                done_changes++;
                done_edge = edge_count;
            end
            if (ready !== previous_ready) begin
                ready_changes++;
                ready_edge = edge_count;
            end
            previous_power = power;
            previous_round = round;
            previous_cal = cal;
            previous_done = done;
            previous_ready = ready;

            if (edge_count == LAST_DECISION_EDGE) begin
                frozen_code = code;
            end
            if (edge_count > LAST_DECISION_EDGE && code !== frozen_code) begin
                fail($sformatf("code moved from %0d to %0d at edge %0d, after the last decision",
                               frozen_code, code, edge_count));
                frozen_code = code;
            end
        end

        // power and the search start together, round falls, then cal, done and ready change together
        if (power_changes != 1 || power_edge != POWER_EDGE) begin
            fail($sformatf("power changed %0d times, last at edge %0d; expected one rise at edge %0d",
                           power_changes, power_edge, POWER_EDGE));
        end
        if (round_changes != 2 || round_rise != POWER_EDGE || round_edge != ROUND_EDGE) begin
            fail($sformatf("round changed %0d times, rose at edge %0d and fell at %0d; expected edges %0d and %0d",
                           round_changes, round_rise, round_edge, POWER_EDGE, ROUND_EDGE));
        end
        if (cal_changes != 1 || done_changes != 1 || ready_changes != 1
            || cal_edge != DONE_EDGE || done_edge != DONE_EDGE || ready_edge != DONE_EDGE) begin
            fail($sformatf("cal, done and ready changed %0d, %0d and %0d times, last at edges %0d, %0d and %0d; expected once each at edge %0d",
                           cal_changes, done_changes, ready_changes, cal_edge, done_edge, ready_edge, DONE_EDGE));
        end

        // final code and rounding
        expected = expected_code(offset, step);
        if (code !== 6'(expected) || trim_code !== 6'(expected)) begin
            fail($sformatf("code %0d and trim_code %0d, expected %0d", code, trim_code, expected));
        end
        residual_mv = offset + step * (real'(code) - 32.0);
        if (!(residual_mv <= step / 2.0 + ROUNDING_MV && residual_mv >= -step / 2.0 - ROUNDING_MV)
            && !(code === 6'd63 && residual_mv < 0.0)
            && !(code === 6'd0 && residual_mv > 0.0)) begin
            fail($sformatf("residual %.4f mV at code %0d, more than half a step (%.4f mV) inside the range",
                           residual_mv, code, step / 2.0));
        end
    endtask

    // Mid-run reset, then a fresh search that must end right
    task automatic interrupted(real first_offset, real second_offset, real step, int reset_at_edge);
        calibrate(first_offset, step, reset_at_edge);
        rst_n = 1'b0;
        #1;
        check_reset_values($sformatf("reset asserted after edge %0d", reset_at_edge));
        tick(3);
        check_reset_values($sformatf("three clocks into the reset after edge %0d", reset_at_edge));
        calibrate(second_offset, step);
    endtask

    // Raise enable before the next edge and follow a whole calibration from there. The search
    // must start on power's rising edge and end on the expected code.
    task automatic wake_with_search(real offset, string when);
        int origin, starts;
        logic held;
        offset_mv = offset;
        starts = searches;
        held = done;
        enable = 1'b1;
        origin = edges;
        tick(DONE_EDGE + 2);
        expect_value($sformatf("%s, power's rise after enable", when), power_rise - origin, POWER_EDGE);
        expect_value($sformatf("%s, searches started", when), searches - starts, 1);
        expect_value($sformatf("%s, search start after enable", when), search_start - origin, POWER_EDGE);
        if (held) begin
            if (done_fall > origin || !done) fail($sformatf("%s: done fell during the search", when));
        end else begin
            expect_value($sformatf("%s, done's rise after enable", when), done_rise - origin, DONE_EDGE);
        end
        expect_value($sformatf("%s, cal's fall after enable", when), cal_fall - origin, DONE_EDGE);
        expect_value($sformatf("%s, ready's rise after enable", when), ready_rise - origin, DONE_EDGE);
        expect_value($sformatf("%s, trim_code", when), int'(trim_code), expected_code(offset, step_mv));
    endtask

    // edges of the gated clocks, which both stop in power-down
    int logic_edges = 0;
    always @(posedge dut.logic_clk) logic_edges++;
    always @(posedge dut.sync_clk) logic_edges++;

    // Hold for a number of clocks with enable low, checking that nothing moves and that the gated
    // clocks stop after the first edge, which may still take a request's end
    task automatic stay_off(int clocks, string when);
        logic [5:0] held_code, held_base;
        logic held_round, held_cal, held_done;
        int starts, edges_before;
        held_code = code;
        held_base = trim_code;
        held_round = round;
        held_cal = cal;
        held_done = done;
        starts = searches;
        for (int clock = 0; clock < clocks; clock++) begin
            tick();
            if (clock == 0) edges_before = logic_edges;
            if (power || ready || flag || code !== held_code || round !== held_round || cal !== held_cal
                || done !== held_done || trim_code !== held_base) begin
                fail($sformatf("%s: outputs moved while off (power=%b ready=%b flag=%b code=%0d round=%b cal=%b done=%b trim_code=%0d)",
                               when, power, ready, flag, code, round, cal, done, trim_code));
            end
        end
        expect_value($sformatf("%s, searches started while off", when), searches - starts, 0);
        expect_value($sformatf("%s, gated clock edges after the first clock off", when), logic_edges - edges_before, 0);
    endtask

    // enable falling so that power falls on the given edge after reset release, then a wake-up
    task automatic enable_falls(int fall_edge, logic in_recal);
        int start;
        logic [5:0] base;
        string search_name;
        search_name = in_recal ? "recalibration" : "first calibration";
        case_name = $sformatf("enable low, power falling on edge %0d of a %s", fall_edge, search_name);
        offset_mv = -17.3;
        step_mv = 1.2;
        random_input = 1'b1;
        hyst = 2'd0;
        power_on_reset(1'b1, start);
        base = 6'b100000;
        if (in_recal) begin
            tick(DONE_EDGE + 5);
            base = trim_code;
            offset_mv = 21.7;
            recal = 1'b1;
            start = edges - 1;
            tick();
            recal = 1'b0;
            if (!(cal && round && done)) fail("recal did not start a search");
        end
        tick(fall_edge - 2 - (edges - start));
        enable = 1'b0;
        tick(2);
        expect_value("power's fall", power_fall - start, fall_edge);
        if (power || done || ready || flag || !cal || round || code !== base || trim_code !== base) begin
            fail($sformatf("after the abort power=%b done=%b ready=%b flag=%b cal=%b round=%b code=%0d trim_code=%0d, expected 0 0 0 0 1 0 %0d %0d",
                           power, done, ready, flag, cal, round, code, trim_code, base, base));
        end
        stay_off(30, "after the abort");
        wake_with_search(9.1, "wake-up after the abort");
    endtask

    // reset with enable low, a stored code loaded, then a wake-up; returns with ready high
    task automatic load_and_wake(logic [5:0] stored, logic [1:0] setting, logic [1:0] length);
        int start, origin;
        hyst = setting;
        filter = length;
        set_level(LOW_MV);
        power_on_reset(1'b0, start);
        searches = 0;
        tick(3);
        load_code(stored);
        trim_in = ~stored;
        if (!done || cal || power || ready) begin
            fail($sformatf("load while off: done=%b cal=%b power=%b ready=%b", done, cal, power, ready));
        end
        expect_applied("after the load while off", stored, 1'b0, setting);
        tick(5);
        enable = 1'b1;
        origin = edges;
        tick(READY_EDGE + 1);
        expect_value("ready's rise after enable", ready_rise - origin, READY_EDGE);
        expect_value("power's rise after enable", power_rise - origin, POWER_EDGE);
        expect_value("searches after the load", searches, 0);
    endtask

    // drive the input until the flag reaches the level, at most ten clocks
    task automatic settle_flag(logic level);
        set_level(level ? HIGH_MV : LOW_MV);
        for (int clock = 0; clock < 10 && flag !== level; clock++) tick();
        tick(3);
        if (flag !== level) fail($sformatf("flag did not reach %b", level));
    endtask

    // Runs of decisions one shorter than the filter and equal to it, in both directions
    task automatic filter_runs(logic [1:0] length);
        int run = 1 << length;
        int last_decision;
        for (int polarity = 0; polarity < 2; polarity++) begin
            logic from;
            from = 1'(polarity);
            case_name = $sformatf("filter %0d (%0d decisions), flag from %b", length, run, from);
            settle_flag(from);

            // one short, then an equal decision
            for (int i = 0; i < run - 1; i++) begin
                set_level(from ? LOW_MV : HIGH_MV);
                tick();
            end
            set_level(from ? HIGH_MV : LOW_MV);
            repeat (run + 3) begin
                tick();
                if (flag !== from) fail("flag changed after a run one shorter than the filter");
            end

            // a full run: the flag changes on the read of its last decision
            flag_change = -1;
            for (int i = 0; i < run; i++) begin
                set_level(from ? LOW_MV : HIGH_MV);
                last_decision = edges + 1;
                tick();
            end
            tick(3);
            if (flag !== !from) fail("flag did not change after a run as long as the filter");
            expect_value("flag change after the last decision of the run", flag_change - last_decision, 1);
        end
    endtask

    // A blank over a run of opposite decisions that goes on for the given number of decisions
    // after blank falls. The reads on the BLANK_CLOCKS edges after blank are discarded, and they
    // carry the decisions up to the first edge after blank, so a longer run moves the flag.
    task automatic blank_run(logic from, int after_blank);
        logic [5:0] held_code;
        logic held_round;
        int first_used, first_change;
        case_name = $sformatf("blank over opposite decisions, flag %b, %0d of them after blank",
                              from, after_blank);
        settle_flag(from);
        held_code = code;
        held_round = round;
        flag_change = -1;

        blank = 1'b1;
        set_level(from ? LOW_MV : HIGH_MV);
        repeat (8) begin
            tick();
            if (flag !== from || code !== held_code || round !== held_round || !ready) begin
                fail($sformatf("under blank flag=%b code=%0d round=%b ready=%b", flag, code, round, ready));
            end
        end
        blank = 1'b0;
        first_used = edges + 1 + BLANK_CLOCKS;
        tick(after_blank);
        set_level(from ? HIGH_MV : LOW_MV);
        first_change = -1;
        for (int clock = 0; clock < 10; clock++) begin
            tick();
            if (first_change < 0 && flag !== from) first_change = edges;
            if (after_blank < BLANK_CLOCKS
                && (flag !== from || code !== held_code || round !== held_round)) begin
                fail($sformatf("after blank flag=%b code=%0d round=%b, expected %b %0d %b",
                               flag, code, round, from, held_code, held_round));
            end
        end
        if (after_blank >= BLANK_CLOCKS) begin
            expect_value("first flag change after blank fell", first_change, first_used);
        end
        settle_flag(from);
    endtask

    real steps_mv[3] = '{1.07, 1.2, 1.34};
    int reset_edges[12] = '{1, 2, 3, 22, 35, 42, 43, 59, 81, 82, ROUND_EDGE, DONE_EDGE + 5};
    logic [5:0] load_codes[3] = '{6'd0, 6'd63, 6'd29};

    initial begin
        int start, origin, mark;
        logic [5:0] base, readback;
        logic [6:0] seen[2];

        // edges from reset release to done, printed for the record
        case_name = "first calibration";
        calibrate(3.3, 1.2);
        $display("done rose on edge %0d after reset release", done_rise - (edges - DONE_EDGE - IDLE_CLOCKS));

        // offset sweep past both ends of the range
        foreach (steps_mv[s]) begin
            for (real offset = -SWEEP_MV; offset <= SWEEP_MV + 1e-9; offset += SWEEP_STEP_MV) begin
                case_name = $sformatf("step %.2f mV, offset %.3f mV", steps_mv[s], offset);
                calibrate(offset, steps_mv[s]);
            end
        end

        // a hair either side of each rounding boundary, where the trip point with round on is zero
        foreach (steps_mv[s]) begin
            for (int boundary = 0; boundary <= 64; boundary++) begin
                real edge_mv;
                edge_mv = steps_mv[s] * (32.5 - real'(boundary));
                case_name = $sformatf("step %.2f mV, offset %.4f mV (boundary of code %0d, below)",
                                      steps_mv[s], edge_mv - HAIR_MV, boundary);
                calibrate(edge_mv - HAIR_MV, steps_mv[s]);
                case_name = $sformatf("step %.2f mV, offset %.4f mV (boundary of code %0d, above)",
                                      steps_mv[s], edge_mv + HAIR_MV, boundary);
                calibrate(edge_mv + HAIR_MV, steps_mv[s]);
            end
        end

        // reset in each phase, then a search that ends elsewhere
        foreach (reset_edges[r]) begin
            case_name = $sformatf("reset after edge %0d", reset_edges[r]);
            interrupted(-17.3, 9.1, 1.2, reset_edges[r]);
            case_name = $sformatf("reset after edge %0d, other signs", reset_edges[r]);
            interrupted(21.7, -30.2, 1.2, reset_edges[r]);
        end

        // enable falling in the wait, in each bit and in the release
        enable_falls(POWER_EDGE + 1, 1'b0);
        enable_falls(POWER_EDGE + 8, 1'b0);
        enable_falls(POWER_EDGE + 15, 1'b0);
        for (int index = 0; index < 6; index++) begin
            enable_falls(POWER_EDGE + 15 + 5 * index + 2, 1'b0);
            enable_falls(POWER_EDGE + 15 + 5 * index + 5, 1'b0);
        end
        enable_falls(ROUND_EDGE, 1'b0);
        enable_falls(DONE_EDGE, 1'b0);
        enable_falls(POWER_EDGE + 8, 1'b1);
        enable_falls(POWER_EDGE + 15 + 5 * 3 + 4, 1'b1);
        enable_falls(DONE_EDGE, 1'b1);

        // reset released with enable low: no search on the gated clock, no ready
        case_name = "reset released with enable low";
        offset_mv = 12.4;
        random_input = 1'b1;
        power_on_reset(1'b0, start);
        check_reset_values("released with enable low");
        stay_off(100, "released with enable low");
        check_reset_values("100 clocks after release with enable low");
        wake_with_search(12.4, "first wake-up");

        // power-down after done: code kept, no search, ready 20 clocks after enable rises
        case_name = "power-down after done";
        offset_mv = -6.2;
        step_mv = 1.2;
        hyst = 2'd2;
        filter = 2'd0;
        power_on_reset(1'b1, start);
        tick(DONE_EDGE + 2);
        base = trim_code;
        expect_value("code before power-down", int'(base), expected_code(-6.2, 1.2));
        settle_flag(1'b1);
        expect_applied("flag high before power-down", base, 1'b1, 2'd2);
        enable = 1'b0;
        origin = edges;
        tick(2);
        expect_value("power's fall after enable", power_fall - origin, POWER_EDGE);
        expect_value("ready's fall after enable", ready_fall - origin, POWER_EDGE);
        expect_applied("power-down", base, 1'b0, 2'd2);
        if (!done || cal) fail("code not kept at power-down");
        stay_off(40, "power-down after done");
        searches = 0;
        flag_change = -1;
        enable = 1'b1;
        origin = edges;
        for (int clock = 1; clock <= READY_EDGE + 10; clock++) begin
            tick();
            if (cal) fail($sformatf("cal high %0d clocks into the wake-up", clock));
            if (clock < READY_EDGE && (ready || flag)) fail($sformatf("ready or flag high %0d clocks into the wake-up", clock));
        end
        expect_value("ready's rise after enable", ready_rise - origin, READY_EDGE);
        expect_value("flag's rise after enable (ready, then the discarded reads)", flag_change - origin,
                     READY_EDGE + BLANK_CLOCKS + 1);
        expect_value("searches at the wake-up", searches, 0);
        expect_applied("after the wake-up", base, 1'b1, 2'd2);

        // recal with hysteresis on: the search runs without it and ends on the new code
        case_name = "recal with hysteresis of four steps";
        offset_mv = 8.9;
        hyst = 2'd3;
        filter = 2'd1;
        power_on_reset(1'b1, start);
        tick(DONE_EDGE + 2);
        expect_value("first code", int'(trim_code), expected_code(8.9, 1.2));
        base = trim_code;
        settle_flag(1'b1);
        expect_applied("flag high before recal", base, 1'b1, 2'd3);
        offset_mv = -11.6;
        recal = 1'b1;
        origin = edges;
        searches = 0;
        tick();
        if (ready || flag || !cal || !round || code !== 6'b100000 || !done || trim_code !== base) begin
            fail($sformatf("at recal ready=%b flag=%b cal=%b round=%b code=%0d done=%b trim_code=%0d",
                           ready, flag, cal, round, code, done, trim_code));
        end
        set_level(LOW_MV);
        tick(2);
        recal = 1'b0;
        for (int clock = 4; clock <= SEARCH_CLOCKS + 5; clock++) begin
            // a second recal in the middle of the search is ignored
            recal = clock == 20 || clock == 21;
            tick();
            if (!done) fail($sformatf("done low %0d clocks into the recalibration", clock));
            if (clock < SEARCH_CLOCKS && trim_code !== base) fail("trim_code changed during the search");
        end
        expect_value("searches", searches, 1);
        expect_value("ready after recal", ready_rise - origin, SEARCH_CLOCKS + 1);
        expect_value("new code", int'(trim_code), expected_code(-11.6, 1.2));
        expect_applied("after recal", trim_code, 1'b0, 2'd3);

        // blank over opposite decisions, with hysteresis on
        load_and_wake(6'd30, 2'd3, 2'd0);
        for (int from = 0; from < 2; from++) begin
            for (int after_blank = 0; after_blank <= BLANK_CLOCKS; after_blank++) begin
                blank_run(1'(from), after_blank);
            end
        end

        // every filter length
        for (int length = 0; length < 4; length++) begin
            case_name = $sformatf("filter %0d", length);
            load_and_wake(6'd33, 2'(length), 2'(length));
            filter_runs(2'(length));
        end

        // stored codes at both ends and mid-range, with every hysteresis setting
        foreach (load_codes[c]) begin
            for (int setting = 0; setting < 4; setting++) begin
                case_name = $sformatf("trim_load of %0d with hyst %0d", load_codes[c], setting);
                load_and_wake(load_codes[c], 2'(setting), 2'd0);
                settle_flag(1'b1);
                expect_applied("flag high", load_codes[c], 1'b1, 2'(setting));
                settle_flag(1'b0);
                expect_applied("flag low", load_codes[c], 1'b0, 2'(setting));
                expect_value("searches", searches, 0);
            end
        end
        case_name = "clamping at the ends";
        if (applied(6'd63, 1'b0, 2'd3) !== {6'd63, 1'b0} || applied(6'd63, 1'b0, 2'd1) !== {6'd63, 1'b1}
            || applied(6'd0, 1'b1, 2'd2) !== {6'd0, 1'b0} || applied(6'd0, 1'b1, 2'd3) !== {6'd0, 1'b0}
            || applied(6'd1, 1'b1, 2'd3) !== {6'd0, 1'b0} || applied(6'd62, 1'b0, 2'd3) !== {6'd63, 1'b0}) begin
            fail("the bench's own clamping is wrong");
        end

        // trim_load in the middle of a search: aborted, the loaded code used
        case_name = "trim_load during a search";
        offset_mv = 4.4;
        hyst = 2'd1;
        filter = 2'd0;
        random_input = 1'b1;
        power_on_reset(1'b1, start);
        tick(30);
        trim_in = 6'd41;
        trim_load = 1'b1;
        origin = edges;
        searches = 0;
        tick();
        trim_load = 1'b0;
        if (!done || cal || ready || trim_code !== 6'd41) begin
            fail($sformatf("after the load done=%b cal=%b ready=%b trim_code=%0d", done, cal, ready, trim_code));
        end
        tick(WAKE_CLOCKS + 60);
        expect_value("ready after the load", ready_rise - origin, WAKE_CLOCKS + 1);
        expect_value("searches after the load", searches, 0);
        expect_value("trim_code", int'(trim_code), 41);

        // trim_load while ready: ready drops for a wake-up
        case_name = "trim_load while ready";
        trim_in = 6'd12;
        trim_load = 1'b1;
        origin = edges;
        tick();
        trim_load = 1'b0;
        tick(WAKE_CLOCKS + 5);
        expect_value("ready's fall", ready_fall - origin, 1);
        expect_value("ready's rise", ready_rise - origin, WAKE_CLOCKS + 1);
        expect_value("trim_code", int'(trim_code), 12);
        expect_value("searches", searches, 0);

        // a code read back with hysteresis on, loaded again: the applied codes are the same
        for (int setting = 1; setting < 4; setting++) begin
            case_name = $sformatf("readback and reload with hyst %0d", setting);
            offset_mv = 7.7 - 3.1 * setting;
            hyst = 2'(setting);
            filter = 2'd0;
            power_on_reset(1'b1, start);
            tick(DONE_EDGE + 2);
            for (int level = 0; level < 2; level++) begin
                settle_flag(1'(level));
                seen[level] = {code, round};
            end
            readback = trim_code;
            expect_value("read back", int'(readback), expected_code(offset_mv, step_mv));
            load_and_wake(readback, 2'(setting), 2'd0);
            for (int level = 0; level < 2; level++) begin
                settle_flag(1'(level));
                if ({code, round} !== seen[level]) begin
                    fail($sformatf("flag %0d: code %0d round %b after the reload, %0d round %0d before",
                                   level, code, round, seen[level][6:1], seen[level][0]));
                end
            end
            expect_value("searches", searches, 0);
        end

        // recal and trim_load while enable is low wait for the wake-up
        case_name = "recal while off";
        offset_mv = 15.0;
        hyst = 2'd0;
        random_input = 1'b1;
        power_on_reset(1'b1, start);
        tick(DONE_EDGE + 2);
        base = trim_code;
        enable = 1'b0;
        tick(5);
        recal = 1'b1;
        tick(2);
        recal = 1'b0;
        stay_off(20, "recal while off");
        wake_with_search(-3.5, "wake-up after a recal");

        case_name = "trim_load while off";
        enable = 1'b0;
        tick(5);
        load_code(6'd50);
        expect_value("trim_code", int'(trim_code), 50);
        stay_off(10, "trim_load while off");
        searches = 0;
        enable = 1'b1;
        origin = edges;
        tick(READY_EDGE + 30);
        expect_value("ready's rise", ready_rise - origin, READY_EDGE);
        expect_value("searches", searches, 0);
        expect_value("trim_code", int'(trim_code), 50);

        case_name = "recal then trim_load while off";
        enable = 1'b0;
        tick(5);
        pulse_recal();
        tick(3);
        load_code(6'd22);
        stay_off(5, "recal then trim_load while off");
        searches = 0;
        enable = 1'b1;
        origin = edges;
        tick(DONE_EDGE + 10);
        expect_value("ready's rise", ready_rise - origin, READY_EDGE);
        expect_value("searches", searches, 0);
        expect_value("trim_code", int'(trim_code), 22);

        case_name = "trim_load then recal while off";
        enable = 1'b0;
        tick(5);
        load_code(6'd44);
        tick(3);
        pulse_recal();
        stay_off(5, "trim_load then recal while off");
        wake_with_search(-20.8, "wake-up after a load and a recal");

        case_name = "recal during the wake-up";
        enable = 1'b0;
        tick(5);
        offset_mv = 2.6;
        enable = 1'b1;
        origin = edges;
        tick(8);
        recal = 1'b1;
        mark = edges + 1;
        tick();
        recal = 1'b0;
        tick(DONE_EDGE + 5);
        expect_value("search start", search_start, mark);
        expect_value("ready's rise", ready_rise - mark, SEARCH_CLOCKS);
        expect_value("trim_code", int'(trim_code), expected_code(2.6, step_mv));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
