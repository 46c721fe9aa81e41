// Gain code to thermometer lines for the resistor array. The gain pins are
// synchronised and a new code is taken only when two successive samples
// agree, so a sample caught in the middle of skewed bit changes is never
// used. The thermometer (th[k] = code > k) is decoded ahead of the th
// register, so every line comes from a flop and one code step moves one line.

module tx_gain_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  gain,
    output logic [30:0] th
);

    logic [4:0]  gain_meta;
    logic [4:0]  gain_sample;
    logic [4:0]  gain_previous;
    logic [30:0] th_next;

    // gain synchroniser and previous sample
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_meta     <= '0;
            gain_sample   <= '0;
            gain_previous <= '0;
        end else begin
            gain_meta     <= gain;
            gain_sample   <= gain_meta;
            gain_previous <= gain_sample;
        end
    end

    // thermometer decode
    always_comb begin
        for (int k = 0; k < 31; k++)
            th_next[k] = (gain_sample > 5'(k));
    end

    // th register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            th <= '0;
        else if (gain_sample == gain_previous)
            th <= th_next;
    end

endmodule
