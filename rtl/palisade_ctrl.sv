// Mode logic of the palisade comparator around the sar_cal search, with every output a flop.
// A two-flop synchronizer turns enable into power, and a wake-up either waits out the analog
// start-up with the kept code or runs a whole calibration when no valid code is held or a recal
// is waiting. Power-down aborts a search and drops the code.
// The frozen or loaded code sits in one base register (trim_code), and the applied code adds the
// hysteresis keyed on the filtered and blanked flag, while the SAR alone reads the raw decision.
// In power-down the free clock stops at a gate, and enable itself opens it again.

module palisade_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       enable,
    input  logic       recal,
    input  logic [1:0] hyst,
    input  logic [1:0] filter,
    input  logic       blank,
    input  logic       trim_load,
    input  logic [5:0] trim_in,
    output logic       power,
    output logic       cal,
    output logic [5:0] code,
    output logic       round,
    output logic       done,
    output logic       ready,
    output logic       flag,
    output logic [5:0] trim_code
);

    localparam int WAKE_CLOCKS = 18;
    localparam int BLANK_CLOCKS = 2;

    logic enable_meta;
    logic searching, searching_next;
    logic recal_last, recal_pending, recal_pending_next;
    logic waking, waking_next;
    logic [4:0] wake_count, wake_count_next;
    logic [1:0] discard_count, discard_count_next;
    logic [2:0] run_length, run_length_next;
    logic done_next, ready_next, flag_next;
    logic [5:0] base_next;
    logic cal_next, round_next;
    logic [5:0] code_next;

    // search
    logic sar_cal_next, sar_round_next, sar_done_next;
    logic [5:0] sar_code_next;

    // clocks
    // The free clock reaches only the first gate, whose enable takes enable unsynchronized, so that a
    // wake-up needs no running flop. A short pulse that this may cause reaches only the synchronizer,
    // because the second gate is closed whenever enable alone holds the first one open. The second
    // gate stays open for the edge that takes power low and opens for each change of recal and for
    // trim_load, so a request made in power-down is held.
    logic request, logic_open, sync_open, sync_clk, logic_clk;
    assign request = recal != recal_last || trim_load;
    assign logic_open = enable_meta || power || request;
    assign sync_open = enable || logic_open;

    clock_gate sync_gate (
        .clk(clk),
        .enable(sync_open),
        .gated_clk(sync_clk)
    );

    clock_gate logic_gate (
        .clk(sync_clk),
        .enable(logic_open),
        .gated_clk(logic_clk)
    );

    sar_cal search (
        .clk(logic_clk),
        .rst_n(rst_n),
        .run(searching),
        .comp(comp),
        .cal(),
        .code(),
        .round(),
        .done(),
        .cal_next(sar_cal_next),
        .code_next(sar_code_next),
        .round_next(sar_round_next),
        .done_next(sar_done_next)
    );

    // modes
    logic recal_edge, start, settle;
    assign recal_edge = recal && !recal_last;

    always_comb begin
        searching_next = searching;
        recal_pending_next = recal_pending;
        done_next = done;
        base_next = trim_code;
        ready_next = ready;
        waking_next = waking;
        wake_count_next = waking ? wake_count + 5'd1 : wake_count;
        start = 1'b0;
        settle = 1'b0;

        // enable_meta is the value that power takes on this edge
        if (!enable_meta) begin
            if (searching) begin
                done_next = 1'b0;
            end
            searching_next = 1'b0;
            waking_next = 1'b0;
            ready_next = 1'b0;
            if (trim_load) begin
                base_next = trim_in;
                done_next = 1'b1;
                recal_pending_next = 1'b0;
            end else if (recal_edge) begin
                recal_pending_next = 1'b1;
            end
        end else if (trim_load) begin
            base_next = trim_in;
            done_next = 1'b1;
            recal_pending_next = 1'b0;
            searching_next = 1'b0;
            settle = 1'b1;
        end else if (searching) begin
            if (sar_done_next) begin
                base_next = sar_code_next;
                done_next = 1'b1;
                searching_next = 1'b0;
                ready_next = 1'b1;
            end
        end else if (!power) begin
            if (done && !recal_pending && !recal_edge) begin
                settle = 1'b1;
            end else begin
                start = 1'b1;
            end
        end else if (recal_edge || !done) begin
            start = 1'b1;
        end else if (waking && wake_count == 5'(WAKE_CLOCKS - 1)) begin
            waking_next = 1'b0;
            ready_next = 1'b1;
        end

        // sar_cal sits at its start while searching is low, so it begins its wait on the next edge
        if (start) begin
            searching_next = 1'b1;
            recal_pending_next = 1'b0;
            waking_next = 1'b0;
            ready_next = 1'b0;
        end

        // A load while awake drops ready for a whole wake-up, because it may abort a search
        // that is still inside the analog start-up.
        if (settle) begin
            waking_next = 1'b1;
            wake_count_next = '0;
            ready_next = 1'b0;
        end
    end

    // flag path
    logic [3:0] filter_length;
    assign filter_length = 4'd1 << filter;

    always_comb begin
        flag_next = flag;
        run_length_next = run_length;
        discard_count_next = discard_count;

        // comp carries the decision of the edge before, so one discarded read is its latency
        if (!ready || blank) begin
            discard_count_next = 2'(BLANK_CLOCKS);
        end else if (discard_count != 2'd0) begin
            discard_count_next = discard_count - 2'd1;
        end else if (comp == flag) begin
            run_length_next = '0;
        end else if ({1'b0, run_length} + 4'd1 == filter_length) begin
            flag_next = !flag;
            run_length_next = '0;
        end else begin
            run_length_next = run_length + 3'd1;
        end

        if (!ready_next) begin
            flag_next = 1'b0;
            run_length_next = '0;
        end
    end

    // applied code
    logic signed [7:0] shift, target;

    always_comb begin
        case (hyst)
            2'd0: shift = 8'sd0;
            2'd1: shift = flag_next ? 8'sd0 : 8'sd1;
            2'd2: shift = flag_next ? -8'sd1 : 8'sd1;
            default: shift = flag_next ? -8'sd2 : 8'sd2;
        endcase
        target = $signed({2'b00, base_next}) + shift;

        // While searching, the outputs load sar_cal's next state and switch on its edges. A
        // register behind its outputs would put each trial code on the DAC a clock late.
        if (searching_next) begin
            code_next = sar_code_next;
            round_next = sar_round_next;
            cal_next = sar_cal_next;
        end else if (!done_next) begin
            code_next = base_next;
            round_next = 1'b0;
            cal_next = 1'b1;
        end else begin
            if (target < 8'sd0) begin
                code_next = 6'd0;
            end else if (target > 8'sd63) begin
                code_next = 6'd63;
            end else begin
                code_next = 6'(target);
            end
            round_next = hyst == 2'd1;
            cal_next = 1'b0;
        end
    end

    // enable synchronizer
    always_ff @(posedge sync_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            power <= 1'b0;
        end else begin
            enable_meta <= enable;
            power <= enable_meta;
        end
    end

    // registers
    always_ff @(posedge logic_clk or negedge rst_n) begin
        if (!rst_n) begin
            // a recal held high through reset is not a rising edge
            recal_last <= 1'b1;
            recal_pending <= 1'b0;
            searching <= 1'b0;
            waking <= 1'b0;
            wake_count <= '0;
            discard_count <= 2'(BLANK_CLOCKS);
            run_length <= '0;
            done <= 1'b0;
            ready <= 1'b0;
            flag <= 1'b0;
            trim_code <= 6'b100000;
            code <= 6'b100000;
            round <= 1'b0;
            cal <= 1'b1;
        end else begin
            recal_last <= recal;
            recal_pending <= recal_pending_next;
            searching <= searching_next;
            waking <= waking_next;
            wake_count <= wake_count_next;
            discard_count <= discard_count_next;
            run_length <= run_length_next;
            done <= done_next;
            ready <= ready_next;
            flag <= flag_next;
            trim_code <= base_next;
            code <= code_next;
            round <= round_next;
            cal <= cal_next;
        end
    end

endmodule


// Latch-based clock gate. Synthesis takes the kit's integrated gating cell.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 cell (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk) begin
            enable_latched = enable;
        end
    end

    assign gated_clk = clk && enable_latched;
`endif

endmodule
