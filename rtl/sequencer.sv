// ==============================================================================
// sequencer.sv    Conversion sequencer and raw code capture
// ==============================================================================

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

    // Waiting is state 0 and c0 to c6 are states 1 to 7, so reset clears
    // every flop except the inverted tracking flag.
    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] FIRST = 3'd1;
    localparam logic [2:0] LAST  = 3'd7;

    logic [1:0] start_sync;
    logic       go;
    logic [2:0] cycle;
    logic [2:0] cycle_next;
    logic       track_n;
    logic       hold_hi;
    logic       hold_lo;
    logic [4:0] a_hi;
    logic [4:0] a_lo;
    logic [4:0] b_hi;
    logic [4:0] b_lo;

    // --------------------------------------------------------------------------
    // Frame counter
    // --------------------------------------------------------------------------
    // A frame runs c0 to c6 and the next one starts only if start is still
    // high at the end of c6, so a conversion in progress always completes.

    assign go = start_sync[1];

    always_comb begin
        if (cycle == LAST || cycle == IDLE)
            cycle_next = go ? FIRST : IDLE;
        else
            cycle_next = cycle + 3'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b00;
            cycle      <= IDLE;
            b_amp_en   <= 1'b0;
            \final     <= 1'b0;
            raw_done   <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            cycle      <= cycle_next;
            b_amp_en   <= cycle_next >= 3'd2 && cycle_next <= 3'd6;
            \final     <= cycle_next == 3'd6;
            raw_done   <= cycle_next == LAST;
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
            a_amp_en <= cycle >= 3'd1 && cycle <= 3'd5;
            track_n  <= cycle >= 3'd2 && cycle <= 3'd5;
        end
    end

    assign track = !track_n;

    // --------------------------------------------------------------------------
    // Decision capture
    // --------------------------------------------------------------------------
    // Stage A clears its comparators shortly after clk falls, so its decision
    // is taken on the falling edge and moved to the rising-edge chains half a
    // period later. Every chain shifts on every edge, and after the rising
    // edge that starts c6 it holds one whole conversion until c0.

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
            a_hi <= {a_hi[3:0], hold_hi};
            a_lo <= {a_lo[3:0], hold_lo};
            b_hi <= {b_hi[3:0], hib};
            b_lo <= {b_lo[3:0], lob};
        end
    end

    // b_lo[0] holds the unused low output of the final decision
    assign raw = {a_hi[4], a_lo[4], b_hi[4], b_lo[4],
                  a_hi[3], a_lo[3], b_hi[3], b_lo[3],
                  a_hi[2], a_lo[2], b_hi[2], b_lo[2],
                  a_hi[1], a_lo[1], b_hi[1], b_lo[1],
                  a_hi[0], a_lo[0], b_hi[0]};

endmodule
