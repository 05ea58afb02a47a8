// ==============================================================================
// cal_unit_tb.sv    Self-checking testbench of the sequencer and cal_unit
// ==============================================================================
// Run with vvp -n. Every line goes to the standard output descriptor, so the
// totals stay the last lines. The bench reads a few registers inside cal_unit
// (the stored pairs and the search state) by hierarchical name.

`timescale 1ns / 1ps

module cal_unit_tb;

    localparam real PERIOD = 142.857;
    localparam real HALF   = PERIOD / 2.0;
    localparam int  STDOUT = 32'h8000_0001;
    localparam real VREF   = 0.6;
    localparam real LSB    = 1.2 / 1024.0;

    // comparator timing after the strobe and after the stage samples again
    localparam real DECIDE = 2.0;
    localparam real CLEAR  = 3.0;

    // evaluation count of the second unit, which ends on a jump (see below)
    localparam int  SHORT_COUNT = 1019;

    // training conversions a monitor code, as in the unit
    localparam int  REPEATS     = 1;

    // input noise of the noisy calibration, which must stay within the fail
    // bound so that its best vector is loaded
    localparam real NOISY_LSB   = 0.2;

    logic        clk       = 1'b0;
    logic        rst_n;
    logic        start;
    logic        hia       = 1'b0;
    logic        loa       = 1'b0;
    logic        hib       = 1'b0;
    logic        lob       = 1'b0;
    logic        cal_en;
    logic [11:0] mon_code;
    logic        mon_valid;
    logic        a_amp_en;
    logic        b_amp_en;
    logic        track;
    logic        final_bit;
    logic        raw_done;
    logic        cal_train;
    logic        training;
    logic [26:0] raw;
    logic [9:0]  code;
    logic [18:0] raw_held;
    logic        done;
    logic        cal_busy;
    logic        cal_fail;
    logic [9:0]  short_code;
    logic [18:0] short_raw_held;
    logic        short_done;
    logic        short_busy;
    logic        short_fail;
    logic        short_train;

    int          passed = 0;
    int          failed = 0;
    int          unknown_outputs = 0;
    integer      seed = 20261221;

    frame_sequencer frame (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .train    (cal_train),
        .hia      (hia),
        .loa      (loa),
        .hib      (hib),
        .lob      (lob),
        .a_amp_en (a_amp_en),
        .b_amp_en (b_amp_en),
        .track    (track),
        .\final   (final_bit),
        .raw_done (raw_done),
        .training (training),
        .raw      (raw)
    );

    cal_unit #(.REPEATS(REPEATS)) cal (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .track     (track),
        .raw_done  (raw_done),
        .training  (training),
        .raw       (raw),
        .cal_en    (cal_en),
        .mon_code  (mon_code),
        .mon_valid (mon_valid),
        .code      (code),
        .raw_held  (raw_held),
        .done      (done),
        .cal_busy  (cal_busy),
        .cal_fail  (cal_fail),
        .train     (cal_train)
    );

    // Same inputs, fewer evaluations: its count runs out just after a jump
    // in the noisy calibration case. Its train follows the main unit's,
    // because both collect the same pairs.
    cal_unit #(.REPEATS(REPEATS), .MAX_EVALUATIONS(SHORT_COUNT)) cal_short (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .track     (track),
        .raw_done  (raw_done),
        .training  (training),
        .raw       (raw),
        .cal_en    (cal_en),
        .mon_code  (mon_code),
        .mon_valid (mon_valid),
        .code      (short_code),
        .raw_held  (short_raw_held),
        .done      (short_done),
        .cal_busy  (short_busy),
        .cal_fail  (short_fail),
        .train     (short_train)
    );

    always #(HALF) clk = ~clk;

    // --------------------------------------------------------------------------
    // Bookkeeping
    // --------------------------------------------------------------------------

    task automatic note(input string text);
        $fdisplay(STDOUT, "%0t ns: %s", $realtime / 1000.0, text);
        $fflush(STDOUT);
    endtask

    task automatic check(input string name, input bit good);
        if (good) begin
            passed++;
        end else begin
            failed++;
            $fdisplay(STDOUT, "FAIL %.1f ns: %s", $realtime, name);
            $fflush(STDOUT);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // A time away from the clock edges, drawn from the seed
    task automatic off_edge;
        int wait_ps;
        @(posedge clk);
        wait_ps = 5000 + $unsigned($random(seed)) % 60000;
        #(wait_ps * 1ps);
    endtask

    // --------------------------------------------------------------------------
    // Stage model
    // --------------------------------------------------------------------------
    // r = G (v - d Vref/2) + O for each stage and sub-range, comparator
    // thresholds +-Vref/4 with an offset per stage, and noise at the input.

    real gain_a [3];
    real gain_b [3];
    real offset_a [3];
    real offset_b [3];
    real skew_a;
    real skew_b;
    real noise_lsb;
    real vin;

    int          garble_conversion = -1;
    int          garble_cycle      = 0;

    real         value;
    int          decisions = 0;
    int          frame_cycles = 9;
    logic [26:0] model_raw;
    int          conversions = 0;

    // conversion records, ordinary and training
    logic [18:0] conv_raw [$];
    real         conv_vin [$];
    bit          conv_garbled [$];
    realtime     conv_fall [$];
    logic [26:0] train_raw [$];
    realtime     train_fall [$];
    int          trained = 0;

    logic [5:0][11:0] gain_kept;
    logic [5:0][13:0] offset_kept;

    task automatic set_ideal;
        for (int j = 0; j < 3; j++) begin
            gain_a[j]   = 2.0;
            gain_b[j]   = 2.0;
            offset_a[j] = 0.0;
            offset_b[j] = 0.0;
        end
        skew_a    = 0.0;
        skew_b    = 0.0;
        noise_lsb = 0.0;
    endtask

    // The uneven pattern of tests/recovery.test with comparator skews
    task automatic set_uneven;
        gain_a   = '{1.962, 1.975, 1.958};
        gain_b   = '{1.981, 1.990, 1.969};
        offset_a = '{0.0021, -0.0013, 0.0030};
        offset_b = '{-0.0024, 0.0008, -0.0011};
        skew_a   = 0.012;
        skew_b   = -0.015;
    endtask

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic decide(input bit on_b);
        int  d;
        bit  hi;
        bit  lo;
        real skew;
        if (decisions == 0) begin
            value = vin + noise_lsb * LSB * gauss();
            frame_cycles = training ? 13 : 9;
            if (!training)
                conv_vin.push_back(vin);
            model_raw = '0;
        end
        skew = on_b ? skew_b : skew_a;
        if (decisions == frame_cycles) begin
            hi = value > 0.0;
            lo = !hi;
            model_raw[0] = hi;
            if (frame_cycles == 9) begin
                conv_raw.push_back(model_raw[18:0]);
                conv_garbled.push_back(garble_conversion == conversions);
                conversions++;
            end else begin
                train_raw.push_back(model_raw);
                trained++;
            end
        end else if (decisions < frame_cycles) begin
            d  = value > VREF / 4.0 + skew ? 1 : (value < -VREF / 4.0 + skew ? -1 : 0);
            hi = d == 1;
            lo = d == -1;
            if (frame_cycles == 9 && garble_conversion == conversions && garble_cycle == decisions + 1) begin
                hi = 1'b1;
                lo = 1'b1;
            end
            model_raw[2 * frame_cycles - 2 * decisions]     = hi;
            model_raw[2 * frame_cycles - 1 - 2 * decisions] = lo;
            if (on_b)
                value = gain_b[d + 1] * (value - d * VREF / 2.0) + offset_b[d + 1];
            else
                value = gain_a[d + 1] * (value - d * VREF / 2.0) + offset_a[d + 1];
        end
        decisions++;
        if (on_b)
            {hib, lob} = {hi, lo};
        else
            {hia, loa} = {hi, lo};
    endtask

    always @(posedge a_amp_en) decisions = 0;

    always @(posedge clk) begin
        if (rst_n === 1'b1 && a_amp_en === 1'b1) begin
            #(DECIDE);
            decide(1'b0);
        end
    end

    always @(negedge clk) begin
        if (rst_n === 1'b1 && b_amp_en === 1'b1) begin
            #(DECIDE);
            decide(1'b1);
        end
    end

    always @(negedge clk) begin
        #(CLEAR);
        {hia, loa} = 2'b00;
    end

    always @(posedge clk) begin
        #(CLEAR);
        {hib, lob} = 2'b00;
    end

    always @(negedge track)
        if (training)
            train_fall.push_back($realtime);
        else
            conv_fall.push_back($realtime);

    // --------------------------------------------------------------------------
    // Reference recovery
    // --------------------------------------------------------------------------

    function automatic int clip_code(input real x);
        int c;
        c = $rtoi($floor(x + 512.0));
        return c < 0 ? 0 : (c > 1023 ? 1023 : c);
    endfunction

    function automatic int ideal_code(input logic [18:0] value_raw);
        real v;
        int  d;
        v = value_raw[0] ? VREF / 4.0 : -VREF / 4.0;
        for (int k = 9; k >= 1; k--) begin
            d = value_raw[20 - 2 * k] ? 1 : (value_raw[19 - 2 * k] ? -1 : 0);
            v = v / 2.0 + d * VREF / 2.0;
        end
        return clip_code(v / LSB);
    endfunction

    // Recovery with the unit's active vector in real arithmetic. The unit's
    // fixed-point value stays within 0.02 LSB of it, so a code may differ
    // only where the value lies that close to a code boundary.
    function automatic real recover_active(input logic [18:0] value_raw);
        real v;
        int  d;
        int  entry;
        v = value_raw[0] ? 128.0 : -128.0;
        for (int k = 9; k >= 1; k--) begin
            d     = value_raw[20 - 2 * k] ? 1 : (value_raw[19 - 2 * k] ? -1 : 0);
            entry = (k % 2 == 1 ? 0 : 3) + d + 1;
            v = (0.5 + $signed(cal.gain_active[entry]) / 16384.0) * v
              + $signed(cal.offset_active[entry]) / 16.0;
        end
        return v - $signed(cal.centre_active) / 256.0;
    endfunction

    function automatic bit code_matches(input int got, input logic [18:0] value_raw);
        real x;
        x = recover_active(value_raw) + 512.0;
        if ($abs(x - $floor(x + 0.5)) < 0.02)
            return got == clip_code(x - 512.0) || got == clip_code(x - 512.0 + 0.5)
                || got == clip_code(x - 512.0 - 0.5);
        return got == clip_code(x - 512.0);
    endfunction

    function automatic int monitor(input real v);
        int m;
        m = $rtoi($floor((v / 1.2 + 0.5) * 4096.0));
        return m < 0 ? 0 : (m > 4095 ? 4095 : m);
    endfunction

    function automatic logic [18:0] last_good_raw();
        for (int n = conv_raw.size() - 1; n >= 0; n--)
            if (!conv_garbled[n])
                return conv_raw[n];
        return '0;
    endfunction

    function automatic bit is_garbled(input logic [18:0] value_raw);
        for (int k = 0; k < 9; k++)
            if (value_raw[18 - 2 * k] && value_raw[17 - 2 * k])
                return 1'b1;
        return 1'b0;
    endfunction

    // --------------------------------------------------------------------------
    // done, code and raw_held (case 1)
    // --------------------------------------------------------------------------
    // Every conversion that is not garbled gives exactly one done before the
    // next raw code is complete, with raw_held equal to its raw code. While
    // the vector is ideal, code must equal the ideal recovery of raw_held.

    int   reported = 0;
    int   done_count = 0;
    int   garbled_skipped = 0;
    bit   vector_ideal = 1'b1;
    bit   done_last = 1'b0;
    int   latest_code;
    real  latest_vin;

    // sweep record: codes per input step
    bit   sweeping = 1'b0;
    int   sweep_codes [$];
    real  sweep_vins [$];

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (done === 1'b1) begin
                check("done lasts one clock", !done_last);
                while (reported < conv_raw.size() && conv_garbled[reported]) begin
                    reported++;
                    garbled_skipped++;
                end
                if (reported >= conv_raw.size()) begin
                    check("done without a conversion", 1'b0);
                end else begin
                    check($sformatf("raw_held %05x of conversion %0d (expected %05x)",
                                    raw_held, reported, conv_raw[reported]),
                          raw_held === conv_raw[reported]);
                    check("no garbled code recovered", !is_garbled(raw_held));
                    if (vector_ideal)
                        check($sformatf("code %0d of raw %05x (ideal %0d)",
                                        code, raw_held, ideal_code(raw_held)),
                              code == ideal_code(raw_held));
                    else
                        check($sformatf("code %0d of raw %05x with the active vector (%.3f)",
                                        code, raw_held, recover_active(raw_held) + 512.0),
                              code_matches(code, raw_held));
                    latest_code = code;
                    latest_vin  = conv_vin[reported];
                    if (sweeping) begin
                        sweep_codes.push_back(code);
                        sweep_vins.push_back(conv_vin[reported]);
                    end
                    reported++;
                    done_count++;
                end
            end
            done_last = done === 1'b1;
        end else begin
            done_last = 1'b0;
        end
    end

    // The previous conversion must be reported before the next raw is complete.
    always @(posedge clk) begin
        if (rst_n === 1'b1 && raw_done === 1'b1 && training === 1'b0) begin
            while (reported < conv_raw.size() - 1 && conv_garbled[reported]) begin
                reported++;
                garbled_skipped++;
            end
            check("recovery keeps up at 1 MS/s", reported >= conv_raw.size() - 1);
            check("sequencer raw equals the stage model's",
                  conv_raw.size() > 0 && raw[18:0] === conv_raw[conv_raw.size() - 1]);
        end
        if (rst_n === 1'b1 && raw_done === 1'b1 && training === 1'b1)
            check("training raw equals the stage model's",
                  train_raw.size() > 0 && raw === train_raw[train_raw.size() - 1]);
    end

    // --------------------------------------------------------------------------
    // Unknown outputs
    // --------------------------------------------------------------------------
    // Outputs are sampled in the middle of every half period while reset is
    // low and after it, and every unknown bit of every output counts.

    bit reset_seen = 1'b0;

    task automatic count_unknown;
        logic [69:0] outputs;
        outputs = {code, raw_held, done, cal_busy, cal_fail, short_done, short_busy, short_fail,
                   a_amp_en, b_amp_en, track, final_bit, raw_done, raw, cal_train, training,
                   short_train};
        if (^outputs === 1'bx) begin
            for (int b = 0; b < 70; b++)
                if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
                    unknown_outputs++;
            check("outputs known after reset", 1'b0);
        end
    endtask

    initial begin
        #(HALF / 2.0);
        forever begin
            if (reset_seen)
                count_unknown();
            #(HALF);
        end
    end

    // --------------------------------------------------------------------------
    // Stimulus helpers
    // --------------------------------------------------------------------------

    task automatic reset_unit;
        @(negedge clk) #(17.0) rst_n = 1'b0;
        #(3.0);
        check("reset values", {code, raw_held, done, cal_busy, cal_fail} === '0);
        cycles(3);
        #(23.0) rst_n = 1'b1;
        vector_ideal = 1'b1;
        reported = conv_raw.size();
    endtask

    // One conversion of vin (start pulse), ended by its done or its absence
    task automatic convert(input real level);
        vin = level;
        off_edge();
        start = 1'b1;
        wait (frame.cycle == 3'd2);
        #(37.0) start = 1'b0;
        wait (frame.cycle == 3'd0);
        cycles(8);
    endtask

    // Sweep of the input at 1 MS/s with start held, step in LSB
    task automatic sweep(input real from_v, input real to_v, input real step_lsb);
        int count;
        count = $rtoi((to_v - from_v) / (step_lsb * LSB)) + 1;
        sweep_codes.delete();
        sweep_vins.delete();
        sweeping = 1'b1;
        vin = from_v;
        off_edge();
        start = 1'b1;
        for (int n = 0; n < count; n++) begin
            @(posedge a_amp_en);
            vin = from_v + n * step_lsb * LSB;
        end
        @(posedge a_amp_en);
        #(20.0) start = 1'b0;
        wait (frame.cycle == 3'd0);
        cycles(10);
        sweeping = 1'b0;
    endtask

    // End-point INL of the swept codes from the input at which each code
    // first appears, between the least and greatest codes reached other than
    // 0 and 1023. Codes missing between them are counted.
    task automatic measure_sweep(output real worst, output int missing);
        real first_at [1024];
        real width;
        int  low;
        int  high;
        for (int c = 0; c < 1024; c++)
            first_at[c] = 1.0e9;
        for (int n = 0; n < sweep_codes.size(); n++)
            if (first_at[sweep_codes[n]] > 1.0e8)
                first_at[sweep_codes[n]] = sweep_vins[n];
        low = 1;
        while (low < 1022 && first_at[low] > 1.0e8)
            low++;
        high = 1022;
        while (high > low && first_at[high] > 1.0e8)
            high--;
        missing = 0;
        worst   = 0.0;
        width   = (first_at[high] - first_at[low]) / (high > low ? high - low : 1);
        for (int c = low; c <= high; c++) begin
            if (first_at[c] > 1.0e8)
                missing++;
            else if (width > 0.0 && $abs((first_at[c] - first_at[low]) / width - (c - low)) > worst)
                worst = $abs((first_at[c] - first_at[low]) / width - (c - low));
        end
        if (high - low < 1000)
            worst = 1.0e3;
    endtask

    // Training pairs: each monitor code is raised four clocks or more before
    // the track edge that it belongs to and held for hold_frames frames.
    real     train_vin [$];
    int      train_mon [$];
    realtime train_rise [$];

    localparam int POINTS = 40 * REPEATS;

    logic [POINTS-1:0][26:0] snap_raw;
    logic [POINTS-1:0][11:0] snap_mon;
    int                      trained_before;
    int                      code_sent;
    int                      monitor_error = 0;

    always @(cal.phase)
        if (cal.phase == cal.PREPARE) begin
            #(1.0);
            snap_raw = cal.pair_raw;
            snap_mon = cal.pair_mon;
        end

    task automatic train_pair(input real level, input int hold_frames, input bit start_low);
        vin = level;
        trained_before = trained;
        if (start_low) begin
            start = 1'b0;
            wait (frame.cycle == 3'd0);
            cycles(5);
        end
        wait (frame.cycle == 3'd0 || frame.cycle == 3'd2 || frame.cycle == 3'd3);
        off_edge();
        code_sent = monitor(level);
        if (monitor_error > 0)
            code_sent = code_sent + $dist_uniform(seed, -monitor_error, monitor_error);
        code_sent = code_sent < 0 ? 0 : (code_sent > 4095 ? 4095 : code_sent);
        mon_code  = 12'(code_sent);
        mon_valid = 1'b1;
        train_vin.push_back(level);
        train_mon.push_back(code_sent);
        train_rise.push_back($realtime);
        if (start_low) begin
            cycles(9);
            off_edge();
            start = 1'b1;
        end
        cycles(7 * hold_frames);
        off_edge();
        mon_valid = 1'b0;
        mon_code  = 12'(($random(seed)) & 12'hfff);
        wait (trained >= trained_before + REPEATS);
        cycles(3);
    endtask

    // Forty levels over +-0.55 V, shuffled by a fixed step
    task automatic train(input int hold_every, input int start_low_every, input bit keep_converting);
        real level;
        train_vin.delete();
        train_mon.delete();
        train_rise.delete();
        off_edge();
        start = 1'b1;
        wait (frame.cycle == 3'd7);
        cycles(2);
        for (int n = 0; n < 40; n++) begin
            level = -0.55 + ((n * 17) % 40) * 1.1 / 39.0 + 0.00023 * (n % 5);
            train_pair(level, (hold_every > 0 && n % hold_every == 0) ? 9 : 1,
                       start_low_every > 0 && n % start_low_every == 3);
        end
        if (!keep_converting) begin
            off_edge();
            start = 1'b0;
        end
    endtask

    // The stored points against the training levels, oldest at the top.
    // Each monitor code belongs to the first training conversions whose track
    // falls after its mon_valid rose, one point for each repeat.
    task automatic check_pairs(input string name);
        int matched;
        int index;
        int point;
        matched = 0;
        for (int n = 0; n < 40; n++) begin
            index = 0;
            while (index < train_fall.size() && train_fall[index] < train_rise[n])
                index++;
            for (int r = 0; r < REPEATS; r++) begin
                point = POINTS - 1 - REPEATS * n - r;
                if (index + r < train_raw.size() && snap_mon[point] == 12'(train_mon[n])
                        && snap_raw[point] == train_raw[index + r])
                    matched++;
            end
        end
        check($sformatf("%s: %0d of %0d points stored with their conversions", name, matched, POINTS),
              matched == POINTS);
    endtask

    // --------------------------------------------------------------------------
    // Search trace
    // --------------------------------------------------------------------------
    // The bench follows each unit's evaluations: the metric of every one,
    // whether it came from a jump, and the least metric seen.

    int  trace_count [2];
    int  trace_best [2];
    int  trace_first [2];
    bit  trace_last_jump [2];
    int  trace_last_metric [2];
    int  jump_evaluations [$];

    task automatic trace_reset;
        for (int u = 0; u < 2; u++) begin
            trace_count[u]       = 0;
            trace_best[u]        = 1 << 20;
            trace_first[u]       = -1;
            trace_last_jump[u]   = 1'b0;
            trace_last_metric[u] = -1;
        end
        jump_evaluations.delete();
    endtask

    int previous_main  = 0;
    int previous_short = 0;

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (cal.evaluations != previous_main && cal.evaluations != 0) begin
                trace_count[0]++;
                trace_last_metric[0] = cal.metric;
                trace_last_jump[0]   = cal.after_eval == cal.JUMPED;
                if (trace_first[0] < 0)
                    trace_first[0] = cal.metric;
                if (cal.metric < trace_best[0])
                    trace_best[0] = cal.metric;
                if (trace_last_jump[0])
                    jump_evaluations.push_back(cal.evaluations);
            end
            if (cal_short.evaluations != previous_short && cal_short.evaluations != 0) begin
                trace_count[1]++;
                trace_last_metric[1] = cal_short.metric;
                trace_last_jump[1]   = cal_short.after_eval == cal_short.JUMPED;
                if (trace_first[1] < 0)
                    trace_first[1] = cal_short.metric;
                if (cal_short.metric < trace_best[1])
                    trace_best[1] = cal_short.metric;
            end
            previous_main  = cal.evaluations;
            previous_short = cal_short.evaluations;
        end
    end

    task automatic wait_calibration_end(input string name);
        int clocks;
        clocks = 0;
        while ((cal_busy || short_busy) && clocks < 3_000_000) begin
            @(posedge clk);
            clocks++;
        end
        check($sformatf("%s: calibration ends within 3e6 clocks", name), !cal_busy && !short_busy);
    endtask

    // The vector in use as a calibration starts
    task automatic keep_vector;
        gain_kept   = cal.gain_active;
        offset_kept = cal.offset_active;
    endtask

    // The loaded vector must be the best one found, and its metric the least
    // of all evaluations. A failed calibration keeps the vector in use.
    real high_end;
    real low_end;

    task automatic check_best(input string name);
        if (cal_fail)
            check($sformatf("%s: failed, the vector in use is kept", name),
                  cal.gain_active === gain_kept && cal.offset_active === offset_kept);
        else
            check($sformatf("%s: active vector is the best vector", name),
                  cal.gain_active === cal.gain_best && cal.offset_active === cal.offset_best);
        check($sformatf("%s: best metric %0d is the least seen (%0d)", name,
                        cal.metric_best, trace_best[0]), cal.metric_best == trace_best[0]);
        check($sformatf("%s: best metric not above the first (%0d)", name, trace_first[0]),
              cal.metric_best <= trace_first[0]);
        check($sformatf("%s: evaluations %0d within %0d", name, cal.evaluations, 4096),
              cal.evaluations <= 4096);
        check($sformatf("%s: cal_fail %b for best metric %0d against %0d", name,
                        cal_fail, cal.metric_best, cal.FAIL_BOUND), cal_fail == (cal.metric_best > cal.FAIL_BOUND));

        // the two saturated codes recover to equal distances from mid-scale
        high_end = recover_active(19'h55555);
        low_end  = recover_active(19'h2aaaa);
        check($sformatf("%s: code range centred, saturated codes at %.3f and %.3f LSB", name,
                        high_end, low_end), $abs(high_end + low_end) < 0.05);
    endtask

    // --------------------------------------------------------------------------
    // Scenarios
    // --------------------------------------------------------------------------

    int  missing;
    real inl;
    real inl_before;
    int  pairs_before;

    initial begin
        set_ideal();
        vin = 0.0;

        // Power-up reset with unknown inputs
        rst_n      = 1'b0;
        reset_seen = 1'b1;
        start     = 1'bx;
        cal_en    = 1'bx;
        mon_valid = 1'bx;
        mon_code  = 'x;
        #(3.0);
        check("reset values at power-up", {code, raw_held, done, cal_busy, cal_fail} === '0);
        cycles(3);
        #(11.0);
        start     = 1'b0;
        cal_en    = 1'b0;
        mon_valid = 1'b0;
        mon_code  = '0;
        cycles(2);
        #(29.0) rst_n = 1'b1;
        cycles(4);

        // Case R10: mon_valid before the first conversion after reset
        note("mon_valid before the first conversion");
        off_edge();
        cal_en = 1'b1;
        cycles(4);
        check("cal_busy rises with cal_en", cal_busy === 1'b1);
        off_edge();
        mon_code  = 12'd100;
        mon_valid = 1'b1;
        cycles(5);
        off_edge();
        mon_valid = 1'b0;
        convert(0.1);
        convert(0.2);
        check("mon_valid before the first raw_done is ignored", cal.pair_count == 0);
        off_edge();
        mon_code  = 12'd200;
        mon_valid = 1'b1;
        cycles(4);
        off_edge();
        mon_valid = 1'b0;
        convert(0.3);
        check("mon_valid after a raw_done pairs with the next training conversion",
              cal.pair_count == 1 && cal.pair_mon[0] == 12'd200
              && cal.pair_raw[0] == train_raw[train_raw.size() - 1]);

        // mon_valid of one clock, mon_code changed 2 ns after it falls
        note("mon_valid of one clock");
        off_edge();
        mon_code  = 12'd250;
        mon_valid = 1'b1;
        #(PERIOD);
        mon_valid = 1'b0;
        #(2.0) mon_code = 12'd3900;
        convert(0.35);
        check("a one-clock mon_valid pairs the code that it framed", cal.pair_count == 2
              && cal.pair_mon[0] == 12'd250 && cal.pair_raw[0] == train_raw[train_raw.size() - 1]);

        // Case 2: start low between conversions, and a rising start disarms
        note("monitor code with start low");
        off_edge();
        mon_code  = 12'd300;
        mon_valid = 1'b1;
        cycles(20);
        off_edge();
        mon_valid = 1'b0;
        cycles(20);
        convert(-0.25);
        check("monitor code waits for the next sampling instant with start low",
              cal.pair_count == 3 && cal.pair_mon[0] == 12'd300
              && cal.pair_raw[0] == train_raw[train_raw.size() - 1]);

        // Case 5: too few pairs, discarded with cal_busy falling
        note("too few pairs");
        off_edge();
        cal_en = 1'b0;
        cycles(4);
        check("cal_busy falls when the pairs are discarded", cal_busy === 1'b0);
        check("vector unchanged after a discard", cal.gain_active == '0
              && cal.offset_active == {14'sd4096, 14'sd0, -14'sd4096, 14'sd4096, 14'sd0, -14'sd4096});

        // mon_valid outside a calibration is ignored
        note("mon_valid outside a calibration");
        pairs_before = cal.pair_count;
        repeat (3) begin
            off_edge();
            mon_valid = 1'b1;
            cycles(4);
            off_edge();
            mon_valid = 1'b0;
            convert(0.05);
        end
        check("mon_valid outside a calibration is ignored", cal.phase == cal.IDLE
              && cal.pair_count == pairs_before);

        // R2: every code recovered with ideal stages
        note("sweep of every code");
        sweep(-0.6015, 0.6015, 0.125);
        measure_sweep(inl, missing);
        $fdisplay(STDOUT, "ideal sweep: %0d conversions, %0d missing codes, end-point INL %.3f LSB",
                  sweep_codes.size(), missing, inl);
        begin
            bit seen [1024];
            int distinct;
            distinct = 0;
            foreach (sweep_codes[n])
                seen[sweep_codes[n]] = 1'b1;
            foreach (seen[c])
                distinct += seen[c];
            check($sformatf("all 1024 codes reached with ideal stages (%0d)", distinct), distinct == 1024);
        end
        check("no missing code with ideal stages", missing == 0);
        begin
            real worst_edge;
            worst_edge = 0.0;
            for (int n = 0; n < sweep_codes.size(); n++) begin
                real x;
                x = sweep_vins[n] / LSB + 512.0;
                if (sweep_codes[n] != clip_code(x - 512.0)) begin
                    real apart;
                    apart = $abs(x - $floor(x + 0.5));
                    if (apart > worst_edge)
                        worst_edge = apart;
                end
            end
            $fdisplay(STDOUT, "ideal sweep: worst transition offset %.3f LSB", worst_edge);
            check("transitions within 0.3 LSB of their place", worst_edge <= 0.3);
        end

        // Garbled raw codes give no done
        note("garbled raw codes");
        for (int k = 1; k <= 9; k += 4) begin
            garble_conversion = conversions;
            garble_cycle      = k;
            convert(0.01 * k);
            check($sformatf("garbled cycle %0d: no done, code and raw_held kept", k),
                  is_garbled(conv_raw[conv_raw.size() - 1]) && raw_held === last_good_raw());
        end
        garble_conversion = -1;
        convert(0.12);
        check("conversion after garbled codes is reported", raw_held === conv_raw[conv_raw.size() - 1]);

        // Calibration with ideal stages: exact fit at the first evaluation,
        // converting all along. A rising cal_en while the vector adapts
        // starts one more calibration once it ends.
        note("calibration with ideal stages");
        trace_reset();
        keep_vector();
        vector_ideal = 1'b0;
        off_edge();
        cal_en = 1'b1;
        train(0, 0, 1'b1);
        check_pairs("ideal training");
        cycles(2);
        check("adapting", cal_busy === 1'b1 && cal.phase != cal.COLLECT && cal.phase != cal.IDLE);
        off_edge();
        cal_en = 1'b0;
        cycles(5);
        off_edge();
        cal_en = 1'b1;
        begin
            int low_clocks;
            int clocks;
            low_clocks = 0;
            clocks = 0;
            while (cal.phase != cal.COLLECT && clocks < 2_000_000) begin
                @(negedge clk);
                if (cal_busy === 1'b0)
                    low_clocks++;
                clocks++;
            end
            check("calibration ends and a second one starts", cal.phase == cal.COLLECT && cal_busy === 1'b1);
            check($sformatf("cal_busy low for one clock between them (%0d)", low_clocks), low_clocks == 1);
        end
        check_best("ideal");
        $fdisplay(STDOUT, "evaluations ideal: %0d (metric %.3f LSB)", cal.evaluations, cal.metric_best / 256.0);
        off_edge();
        cal_en = 1'b0;
        cycles(4);
        check("second calibration discarded", cal_busy === 1'b0 && cal.phase == cal.IDLE);
        off_edge();
        start = 1'b0;
        cycles(10);
        sweep(-0.6015, 0.6015, 0.125);
        measure_sweep(inl, missing);
        $fdisplay(STDOUT, "ideal stages after calibration: end-point INL %.3f LSB, %0d missing codes",
                  inl, missing);
        check("ideal stages stay within 0.375 LSB after calibration", inl <= 0.375 && missing == 0);

        // Uneven stages, INL before calibration
        note("uneven stages before calibration");
        set_uneven();
        noise_lsb = 0.0;
        sweep(-0.6015, 0.6015, 0.25);
        measure_sweep(inl_before, missing);
        $fdisplay(STDOUT, "uneven stages before calibration: end-point INL %.3f LSB, %0d missing codes",
                  inl_before, missing);

        // Calibration of uneven stages, mon_valid held for many frames, start
        // low between some conversions, cal_en left high after the end (case 5)
        note("calibration of uneven stages");
        noise_lsb = 0.15;
        trace_reset();
        keep_vector();
        off_edge();
        cal_en = 1'b1;
        train(4, 7, 1'b0);
        check_pairs("uneven training");
        wait_calibration_end("uneven");
        vector_ideal = 1'b0;
        check("cal_busy falls with cal_en still high", cal_en === 1'b1 && cal_busy === 1'b0);
        check_best("uneven");
        $fdisplay(STDOUT, "evaluations uneven: %0d (metric %.3f LSB, cal_fail %b)",
                  cal.evaluations, cal.metric_best / 256.0, cal_fail);
        noise_lsb = 0.0;
        sweep(-0.6015, 0.6015, 0.25);
        measure_sweep(inl, missing);
        $fdisplay(STDOUT, "uneven stages after calibration: end-point INL %.3f LSB, %0d missing codes",
                  inl, missing);
        check("calibration lowers INL", inl < inl_before);
        inl_before = inl;

        // Monitor codes off by up to 10 LSB: the calibration fails and the
        // vector in use stays
        note("failed calibration");
        monitor_error = 40;
        noise_lsb = 0.15;
        trace_reset();
        keep_vector();
        off_edge();
        cal_en = 1'b0;
        cycles(6);
        off_edge();
        cal_en = 1'b1;
        train(0, 0, 1'b0);
        wait_calibration_end("failed");
        check("monitor off by 10 LSB sets cal_fail", cal_fail === 1'b1);
        check_best("failed");
        $fdisplay(STDOUT, "evaluations failed: %0d (metric %.3f LSB, cal_fail %b)",
                  cal.evaluations, cal.metric_best / 256.0, cal_fail);
        monitor_error = 0;
        noise_lsb = 0.0;
        sweep(-0.6015, 0.6015, 0.25);
        measure_sweep(inl, missing);
        $fdisplay(STDOUT, "uneven stages after the failed calibration: end-point INL %.3f LSB", inl);
        check("the failed calibration leaves the INL as it was", inl == inl_before);

        // Noisy training set from the ideal vector after a reset: the best
        // vector is kept and loaded, and the short unit's count runs out just
        // after a jump (R7)
        note("noisy calibration");
        off_edge();
        cal_en = 1'b0;
        reset_unit();
        cycles(6);
        noise_lsb = NOISY_LSB;
        trace_reset();
        keep_vector();
        off_edge();
        cal_en = 1'b1;
        train(0, 0, 1'b0);
        wait_calibration_end("noisy");
        vector_ideal = 1'b0;
        check_best("noisy");
        $fdisplay(STDOUT, "evaluations noisy: %0d (metric %.3f LSB, bound %.3f LSB, cal_fail %b)",
                  cal.evaluations, cal.metric_best / 256.0, cal.bound / 256.0, cal_fail);
        $fdisplay(STDOUT, "evaluations short: %0d (last from a jump %b, metric %0d, best %0d)",
                  cal_short.evaluations, trace_last_jump[1], trace_last_metric[1], cal_short.metric_best);
        if (!trace_last_jump[1]) begin
            $fdisplay(STDOUT, "jump evaluations of the main unit:");
            foreach (jump_evaluations[n])
                if (n < 20)
                    $fdisplay(STDOUT, "  %0d", jump_evaluations[n]);
        end
        check("short count ends on a jump evaluation", trace_last_jump[1]
              && cal_short.evaluations == SHORT_COUNT);
        check("that jump landed above the best metric", trace_last_metric[1] > cal_short.metric_best);
        check("noisy calibration within the fail bound", !cal_fail && !short_fail);
        check("short unit loads its best vector, not the jumped one",
              cal_short.gain_active === cal_short.gain_best
              && cal_short.offset_active === cal_short.offset_best
              && (cal_short.gain_current !== cal_short.gain_best
                  || cal_short.offset_current !== cal_short.offset_best));
        check("short unit cal_fail set above its fail bound",
              short_fail == (cal_short.metric_best > cal_short.FAIL_BOUND));
        noise_lsb = 0.0;
        sweep(-0.6015, 0.6015, 0.25);
        measure_sweep(inl, missing);
        $fdisplay(STDOUT, "uneven stages after the noisy calibration: end-point INL %.3f LSB", inl);

        // Reset in the middle of an adaptation
        note("reset while adapting");
        off_edge();
        cal_en = 1'b0;
        cycles(6);
        off_edge();
        cal_en = 1'b1;
        train(0, 0, 1'b1);
        cycles(300);
        reset_unit();
        check("reset loads the ideal vector", cal.gain_active == '0
              && cal.offset_active == {14'sd4096, 14'sd0, -14'sd4096, 14'sd4096, 14'sd0, -14'sd4096});
        cal_en = 1'b0;
        set_ideal();
        cycles(4);
        convert(-0.4);
        convert(0.45);

        $fdisplay(STDOUT, "conversions: %0d, done: %0d, garbled: %0d", conversions, done_count, garbled_skipped);
        $fdisplay(STDOUT, "unknown outputs: %0d", unknown_outputs);
        $fdisplay(STDOUT, "%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
