// Power-up offset calibration for the palisade comparator.
// While the calibration switches tie the inputs, the module waits for the analog
// blocks to settle and then searches the trim code from the MSB down, one bit per
// five clocks, keeping a bit when the comparator still says 1 (comp is sampled on
// each rising edge and carries the decision of the edge before).
// It then drops the rounding unit, opens the calibration switches and freezes the code.

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       cal,
    output logic [5:0] code,
    output logic       round,
    output logic       done
);

    localparam logic [1:0] WAIT = 2'd0;
    localparam logic [1:0] SEARCH = 2'd1;
    localparam logic [1:0] RELEASE = 2'd2;
    localparam logic [1:0] IDLE = 2'd3;

    localparam int WAIT_CLOCKS = 15;
    localparam int BIT_CLOCKS = 5;

    logic [1:0] phase;
    logic [4:0] count;
    logic [2:0] bit_index;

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
            case (phase)
                WAIT: begin
                    if (count == 5'(WAIT_CLOCKS - 1)) begin
                        phase <= SEARCH;
                        count <= '0;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                // The trial bit was set on the edge that started this bit, so the
                // decision read on the fifth edge was made four clocks after it.
                SEARCH: begin
                    if (count == 5'(BIT_CLOCKS - 1)) begin
                        code[bit_index] <= comp;
                        count <= '0;
                        if (bit_index == 3'd0) begin
                            phase <= RELEASE;
                        end else begin
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                RELEASE: begin
                    if (count == 5'd0) begin
                        round <= 1'b0;
                        count <= 5'd1;
                    end else begin
                        cal <= 1'b0;
                        done <= 1'b1;
                        phase <= IDLE;
                        count <= '0;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
