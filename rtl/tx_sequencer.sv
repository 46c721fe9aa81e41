// Power-up sequencer for the transmit modulator. After a two-flop synchroniser
// on en we raise bias_en, then cmfb_en CMFB_CYCLES clocks later and lo_en with
// ready LO_CYCLES clocks after that. On en low they drop in reverse order, one
// per clock. The enables hold the state, and a change of en mid-sequence
// carries on from wherever the sequence stands.

module tx_sequencer #(
    parameter int CMFB_CYCLES = 12,
    parameter int LO_CYCLES   = 20
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic cmfb_en,
    output logic lo_en,
    output logic ready
);

    localparam int COUNT_MAX   = (CMFB_CYCLES > LO_CYCLES) ? CMFB_CYCLES : LO_CYCLES;
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    logic                   en_meta;
    logic                   en_sync;
    logic [COUNT_WIDTH-1:0] count;

    // enable synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // release and drop
    // bias_en is set straight from en_sync, so en to bias_en is at most
    // three clock periods.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            cmfb_en <= 1'b0;
            lo_en   <= 1'b0;
            ready   <= 1'b0;
            count   <= '0;
        end else if (en_sync) begin
            if (!bias_en) begin
                bias_en <= 1'b1;
                count   <= '0;
            end else if (!cmfb_en) begin
                if (count == COUNT_WIDTH'(CMFB_CYCLES - 1)) begin
                    cmfb_en <= 1'b1;
                    count   <= '0;
                end else begin
                    count <= count + 1'b1;
                end
            end else if (!lo_en) begin
                if (count == COUNT_WIDTH'(LO_CYCLES - 1)) begin
                    lo_en <= 1'b1;
                    ready <= 1'b1;
                    count <= '0;
                end else begin
                    count <= count + 1'b1;
                end
            end
        end else begin
            count <= '0;
            if (lo_en) begin
                lo_en <= 1'b0;
                ready <= 1'b0;
            end else if (cmfb_en) begin
                cmfb_en <= 1'b0;
            end else begin
                bias_en <= 1'b0;
            end
        end
    end

endmodule
