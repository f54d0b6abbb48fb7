// Power-up offset calibration for the palisade comparator.
// While the calibration switches tie the inputs, the module waits for the analog
// blocks to settle and then searches the trim code from the MSB down, one bit per
// five clocks, keeping a bit when the comparator still says 1 (comp is sampled on
// each rising edge and carries the decision of the edge before).
// It then drops the rounding unit, opens the calibration switches and freezes the code.
// The search runs while run is high, and an edge with run low puts it back to its start,
// so the first edge with run high is the first clock of the wait. The *_next outputs
// give the values that the registers take on the coming edge.

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       comp,
    output logic       cal,
    output logic [5:0] code,
    output logic       round,
    output logic       done,
    output logic       cal_next,
    output logic [5:0] code_next,
    output logic       round_next,
    output logic       done_next
);

    localparam logic [1:0] WAIT = 2'd0;
    localparam logic [1:0] SEARCH = 2'd1;
    localparam logic [1:0] RELEASE = 2'd2;
    localparam logic [1:0] IDLE = 2'd3;

    localparam int WAIT_CLOCKS = 15;
    localparam int BIT_CLOCKS = 5;

    logic [1:0] phase, phase_next;
    logic [4:0] count, count_next;
    logic [2:0] bit_index, bit_index_next;

    always_comb begin
        phase_next = phase;
        count_next = count;
        bit_index_next = bit_index;
        cal_next = cal;
        code_next = code;
        round_next = round;
        done_next = done;

        if (!run) begin
            phase_next = WAIT;
            count_next = '0;
            bit_index_next = 3'd5;
            code_next = 6'b100000;
            round_next = 1'b1;
            cal_next = 1'b1;
            done_next = 1'b0;
        end else begin
            case (phase)
                WAIT: begin
                    if (count == 5'(WAIT_CLOCKS - 1)) begin
                        phase_next = SEARCH;
                        count_next = '0;
                    end else begin
                        count_next = count + 5'd1;
                    end
                end

                // The trial bit was set on the edge that started this bit, so the
                // decision read on the fifth edge was made four clocks after it.
                SEARCH: begin
                    if (count == 5'(BIT_CLOCKS - 1)) begin
                        code_next[bit_index] = comp;
                        count_next = '0;
                        if (bit_index == 3'd0) begin
                            phase_next = RELEASE;
                        end else begin
                            code_next[bit_index - 3'd1] = 1'b1;
                            bit_index_next = bit_index - 3'd1;
                        end
                    end else begin
                        count_next = count + 5'd1;
                    end
                end

                RELEASE: begin
                    if (count == 5'd0) begin
                        round_next = 1'b0;
                        count_next = 5'd1;
                    end else begin
                        cal_next = 1'b0;
                        done_next = 1'b1;
                        phase_next = IDLE;
                        count_next = '0;
                    end
                end

                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= WAIT;
            count <= '0;
            bit_index <= 3'd5;
            code <= 6'b100000;
            round <= 1'b1;
            cal <= 1'b1;
            done <= 1'b0;
        end else begin
            phase <= phase_next;
            count <= count_next;
            bit_index <= bit_index_next;
            code <= code_next;
            round <= round_next;
            cal <= cal_next;
            done <= done_next;
        end
    end

endmodule
