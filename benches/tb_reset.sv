// Reset test of tx_control: unknown output bits under and after rst_n

`timescale 1ps / 1fs

module tb_reset;

    localparam real PERIOD = 25ns;
    localparam int  RESET_CLOCKS = 40;
    localparam int  RUN_CLOCKS = 120;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en;
    logic [4:0]  gain;
    logic        bias_en;
    logic        cmfb_en;
    logic        lo_en;
    logic        ready;
    logic [30:0] th;

    tx_control control (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // unknown bits, counted 1 ps after every clock edge
    int  unknowns = 0;
    int  sampled_clocks = 0;
    bit  sampling = 1'b0;

    always @(posedge clk) begin
        logic [34:0] outputs;

        #1ps;
        if (sampling) begin
            outputs = {bias_en, cmfb_en, lo_en, ready, th};
            for (int k = 0; k < 35; k++)
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                    unknowns++;
            sampled_clocks++;
        end
    end

    // inputs under reset
    // Each input walks through unknown, floating and random values, and
    // some of them move on the clock edge itself.
    task automatic scramble_inputs(input int seed_start);
        int seed = seed_start;

        case ($unsigned($random(seed)) % 4)
            0: en = 1'bx;
            1: en = 1'bz;
            default: en = $random(seed);
        endcase
        for (int k = 0; k < 5; k++)
            case ($unsigned($random(seed)) % 4)
                0: gain[k] = 1'bx;
                1: gain[k] = 1'bz;
                default: gain[k] = $random(seed);
            endcase
    endtask

    initial begin
        rst_n = 1'b0;
        en = 1'bx;
        gain = 'x;
        sampling = 1'b1;

        for (int n = 0; n < RESET_CLOCKS; n++) begin
            @(posedge clk);
            if (n % 3 == 0)
                scramble_inputs(n);
            #(PERIOD * (n % 5) / 5.0);
            scramble_inputs(n + 1000);
        end

        // release mid-period with known inputs, then a full sequence and a drop
        @(negedge clk);
        en = 1'b1;
        gain = 5'd19;
        #3ns;
        rst_n = 1'b1;
        repeat (RUN_CLOCKS) @(posedge clk);
        en = 1'b0;
        gain = 5'd4;
        repeat (20) @(posedge clk);
        #2ps;

        if (sampled_clocks < RESET_CLOCKS + RUN_CLOCKS)
            $fatal(1, "tb_reset: only %0d clocks sampled", sampled_clocks);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

    initial begin
        #1ms;
        $fatal(1, "tb_reset: simulation ran past 1 ms");
    end

endmodule
