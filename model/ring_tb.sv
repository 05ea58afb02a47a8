// ==============================================================================
// ring_tb.sv    two model stages, sequencer and calibration in a ring
// ==============================================================================

`timescale 1ns / 1fs

module ring_tb;

    // --------------------------------------------------------------------------
    // Settings
    // --------------------------------------------------------------------------

    localparam real PERIOD      = 1000.0 / 7.0;   // ns
    localparam real FULL_SCALE  = 1.2;
    localparam int  PAIRS       = 40;
    localparam real PI          = 3.14159265358979;

    // --------------------------------------------------------------------------
    // Converter
    // --------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        hia = 1'b0, loa = 1'b0, hib = 1'b0, lob = 1'b0;
    logic        a_amp_en, b_amp_en, track, final_bit, raw_done, train, training;
    logic [26:0] raw;
    logic        cal_en = 1'b0;
    logic [11:0] mon_code = '0;
    logic        mon_valid = 1'b0;
    logic [9:0]  code;
    logic [18:0] raw_held;
    logic        done, cal_busy, cal_fail;

    frame_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .train(train),
        .hia(hia), .loa(loa), .hib(hib), .lob(lob),
        .a_amp_en(a_amp_en), .b_amp_en(b_amp_en), .track(track), .\final (final_bit),
        .raw_done(raw_done), .training(training), .raw(raw)
    );

    cal_unit cal_unit (
        .clk(clk), .rst_n(rst_n), .start(start), .track(track),
        .raw_done(raw_done), .training(training), .raw(raw),
        .cal_en(cal_en), .mon_code(mon_code), .mon_valid(mon_valid),
        .code(code), .raw_held(raw_held), .done(done),
        .cal_busy(cal_busy), .cal_fail(cal_fail), .train(train)
    );

    stage_model stage_a ();
    stage_model stage_b ();

    always #(PERIOD / 2.0) clk = ~clk;

    // --------------------------------------------------------------------------
    // Input
    // --------------------------------------------------------------------------
    // mode 0 holds level, 1 ramps from ramp_from at ramp_rate (V/ns), 2 is a
    // sine of sine_amplitude at sine_frequency (GHz).

    int  mode = 0;
    real level = 0.0;
    real ramp_from, ramp_rate, ramp_start;
    real sine_amplitude, sine_frequency, sine_start;

    function automatic real input_at(input real t);
        case (mode)
            1:       return ramp_from + ramp_rate * (t - ramp_start);
            2:       return sine_amplitude * $sin(2.0 * PI * sine_frequency * (t - sine_start));
            default: return level;
        endcase
    endfunction

    // Tracking delay of the front end against input level, in ns
    localparam int TRACK_MAX = 64;
    int  track_count = 0;
    real track_level [0:TRACK_MAX-1];
    real track_delay [0:TRACK_MAX-1];

    function automatic real delay_at(input real v);
        int k;
        if (v <= track_level[0])
            return track_delay[0];
        if (v >= track_level[track_count - 1])
            return track_delay[track_count - 1];
        k = 0;
        while (track_level[k + 1] < v)
            k++;
        return track_delay[k] + (v - track_level[k]) / (track_level[k + 1] - track_level[k])
            * (track_delay[k + 1] - track_delay[k]);
    endfunction

    // --------------------------------------------------------------------------
    // Ring
    // --------------------------------------------------------------------------
    // Stage A samples at the rising edge, from the input while the front end
    // tracks and from stage B otherwise, and amplifies while clk is high.
    // Stage B samples A at the falling edge and amplifies while clk is low.
    // Each comparator pair holds its decision from 1 ns after its stage's
    // sampling edge until 1 ns after the next edge, as the latches do.

    bit  noisy = 1'b1;
    real a_residue = 0.0, b_residue = 0.0;
    real a_input, b_input, now, v;
    int  a_decision, b_decision;

    // The stages rest while start is low, because no conversion is recorded
    // then and their evaluation took half the run time of a calibration.
    always @(posedge clk) if (start) begin
        now = $realtime;
        if (track) begin
            v = input_at(now);
            a_input = input_at(now - delay_at(v));
        end else begin
            a_input = b_residue;
        end
        a_input = stage_a.sampled(a_input, noisy);
        a_decision = stage_a.decide(a_input, 1'b0);
        a_residue = stage_a.amplified(a_input, a_decision, 0.0, noisy);
        #1 hia = a_decision == 1;
        loa = a_decision == -1;
        hib = 1'b0;
        lob = 1'b0;
    end

    always @(negedge clk) if (start) begin
        b_input = stage_b.sampled(a_residue, noisy);
        b_decision = stage_b.decide(b_input, final_bit);
        b_residue = stage_b.amplified(b_input, b_decision, 0.0, noisy);
        #1 hib = b_decision == 1;
        lob = b_decision == -1;
        hia = 1'b0;
        loa = 1'b0;
    end

    // --------------------------------------------------------------------------
    // Records
    // --------------------------------------------------------------------------

    // Each line holds the code, the raw code and the input at the last edge
    // of its conversion's tracking phase, where the front end holds it.
    bit  tracking = 1'b0;
    real last_tracked = 0.0;
    real tracked [$];
    int  record_file = 0;
    int  done_count = 0;
    real converted, clock_start, clock_period;

    always @(posedge clk) begin
        if (track)
            last_tracked = input_at($realtime);
        else if (tracking)
            tracked.push_back(last_tracked);
        tracking = track;
        if (done) begin
            done_count++;
            if (tracked.size() == 0) begin
                $display("ring_tb: a conversion ended that was never tracked");
                $fatal(1);
            end
            converted = tracked.pop_front();
            if (record_file != 0)
                $fdisplay(record_file, "%0d %05h %.9f", code, raw_held, converted);
        end
    end

    task automatic wait_conversions(input int count);
        int target;
        target = done_count + count;
        while (done_count < target)
            @(posedge clk);
    endtask

    // The shuffled pattern's monitor bows by monitor_bow codes, and every
    // code may carry a random error of up to monitor_error codes.
    real monitor_bow = 0.0;
    int  monitor_error = 0;
    int  monitor_seed = 7321;

    function automatic logic [11:0] monitor(input real vin);
        real position;
        real scaled;
        position = vin / FULL_SCALE + 0.5;
        scaled = $floor(position * 4096.0 + monitor_bow * $sin(2.0 * PI * position));
        if (monitor_error > 0)
            scaled = scaled + $dist_uniform(monitor_seed, -monitor_error, monitor_error);
        if (scaled < 0.0)
            return 12'd0;
        if (scaled > 4095.0)
            return 12'd4095;
        return 12'(int'(scaled));
    endfunction

    // Training levels
    string pattern = "even";
    real   training_level [PAIRS];
    int    pattern_seed = 90411;

    task automatic draw_pattern;
        real position;
        real swap;
        int  other;
        for (int k = 0; k < PAIRS; k++) begin
            if (pattern == "shuffled")
                position = (k + 0.5 + 0.9 * $dist_uniform(pattern_seed, -500, 500) / 1000.0) / PAIRS;
            else
                position = k / (PAIRS - 1.0);
            training_level[k] = FULL_SCALE * (-0.49 + 0.98 * position);
        end
        if (pattern == "shuffled")
            for (int k = PAIRS - 1; k > 0; k--) begin
                other = $dist_uniform(pattern_seed, 0, k);
                swap = training_level[k];
                training_level[k] = training_level[other];
                training_level[other] = swap;
            end
    endtask

    // --------------------------------------------------------------------------
    // Run
    // --------------------------------------------------------------------------

    string parameters_a, parameters_b, track_path, ramp_path, sine_path;
    int    seed, ramp_count, sine_count, sine_cycles, cal_clocks, file, clocks;
    real   level_in, delay_in, margin;

    initial begin
        if (!$value$plusargs("stage_a=%s", parameters_a) || !$value$plusargs("stage_b=%s", parameters_b)
                || !$value$plusargs("track=%s", track_path) || !$value$plusargs("ramp=%s", ramp_path)
                || !$value$plusargs("sine=%s", sine_path) || !$value$plusargs("seed=%d", seed)
                || !$value$plusargs("ramp_count=%d", ramp_count)
                || !$value$plusargs("sine_count=%d", sine_count)
                || !$value$plusargs("sine_cycles=%d", sine_cycles)
                || !$value$plusargs("cal_clocks=%d", cal_clocks)) begin
            $display("ring_tb: a plusarg is missing");
            $fatal(1);
        end
        if ($value$plusargs("pattern=%s", pattern) && pattern != "even" && pattern != "shuffled") begin
            $display("ring_tb: pattern %s is neither even nor shuffled", pattern);
            $fatal(1);
        end
        void'($value$plusargs("monitor_error=%d", monitor_error));
        if (pattern == "shuffled")
            monitor_bow = 0.3;
        draw_pattern();
        stage_a.load(parameters_a, seed);
        stage_b.load(parameters_b, seed + 1000);

        file = $fopen(track_path, "r");
        if (file == 0) begin
            $display("ring_tb: cannot open %s", track_path);
            $fatal(1);
        end
        while (track_count < TRACK_MAX && $fscanf(file, "%f %f", level_in, delay_in) == 2) begin
            track_level[track_count] = level_in;
            track_delay[track_count] = delay_in;
            track_count++;
        end
        $fclose(file);
        if (track_count < 2) begin
            $display("ring_tb: %s holds fewer than two levels", track_path);
            $fatal(1);
        end

        // Reset, then convert continuously
        #(3.3 * PERIOD) rst_n = 1'b1;
        #(2.1 * PERIOD) start = 1'b1;
        wait_conversions(2);

        // Training: one rising cal_en, then 40 levels with their monitor codes.
        // mon_valid rises away from the clock edges and stays high for several
        // frames, so only its rising edge may count. A training conversion
        // gives no done, so the level holds through it.
        #(0.37 * PERIOD) cal_en = 1'b1;
        for (int k = 0; k < PAIRS; k++) begin
            level = training_level[k];
            wait_conversions(2);
            #(0.29 * PERIOD) mon_code = monitor(level);
            #(0.11 * PERIOD) mon_valid = 1'b1;
            wait_conversions(3);
            #(0.23 * PERIOD) mon_valid = 1'b0;
        end

        // Conversions stop while the vector adapts, so the search runs in
        // every clock and not only between recoveries.
        start = 1'b0;
        clocks = 0;
        while (cal_busy && clocks < cal_clocks) begin
            @(posedge clk);
            clocks++;
        end

        // A calibration still running at the limit is reported, and the
        // records are taken with the vector in use, as the converter would.
        $display("calibration_clocks = %0d", clocks);
        $display("evaluations = %0d", cal_unit.evaluations);
        $display("metric_best = %0d", cal_unit.metric_best);
        $display("cal_busy = %0d", cal_busy);
        $display("cal_fail = %0d", cal_fail);
        for (int e = 0; e < 6; e++)
            $display("vector %0d = %0d %0d", e, $signed(cal_unit.gain_active[e]), $signed(cal_unit.offset_active[e]));
        $display("pattern = %s", pattern);
        $display("monitor_error = %0d", monitor_error);
        #(0.41 * PERIOD) start = 1'b1;
        wait_conversions(2);

        // Code density: a ramp 2 % past both ends of full scale
        margin = 0.02 * FULL_SCALE;
        wait_conversions(1);
        ramp_from = -FULL_SCALE / 2.0 - margin;
        ramp_rate = (FULL_SCALE + 2.0 * margin) / (ramp_count * 7.0 * PERIOD);
        ramp_start = $realtime;
        mode = 1;
        wait_conversions(2);
        record_file = $fopen(ramp_path, "w");
        wait_conversions(ramp_count - 4);
        $fclose(record_file);
        record_file = 0;

        // Near-Nyquist sine at -1 dBFS. Its frequency comes from the clock
        // period as simulated, which the time precision rounds, so that the
        // record holds exactly sine_cycles periods.
        @(posedge clk) clock_start = $realtime;
        @(posedge clk) clock_period = $realtime - clock_start;
        sine_amplitude = FULL_SCALE / 2.0 * 10.0 ** (-1.0 / 20.0);
        sine_frequency = sine_cycles / (sine_count * 7.0 * clock_period);
        sine_start = $realtime;
        mode = 2;
        wait_conversions(3);
        record_file = $fopen(sine_path, "w");
        wait_conversions(sine_count);
        $fclose(record_file);
        record_file = 0;
        $display("conversions = %0d", done_count);
        $display("clock_period_ns = %.9f", clock_period);
        $display("tracked_pending = %0d", tracked.size());
        $finish;
    end

endmodule
