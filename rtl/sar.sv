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
    logic [4:0] trial;
    logic [3:0] found_high;
    logic       found_low;
    logic       verify;
    logic       judge;
    logic       late;

    // synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    // start a search from idle, or again after a failed one
    // Code 31 means five low decisions, so no LO reached the detector. A high check
    // two codes below the result means the LO grew during the search, since that
    // code was already tested low. A result of 0 checks code 0 itself, which was
    // tested high, so its check is not read. Both read registers only, so cmp
    // reaches just the code flops, found_low and late.
    logic idle;
    logic restart;
    assign idle    = !done && trial == 5'b00000 && !verify && !judge;
    assign restart = idle || (judge && ((late && code != 5'd0) || code == 5'd31));

    // search, one decision per clock, then the check two codes below the result
    always_ff @(posedge clk or negedge sync[1])
        if (!sync[1]) begin
            trial      <= 5'b00000;
            found_high <= 4'b0000;
            verify     <= 1'b0;
            judge      <= 1'b0;
            done       <= 1'b0;
        end else if (restart) begin
            trial <= 5'b10000;
            judge <= 1'b0;
        end else if (judge) begin
            judge <= 1'b0;
            done  <= 1'b1;
        end else if (verify) begin
            verify <= 1'b0;
            judge  <= 1'b1;
        end else if (trial == 5'b00001) begin
            trial      <= 5'b00000;
            verify     <= 1'b1;
            found_high <= code[4:1];
        end else if (trial != 5'b00000) begin
            trial <= trial >> 1;
        end

    // next code, found_low and late for a high and for a low decision, from registers only
    // A high comparator means the swing is above target, so the trial bit is cleared.
    // The result less two keeps its low bit.
    logic [4:0] code_high, code_low;
    logic       found_low_high, found_low_low;
    logic       late_high, late_low;
    logic       result_zero;
    logic [3:0] result_less;
    assign result_zero = code[4:1] == 4'd0;
    assign result_less = code[4:1] - 4'd1;
    always_comb begin
        code_high      = code;
        code_low       = code;
        found_low_high = found_low;
        found_low_low  = found_low;
        late_high      = late;
        late_low       = late;
        if (restart) begin
            code_high = 5'b10000;
            code_low  = 5'b10000;
        end else if (judge) begin
        end else if (verify) begin
            code_high = {found_high, found_low};
            code_low  = {found_high, found_low};
            late_high = 1'b1;
            late_low  = 1'b0;
        end else if (trial == 5'b00001) begin
            found_low_high = 1'b0;
            found_low_low  = 1'b1;
            code_high      = result_zero ? 5'd0 : {result_less, 1'b0};
            code_low       = result_zero ? 5'd0 : {result_less, 1'b1};
        end else if (trial != 5'b00000) begin
            code_high = (code & ~trial) | (trial >> 1);
            code_low  = code | (trial >> 1);
        end
    end

    // take cmp in one gate before each of its seven flops
    // A high decision only clears code and found_low bits and only sets late, so each
    // input is a single and-or of cmp with two register terms. Synthesis is given the
    // gates themselves, since it otherwise pulls cmp deeper into the logic, where it
    // arrives last.
    logic [5:0] clear_high_n, clear_low_n, next_low_bits;
    logic       next_late;
    assign clear_high_n = ~{code_high, found_low_high};
    assign clear_low_n  = ~{code_low, found_low_low};
`ifdef SYNTHESIS
    for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : take_low
        sg13g2_o21ai_1 gate (.A1(clear_low_n[bit_index]), .A2(cmp), .B1(clear_high_n[bit_index]),
                             .Y(next_low_bits[bit_index]));
    end
    sg13g2_a21o_1 take_late (.A1(late_high), .A2(cmp), .B1(late_low), .X(next_late));
`else
    assign next_low_bits = ~(clear_high_n & (clear_low_n | {6{cmp}}));
    assign next_late     = late_low | (late_high & cmp);
`endif

    always_ff @(posedge clk or negedge sync[1])
        if (!sync[1]) begin
            code      <= 5'b00000;
            found_low <= 1'b0;
            late      <= 1'b0;
        end else begin
            {code, found_low} <= next_low_bits;
            late              <= next_late;
        end

endmodule
