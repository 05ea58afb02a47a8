// ==============================================================================
// sequencer_tb.sv    Self-checking testbench of the sequencer
// ==============================================================================
// Run with vvp -q. Every line is written to the standard output descriptor,
// which -q leaves alone, so the summary stays the last line.

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 142.857;
    localparam real HALF   = PERIOD / 2.0;
    localparam int  STDOUT = 32'h8000_0001;

    // comparator timing after the strobe and after the stage samples again
    localparam real DECIDE = 2.0;
    localparam real CLEAR  = 3.0;

    localparam int WAITING = -1;

    logic        clk   = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        hia   = 1'b0;
    logic        loa   = 1'b0;
    logic        hib   = 1'b0;
    logic        lob   = 1'b0;
    logic        a_amp_en;
    logic        b_amp_en;
    logic        track;
    logic        final_bit;
    logic        raw_done;
    logic        train = 1'b0;
    logic        training;
    logic [26:0] raw;

    int          passed = 0;
    int          failed = 0;
    int          unknown_outputs = 0;
    integer      seed = 20240611;

    // The gate netlist holds the ordinary sequencer alone, so training frames
    // are checked on the RTL.
`ifdef TRAINING
    frame_sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .train    (train),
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
`else
    assign raw[26:19] = '0;
    assign training   = 1'b0;

    sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .hia      (hia),
        .loa      (loa),
        .hib      (hib),
        .lob      (lob),
        .a_amp_en (a_amp_en),
        .b_amp_en (b_amp_en),
        .track    (track),
        .\final   (final_bit),
        .raw_done (raw_done),
        .raw      (raw[18:0])
    );
