// ==============================================================================
// cal_unit.sv    Code recovery and piecewise-linear calibration
// ==============================================================================

module cal_unit #(
    parameter int          PAIRS           = 40,
    parameter int          REPEATS         = 1,
    parameter int          MAX_EVALUATIONS = 4096,
    parameter int          START_BOUND     = 1024,         // 4 LSB in 1/256 LSB
    parameter int          FAIL_BOUND      = 2048,         // 8 LSB
    parameter int          BOUND_STEP      = 128,          // 1/2 LSB
    parameter int          FAILS_PER_STEP  = 4,
    parameter logic [30:0] SEED            = 31'h2545_f491
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        track,
    input  logic        raw_done,
    input  logic        training,
    input  logic [26:0] raw,
    input  logic        cal_en,
    input  logic [11:0] mon_code,
    input  logic        mon_valid,
    output logic [9:0]  code,
    output logic [18:0] raw_held,
    output logic        done,
    output logic        cal_busy,
    output logic        cal_fail,
    output logic        train
);

    // --------------------------------------------------------------------------
    // Number formats
    // --------------------------------------------------------------------------
    // Residues and recovered values are signed, in LSB with eight fractional
    // bits. An inverse gain a is stored as a - 1/2 in units of 2^-14 (a from
    // 0.375 to 0.625), and an offset b in units of 1/16 LSB (within +-512
    // LSB), which keeps every value of a recovery within +-1366 LSB.

    localparam int RW   = 20;
    localparam int FRAC = 8;
    localparam int GW   = 12;
    localparam int OW   = 14;
    localparam int MW   = 20;
    localparam int PW   = RW + 14;

    // Each monitor code takes REPEATS training conversions, each a point of
    // its own, and the bounds are given for one conversion a code.
    localparam int POINTS = PAIRS * REPEATS;

    localparam logic signed [RW-1:0] QUARTER_REF = RW'(128 << FRAC);
    localparam logic signed [OW-1:0] HALF_REF    = OW'(256 * 16);
    localparam logic [MW-1:0]        WORST       = '1;

    localparam logic signed [GW-1:0] GAIN_MAX   = {1'b0, {(GW-1){1'b1}}};
    localparam logic signed [GW-1:0] GAIN_MIN   = {1'b1, {(GW-1){1'b0}}};
    localparam logic signed [OW-1:0] OFFSET_MAX = {1'b0, {(OW-1){1'b1}}};
    localparam logic signed [OW-1:0] OFFSET_MIN = {1'b1, {(OW-1){1'b0}}};

    // --------------------------------------------------------------------------
    // Input synchronisers
    // --------------------------------------------------------------------------

    logic [2:0]  start_sync;
    logic [2:0]  cal_en_sync;
    logic [2:0]  mon_valid_sync;
    logic [11:0] mon_first;
    logic [11:0] mon_second;
    logic        track_last;
    logic        start_rise;
    logic        cal_en_rise;
    logic        cal_en_fall;
    logic        mon_rise;
    logic        sampled;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync     <= '0;
            cal_en_sync    <= '0;
            mon_valid_sync <= '0;
            track_last     <= 1'b0;
        end else begin
            start_sync     <= {start_sync[1:0], start};
            cal_en_sync    <= {cal_en_sync[1:0], cal_en};
            mon_valid_sync <= {mon_valid_sync[1:0], mon_valid};
            track_last     <= track;
        end
    end

    assign start_rise  = start_sync[1] && !start_sync[2];
    assign cal_en_rise = cal_en_sync[1] && !cal_en_sync[2];
    assign cal_en_fall = !cal_en_sync[1] && cal_en_sync[2];
    assign mon_rise    = mon_valid_sync[1] && !mon_valid_sync[2];
    assign sampled     = track_last && !track;

    // mon_code is taken at the clock edge at which the first synchroniser
    // flop sees mon_valid high, and passes two flops so that it reaches
    // mon_rise in step. It must be settled when mon_valid rises and held
    // for one clock period (143 ns) after it, which a mon_valid pulse of at
    // least one period with mon_code stable while it is high meets.
    always_ff @(posedge clk) begin
        mon_first  <= mon_code;
        mon_second <= mon_first;
    end

    // --------------------------------------------------------------------------
    // Raw code fields
    // --------------------------------------------------------------------------

    // An ordinary conversion fills raw[18:0] with nine cycles, a training
    // conversion all of raw with thirteen. Both end with the final bit in
    // raw[0], so cycle fields are counted back from the last cycle.
    function automatic logic garbled(input logic [26:0] value, input int cycles);
        logic any;
        any = 1'b0;
        for (int j = 0; j < 13; j++)
            if (j < cycles)
                any |= value[2 + 2 * j] & value[1 + 2 * j];
        return any;
    endfunction

    // Sub-range index of the cycle j before the last: 0, 1, 2 for d = -1, 0, +1
    function automatic logic [1:0] subrange(input logic [26:0] value, input logic [3:0] j);
        logic [29:0] padded;
        logic        hi;
        logic        lo;
        padded = {3'b0, value};
        hi = padded[5'(2 + 2 * j)];
        lo = padded[5'(1 + 2 * j)];
        return hi ? 2'd2 : (lo ? 2'd0 : 2'd1);
    endfunction

    // --------------------------------------------------------------------------
    // Parameter vectors
    // --------------------------------------------------------------------------
    // Entry e = 3 s + j holds stage s (0 for A, 1 for B) and sub-range index j.
    // The active vector serves conversions, the search works on current and
    // keeps the best one found.

    logic [5:0][GW-1:0] gain_active,  gain_current,  gain_best;
    logic [5:0][OW-1:0] offset_active, offset_current, offset_best;

    function automatic logic [OW-1:0] ideal_offset(input int entry);
        case (entry % 3)
            0:       return -HALF_REF;
            1:       return '0;
            default: return HALF_REF;
        endcase
    endfunction

    // --------------------------------------------------------------------------
    // Recovery datapath
    // --------------------------------------------------------------------------
    // Two multiply-adds in series each clock: the first on stage A (odd
    // cycles), the second on stage B (even cycles). The last two cycles go
    // in the first clock and cycle 1 alone in the last, the fifth of an
    // ordinary conversion and the seventh of a training one.

    logic signed [RW:0]   mult_a_first, mult_a_second;
    logic signed [12:0]   mult_b_first, mult_b_second;
    logic signed [PW-1:0] product_first, product_second;

    assign product_first  = mult_a_first * mult_b_first;
    assign product_second = mult_a_second * mult_b_second;

    logic                 conv_busy;
    logic [26:0]          conv_raw;
    logic signed [RW-1:0] conv_residue;
    logic [2:0]           conv_step;

    logic [26:0]          eval_raw;
    logic signed [RW-1:0] eval_residue;
    logic [2:0]           eval_step;

    logic [3:0]           trial_param;
    logic                 trial_down;
    logic [2:0]           stride;
    logic [OW-1:0]        trial_saved;

    logic [26:0]          job_raw;
    logic signed [RW-1:0] job_residue;
    logic [2:0]           job_step;
    logic                 job_last;
    logic                 centring;
    logic [1:0]           sub_first, sub_second;
    logic signed [GW-1:0] gain_first, gain_second;
    logic signed [OW-1:0] offset_first, offset_second;
    logic signed [RW-1:0] value_first, value_second;

    assign job_raw     = conv_busy ? conv_raw     : eval_raw;
    assign job_residue = conv_busy ? conv_residue : eval_residue;
    assign job_step    = conv_busy ? conv_step    : eval_step;

    // The last clock has no even cycle, and its second product goes unused.
    assign sub_first  = subrange(job_raw, {job_step, 1'b0});
    assign sub_second = subrange(job_raw, {job_step, 1'b1});
    assign job_last   = job_step == (conv_busy || centring ? 3'd4 : 3'd6);

    function automatic logic [GW+OW-1:0] pick(input logic [2:0][GW+OW-1:0] entries, input logic [1:0] sub);
        case (sub)
            2'd0:    return entries[0];
            2'd1:    return entries[1];
            default: return entries[2];
        endcase
    endfunction

    logic [5:0][GW+OW-1:0] vector_active;
    logic [5:0][GW+OW-1:0] vector_current;
    logic [5:0][GW+OW-1:0] vector_best;

    always_comb
        for (int e = 0; e < 6; e++) begin
            vector_active[e]  = {gain_active[e], offset_active[e]};
            vector_current[e] = {gain_current[e], offset_current[e]};
            vector_best[e]    = {gain_best[e], offset_best[e]};
        end

    assign {gain_first, offset_first}   = conv_busy ? pick(vector_active[2:0], sub_first)
                                        : centring  ? pick(vector_best[2:0], sub_first)
                                        :             pick(vector_current[2:0], sub_first);
    assign {gain_second, offset_second} = conv_busy ? pick(vector_active[5:3], sub_second)
                                        : centring  ? pick(vector_best[5:3], sub_second)
                                        :             pick(vector_current[5:3], sub_second);

    assign mult_a_first  = {job_residue[RW-1], job_residue};
    assign mult_b_first  = {gain_first[GW-1], gain_first};
    assign mult_a_second = {value_first[RW-1], value_first};
    assign mult_b_second = {gain_second[GW-1], gain_second};

    assign value_first  = (job_residue >>> 1) + RW'(product_first >>> 14)
                        + (RW'(offset_first) <<< (FRAC - 4));
    assign value_second = (value_first >>> 1) + RW'(product_second >>> 14)
                        + (RW'(offset_second) <<< (FRAC - 4));

    // --------------------------------------------------------------------------
    // Conversion recovery
    // --------------------------------------------------------------------------
    // A garbled raw code (hi and lo both set in one cycle) is never recovered:
    // done stays low for it, and code and raw_held keep the last good
    // conversion. A training conversion gives no done either.

    logic ordinary;

    assign ordinary = raw_done && !training && !garbled(raw, 9);

    logic signed [RW-1:0]      centred;
    logic signed [RW-1:0]      centre_active;
    logic signed [RW-1:0]      centre_best;
    logic signed [RW-1:0]      centre_high;
    logic                      centre_low;
    logic signed [RW-FRAC-1:0] whole;
    logic signed [RW-FRAC:0]   shifted;

    assign centred = value_first - centre_active;
    assign whole   = centred[RW-1:FRAC];
    assign shifted = {whole[RW-FRAC-1], whole} + (RW - FRAC + 1)'(512);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            conv_busy <= 1'b0;
            conv_step <= '0;
            code      <= '0;
            raw_held  <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (ordinary) begin
                conv_busy <= 1'b1;
                conv_step <= '0;
            end else if (conv_busy) begin
                conv_step <= conv_step + 3'd1;
                if (job_last) begin
                    conv_busy <= 1'b0;
                    done      <= 1'b1;
                    raw_held  <= conv_raw[18:0];
                    if (shifted < 0)
                        code <= '0;
                    else if (shifted > 1023)
                        code <= '1;
                    else
                        code <= shifted[9:0];
                end
            end
        end
    end

    // Datapath registers are written before they are read and need no reset.
    always_ff @(posedge clk) begin
        if (ordinary) begin
            conv_raw     <= {8'b0, raw[18:0]};
            conv_residue <= raw[0] ? QUARTER_REF : -QUARTER_REF;
        end else if (conv_busy) begin
            conv_residue <= value_second;
        end
    end

    // --------------------------------------------------------------------------
    // Calibration control and training pairs
    // --------------------------------------------------------------------------
    // Each monitor code waits for the sampling instant of the first training
    // frame that follows its synchronised mon_valid edge, then for the raw
    // code of that conversion. An edge that arrives while a pair is still
    // waiting is ignored.

    typedef enum logic [3:0] {
        IDLE, COLLECT, PREPARE, EVALUATE, FIRST, CHECK, TRY, JUDGE, KEEP_BEST,
        NEXT, JUMP_COPY, JUMP, JUMPED, CENTER_START, CENTER, FINISH
    } phase_t;

    typedef enum logic [1:0] {
        RECOVER_POINT, DISTANCE, SUMMED
    } part_t;

    phase_t                    phase;
    phase_t                    after_eval;
    part_t                     part;

    logic                      armed;
    logic [1:0]                waiting;
    logic [11:0]               mon_pending;
    logic [5:0]                pair_count;
    logic [2:0]                repeat_count;
    logic                      garbled_pairs;
    logic                      restart;
    logic                      pair_taken;
    logic                      pair_dropped;

    logic [POINTS-1:0][26:0]   pair_raw;
    logic [POINTS-1:0][11:0]   pair_mon;
    logic [11:0]               low_mon, high_mon;
    logic                      rotate;

    // search state
    logic [12:0]               evaluations;
    logic [MW-1:0]             bound;
    logic [MW-1:0]             metric;
    logic [MW-1:0]             metric_current;
    logic [MW-1:0]             metric_best;
    logic                      moved;
    logic                      sweep_improved;
    logic [2:0]                fails;
    logic [3:0]                jump_param;
    logic [30:0]               lfsr;
    logic [30:0]               lfsr_next;

    // metric state
    logic [7:0]                point;
    logic [27:0]               total;

    logic signed [RW:0]        target;
    logic signed [RW+1:0]      distance;
    logic                      evaluated;
    logic                      failing;
    logic [MW-1:0]             metric_next;

    // The centring recoveries take the two saturated ordinary codes, every
    // cycle at d = +1 with the final bit high, and every cycle at d = -1.
    assign centring = phase == CENTER;
    assign eval_raw = !centring  ? pair_raw[POINTS-1]
                    : centre_low ? 27'h2aaaa
                    :              27'h55555;

    // One monitor code is 1/4 LSB, which is 2^(FRAC-2) in recovered units,
    // and a recovered unit of 2^-FRAC LSB is exactly one unit of the metric.
    // Code m covers the input from m to m + 1 monitor codes, so its level
    // lies half a code above m on average. Mid-scale is monitor code 2048.
    assign target   = {{(RW - 16){~pair_mon[POINTS-1][11]}}, pair_mon[POINTS-1][10:0], 1'b1, {(FRAC - 3){1'b0}}};
    assign distance = {{2{eval_residue[RW-1]}}, eval_residue} - {target[RW], target};
    assign evaluated   = phase == EVALUATE && part == SUMMED;
    assign failing     = high_mon == low_mon || garbled_pairs || metric_best > MW'(FAIL_BOUND * REPEATS);
    assign metric_next = total > 28'(WORST) ? WORST : total[MW-1:0];

    // Five steps of x^31 + x^28 + 1 give the next jump value
    function automatic logic [30:0] advance(input logic [30:0] value);
        for (int n = 0; n < 5; n++)
            value = {value[29:0], value[30] ^ value[27]};
        return value;
    endfunction

    assign lfsr_next = advance(lfsr);

    // The adaptation pauses in every clock in which a conversion is recovered.
    logic go;

    assign go     = !conv_busy;
    assign rotate = go && phase == EVALUATE && part == DISTANCE;

    // A pair is complete at the raw_done of its conversion. The sequencer
    // makes a training frame of every frame that starts while a monitor code
    // waits, and only such a frame's sampling instant takes the pair. The
    // repeats of one code follow back to back, because train is decided at
    // the same edge as the pair is taken.
    assign train        = phase == COLLECT && (waiting == 2'd1 || (waiting == 2'd2 && repeat_count != 3'(REPEATS - 1)));
    assign pair_taken   = phase == COLLECT && !cal_en_fall && waiting == 2'd2 && raw_done && training
                       && !garbled(raw, 13);
    assign pair_dropped = phase == COLLECT && !cal_en_fall && waiting == 2'd2 && raw_done && training
                       && garbled(raw, 13);

    // The pairs are read only once all of them are written, so they need no
    // reset and take plain enable flops.
    always_ff @(posedge clk) begin
        if (pair_taken) begin
            pair_raw <= {pair_raw[POINTS-2:0], raw};
            pair_mon <= {pair_mon[POINTS-2:0], mon_pending};
        end else if (rotate) begin
            pair_raw <= {pair_raw[POINTS-2:0], pair_raw[POINTS-1]};
            pair_mon <= {pair_mon[POINTS-2:0], pair_mon[POINTS-1]};
        end
    end

    // --------------------------------------------------------------------------
    // Parameter edits
    // --------------------------------------------------------------------------
    // One saturating adder edits a parameter of the current vector: a trial
    // step of 2^stride units or one value of a jump. A step that does not
    // lower the metric is undone from the saved value, because a step that
    // saturated cannot be undone by subtraction.

    logic [3:0]           edit_param;
    logic signed [OW-1:0] edit_base;
    logic signed [OW-1:0] edit_addend;
    logic signed [OW:0]   edit_sum;
    logic signed [OW:0]   edit_high;
    logic signed [OW:0]   edit_low;
    logic [OW-1:0]        edit_value;
    logic                 at_limit;
    logic                 edit;

    assign edit_param  = phase == JUMP ? jump_param : trial_param;
    assign edit_base   = edit_param[0] ? offset_current[edit_param[3:1]]
                                       : OW'($signed(gain_current[edit_param[3:1]]));
    assign edit_addend = phase == JUMP ? OW'($signed(lfsr[4:0]))
                       : trial_down    ? -(OW'(1) << stride)
                       : (OW'(1) << stride);
    assign edit_high   = edit_param[0] ? (OW + 1)'(OFFSET_MAX) : (OW + 1)'(GAIN_MAX);
    assign edit_low    = edit_param[0] ? (OW + 1)'(OFFSET_MIN) : (OW + 1)'(GAIN_MIN);
    assign edit_sum    = (OW + 1)'(edit_base) + (OW + 1)'(edit_addend);
    assign edit_value  = phase == JUDGE      ? trial_saved
                       : edit_sum > edit_high ? edit_high[OW-1:0]
                       : edit_sum < edit_low  ? edit_low[OW-1:0]
                       : edit_sum[OW-1:0];
    assign at_limit    = trial_down ? (OW + 1)'(edit_base) == edit_low
                                    : (OW + 1)'(edit_base) == edit_high;

    // A step is undone where it does not lower the metric.
    assign edit = phase == JUMP || (phase == TRY && !at_limit)
               || (phase == JUDGE && metric >= metric_current);

    // --------------------------------------------------------------------------
    // Search control
    // --------------------------------------------------------------------------
    // The metric is the sum of the distances of the recovered values from
    // the monitor's own line, four codes per LSB through mid-scale. Both the
    // slope and the offset are the monitor's, because a free gain let the
    // search stretch the transfer by several percent and a free offset cost
    // end codes.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            after_eval    <= IDLE;
            part          <= RECOVER_POINT;
            armed         <= 1'b0;
            waiting       <= '0;
            pair_count    <= '0;
            repeat_count  <= '0;
            garbled_pairs <= 1'b0;
            restart       <= 1'b0;
            cal_busy      <= 1'b0;
            cal_fail      <= 1'b0;
            lfsr          <= SEED;
            for (int e = 0; e < 6; e++) begin
                gain_active[e]   <= '0;
                offset_active[e] <= ideal_offset(e);
            end
            centre_active <= '0;
        end else begin
            if (start_rise)
                armed <= 1'b0;
            else if (raw_done)
                armed <= 1'b1;

            if (cal_en_rise && phase != IDLE && phase != COLLECT)
                restart <= 1'b1;

            case (phase)
                IDLE: begin
                    if (cal_en_rise || restart) begin
                        phase         <= COLLECT;
                        cal_busy      <= 1'b1;
                        restart       <= 1'b0;
                        waiting       <= '0;
                        pair_count    <= '0;
                        garbled_pairs <= 1'b0;
                    end
                end

                COLLECT: begin
                    if (cal_en_fall) begin
                        phase    <= IDLE;
                        cal_busy <= 1'b0;
                    end else begin
                        if (waiting == 2'd0 && mon_rise && armed) begin
                            waiting      <= 2'd1;
                            repeat_count <= '0;
                        end
                        if (waiting == 2'd1 && sampled && training)
                            waiting <= 2'd2;
                        if (pair_dropped) begin
                            waiting       <= 2'd0;
                            garbled_pairs <= 1'b1;
                        end
                        if (pair_taken && repeat_count != 3'(REPEATS - 1)) begin
                            waiting      <= 2'd1;
                            repeat_count <= repeat_count + 3'd1;
                        end else if (pair_taken) begin
                            waiting    <= 2'd0;
                            pair_count <= pair_count + 6'd1;
                            if (pair_count == 6'(PAIRS - 1))
                                phase <= PREPARE;
                        end
                    end
                end

                // Start from the vector in use, with the LFSR at its seed.
                // With no spread in the monitor codes there is nothing to fit.
                PREPARE: if (go) begin
                    lfsr <= SEED;
                    if (high_mon == low_mon) begin
                        phase <= FINISH;
                    end else begin
                        phase      <= EVALUATE;
                        after_eval <= FIRST;
                        part       <= RECOVER_POINT;
                    end
                end

                EVALUATE: if (go) begin
                    case (part)
                        RECOVER_POINT: if (job_last) part <= DISTANCE;
                        DISTANCE: begin
                            if (point == 8'(POINTS - 1))
                                part <= SUMMED;
                            else
                                part <= RECOVER_POINT;
                        end
                        default: begin
                            if (evaluated) begin
                                part  <= RECOVER_POINT;
                                phase <= after_eval;
                            end
                        end
                    endcase
                end

                FIRST: phase <= CHECK;

                CHECK: begin
                    if (metric_best <= bound || evaluations >= 13'(MAX_EVALUATIONS))
                        phase <= CENTER_START;
                    else
                        phase <= TRY;
                end

                TRY: begin
                    if (at_limit) begin
                        phase <= NEXT;
                    end else begin
                        phase      <= EVALUATE;
                        after_eval <= JUDGE;
                    end
                end

                // A step is kept only where it lowers the metric, and then
                // repeated in the same direction with twice the stride. A
                // failed long step falls back to a unit step.
                JUDGE: begin
                    if (metric >= metric_current && stride != '0)
                        phase <= CHECK;
                    else if (metric >= metric_current)
                        phase <= NEXT;
                    else if (metric < metric_best)
                        phase <= KEEP_BEST;
                    else
                        phase <= CHECK;
                end

                KEEP_BEST: phase <= CHECK;

                // After a sweep of all twelve parameters without a kept step
                // the search is stuck: the bound may grow, and a jump from the
                // best vector follows.
                NEXT: begin
                    if ((!trial_down && !moved) || trial_param != 4'd11 || sweep_improved)
                        phase <= CHECK;
                    else
                        phase <= JUMP_COPY;
                end

                JUMP_COPY: phase <= JUMP;

                JUMP: begin
                    lfsr <= lfsr_next;
                    if (jump_param == 4'd11) begin
                        phase      <= EVALUATE;
                        after_eval <= JUMPED;
                    end
                end

                JUMPED: phase <= CHECK;

                // The best vector recovers the two saturated codes, and the
                // code range is centred between them, so that both end codes
                // are produced while the converter's own range is only a few
                // codes wider than full scale. The converter then keeps the
                // offset of that range against the monitor.
                CENTER_START: phase <= CENTER;

                CENTER: if (go && job_last && centre_low) phase <= FINISH;

                // Load the best vector and its centre between two conversion
                // recoveries, unless the calibration fails, which keeps the
                // vector in use. cal_fail marks a best metric above a bound of
                // its own, set from the metric that good training reaches.
                FINISH: if (go) begin
                    if (!failing) begin
                        gain_active   <= gain_best;
                        offset_active <= offset_best;
                        centre_active <= centre_best;
                    end
                    cal_fail <= failing;
                    cal_busy <= 1'b0;
                    phase    <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // --------------------------------------------------------------------------
    // Search datapath
    // --------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (phase == COLLECT && waiting == 2'd0 && mon_rise)
            mon_pending <= mon_second;

        if (pair_taken) begin
            if (pair_count == 0 || mon_pending < low_mon)
                low_mon <= mon_pending;
            if (pair_count == 0 || mon_pending > high_mon)
                high_mon <= mon_pending;
        end

        if (edit) begin
            if (edit_param[0])
                offset_current[edit_param[3:1]] <= edit_value;
            else
                gain_current[edit_param[3:1]] <= GW'(edit_value);
        end

        case (phase)
            PREPARE: if (go) begin
                gain_current   <= gain_active;
                offset_current <= offset_active;
                bound          <= MW'(START_BOUND * REPEATS);
                evaluations    <= '0;
                fails          <= '0;
                trial_param    <= '0;
                trial_down     <= 1'b0;
                stride         <= '0;
                moved          <= 1'b0;
                sweep_improved <= 1'b0;
                metric_best    <= WORST;
                eval_step      <= '0;
                point          <= '0;
                total          <= '0;
                eval_residue   <= pair_raw[POINTS-1][0] ? QUARTER_REF : -QUARTER_REF;
            end

            EVALUATE: if (go) begin
                case (part)
                    RECOVER_POINT: begin
                        eval_step <= eval_step + 3'd1;
                        if (job_last) begin
                            eval_step    <= '0;
                            eval_residue <= value_first;
                        end else begin
                            eval_residue <= value_second;
                        end
                    end

                    // pair_raw rotates in this clock, bringing the next point
                    DISTANCE: begin
                        total        <= total + 28'(distance ^ {(RW + 2){distance[RW+1]}})
                                      + 28'(distance[RW+1]);
                        point        <= point + 8'd1;
                        eval_residue <= pair_raw[POINTS-2][0] ? QUARTER_REF : -QUARTER_REF;
                    end

                    default: begin
                        metric       <= metric_next;
                        evaluations  <= evaluations + 13'd1;
                        eval_step    <= '0;
                        point        <= '0;
                        total        <= '0;
                        eval_residue <= pair_raw[POINTS-1][0] ? QUARTER_REF : -QUARTER_REF;
                    end
                endcase
            end

            FIRST: begin
                metric_current <= metric;
                metric_best    <= metric;
                gain_best      <= gain_current;
                offset_best    <= offset_current;
            end

            TRY: trial_saved <= edit_base;

            JUDGE: begin
                if (metric < metric_current) begin
                    metric_current <= metric;
                    moved          <= 1'b1;
                    sweep_improved <= 1'b1;
                    if (stride != '1)
                        stride <= stride + 3'd1;
                end else begin
                    stride <= '0;
                end
            end

            KEEP_BEST: begin
                metric_best <= metric_current;
                gain_best   <= gain_current;
                offset_best <= offset_current;
            end

            NEXT: begin
                stride <= '0;
                if (!trial_down && !moved) begin
                    trial_down <= 1'b1;
                end else begin
                    trial_down <= 1'b0;
                    moved      <= 1'b0;
                    if (trial_param != 4'd11) begin
                        trial_param <= trial_param + 4'd1;
                    end else begin
                        trial_param    <= '0;
                        sweep_improved <= 1'b0;
                        if (!sweep_improved) begin
                            if (fails == 3'(FAILS_PER_STEP - 1)) begin
                                fails <= '0;
                                bound <= bound + MW'(BOUND_STEP * REPEATS);
                            end else begin
                                fails <= fails + 3'd1;
                            end
                        end
                    end
                end
            end

            JUMP_COPY: begin
                gain_current   <= gain_best;
                offset_current <= offset_best;
                jump_param     <= '0;
                stride         <= '0;
            end

            JUMP: jump_param <= jump_param + 4'd1;

            CENTER_START: begin
                eval_step      <= '0;
                eval_residue   <= QUARTER_REF;
                centre_low     <= 1'b0;
            end

            CENTER: if (go) begin
                eval_step <= eval_step + 3'd1;
                if (job_last) begin
                    eval_step    <= '0;
                    eval_residue <= -QUARTER_REF;
                    centre_low   <= 1'b1;
                    if (!centre_low)
                        centre_high <= value_first;
                    else
                        centre_best <= (centre_high >>> 1) + (value_first >>> 1);
                end else begin
                    eval_residue <= value_second;
                end
            end

            JUMPED: begin
                metric_current <= metric;
                if (metric < metric_best) begin
                    metric_best <= metric;
                    gain_best   <= gain_current;
                    offset_best <= offset_current;
                end
            end

            default: ;
        endcase
    end

endmodule
