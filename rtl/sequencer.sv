// ==============================================================================
// sequencer.sv    Conversion sequencer and raw code capture
// ==============================================================================

module frame_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        train,
    input  logic        hia,
    input  logic        loa,
    input  logic        hib,
    input  logic        lob,
    output logic        a_amp_en,
    output logic        b_amp_en,
    output logic        track,
    output logic        \final ,
    output logic        raw_done,
    output logic        training,
    output logic [26:0] raw
);

    // Waiting is state 0 and c0 to c6 are states 1 to 7, so reset clears
    // every flop except the inverted tracking flag. A training frame runs
    // two more clocks (c0 to c8), which add four cycles ahead of the final
    // bit.
    localparam logic [3:0] IDLE  = 4'd0;
    localparam logic [3:0] FIRST = 4'd1;
    localparam logic [3:0] LAST  = 4'd7;
    localparam logic [3:0] EXTRA = 4'd2;

    logic [1:0] start_sync;
    logic       go;
    logic [3:0] cycle;
    logic [3:0] cycle_next;
    logic [3:0] stretch;
    logic       frame_end;
    logic       track_n;
    logic       hold_hi;
    logic       hold_lo;
    logic [6:0] a_hi;
    logic [6:0] a_lo;
    logic [6:0] b_hi;
    logic [6:0] b_lo;

    // --------------------------------------------------------------------------
    // Frame counter
    // --------------------------------------------------------------------------
    // A frame runs to its last state and the next one starts only if start is
    // still high then, so a conversion in progress always completes. The
    // frame's kind is taken from train as it starts and held to its end.

    assign go        = start_sync[1];
    assign stretch   = training ? EXTRA : 4'd0;
    assign frame_end = cycle == IDLE || cycle == LAST + stretch;

    always_comb begin
        if (frame_end)
            cycle_next = go ? FIRST : IDLE;
        else
            cycle_next = cycle + 4'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b00;
            cycle      <= IDLE;
            training   <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            cycle      <= cycle_next;
            if (frame_end)
                training <= go && train;
        end
    end

    // At the end of a frame cycle_next is FIRST or IDLE, where all three are
    // low whatever the next frame's kind.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            b_amp_en <= 1'b0;
            \final   <= 1'b0;
            raw_done <= 1'b0;
        end else begin
            b_amp_en <= cycle_next >= 4'd2 && cycle_next <= 4'd6 + stretch;
            \final   <= cycle_next == 4'd6 + stretch;
            raw_done <= cycle_next == LAST + stretch;
        end
    end

    // --------------------------------------------------------------------------
    // Stage A and tracking controls
    // --------------------------------------------------------------------------
    // Both change on the falling edge, so they are stable while clk is high,
    // the phase in which stage A amplifies.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_amp_en <= 1'b0;
            track_n  <= 1'b0;
        end else begin
            a_amp_en <= cycle >= 4'd1 && cycle <= 4'd5 + stretch;
            track_n  <= cycle >= 4'd2 && cycle <= 4'd5 + stretch;
        end
    end

    assign track = !track_n;

    // --------------------------------------------------------------------------
    // Decision capture
    // --------------------------------------------------------------------------
    // Stage A clears its comparators shortly after clk falls, so its decision
    // is taken on the falling edge and moved to the rising-edge chains half a
    // period later. Every chain shifts on every edge, and after the rising
    // edge that starts the last state it holds one whole conversion until c0.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_hi <= 1'b0;
            hold_lo <= 1'b0;
        end else begin
            hold_hi <= hia;
            hold_lo <= loa;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_hi <= '0;
            a_lo <= '0;
            b_hi <= '0;
            b_lo <= '0;
        end else begin
            a_hi <= {a_hi[5:0], hold_hi};
            a_lo <= {a_lo[5:0], hold_lo};
            b_hi <= {b_hi[5:0], hib};
            b_lo <= {b_lo[5:0], lob};
        end
    end

    // b_lo[0] holds the unused low output of the final decision. An ordinary
    // frame fills raw[18:0], a training frame all of raw.
    assign raw = {a_hi[6], a_lo[6],
                  b_hi[6], b_lo[6], a_hi[5], a_lo[5],
                  b_hi[5], b_lo[5], a_hi[4], a_lo[4],
                  b_hi[4], b_lo[4], a_hi[3], a_lo[3],
                  b_hi[3], b_lo[3], a_hi[2], a_lo[2],
                  b_hi[2], b_lo[2], a_hi[1], a_lo[1],
                  b_hi[1], b_lo[1], a_hi[0], a_lo[0],
                  b_hi[0]};

endmodule

// ------------------------------------------------------------------------------
// Ordinary frames only
// ------------------------------------------------------------------------------
// The analog core's netlists take this one, because their benches convert
// and never train. It is frame_sequencer with train tied low.

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        hia,
    input  logic        loa,
    input  logic        hib,
    input  logic        lob,
    output logic        a_amp_en,
    output logic        b_amp_en,
    output logic        track,
    output logic        \final ,
    output logic        raw_done,
    output logic [18:0] raw
);

    logic [26:0] raw_long;

    frame_sequencer frame (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .train    (1'b0),
        .hia      (hia),
        .loa      (loa),
        .hib      (hib),
        .lob      (lob),
        .a_amp_en (a_amp_en),
        .b_amp_en (b_amp_en),
        .track    (track),
        .\final   (\final ),
        .raw_done (raw_done),
        .training (),
        .raw      (raw_long)
    );

    assign raw = raw_long[18:0];

endmodule
