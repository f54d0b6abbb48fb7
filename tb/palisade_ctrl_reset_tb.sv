// Icarus reset test of palisade_ctrl: counts output bits that are X or Z after reset

`timescale 1ns / 1ps

module palisade_ctrl_reset_tb;

    logic clk = 1'bx;
    logic rst_n = 1'b1;
    logic comp = 1'bx;
    logic enable = 1'bx;
    logic recal = 1'bx;
    logic [1:0] hyst = 2'bxx;
    logic [1:0] filter = 2'bxx;
    logic blank = 1'bx;
    logic trim_load = 1'bx;
    logic [5:0] trim_in = 6'bxxxxxx;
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

    // one flag per output bit, set when that bit is ever unknown at a checkpoint
    localparam int BITS = 18;
    logic [BITS-1:0] unknown = '0;

    task automatic checkpoint(string when);
        logic [BITS-1:0] outputs;
        outputs = {power, cal, code, round, done, ready, flag, trim_code};
        for (int i = 0; i < BITS; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown[i] = 1'b1;
            end
        end
        $display("%s: power=%b cal=%b code=%b round=%b done=%b ready=%b flag=%b trim_code=%b",
                 when, power, cal, code, round, done, ready, flag, trim_code);
    endtask

    initial begin
        // clock and every input unknown, then toggling, all before reset
        #130;
        repeat (4) begin
            clk = 1'b0;
            #50 clk = 1'b1;
            comp = ~comp;
            #50;
        end
        comp = 1'b1;
        enable = 1'b1;
        repeat (3) begin
            #50 clk = 1'b0;
            #50 clk = 1'b1;
            comp = ~comp;
            enable = ~enable;
        end

        // reset asserted between edges, every input back to unknown
        #20;
        comp = 1'bx;
        enable = 1'bx;
        rst_n = 1'b0;
        #1 checkpoint("reset asserted");

        repeat (3) begin
            #49 clk = 1'b0;
            #50 clk = 1'b1;
            #1;
        end
        checkpoint("three clocks into reset");

        // Release with the mode inputs known and enable high. comp is not read in the wait of
        // the search, nor while ready is low, so it stays unknown.
        enable = 1'b1;
        recal = 1'b0;
        hyst = 2'd3;
        filter = 2'd0;
        blank = 1'b0;
        trim_load = 1'b0;
        trim_in = 6'd0;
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
