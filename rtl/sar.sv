// LO drive trim SAR
`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done
);

    logic [1:0] sync;
    logic       active;
    logic       verify;
    logic [4:0] trial;
    logic [4:0] found;
    logic       any_high;

    // synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    // search, one decision per clock, then one check two codes below the result
    // A high comparator means the swing is above target, so the trial bit is cleared.
    // Five low decisions leave code 31, which means no LO reached the detector. A high
    // check two codes below the result means the LO arrived part-way through the
    // search: the result was tested low already, so only a swing that grew since can
    // trip two codes lower. Either way done stays low and the search starts again.
    logic restart;
    always_comb
        if (verify)                    restart = cmp;
        else if (!active)              restart = !done;
        else if (trial == 5'b00001)    restart = !(any_high || cmp);
        else                           restart = 1'b0;

    always_ff @(posedge clk or negedge sync[1])
        if (!sync[1]) begin
            active   <= 1'b0;
            verify   <= 1'b0;
            trial    <= 5'b00000;
            found    <= 5'b00000;
            code     <= 5'b00000;
            any_high <= 1'b0;
            done     <= 1'b0;
        end else if (restart) begin
            active   <= 1'b1;
            verify   <= 1'b0;
            trial    <= 5'b10000;
            code     <= 5'b10000;
            any_high <= 1'b0;
        end else if (verify) begin
            verify <= 1'b0;
            code   <= found;
            done   <= 1'b1;
        end else if (!active) begin
            // hold the trimmed code
        end else if (trial == 5'b00001) begin
            found  <= {code[4:1], !cmp};
            code   <= ({code[4:1], !cmp} > 5'd2) ? {code[4:1], !cmp} - 5'd2 : 5'd0;
            active <= 1'b0;
            verify <= 1'b1;
            trial  <= 5'b00000;
        end else begin
            code     <= (cmp ? code & ~trial : code) | (trial >> 1);
            trial    <= trial >> 1;
            any_high <= any_high | cmp;
        end

endmodule
