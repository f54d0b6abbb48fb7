// Icarus reset test of sar_cal: counts output bits that are X or Z after reset

`timescale 1ns / 1ps

module sar_cal_reset_tb;

    logic clk = 1'bx;
    logic rst_n = 1'b1;
    logic comp = 1'bx;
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

    // one flag per output bit, set when that bit is ever unknown at a checkpoint
    logic [8:0] unknown = '0;

    task automatic checkpoint(string when);
        logic [8:0] outputs;
        outputs = {done, round, cal, code};
        for (int i = 0; i < 9; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown[i] = 1'b1;
            end
        end
        $display("%s: cal=%b code=%b round=%b done=%b", when, cal, code, round, done);
    endtask

    initial begin
        // clk and comp unknown, then toggling, all before reset
        #130;
        repeat (4) begin
            clk = 1'b0;
            #50 clk = 1'b1;
            comp = ~comp;
            #50;
        end
        comp = 1'b1;
        repeat (3) begin
            #50 clk = 1'b0;
            #50 clk = 1'b1;
            comp = ~comp;
        end

        // reset asserted between edges, comp back to unknown
        #20;
        comp = 1'bx;
        rst_n = 1'b0;
        #1 checkpoint("reset asserted");

        repeat (3) begin
            #49 clk = 1'b0;
            #50 clk = 1'b1;
            #1;
        end
        checkpoint("three clocks into reset");

        // release; comp is not read during the wait, so it stays unknown
        #20 rst_n = 1'b1;
        repeat (5) begin
            #29 clk = 1'b0;
            #50 clk = 1'b1;
            #21;
        end
        checkpoint("five clocks after release");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
