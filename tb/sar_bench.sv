// SAR bench around the channel model
`timescale 1ns / 1ps

// Unit 0 runs at the corner's swing slope, units 1 and 2 at the slope moved by
// +30 % and -30 %. Every case releases reset 0.3 ns after a rising edge, so edge k
// after the release rises at 2k - 0.3 ns, and the comparator's strobe for the
// decision that edge k takes fires at 2k - 1.3 ns plus the model's strobe delay.
module sar_bench;

    localparam real LOW_MV    = 240.0;
    localparam real HIGH_MV   = 360.0;
    localparam real CHECK_NS  = 24.0;
    localparam real SEARCH_NS = 14.0;

    logic       clk = 1'b0;
    logic       rst_n [0:2];
    logic       cmp [0:2];
    logic [4:0] code [0:2];
    logic       done [0:2];
    real        lo_mw [0:2];
    real        offset_mv [0:2];
    real        swing_mv [0:2];
    real        if_hz [0:2], if_dbm [0:2], if_noise_dbm [0:2], detector_mv [0:2];
    int         searches [0:2];
    int         edges [0:2];
    int         done_edge [0:2];
    real        rf_hz = 82.0e9;
    real        rf_dbm = -50.0;
    real        noise_bw_hz = 1.0;
    real        lo_ref_mw;
    real        offset_sigma_mv;
    int         reference_code;
    int         checks = 0;
    int         failures = 0;

    for (genvar i = 0; i < 3; i++) begin : unit
        downconverter_model #(.SEED(31 + i), .LSB_SCALE(i == 1 ? 1.3 : i == 2 ? 0.7 : 1.0)) channel (
            .rf_hz(rf_hz), .rf_dbm(rf_dbm), .lo_mw(lo_mw[i]), .offset_mv(offset_mv[i]),
            .noise_bw_hz(noise_bw_hz), .clk(clk), .code(code[i]), .if_hz(if_hz[i]), .if_dbm(if_dbm[i]),
            .if_noise_dbm(if_noise_dbm[i]), .swing_mv(swing_mv[i]), .detector_mv(detector_mv[i]), .cmp(cmp[i])
        );

        sar trim (.clk(clk), .rst_n(rst_n[i]), .cmp(cmp[i]), .code(code[i]), .done(done[i]));

        // count searches
        // A search's first decision is the only step from code 16 to 8 or 24.
        logic [4:0] previous = 5'd0;
        always @(code[i]) begin
            if (previous == 5'd16 && (code[i] == 5'd8 || code[i] == 5'd24)) searches[i]++;
            previous = code[i];
        end

        // count edges since release, and note the one that raises done
        always @(posedge clk) edges[i]++;
        always @(posedge done[i]) done_edge[i] = edges[i];
    end

    // 500 MHz
    always #1 clk = ~clk;

    // count a check, name a failure
    task automatic check(input string name, input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAILED %s: %s", name, what);
        end
    endtask

    // reset for two clocks, then release 0.3 ns after a rising edge
    task automatic release_reset(input int which, input real sigmas, input bit lo_present);
        rst_n[which]     = 1'b0;
        offset_mv[which] = sigmas * offset_sigma_mv;
        lo_mw[which]     = lo_present ? lo_ref_mw : 0.0;
        repeat (2) @(posedge clk);
        #0.3 rst_n[which] = 1'b1;
        searches[which]  = 0;
        edges[which]     = 0;
        done_edge[which] = 0;
    endtask

    // check done, its edge, window and searches
    // Done rises at the tenth edge after release, and each restart adds seven.
    task automatic check_trim(input string name, input int which, input int searches_wanted);
        int edge_wanted = 10 + 7 * (searches_wanted - 1);
        $display("%s: code %0d, swing %.2f mV, done %b at edge %0d (wanted %0d), searches %0d (wanted %0d)",
                 name, code[which], swing_mv[which], done[which], done_edge[which], edge_wanted,
                 searches[which], searches_wanted);
        check(name, done[which] === 1'b1, "done is not high at the check");
        check(name, done_edge[which] == edge_wanted,
              $sformatf("done rose at edge %0d, %0d wanted", done_edge[which], edge_wanted));
        check(name, swing_mv[which] >= LOW_MV && swing_mv[which] <= HIGH_MV,
              $sformatf("swing %.2f mV outside %.0f to %.0f mV", swing_mv[which], LOW_MV, HIGH_MV));
        check(name, searches[which] == searches_wanted,
              $sformatf("%0d searches, %0d wanted", searches[which], searches_wanted));
    endtask

    // trim with the LO present throughout
    task automatic trim_case(input string name, input int which, input real sigmas);
        release_reset(which, sigmas, 1'b1);
        #(CHECK_NS);
        check_trim(name, which, 1);
        rst_n[which] = 1'b0;
    endtask

    // switch the LO on late
    // The LO comes 0.2 ns after the strobe of the given number of decisions. A
    // search decides at edges 4 to 8, checks at 9 and restarts at 10 after five low
    // decisions, so a sixth decision is taken at edge 11. The k low decisions of the
    // last search leave the code at least at floor_code. With every later decision
    // high, the check two codes below that floor trips, and the search must restart,
    // only when the trim code lies below it. The swing is read 12 clocks after
    // release plus seven clocks for each restart, after done.
    task automatic late_lo_case(input string name, input int decisions);
        int floor_code = 0;
        int searches_wanted;
        int decision_edge;
        real lo_ns;
        for (int k = 0; k < decisions % 5; k++) floor_code |= 16 >> k;
        searches_wanted = 1 + decisions / 5 + (reference_code < floor_code - 2);
        decision_edge = decisions == 0 ? 3 : 3 + decisions + 2 * ((decisions - 1) / 5);
        lo_ns = 2.0 * decision_edge - 1.3 + unit[0].channel.strobe_delay_ns + 0.2;
        release_reset(0, 0.0, 1'b0);
        #(lo_ns) lo_mw[0] = lo_ref_mw;
        #(CHECK_NS + SEARCH_NS * (searches_wanted - 1) - lo_ns);
        check_trim(name, 0, searches_wanted);
        rst_n[0] = 1'b0;
    endtask

    // reset mid-search, then trim again
    // Reset comes half a nanosecond after the edge that takes the second decision.
    task automatic reset_case(input string name);
        release_reset(0, 0.0, 1'b1);
        #(9.7 + 0.5) rst_n[0] = 1'b0;
        $display("%s: reset at code %0d", name, code[0]);
        #0.5;
        check(name, code[0] === 5'd0, $sformatf("code %b just after reset, 0 wanted", code[0]));
        check(name, done[0] === 1'b0, $sformatf("done %b just after reset, 0 wanted", done[0]));
        repeat (2) @(posedge clk);
        check(name, code[0] === 5'd0, $sformatf("code %b before the new trim, 0 wanted", code[0]));
        check(name, done[0] === 1'b0, $sformatf("done %b before the new trim, 0 wanted", done[0]));
        #0.3 rst_n[0] = 1'b1;
        searches[0]  = 0;
        edges[0]     = 0;
        done_edge[0] = 0;
        #(CHECK_NS);
        check_trim(name, 0, 1);
        rst_n[0] = 1'b0;
    endtask

    initial begin
        foreach (rst_n[i]) begin
            rst_n[i] = 1'b0;
            lo_mw[i] = 0.0;
            offset_mv[i] = 0.0;
        end
        wait (unit[0].channel.loaded && unit[1].channel.loaded && unit[2].channel.loaded);
        lo_ref_mw       = 10.0 ** (unit[0].channel.lo_ref_dbm / 10.0);
        offset_sigma_mv = unit[0].channel.offset_sigma_mv;
        $display("model parameters from %s", unit[0].channel.parameter_file);
        $display("strobe %.3f ns after the falling edge, code applied %.3f ns after the rising edge",
                 unit[0].channel.strobe_delay_ns, unit[0].channel.code_delay_ns);

        // comparator offsets
        trim_case("offset 0", 0, 0.0);
        reference_code = code[0];
        trim_case("offset -3 sigma", 0, -3.0);
        trim_case("offset +3 sigma", 0, 3.0);

        // swing slope moved
        trim_case("slope +30 %", 1, 0.0);
        trim_case("slope -30 %", 2, 0.0);

        // LO absent at reset release
        late_lo_case("LO before the first decision", 0);
        late_lo_case("LO after the second decision", 2);
        late_lo_case("LO after the fourth decision", 4);
        late_lo_case("LO between the last decision and the check", 5);
        late_lo_case("LO after a whole search", 6);

        // reset in the middle of a search
        reset_case("reset mid-search");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
