// ==============================================================================
// spipwl_logic.sv    Sequencer and calibration unit for the flow
// ==============================================================================

module spipwl_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        hia,
    input  logic        loa,
    input  logic        hib,
    input  logic        lob,
    input  logic        cal_en,
    input  logic [11:0] mon_code,
    input  logic        mon_valid,
    output logic        a_amp_en,
    output logic        b_amp_en,
    output logic        track,
    output logic        final_bit,
    output logic [9:0]  code,
    output logic [18:0] raw_held,
    output logic        done,
    output logic        cal_busy,
    output logic        cal_fail
);

    logic        raw_done;
    logic        train;
    logic        training;
    logic [26:0] raw;

    frame_sequencer frame (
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

    cal_unit calibration (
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
        .train     (train)
    );

endmodule
