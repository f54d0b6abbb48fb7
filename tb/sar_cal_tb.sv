// Self-checking bench of sar_cal around a comparator model with a known offset

`timescale 1ns / 1ps

module sar_cal_tb;

    localparam real CLOCK_NS = 100.0;

    // wait, six bits of five clocks, then round off and cal off on two more edges
    localparam int LAST_DECISION_EDGE = 15 + 6 * 5;
    localparam int ROUND_EDGE = LAST_DECISION_EDGE + 1;
    localparam int DONE_EDGE = LAST_DECISION_EDGE + 2;
    localparam int IDLE_CLOCKS = 40;

    localparam real HAIR_MV = 0.001;

    // float rounding allowance on the half-step test, for sweep points that land on a boundary
    localparam real ROUNDING_MV = 1e-9;
    localparam real SWEEP_MV = 50.0;
    localparam real SWEEP_STEP_MV = 0.25;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp = 1'b0;
    logic cal;
    logic [5:0] code;
    logic round;
    logic done;

    sar_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .comp(comp),
        .cal(cal),
        .code(code),
        .round(round),
        .done(done)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Comparator model
    // The trip point rises by one step a code and drops by half a step while round is on.
    // Each rising edge decides from the code and round present at that edge, and the output
    // follows 1 ns later, so the SAR reads every decision one clock after it was made.
    real offset_mv = 0.0;
    real step_mv = 1.2;

    function automatic real trip_mv(logic [5:0] trial, logic rounding);
        return offset_mv + step_mv * (real'(trial) - 32.0) - (rounding ? step_mv / 2.0 : 0.0);
    endfunction

    always @(posedge clk) begin : comparator
        logic decision;
        if (cal) begin
            decision = trip_mv(code, round) < 0.0;
        end else begin
            // inputs open after calibration: any pattern, and the code must not follow it
            decision = 1'($urandom_range(1));
        end
        #1 comp = decision;
    end

    // Bookkeeping
    int failures = 0;
    string case_name = "";

    task automatic fail(string what);
        failures++;
        $display("FAIL %s: %s", case_name, what);
    endtask

    task automatic check_reset_values(string when);
        if (cal !== 1'b1 || code !== 6'b100000 || round !== 1'b1 || done !== 1'b0) begin
            fail($sformatf("%s: cal=%b code=%b round=%b done=%b, expected the reset values 1 100000 1 0",
                           when, cal, code, round, done));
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

    // One calibration from reset release to IDLE_CLOCKS past done
    // Samples on falling edges, so sample n shows the state after rising edge n.
    task automatic calibrate(real offset, real step, int reset_at_edge = -1);
        int round_falls = 0, cal_falls = 0, done_rises = 0;
        int round_edge = -1, cal_edge = -1, done_edge = -1;
        int changes = 0;
        logic previous_round, previous_cal, previous_done;
        logic [5:0] frozen_code;
        real residual_mv;
        int expected;

        offset_mv = offset;
        step_mv = step;

        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check_reset_values("in reset");
        repeat (2) @(negedge clk);
        check_reset_values("two clocks into reset");
        rst_n = 1'b1;

        previous_round = round;
        previous_cal = cal;
        previous_done = done;
        for (int edge_count = 1; edge_count <= DONE_EDGE + IDLE_CLOCKS; edge_count++) begin
            @(negedge clk);

            if (edge_count == reset_at_edge) begin
                // mid-run reset, asserted between edges: outputs must return at once
                return;
            end

            if (round !== previous_round) begin
                changes++;
                if (round === 1'b0) begin
                    round_falls++;
                    round_edge = edge_count;
                end
            end
            if (cal !== previous_cal) begin
                changes++;
                if (cal === 1'b0) begin
                    cal_falls++;
                    cal_edge = edge_count;
                end
            end
            if (done !== previous_done) begin
                changes++;
                if (done === 1'b1) begin
                    done_rises++;
                    done_edge = edge_count;
                end
            end
            previous_round = round;
            previous_cal = cal;
            previous_done = done;

            if (edge_count == LAST_DECISION_EDGE) begin
                frozen_code = code;
            end
            if (edge_count > LAST_DECISION_EDGE && code !== frozen_code) begin
                fail($sformatf("code moved from %0d to %0d at edge %0d, after the last decision",
                               frozen_code, code, edge_count));
                frozen_code = code;
            end
        end

        // sequence: round falls, then cal falls and done rises together, each once
        if (round_falls != 1 || cal_falls != 1 || done_rises != 1 || changes != 3) begin
            fail($sformatf("round fell %0d, cal fell %0d and done rose %0d times, %0d changes in all; expected once each",
                           round_falls, cal_falls, done_rises, changes));
        end
        if (!(round_edge < cal_edge && cal_edge == done_edge)) begin
            fail($sformatf("round fell at edge %0d, cal at %0d, done rose at %0d; expected round first, then cal and done together",
                           round_edge, cal_edge, done_edge));
        end
        if (round_edge != ROUND_EDGE || done_edge != DONE_EDGE) begin
            fail($sformatf("round fell at edge %0d and done rose at %0d, expected %0d and %0d",
                           round_edge, done_edge, ROUND_EDGE, DONE_EDGE));
        end

        // final code and rounding
        expected = expected_code(offset, step);
        if (code !== 6'(expected)) begin
            fail($sformatf("code %0d, expected %0d", code, expected));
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
        repeat (3) @(negedge clk);
        check_reset_values($sformatf("three clocks into the reset after edge %0d", reset_at_edge));
        calibrate(second_offset, step);
    endtask

    real steps_mv[3] = '{1.07, 1.2, 1.34};
    int reset_edges[10] = '{1, 20, 33, 40, 41, 57, 79, 80, ROUND_EDGE, DONE_EDGE + 5};

    initial begin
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

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
