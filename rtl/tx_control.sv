// Control logic of the transmit modulator: enable sequencing and gain decoding

module tx_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [4:0]  gain,
    output logic        bias_en,
    output logic        cmfb_en,
    output logic        lo_en,
    output logic        ready,
    output logic [30:0] th
);

    tx_sequencer sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .bias_en (bias_en),
        .cmfb_en (cmfb_en),
        .lo_en   (lo_en),
        .ready   (ready)
    );

    tx_gain_decoder gain_decoder (
        .clk   (clk),
        .rst_n (rst_n),
        .gain  (gain),
        .th    (th)
    );

endmodule
