// Testbench of the real-number model: DC conversion, two-tone and code sweep records

`timescale 1ps / 1fs

module tb_model;

    // LO near 5.5 GHz, 64 samples a period
    // The sample step must be exact on the femtosecond grid, or the phase of a
    // late record drifts from that of an early one.
    localparam int  SAMPLES      = 64;
    localparam real SAMPLE_PS    = 2.841;
    localparam real LO_PERIOD_PS = SAMPLES * SAMPLE_PS;

    real         vin = 0.0;
    logic        bias_en = 1'b0;
    logic        cmfb_en = 1'b0;
    logic        lo_en = 1'b0;
    logic        lo = 1'b1;
    logic [30:0] th = '1;
    real         i_bb;
    real         i_rf;
    real         gm_static;

    tx_model model (.*);

    string mode;
    string out_name;
    int    out;
    int    code;
    real   amplitude;
    real   settle_ns;
    int    periods;
    real   f_tone1;
    real   f_tone2;
    bit    tones_on = 1'b0;
    real   tones_from;

    // LO, running while lo_en is high and parked high otherwise
    always begin
        #(LO_PERIOD_PS / 2.0);
        lo = lo_en ? ~lo : 1'b1;
    end

    // two tones on the input
    always #(SAMPLE_PS)
        if (tones_on)
            vin = amplitude * ($cos(2.0 * 3.14159265358979 * f_tone1 * ($realtime - tones_from) * 1e-12)
                             + $cos(2.0 * 3.14159265358979 * f_tone2 * ($realtime - tones_from) * 1e-12));

    // count LO periods of samples, both ends included
    task automatic record(input int count, input int label);
        $fwrite(out, "%0d %.12e %.9e %.9e\n", label, $realtime * 1e-12, i_rf, i_bb);
        repeat (count * SAMPLES) begin
            #(SAMPLE_PS);
            $fwrite(out, "%0d %.12e %.9e %.9e\n", label, $realtime * 1e-12, i_rf, i_bb);
        end
    endtask

    task automatic set_code(input int value);
        th = '0;
        for (int k = 0; k < 31; k++)
            th[k] = (value > k);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", out_name)) begin
            $display("tb_model: +mode and +out are required");
            $fatal(1);
        end
        if (!$value$plusargs("code=%d", code))
            code = 31;
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 0.2;
        if (!$value$plusargs("settle_ns=%f", settle_ns))
            settle_ns = 2000.0;
        if (!$value$plusargs("periods=%d", periods))
            periods = 55;
        out = $fopen(out_name, "w");
        if (out == 0) begin
            $display("tb_model: cannot write %s", out_name);
            $fatal(1);
        end
        $fwrite(out, "case time i_rf i_bb\n");
        set_code(code);

        // every enable at once, then the LO
        bias_en = 1'b1;
        cmfb_en = 1'b1;
        lo_en   = 1'b1;

        // conversion at DC, +amplitude then -amplitude
        if (mode == "gm") begin
            vin = amplitude;
            #(settle_ns * 1e3);
            record(periods, 0);
            vin = -amplitude;
            #(settle_ns * 1e3);
            record(periods, 1);

        // Tones sit on whole numbers of cycles of the record, 4 and 5 in
        // 11000 LO periods (2 and 2.5 MHz).
        end else if (mode == "twotone") begin
            f_tone1    = 4.0 / (11000.0 * LO_PERIOD_PS * 1e-12);
            f_tone2    = 5.0 / (11000.0 * LO_PERIOD_PS * 1e-12);
            tones_from = $realtime;
            tones_on   = 1'b1;
            #(settle_ns * 1e3);
            record(periods, 0);

        // each code at DC, +amplitude then -amplitude
        end else if (mode == "sweep") begin
            for (int value = 0; value < 32; value++) begin
                set_code(value);
                vin = amplitude;
                #(settle_ns * 1e3);
                record(periods, 2 * value);
                vin = -amplitude;
                #(settle_ns * 1e3);
                record(periods, 2 * value + 1);
            end

        end else begin
            $display("tb_model: unknown mode %s", mode);
            $fatal(1);
        end

        $fclose(out);
        $finish;
    end

endmodule
