// Model probe for the tests
`timescale 1ns / 1fs

// Inputs come as plusargs, +lo_dbm absent meaning no LO. With +sar the SAR
// drives the code, with +strobe_lo_ns the LO comes on after a falling edge,
// otherwise +code drives the code.
module probe;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic       done;
    logic [4:0] code = 5'd0;
    logic [4:0] sar_code;
    logic [4:0] model_code;
    bit         use_sar;
    real        rf_hz = 82.0e9;
    real        rf_dbm = -50.0;
    real        lo_mw = 0.0;
    real        offset_mv = 0.0;
    real        noise_bw_hz = 1.0e9;
    real        if_hz, if_dbm, if_noise_dbm, swing_mv, detector_mv;

    downconverter_model #(.SEED(5)) channel (
        .rf_hz(rf_hz), .rf_dbm(rf_dbm), .lo_mw(lo_mw), .offset_mv(offset_mv), .noise_bw_hz(noise_bw_hz),
        .clk(clk), .code(model_code), .if_hz(if_hz), .if_dbm(if_dbm), .if_noise_dbm(if_noise_dbm),
        .swing_mv(swing_mv), .detector_mv(detector_mv), .cmp(cmp)
    );

    sar trim (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(sar_code), .done(done));

    assign model_code = use_sar ? sar_code : code;

    function automatic real dbm_to_mw(real dbm);
        return 10.0 ** (dbm / 10.0);
    endfunction

    // SAR with the model from reset release
    task automatic run_sar();
        int clocks = 60;
        int searches = 0;
        bit done_seen = 1'b0;
        logic [4:0] previous = 5'd0;
        void'($value$plusargs("clocks=%d", clocks));
        fork
            forever #1 clk = ~clk;
        join_none
        repeat (2) @(posedge clk);
        #0.3 rst_n = 1'b1;
        repeat (clocks) begin
            @(posedge clk);
            #0.1;
            if (previous == 5'd16 && (sar_code == 5'd8 || sar_code == 5'd24)) searches++;
            previous = sar_code;
            done_seen |= done === 1'b1;
        end
        $display("done_seen = %0d", done_seen);
        $display("searches = %0d", searches);
        $display("code = %0d", sar_code);
        $display("swing_mv = %.6f", swing_mv);
    endtask

    // settled outputs, comparator decisions, then a step
    task automatic run_model();
        real tau;
        real step_dbm;
        int  step_code;
        int  decisions = 1;
        int  highs = 0;
        tau = channel.settle_tau_ns;
        #(40.0 * tau + channel.code_delay_ns + 1.0);
        $display("if_hz = %.6e", if_hz);
        $display("if_dbm = %.6f", if_dbm);
        $display("gain_db = %.6f", if_dbm - rf_dbm);
        $display("if_noise_dbm = %.6f", if_noise_dbm);
        $display("swing_mv = %.6f", swing_mv);
        $display("detector_mv = %.6f", detector_mv);

        // 2 ns clock cycles, cmp read just before each rising edge
        void'($value$plusargs("decisions=%d", decisions));
        repeat (decisions) begin
            clk = 1'b1;
            #1 clk = 1'b0;
            #0.99 highs += cmp;
            #0.01;
        end
        $display("cmp = %0d", cmp);
        $display("cmp_high_fraction = %.6f", real'(highs) / decisions);

        // step the code or the LO, read before_ns and after_ns later
        // after_ns defaults to one time constant.
        if ($value$plusargs("step_code=%d", step_code) | $value$plusargs("step_lo_dbm=%f", step_dbm)) begin
            real before_ns = -1.0;
            real after_ns = tau;
            void'($value$plusargs("before_ns=%f", before_ns));
            void'($value$plusargs("after_ns=%f", after_ns));
            if ($test$plusargs("step_code=")) code = step_code;
            if ($test$plusargs("step_lo_dbm=")) lo_mw = dbm_to_mw(step_dbm);
            if (before_ns >= 0.0) begin
                #(before_ns);
                $display("swing_before_mv = %.6f", swing_mv);
                #(after_ns - before_ns);
            end
            else
                #(after_ns);
            #1.0e-6;
            $display("swing_step_mv = %.6f", swing_mv);
            #(40.0 * tau + 2.0);
            $display("swing_final_mv = %.6f", swing_mv);
        end
    endtask

    // LO on strobe_lo_ns after a falling edge, cmp read just before the next rising edge
    task automatic run_strobe(input real lo_ns, input real lo_dbm);
        lo_mw = 0.0;
        #(40.0 * channel.settle_tau_ns + channel.code_delay_ns + 1.0);
        clk = 1'b1;
        #1 clk = 1'b0;
        #(lo_ns) lo_mw = dbm_to_mw(lo_dbm);
        #(0.99 - lo_ns);
        $display("cmp = %0d", cmp);
    endtask

    initial begin
        real lo_dbm;
        real strobe_lo_ns;
        int  code_in;
        use_sar = $test$plusargs("sar");
        if ($value$plusargs("code=%d", code_in)) code = code_in;
        if ($value$plusargs("lo_dbm=%f", lo_dbm)) lo_mw = dbm_to_mw(lo_dbm);
        void'($value$plusargs("rf_hz=%f", rf_hz));
        void'($value$plusargs("rf_dbm=%f", rf_dbm));
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("bw_hz=%f", noise_bw_hz));
        wait (channel.loaded);
        if (use_sar)
            run_sar();
        else if ($value$plusargs("strobe_lo_ns=%f", strobe_lo_ns))
            run_strobe(strobe_lo_ns, lo_dbm);
        else
            run_model();
        $finish;
    end

endmodule
