// SAR reset test
`timescale 1ns / 1ps

module sar_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'bx;
    logic [4:0] code;
    logic       done;
    int         unknown = 0;
    int         checks = 0;
    int         seed = 7;

    sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .done(done));

    always #1 clk = ~clk;

    // count unknown outputs at every edge once reset has been asserted
    always @(negedge clk) begin
        checks++;
        if ((^{code, done}) === 1'bx) begin
            unknown++;
            $display("%t unknown output: code=%b done=%b", $time, code, done);
        end
    end

    // apply reset with the comparator unknown, then run and reset again
    initial begin
        $display("reset asserted with the comparator unknown");
        #0.5 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #0.3 rst_n = 1'b1;
        cmp = 1'b0;
        $display("running 30 clocks with a random comparator");
        repeat (30) begin
            @(negedge clk);
            cmp = $urandom(seed) % 2;
        end
        $display("reset asserted in the middle of a search");
        #0.3 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #0.3 rst_n = 1'b1;
        repeat (12) begin
            @(negedge clk);
            cmp = $urandom(seed) % 2;
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