`endif

    always #(HALF) clk = ~clk;

    // --------------------------------------------------------------------------
    // Bookkeeping
    // --------------------------------------------------------------------------

    task automatic check(input string name, input logic [26:0] got, input logic [26:0] want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $fdisplay(STDOUT, "FAIL %.1f ns: %s is %b, expected %b", $realtime, name, got, want);
        end
    endtask

    // --------------------------------------------------------------------------
    // Reference frame position
    // --------------------------------------------------------------------------
    // position is the frame cycle (0 to 6, or 0 to 8 in a training frame) or
    // WAITING. A frame starts at the third rising edge after start is seen,
    // through two synchroniser flops, and takes its kind from train at the
    // edge where it starts.

    int          position = WAITING;
    int          extra = 0;
    logic [1:0]  start_seen = 2'b00;
    int          decisions = 0;
    logic [26:0] expected_raw = '0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position   = WAITING;
            extra      = 0;
            start_seen = 2'b00;
        end else begin
            if (position == 6 + extra || position == WAITING) begin
                position = start_seen[1] ? 0 : WAITING;
                extra    = start_seen[1] && train ? 2 : 0;
            end else begin
                position = position + 1;
            end
            start_seen = {start_seen[0], start};
            if (position == 0) begin
                decisions    = 0;
                expected_raw = '0;
            end
        end
    end

    // Expected {a_amp_en, b_amp_en, track, final, raw_done} in one half period
    function automatic logic [4:0] expected(input int cycle, input logic high);
        logic a_enable;
        logic tracking;
        if (cycle == WAITING)
            return 5'b00100;
        a_enable = high ? (cycle >= 1 && cycle <= 5 + extra) : (cycle >= 0 && cycle <= 4 + extra);
        tracking = high ? !(cycle >= 2 && cycle <= 5 + extra) : !(cycle >= 1 && cycle <= 4 + extra);
        return {a_enable, cycle >= 1 && cycle <= 5 + extra, tracking, cycle == 5 + extra, cycle == 6 + extra};
    endfunction

    // --------------------------------------------------------------------------
    // Comparator models
    // --------------------------------------------------------------------------
    // Each stage's comparators decide when the stage starts to amplify, hold
    // through the amplify phase and clear shortly after it samples again.
    // Decisions are random (+1, 0, -1), and the final one is never 0.

    function automatic logic [1:0] pick(input logic final_decision);
        int value;
        value = $unsigned($random(seed)) % (final_decision ? 2 : 3);
        case (value)
            0:       return 2'b10;
            1:       return 2'b01;
            default: return 2'b00;
        endcase
    endfunction

    // A training frame's raw has thirteen cycles, an ordinary one's nine in
    // raw[18:0], with the bits above left from the frame before.
    task automatic record(input logic from_a, input logic [1:0] decision);
        int cycles;
        cycles = 9 + 2 * extra;
        if (decisions > cycles) begin
            check("decisions in one frame", 27'(decisions), 27'(cycles));
        end else begin
            check("deciding stage", {26'b0, from_a}, {26'b0, decisions % 2 == 0});
            if (decisions < cycles)
                {expected_raw[2 * cycles - 2 * decisions], expected_raw[2 * cycles - 1 - 2 * decisions]} = decision;
            else
                expected_raw[0] = decision[1];
        end
        decisions++;
    endtask

    always @(posedge clk) begin
        if (rst_n === 1'b1 && a_amp_en === 1'b1) begin
            #(DECIDE);
            {hia, loa} = pick(1'b0);
            record(1'b1, {hia, loa});
        end
    end

    always @(negedge clk) begin
        if (rst_n === 1'b1 && b_amp_en === 1'b1) begin
            #(DECIDE);
            {hib, lob} = pick(final_bit);
            record(1'b0, {hib, lob});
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

    // --------------------------------------------------------------------------
    // Half-period checks
    // --------------------------------------------------------------------------
    // Outputs are sampled 1 ns before every clock edge.

    task automatic check_half;
        logic [4:0] want;
        want = expected(position, clk);
        check("a_amp_en", {26'b0, a_amp_en}, {26'b0, want[4]});
        check("b_amp_en", {26'b0, b_amp_en}, {26'b0, want[3]});
        check("track",    {26'b0, track},    {26'b0, want[2]});
        check("final",    {26'b0, final_bit}, {26'b0, want[1]});
        check("raw_done", {26'b0, raw_done}, {26'b0, want[0]});
        check("training", {26'b0, training}, {26'b0, position != WAITING && extra != 0});
        if (!rst_n)
            check("raw in reset", raw, '0);
        else if (position == 6 + extra && extra != 0)
            check("training raw", raw, expected_raw);
        else if (position == 6 && extra == 0)
            check("raw", {8'b0, raw[18:0]}, {8'b0, expected_raw[18:0]});
        if (^{a_amp_en, b_amp_en, track, final_bit, raw_done, raw, training} === 1'bx) begin
            unknown_outputs++;
            check("known outputs", 27'b1, 27'b0);
        end
    endtask

    initial begin
        #(HALF - 1.0);
        forever begin
            check_half();
            #(HALF);
        end
    end

    // Enables change only in the phase that does not use them
    always @(a_amp_en) if (rst_n === 1'b1) check("a_amp_en changes with clk low", {26'b0, clk}, 27'b0);
    always @(track)    if (rst_n === 1'b1) check("track changes with clk low",    {26'b0, clk}, 27'b0);
    always @(b_amp_en) if (rst_n === 1'b1) check("b_amp_en changes with clk high", {26'b0, clk}, 27'b1);
    always @(final_bit) if (rst_n === 1'b1) check("final changes with clk high",  {26'b0, clk}, 27'b1);

    // --------------------------------------------------------------------------
    // Conversion counting
    // --------------------------------------------------------------------------

    int conversions = 0;

    always @(posedge raw_done) conversions++;

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_position(input int cycle);
        while (position != cycle) begin
            @(posedge clk);
            #(1.0);
        end
    endtask

    task automatic expect_conversions(input string name, input int count);
        check(name, 27'(conversions), 27'(count));
        conversions = 0;
    endtask

    task automatic check_reset_outputs;
        check("outputs known in reset",
              {26'b0, ^{a_amp_en, b_amp_en, track, final_bit, raw_done, raw, training} !== 1'bx}, 27'b1);
        check("reset value", {a_amp_en, b_amp_en, track, final_bit, raw_done, training, 21'b0},
              {6'b001000, 21'b0});
    endtask

    // --------------------------------------------------------------------------
    // Scenarios
    // --------------------------------------------------------------------------
    // start changes away from the clock edges, so the synchroniser never
    // meets a change at its sampling edge.

    initial begin
        // Power-up reset
        rst_n = 1'b0;
        #(3.0);
        check_reset_outputs();
        cycles(3);
        #(20.0) check_reset_outputs();
        rst_n = 1'b1;
        cycles(5);
        expect_conversions("conversions while waiting", 0);

        // One conversion
        @(negedge clk) #(20.0) start = 1'b1;
        wait_position(1);
        #(30.0) start = 1'b0;
        cycles(15);
        expect_conversions("conversions after one start", 1);

        // Back to back
        @(posedge clk) #(40.0) start = 1'b1;
        wait_position(0);
        repeat (2) begin
            wait_position(1);
            wait_position(0);
        end
        wait_position(3);
        #(10.0) start = 1'b0;
        cycles(12);
        expect_conversions("conversions back to back", 3);

        // Start low between conversions
        @(negedge clk) #(5.0) start = 1'b1;
        wait_position(4);
        #(50.0) start = 1'b0;
        wait_position(WAITING);
        cycles(4);
        #(60.0) start = 1'b1;
        wait_position(2);
        #(25.0) start = 1'b0;
        cycles(12);
        expect_conversions("conversions with start low between", 2);

        // Short start low pulse inside a frame
        @(posedge clk) #(35.0) start = 1'b1;
        wait_position(2);
        @(negedge clk) #(10.0) start = 1'b0;
        cycles(2);
        #(20.0) start = 1'b1;
        wait_position(0);
        wait_position(2);
        #(10.0) start = 1'b0;
        cycles(12);
        expect_conversions("conversions over a short start low", 2);

        // Reset in mid-frame
        @(negedge clk) #(15.0) start = 1'b1;
        wait_position(3);
        @(negedge clk) #(20.0) rst_n = 1'b0;
        #(3.0) check_reset_outputs();
        cycles(2);
        #(15.0) check_reset_outputs();
        rst_n = 1'b1;
        wait_position(0);
        wait_position(2);
        #(10.0) start = 1'b0;
        cycles(12);
        expect_conversions("conversions around a mid-frame reset", 1);

`ifdef TRAINING
        // Training frames back to back and between ordinary ones, with train
        // changing inside a frame, which keeps the frame's kind
        @(negedge clk) #(25.0) train = 1'b1;
        #(10.0) start = 1'b1;
        wait_position(0);
        wait_position(4);
        #(15.0) train = 1'b0;
        wait_position(0);
        wait_position(3);
        #(15.0) train = 1'b1;
        wait_position(0);
        wait_position(1);
        wait_position(0);
        wait_position(7);
        #(10.0) train = 1'b0;
        wait_position(0);
        wait_position(2);
        #(10.0) start = 1'b0;
        cycles(14);
        expect_conversions("training and ordinary conversions", 5);
`endif

        $fdisplay(STDOUT, "unknown outputs: %0d", unknown_outputs);
        $fdisplay(STDOUT, "%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
