// Model trim at one corner
`timescale 1ns / 1ps

module model_trim;

    localparam real LOW_MV  = 240.0;
    localparam real HIGH_MV = 360.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       done;
    real        rf_hz = 82.0e9;
    real        rf_dbm = -50.0;
    real        lo_mw = 0.0;
    real        offset_mv = 0.0;
    real        noise_bw_hz = 1.0;
    real        if_hz, if_dbm, if_noise_dbm, swing_mv, detector_mv;
    int         trim_failures = 0;
    int         trim_code;
    real        trim_swing_mv;

    downconverter_model #(.SEED(11)) channel (
        .rf_hz(rf_hz), .rf_dbm(rf_dbm), .lo_mw(lo_mw), .offset_mv(offset_mv), .noise_bw_hz(noise_bw_hz),
        .clk(clk), .code(code), .if_hz(if_hz), .if_dbm(if_dbm), .if_noise_dbm(if_noise_dbm),
        .swing_mv(swing_mv), .detector_mv(detector_mv), .cmp(cmp)
    );

    sar trim (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .done(done));

    // 500 MHz
    always #1 clk = ~clk;

    // one trim from reset release, read 12 clocks later
    // Done rises at the tenth edge after release, so the swing is read after done.
    task automatic run_trim(input real sigmas, output int found, output real swing, output bit failed);
        offset_mv = sigmas * channel.offset_sigma_mv;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #0.3 rst_n = 1'b1;
        #24;
        found  = code;
        swing  = swing_mv;
        failed = done !== 1'b1 || swing < LOW_MV || swing > HIGH_MV;
        $display("trim at %+.0f sigma (offset %+.2f mV): code %0d, swing %.2f mV, done %b, %s",
                 sigmas, offset_mv, code, swing, done, failed ? "failed" : "passed");
    endtask

    initial begin
        int  found;
        real swing;
        bit  failed;
        real sigmas [0:3];
        sigmas = '{-3.0, -1.0, 1.0, 3.0};

        // LO at the reference level from the start
        wait (channel.loaded);
        lo_mw = 10.0 ** (channel.lo_ref_dbm / 10.0);
        $display("model parameters from %s", channel.parameter_file);
        $display("strobe %.3f ns after the falling edge, code applied %.3f ns after the rising edge",
                 channel.strobe_delay_ns, channel.code_delay_ns);

        // trim at zero offset
        run_trim(0.0, trim_code, trim_swing_mv, failed);
        $display("nominal_failed = %0d", failed);

        // trims across the offset spread
        foreach (sigmas[k]) begin
            run_trim(sigmas[k], found, swing, failed);
            trim_failures += failed;
        end

        // gain and noise density at 82 GHz
        noise_bw_hz = 1.0;
        #1;
        $display("trim_code = %0d", trim_code);
        $display("swing_mv = %.3f", trim_swing_mv);
        $display("trim_failures = %0d", trim_failures);
        $display("swing_code31_mv = %.3f", channel.swing_target(31, lo_mw));
        $display("gain_82_db = %.4f", if_dbm - rf_dbm);
        $display("if_noise_82_dbm_hz = %.4f", if_noise_dbm);
        $finish;
    end

endmodule
