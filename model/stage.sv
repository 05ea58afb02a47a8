// ==============================================================================
// stage.sv    real-number 1.5-bit MDAC stage
// ==============================================================================

module stage_model;

    // --------------------------------------------------------------------------
    // Parameters from the block runs
    // --------------------------------------------------------------------------

    localparam int CURVE_MAX = 256;

    real gain;              // C_in / C_fb, the 2 + D of the stage equation
    real dac_gain;          // C_dac / C_fb, the 1 + D of the stage equation
    real offset;            // input-referred offset (delta), V
    real vref;              // reference at the core, V
    real threshold_hi;      // upper comparator, V
    real threshold_lo;      // lower comparator, V
    real threshold_final;   // upper comparator at 0 V for the final bit, V
    real tau;               // closed-loop settling time constant, s
    real slew;              // slew rate, V/s
    real amplify_time;      // settling time of one amplify phase, s
    real noise_sample;      // sampled noise, input-referred, V rms
    real noise_amplify;     // amplify noise at the output, V rms
    real output_min;        // ends of the OTA transfer, V
    real output_max;
    int  curve_count;
    real curve_step;
    real curve_vo [0:CURVE_MAX-1];
    real curve_h  [0:CURVE_MAX-1];
    int  seed;

    // --------------------------------------------------------------------------
    // Parameter file
    // --------------------------------------------------------------------------
    // Lines of "name value", comments starting with #, and a gain curve of
    // "curve vo h" lines on an even grid of vo, rising.

    task automatic load(input string path, input int noise_seed);
        int    file;
        int    count;
        string name;
        real   value;
        real   second;
        string line;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("stage_model: cannot open %s", path);
            $fatal(1);
        end
        curve_count = 0;
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count <= 1 || line.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, "%s %f %f", name, value, second);
            if (name == "gain")                 gain = value;
            else if (name == "dac_gain")        dac_gain = value;
            else if (name == "offset")          offset = value;
            else if (name == "vref")            vref = value;
            else if (name == "threshold_hi")    threshold_hi = value;
            else if (name == "threshold_lo")    threshold_lo = value;
            else if (name == "threshold_final") threshold_final = value;
            else if (name == "tau")             tau = value;
            else if (name == "slew")            slew = value;
            else if (name == "amplify_time")    amplify_time = value;
            else if (name == "noise_sample")    noise_sample = value;
            else if (name == "noise_amplify")   noise_amplify = value;
            else if (name == "curve" && count == 3 && curve_count < CURVE_MAX) begin
                curve_vo[curve_count] = value;
                curve_h[curve_count] = second;
                curve_count++;
            end else begin
                $display("stage_model: unknown line in %s: %s", path, line);
                $fatal(1);
            end
        end
        $fclose(file);
        if (curve_count < 2 || gain <= 0.0 || tau <= 0.0 || slew <= 0.0) begin
            $display("stage_model: %s is incomplete", path);
            $fatal(1);
        end
        output_min = curve_vo[0];
        output_max = curve_vo[curve_count - 1];
        curve_step = (output_max - output_min) / (curve_count - 1);
        for (int k = 1; k < curve_count; k++) begin
            if (curve_vo[k] - curve_vo[k - 1] < 0.999 * curve_step || curve_vo[k] - curve_vo[k - 1] > 1.001 * curve_step) begin
                $display("stage_model: the curve in %s is not on an even grid", path);
                $fatal(1);
            end
        end
        seed = noise_seed;
    endtask

    // --------------------------------------------------------------------------
    // Gain curve
    // --------------------------------------------------------------------------

    // The curve is on an even grid of vo, so the interval is found directly.
    function automatic real h_of(input real vo);
        int k;
        real position;
        position = (vo - curve_vo[0]) / curve_step;
        if (position <= 0.0)
            return curve_h[0];
        if (position >= curve_count - 1)
            return curve_h[curve_count - 1];
        k = int'($floor(position));
        return curve_h[k] + (position - k) * (curve_h[k + 1] - curve_h[k]);
    endfunction

    function automatic real clip(input real vo);
        if (vo < output_min)
            return output_min;
        if (vo > output_max)
            return output_max;
        return vo;
    endfunction

    function automatic real gaussian(input real sigma);
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // --------------------------------------------------------------------------
    // Decision
    // --------------------------------------------------------------------------
    // d = hi - lo. The final bit uses the upper comparator alone.

    function automatic int decide(input real vi, input bit final_bit);
        if (final_bit)
            return vi > threshold_final ? 1 : 0;
        if (vi > threshold_hi)
            return 1;
        if (vi < threshold_lo)
            return -1;
        return 0;
    endfunction

    // --------------------------------------------------------------------------
    // Residue
    // --------------------------------------------------------------------------
    // Vo = (2 + D + h(Vo)) (Vi - Vd (1 + D) / (2 + D) + delta), solved by
    // fixed-point iterations from the ideal gain, then settled for one
    // amplify phase from the start value. Slewing takes the part of the step
    // beyond slew * tau.

    function automatic real settled(input real vi, input int d, input real start);
        real x;
        real vo;
        real step;
        real size;
        real sign;
        real slew_time;
        x = vi - d * vref * dac_gain / gain + offset;
        vo = clip(gain * x);
        for (int k = 0; k < 6; k++)
            vo = clip((gain + h_of(vo)) * x);
        step = vo - start;
        sign = step < 0.0 ? -1.0 : 1.0;
        size = sign * step;
        slew_time = size > slew * tau ? (size - slew * tau) / slew : 0.0;
        if (slew_time >= amplify_time)
            return start + sign * slew * amplify_time;
        if (size > slew * tau)
            size = slew * tau;
        return vo - sign * size * $exp(-(amplify_time - slew_time) / tau);
    endfunction

    function automatic real sampled(input real vi, input bit noisy);
        return noisy ? vi + gaussian(noise_sample) : vi;
    endfunction

    function automatic real amplified(input real vi, input int d, input real start, input bit noisy);
        real vo;
        vo = settled(vi, d, start);
        return noisy ? vo + gaussian(noise_amplify) : vo;
    endfunction

endmodule
