// Channel real-number model
`timescale 1ns / 1ps

// The LO input is its available power in mW, and zero (or less) means no LO.
// With no LO nothing is converted, so the IF tone and the IF noise read
// -200 dBm, which adds nothing to a power sum. Outside the five tones the gain
// and noise figure stay at the nearest tone's value. The DAC takes a new code
// code_delay_ns after the SAR sets it, and the comparator decides
// strobe_delay_ns after each falling edge of clk, as the clock plan has them.
module downconverter_model #(
    parameter string PARAMS    = "",    // parameter file, unless +params=PATH is given
    parameter int    SEED      = 1,     // comparator noise seed
    parameter real   LSB_SCALE = 1.0,   // moves the swing slope, for benches
    parameter real   STEP_NS   = 0.01   // swing output step while settling
) (
    input  real        rf_hz,
    input  real        rf_dbm,
    input  real        lo_mw,
    input  real        offset_mv,
    input  real        noise_bw_hz,
    input  logic       clk,
    input  logic [4:0] code,
    output real        if_hz,
    output real        if_dbm,
    output real        if_noise_dbm,
    output real        swing_mv,
    output real        detector_mv,
    output logic       cmp
);

    localparam real FLOOR_DBM = -200.0;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0        = 290.0;
    localparam int  COUNT     = 35;

    // parameters of the corner
    real lo_hz;
    real tone_hz [0:4];
    real gain_db [0:4];
    real nf_db [0:4];
    real swing_code0_mv;
    real swing_lsb_mv;
    real lo_ref_dbm;
    real lo_upper_dbm, lo_upper_db;
    real lo_lower_dbm, lo_lower_db;
    real settle_tau_ns;
    real detector_eta;
    real threshold_mv;
    real noise_sigma_mv;
    real offset_sigma_mv;
    real strobe_delay_ns;
    real code_delay_ns;

    string parameter_file;
    bit   loaded = 1'b0;
    real  value [0:COUNT-1];
    bit   seen [0:COUNT-1];
    int   noise_seed = SEED;
    real  start_mv = 0.0;
    real  start_ns = 0.0;
    real  target_mv = 0.0;
    event retarget;
    logic [4:0] dac_code;

    // tell blanks from text
    function automatic bit blank(byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
    endfunction

    // take the next word, empty at the end
    task automatic next_token(input string text, inout int position, output string token);
        int first;
        while (position < text.len() && blank(text[position])) position++;
        first = position;
        while (position < text.len() && !blank(text[position])) position++;
        if (position > first) token = text.substr(first, position - 1);
        else                  token = "";
    endtask

    // name each parameter, fixed order
    function automatic string name_of(int index);
        if (index == 0) return "lo_hz";
        if (index < 6)  return $sformatf("rf_hz_%0d", index - 1);
        if (index < 11) return $sformatf("lna_gain_db_%0d", index - 6);
        if (index < 16) return $sformatf("mixer_gain_db_%0d", index - 11);
        if (index < 21) return $sformatf("lna_nf_db_%0d", index - 16);
        case (index)
            21: return "swing_code0_mv";
            22: return "swing_lsb_mv";
            23: return "lo_ref_dbm";
            24: return "lo_low_dbm_1";
            25: return "lo_scale_1";
            26: return "lo_low_dbm_2";
            27: return "lo_scale_2";
            28: return "settle_tau_ns";
            29: return "detector_eta";
            30: return "threshold_mv";
            31: return "noise_sigma_mv";
            32: return "offset_sigma_mv";
            33: return "strobe_delay_ns";
            34: return "code_delay_ns";
            default: return "";
        endcase
    endfunction

    // find a name's position
    function automatic int index_of(string name);
        for (int k = 0; k < COUNT; k++)
            if (name == name_of(k)) return k;
        return -1;
    endfunction

    // look a value up by name
    function automatic real value_of(string name);
        return value[index_of(name)];
    endfunction

    // accept plain and exponent numbers
    function automatic bit is_number(string text);
        int i = 0;
        int digits = 0;
        int exponent = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; exponent++; end
            if (exponent == 0) return 1'b0;
        end
        return i == text.len();
    endfunction

    // read each name exactly once
    task automatic read_parameters(input string path);
        int    file;
        int    line_number = 0;
        int    position;
        int    index;
        string line, name, number, extra;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model parameters: cannot open '%s'", path);
        while ($fgets(line, file)) begin
            line_number++;
            position = 0;
            next_token(line, position, name);
            if (name == "" || name[0] == "#") continue;
            next_token(line, position, number);
            next_token(line, position, extra);
            if (number == "" || extra != "")
                $fatal(1, "%s:%0d: expected one name and one number", path, line_number);
            index = index_of(name);
            if (index < 0) $fatal(1, "%s:%0d: unknown name '%s'", path, line_number, name);
            if (seen[index]) $fatal(1, "%s:%0d: '%s' repeated", path, line_number, name);
            if (!is_number(number)) $fatal(1, "%s:%0d: '%s' is not a number: '%s'", path, line_number, name, number);
            value[index] = number.atoreal();
            seen[index]  = 1'b1;
        end
        $fclose(file);
        for (int k = 0; k < COUNT; k++)
            if (!seen[k]) $fatal(1, "%s: '%s' missing", path, name_of(k));
    endtask

    // unpack into the equations' terms
    task automatic take_parameters();
        real level_1, level_2, scale_1, scale_2;
        lo_hz = value_of("lo_hz");
        for (int i = 0; i < 5; i++) begin
            tone_hz[i] = value_of($sformatf("rf_hz_%0d", i));
            gain_db[i] = value_of($sformatf("lna_gain_db_%0d", i)) + value_of($sformatf("mixer_gain_db_%0d", i));
            nf_db[i]   = value_of($sformatf("lna_nf_db_%0d", i));
            if (i > 0 && tone_hz[i] <= tone_hz[i-1]) $fatal(1, "model parameters: the RF tones must ascend");
        end
        swing_code0_mv  = value_of("swing_code0_mv");
        swing_lsb_mv    = value_of("swing_lsb_mv") * LSB_SCALE;
        lo_ref_dbm      = value_of("lo_ref_dbm");
        settle_tau_ns   = value_of("settle_tau_ns");
        detector_eta    = value_of("detector_eta");
        threshold_mv    = value_of("threshold_mv");
        noise_sigma_mv  = value_of("noise_sigma_mv");
        offset_sigma_mv = value_of("offset_sigma_mv");
        strobe_delay_ns = value_of("strobe_delay_ns");
        code_delay_ns   = value_of("code_delay_ns");
        level_1 = value_of("lo_low_dbm_1");
        level_2 = value_of("lo_low_dbm_2");
        scale_1 = value_of("lo_scale_1");
        scale_2 = value_of("lo_scale_2");
        if (scale_1 <= 0.0 || scale_2 <= 0.0) $fatal(1, "model parameters: LO scales must be above 0");
        if (level_1 >= lo_ref_dbm || level_2 >= lo_ref_dbm || level_1 == level_2)
            $fatal(1, "model parameters: the two lower LO levels must differ and lie below lo_ref_dbm");
        if (settle_tau_ns < 0.0 || noise_sigma_mv < 0.0 || offset_sigma_mv < 0.0)
            $fatal(1, "model parameters: settle_tau_ns and the sigmas must not be negative");
        if (strobe_delay_ns < 0.0 || code_delay_ns < 0.0)
            $fatal(1, "model parameters: strobe_delay_ns and code_delay_ns must not be negative");
        // order the two lower points
        lo_upper_dbm = (level_1 > level_2) ? level_1 : level_2;
        lo_upper_db  = 20.0 * $log10((level_1 > level_2) ? scale_1 : scale_2);
        lo_lower_dbm = (level_1 > level_2) ? level_2 : level_1;
        lo_lower_db  = 20.0 * $log10((level_1 > level_2) ? scale_2 : scale_1);
    endtask

    // load the file, plusarg first
    initial begin
        parameter_file = PARAMS;
        void'($value$plusargs("params=%s", parameter_file));
        if (parameter_file == "") $fatal(1, "model parameters: give +params=PATH or the PARAMS parameter");
        read_parameters(parameter_file);
        take_parameters();
        loaded = 1'b1;
    end

    // interpolate on a straight line
    function automatic real line_between(real x, real x0, real y0, real x1, real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // interpolate across the band in dB
    function automatic real across_band(real frequency, bit noise_figure);
        int i = 0;
        if (frequency <= tone_hz[0]) return noise_figure ? nf_db[0] : gain_db[0];
        if (frequency >= tone_hz[4]) return noise_figure ? nf_db[4] : gain_db[4];
        while (frequency > tone_hz[i+1]) i++;
        return noise_figure ? line_between(frequency, tone_hz[i], nf_db[i], tone_hz[i+1], nf_db[i+1])
                            : line_between(frequency, tone_hz[i], gain_db[i], tone_hz[i+1], gain_db[i+1]);
    endfunction

    // convert the tone and noise
    always @(rf_hz or rf_dbm or lo_mw or noise_bw_hz or loaded)
        if (loaded) begin
            if_hz = rf_hz - lo_hz;
            if (lo_mw > 0.0) if_dbm = rf_dbm + across_band(rf_hz, 1'b0);
            else             if_dbm = FLOOR_DBM;
            if (lo_mw > 0.0 && noise_bw_hz > 0.0)
                if_noise_dbm = 10.0 * $log10(BOLTZMANN * T0 * noise_bw_hz / 1.0e-3)
                             + across_band(rf_hz, 1'b1) + across_band(rf_hz, 1'b0);
            else
                if_noise_dbm = FLOOR_DBM;
        end

    // scale the swing with LO power
    // Scales are in dB of swing (20 log). Below the lower point the quad drive is
    // linear, so the swing falls 1 dB per dB of LO power.
    function automatic real lo_scale(real power_mw);
        real power_dbm, scale_db;
        if (power_mw <= 0.0) return 0.0;
        power_dbm = 10.0 * $log10(power_mw);
        if (power_dbm >= lo_ref_dbm) return 1.0;
        if (power_dbm >= lo_upper_dbm)
            scale_db = line_between(power_dbm, lo_upper_dbm, lo_upper_db, lo_ref_dbm, 0.0);
        else if (power_dbm >= lo_lower_dbm)
            scale_db = line_between(power_dbm, lo_lower_dbm, lo_lower_db, lo_upper_dbm, lo_upper_db);
        else
            scale_db = lo_lower_db + (power_dbm - lo_lower_dbm);
        return 10.0 ** (scale_db / 20.0);
    endfunction

    // set the swing at a code
    function automatic real swing_target(int step, real power_mw);
        return (swing_code0_mv + step * swing_lsb_mv) * lo_scale(power_mw);
    endfunction

    // follow the target, first order
    function automatic real swing_now();
        real elapsed;
        elapsed = $realtime - start_ns;
        if (elapsed >= 40.0 * settle_tau_ns) return target_mv;
        return target_mv + (start_mv - target_mv) * $exp(-elapsed / settle_tau_ns);
    endfunction

    // apply the code t_code after the SAR sets it
    // A transport delay, so a change closer than t_code to the last one is kept too.
    always @(code or loaded) dac_code <= #(code_delay_ns) code;

    // retarget on the applied code or LO
    // An unknown code leaves the target where it was, and the swing starts at zero.
    always @(dac_code or lo_mw or loaded)
        if (loaded && !$isunknown(dac_code)) begin
            start_mv  = swing_now();
            start_ns  = $realtime;
            target_mv = swing_target(dac_code, lo_mw);
            -> retarget;
        end

    // update the swing outputs
    // The update grid restarts at each change, so a step read whole time steps
    // later is exact.
    initial begin
        wait (loaded);
        forever begin
            swing_mv    = swing_now();
            detector_mv = detector_eta * swing_mv / 2.0;
            if ($realtime - start_ns >= 40.0 * settle_tau_ns)
                @(retarget);
            else begin
                fork
                    #(STEP_NS);
                    @(retarget);
                join_any
                disable fork;
            end
        end
    end

    // decide at the strobe, delta after the falling edge
    // A strobe later than the next rising edge would hand the SAR the previous
    // decision, so it stops the run.
    initial cmp = 1'b0;
    always @(negedge clk)
        if (loaded) begin
            real noise_mv;
            #(strobe_delay_ns);
            if (clk !== 1'b0)
                $fatal(1, "model: the strobe, %.3f ns after the falling edge, came after the next rising edge",
                       strobe_delay_ns);
            noise_mv = noise_sigma_mv * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
            cmp <= detector_eta * swing_now() / 2.0 - threshold_mv + offset_mv + noise_mv > 0.0;
        end

endmodule
