// Self-checking testbench of tx_control driving the real-number model

`timescale 1ps / 1fs

module tb_logic;
    import tx_model_params::*;

    localparam real PERIOD      = 25ns;
    localparam int  CMFB_CYCLES = 12;
    localparam int  LO_CYCLES   = 20;
    localparam real LO_HALF     = 250ps;
    localparam real SETTLE_DB   = 0.5;

    // A small input keeps the cubic term out of the current ratios below.
    localparam real VIN = 0.02;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [4:0]  gain = '0;
    logic        bias_en;
    logic        cmfb_en;
    logic        lo_en;
    logic        ready;
    logic [30:0] th;
    logic        lo = 1'b1;
    real         vin = VIN;
    real         i_bb;
    real         i_rf;
    real         gm_static;

    tx_control control (.*);
    tx_model #(.STEP_PS(1000.0)) model (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // LO, parked high while lo_en is low
    always #(LO_HALF) lo = lo_en ? ~lo : 1'b1;

    // failure count
    int failures = 0;

    function automatic void check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("%0.3f ns: %s", $realtime / 1ns, message);
        end
    endfunction

    // helpers
    function automatic logic [30:0] thermometer(input int code);
        for (int k = 0; k < 31; k++)
            thermometer[k] = (code > k);
    endfunction

    function automatic real gm_table(input int code);
        return K_MIRROR * FEEDBACK_RATIO * (rl_conductance(code) + G_SHUNT) / 2.0;
    endfunction

    function automatic bit close(input real value, input real expected, input real tolerance);
        real difference = value - expected;
        real scale = (expected < 0.0) ? -expected : expected;
        if (difference < 0.0)
            difference = -difference;
        return difference <= tolerance * scale;
    endfunction

    // Times are in ps, and half a picosecond absorbs the rounding of the sums.
    function automatic bit in_window(input real value, input real low, input real high);
        return value >= low - 0.5 && value <= high + 0.5;
    endfunction

    function automatic string nanoseconds(input real value);
        return $sformatf("%0.3f ns", value / 1ns);
    endfunction

    task automatic at_phase(input real phase);
        @(posedge clk);
        #(phase);
    endtask

    // edges of the outputs
    real bias_rise = -1.0, bias_fall = -1.0;
    real cmfb_rise = -1.0, cmfb_fall = -1.0;
    real lo_rise = -1.0, lo_fall = -1.0;
    real ready_rise = -1.0, ready_fall = -1.0;
    real th_change = -1.0;
    int  bias_rises = 0, bias_falls = 0;
    int  cmfb_rises = 0, cmfb_falls = 0;
    int  lo_rises = 0, lo_falls = 0;
    int  th_changes = 0;
    int  current_code = 0;

    always @(posedge bias_en) begin bias_rise = $realtime; bias_rises++; end
    always @(negedge bias_en) begin bias_fall = $realtime; bias_falls++; end
    always @(posedge cmfb_en) begin cmfb_rise = $realtime; cmfb_rises++; end
    always @(negedge cmfb_en) begin cmfb_fall = $realtime; cmfb_falls++; end
    always @(posedge lo_en)   begin lo_rise = $realtime; lo_rises++; end
    always @(negedge lo_en)   begin lo_fall = $realtime; lo_falls++; end
    always @(posedge ready)   ready_rise = $realtime;
    always @(negedge ready)   ready_fall = $realtime;
    always @(th)              begin th_change = $realtime; th_changes++; end

    function automatic int enable_edges();
        return bias_rises + bias_falls + cmfb_rises + cmfb_falls + lo_rises + lo_falls;
    endfunction

    // model currents
    real first_current = -1.0;
    real previous_i_bb = 0.0;
    bit  rf_positive = 1'b0;
    bit  rf_negative = 1'b0;

    always @(i_bb) begin
        if (i_bb != 0.0 && previous_i_bb == 0.0) begin
            check(bias_en && cmfb_en, "model current started with bias_en or cmfb_en low");
            if (first_current < 0.0)
                first_current = $realtime;
        end
        previous_i_bb = i_bb;
    end

    always @(i_rf) begin
        if (i_rf > 0.0)
            rf_positive = 1'b1;
        if (i_rf < 0.0)
            rf_negative = 1'b1;
        check(lo_en || i_rf == 0.0, "i_rf nonzero with lo_en low");
    end

    always @(negedge lo_en) begin
        #1ps;
        check(i_rf == 0.0, "i_rf still flowing 1 ps after lo_en fell");
    end

    // skewed code steps
    bit watch_skew = 1'b0;
    int skew_from = 0;
    int skew_to = 0;
    int mixed_samples = 0;

    always @(posedge clk)
        if (watch_skew && gain != 5'(skew_from) && gain != 5'(skew_to))
            mixed_samples++;

    // checks on every clock, half a period after the edge
    logic bias_before = 1'b0;
    logic cmfb_before = 1'b0;
    logic lo_before = 1'b0;
    int   bias_clocks = 0;
    int   cmfb_clocks = 0;
    bit   reset_since = 1'b1;

    always @(negedge rst_n)
        reset_since = 1'b1;

    always @(negedge clk) begin
        logic [34:0] outputs;
        int          moved;
        real         gm_low;
        real         gm_high;

        // Icarus reads a wide concatenation as unknown in $isunknown, so the
        // outputs are gathered in a variable first.
        outputs = {bias_en, cmfb_en, lo_en, ready, th};
        check(!$isunknown(outputs), $sformatf("unknown bit on an output of tx_control, %b", outputs));
        check(bias_en || !cmfb_en, "cmfb_en high without bias_en");
        check(cmfb_en || !lo_en, "lo_en high without cmfb_en");
        check(ready === lo_en, "ready differs from lo_en");
        check((th & (th + 31'd1)) == 31'd0, $sformatf("th %b is no thermometer code", th));
        check(lo_en || i_rf == 0.0, "i_rf nonzero with lo_en low");

        // A reset clears every enable at once, so the clock after it is left out.
        if (!reset_since) begin
            moved = int'(bias_en != bias_before) + int'(cmfb_en != cmfb_before) + int'(lo_en != lo_before);
            check(moved <= 1, $sformatf("%0d enables moved on one clock", moved));
            if (cmfb_en && !cmfb_before)
                check(bias_clocks >= CMFB_CYCLES,
                      $sformatf("cmfb_en rose after %0d clocks of bias_en", bias_clocks));
            if (lo_en && !lo_before)
                check(cmfb_clocks >= LO_CYCLES,
                      $sformatf("lo_en rose after %0d clocks of cmfb_en", cmfb_clocks));
        end

        if (watch_skew) begin
            gm_low  = gm_table(skew_from < skew_to ? skew_from : skew_to);
            gm_high = gm_table(skew_from < skew_to ? skew_to : skew_from);
            check(th == thermometer(skew_from) || th == thermometer(skew_to),
                  $sformatf("th showed %0d lines in a step from %0d to %0d", $countones(th), skew_from, skew_to));
            check(gm_static >= gm_low * (1.0 - 1e-9) && gm_static <= gm_high * (1.0 + 1e-9),
                  $sformatf("gm_static %g S outside codes %0d and %0d", gm_static, skew_from, skew_to));
        end

        bias_clocks = bias_en ? bias_clocks + 1 : 0;
        cmfb_clocks = cmfb_en ? cmfb_clocks + 1 : 0;
        bias_before = bias_en;
        cmfb_before = cmfb_en;
        lo_before   = lo_en;
        reset_since = 1'b0;
    end

    // release and drop, en at one phase against the clock
    task automatic release_and_drop(input real phase);
        string label = $sformatf("en at %s after the edge", nanoseconds(phase));
        real   samples [0:2999];
        real   en_rise;
        real   en_fall;
        real   final_i_bb;
        real   lower;
        real   upper;
        real   settled;

        at_phase(phase);
        en = 1'b1;
        en_rise = $realtime;
        first_current = -1.0;
        for (int n = 0; n < 3000; n++) begin
            #1ns;
            samples[n] = i_bb;
        end

        check(in_window(bias_rise - en_rise, 50ns, 75ns),
              $sformatf("%s: bias_en rose %s after en, not 50 to 75 ns", label, nanoseconds(bias_rise - en_rise)));
        check(in_window(cmfb_rise - bias_rise, CMFB_CYCLES * PERIOD, CMFB_CYCLES * PERIOD),
              $sformatf("%s: cmfb_en rose %s after bias_en", label, nanoseconds(cmfb_rise - bias_rise)));
        check(in_window(lo_rise - cmfb_rise, LO_CYCLES * PERIOD, LO_CYCLES * PERIOD),
              $sformatf("%s: lo_en rose %s after cmfb_en", label, nanoseconds(lo_rise - cmfb_rise)));
        check(ready_rise == lo_rise && ready_rise > en_rise, $sformatf("%s: ready did not rise with lo_en", label));
        check(first_current >= cmfb_rise && cmfb_rise > en_rise,
              $sformatf("%s: model current started at %s, cmfb_en at %s",
                        label, nanoseconds(first_current), nanoseconds(cmfb_rise)));

        // settling to within 0.5 dB of the final current
        final_i_bb = samples[2999];
        lower = final_i_bb * 10.0 ** (-SETTLE_DB / 20.0);
        upper = final_i_bb * 10.0 ** (SETTLE_DB / 20.0);
        settled = en_rise;
        for (int n = 0; n < 3000; n++)
            if (samples[n] < lower || samples[n] > upper)
                settled = en_rise + (n + 2) * 1ns;
        check(final_i_bb > 0.0, $sformatf("%s: no model current with every enable high", label));
        check(settled - en_rise < 1us,
              $sformatf("%s: i_bb within 0.5 dB only %s after en", label, nanoseconds(settled - en_rise)));

        rf_positive = 1'b0;
        rf_negative = 1'b0;
        #20ns;
        check(rf_positive && rf_negative, $sformatf("%s: i_rf does not follow the LO", label));

        at_phase(phase);
        en = 1'b0;
        en_fall = $realtime;
        #500ns;

        check(in_window(lo_fall - en_fall, 50ns, 75ns),
              $sformatf("%s: lo_en fell %s after en, not 50 to 75 ns", label, nanoseconds(lo_fall - en_fall)));
        check(ready_fall == lo_fall, $sformatf("%s: ready did not fall with lo_en", label));
        check(in_window(cmfb_fall - lo_fall, PERIOD, PERIOD),
              $sformatf("%s: cmfb_en fell %s after lo_en", label, nanoseconds(cmfb_fall - lo_fall)));
        check(in_window(bias_fall - cmfb_fall, PERIOD, PERIOD),
              $sformatf("%s: bias_en fell %s after cmfb_en", label, nanoseconds(bias_fall - cmfb_fall)));
        check(i_rf == 0.0 && i_bb == 0.0, $sformatf("%s: model current left after the drop", label));
    endtask

    // en falls while cmfb_en is counted
    task automatic fall_in_cmfb_count();
        int  cmfb_before_count = cmfb_rises;
        real en_fall;

        at_phase(7ns);
        en = 1'b1;
        #200ns;
        check(bias_en && !cmfb_en, "cmfb count: not counting towards cmfb_en");
        at_phase(10ns);
        en = 1'b0;
        en_fall = $realtime;
        #1us;

        check(cmfb_rises == cmfb_before_count, "cmfb count: cmfb_en rose although en fell during its count");
        check(!bias_en && in_window(bias_fall - en_fall, 50ns, 75ns),
              $sformatf("cmfb count: bias_en fell %s after en, not 50 to 75 ns", nanoseconds(bias_fall - en_fall)));
    endtask

    // en falls while lo_en is counted
    task automatic fall_in_lo_count();
        int  lo_before_count = lo_rises;
        real en_fall;

        at_phase(16ns);
        en = 1'b1;
        #650ns;
        check(cmfb_en && !lo_en, "lo count: not counting towards lo_en");
        at_phase(20ns);
        en = 1'b0;
        en_fall = $realtime;
        #1us;

        check(lo_rises == lo_before_count, "lo count: lo_en rose although en fell during its count");
        check(in_window(cmfb_fall - en_fall, 50ns, 75ns),
              $sformatf("lo count: cmfb_en fell %s after en, not 50 to 75 ns", nanoseconds(cmfb_fall - en_fall)));
        check(!bias_en && in_window(bias_fall - cmfb_fall, PERIOD, PERIOD),
              $sformatf("lo count: bias_en fell %s after cmfb_en", nanoseconds(bias_fall - cmfb_fall)));
    endtask

    // en low for a clock or two, so it rises again during the drop
    // Levels count the enables that are high, 1 for bias_en up to 3 for lo_en.
    function automatic real rise_of(input int level);
        return level == 1 ? bias_rise : level == 2 ? cmfb_rise : lo_rise;
    endfunction

    function automatic real fall_of(input int level);
        return level == 1 ? bias_fall : level == 2 ? cmfb_fall : lo_fall;
    endfunction

    function automatic int falls_of(input int level);
        return level == 1 ? bias_falls : level == 2 ? cmfb_falls : lo_falls;
    endfunction

    task automatic low_pulse(input real high_time, input int low_clocks);
        string label = $sformatf("en low for %0d clocks, %s after en", low_clocks, nanoseconds(high_time));
        int    level;
        int    kept;
        int    falls [1:3];
        int    counts [1:3] = '{1, CMFB_CYCLES, LO_CYCLES};
        real   en_rise;
        real   en_fall;

        at_phase(3ns);
        en = 1'b1;
        #(high_time);
        at_phase(10ns);
        level = int'(bias_en) + int'(cmfb_en) + int'(lo_en);
        kept = (level > low_clocks) ? level - low_clocks : 0;
        for (int k = 1; k <= 3; k++)
            falls[k] = falls_of(k);
        en = 1'b0;
        en_fall = $realtime;
        #(low_clocks * PERIOD);
        en = 1'b1;
        en_rise = $realtime;
        #1.5us;

        check(level > 0, $sformatf("%s: nothing released before the pulse", label));
        if (level > 0)
            check(in_window(fall_of(level) - en_fall, 50ns, 75ns),
                  $sformatf("%s: first drop %s after en, not 50 to 75 ns",
                            label, nanoseconds(fall_of(level) - en_fall)));
        for (int k = 1; k <= 3; k++)
            check(falls_of(k) - falls[k] == int'(k > kept && k <= level),
                  $sformatf("%s: enable %0d fell %0d times", label, k, falls_of(k) - falls[k]));

        // The synchronised en rises one clock after the edge that first
        // samples en, so a release N clocks after it lands N clocks plus
        // 25 to 50 ns after en.
        check(in_window(rise_of(kept + 1) - en_rise,
                        counts[kept + 1] * PERIOD + 25ns, counts[kept + 1] * PERIOD + 50ns),
              $sformatf("%s: enable %0d rose again %s after en",
                        label, kept + 1, nanoseconds(rise_of(kept + 1) - en_rise)));
        for (int k = kept + 2; k <= 3; k++)
            check(in_window(rise_of(k) - rise_of(k - 1), counts[k] * PERIOD, counts[k] * PERIOD),
                  $sformatf("%s: enable %0d rose %s after enable %0d",
                            label, k, nanoseconds(rise_of(k) - rise_of(k - 1)), k - 1));
        check(lo_en && ready, $sformatf("%s: not ready again", label));

        en = 1'b0;
        #300ns;
    endtask

    // en toggled at random, the order rules watched on every clock
    task automatic random_toggles(input int count);
        int seed = 31;
        int span;

        repeat (count) begin
            span = ($random(seed) & 1) ? 1100000 : 90000;
            #(($unsigned($random(seed)) % span) * 1ps);
            en = ~en;
        end

        en = 1'b1;
        #1.2us;
        check(bias_en && cmfb_en && lo_en && ready, "random toggles: not ready 1.2 us after en");
        en = 1'b0;
        #200ns;
        check(!bias_en && !cmfb_en && !lo_en && !ready, "random toggles: not off 200 ns after en fell");
    endtask

    // rst_n pulled low after en, with en and gain moving under it
    task automatic enable_under_reset(input real high_time);
        string label = $sformatf("reset %s after en", nanoseconds(high_time));
        int    seed = 5;
        int    edges;
        int    changes;
        real   release_time;

        at_phase(4ns);
        en = 1'b1;
        #(high_time);
        at_phase(9ns);
        rst_n = 1'b0;
        #1ps;
        check(!bias_en && !cmfb_en && !lo_en && !ready && th == '0,
              $sformatf("%s: outputs not cleared at once", label));

        edges = enable_edges();
        changes = th_changes;
        repeat (40) begin
            #(($unsigned($random(seed)) % 20000) * 1ps + 5ns);
            en = $random(seed);
            gain = $random(seed);
        end
        en = 1'b1;
        gain = 5'd20;
        at_phase(12.5ns);
        check(enable_edges() == edges && th_changes == changes, $sformatf("%s: an output moved under reset", label));

        rst_n = 1'b1;
        release_time = $realtime;
        #1.2us;

        check(in_window(bias_rise - release_time, 50ns, 75ns),
              $sformatf("%s: bias_en rose %s after rst_n, not 50 to 75 ns",
                        label, nanoseconds(bias_rise - release_time)));
        check(in_window(cmfb_rise - bias_rise, CMFB_CYCLES * PERIOD, CMFB_CYCLES * PERIOD),
              $sformatf("%s: cmfb_en rose %s after bias_en", label, nanoseconds(cmfb_rise - bias_rise)));
        check(in_window(lo_rise - cmfb_rise, LO_CYCLES * PERIOD, LO_CYCLES * PERIOD),
              $sformatf("%s: lo_en rose %s after cmfb_en", label, nanoseconds(lo_rise - cmfb_rise)));
        check(ready && ready_rise == lo_rise, $sformatf("%s: ready did not rise with lo_en", label));
        check(th == thermometer(20), $sformatf("%s: th shows %0d lines for code 20", label, $countones(th)));
        current_code = 20;

        en = 1'b0;
        #300ns;
    endtask

    // one gain step
    task automatic step_code(input int code, input real phase);
        int  from = current_code;
        int  changes;
        real gm_from = gm_static;
        real changed_at;

        at_phase(phase);
        changes = th_changes;
        gain = code;
        changed_at = $realtime;
        #150ns;

        check(th == thermometer(code), $sformatf("code %0d: th shows %0d lines", code, $countones(th)));
        if (code != from) begin
            check(th_changes - changes == 1,
                  $sformatf("code %0d from %0d: th moved %0d times", code, from, th_changes - changes));
            check(in_window(th_change - changed_at, 75ns, 100ns),
                  $sformatf("code %0d from %0d: th moved %s after gain, not 75 to 100 ns",
                            code, from, nanoseconds(th_change - changed_at)));
        end
        check(close(gm_static, gm_table(code), 1e-9),
              $sformatf("code %0d: gm_static %g S, table %g S", code, gm_static, gm_table(code)));
        if (code > from)
            check(gm_static > gm_from, $sformatf("code %0d from %0d: gm_static did not rise", code, from));
        if (code < from)
            check(gm_static < gm_from, $sformatf("code %0d from %0d: gm_static did not fall", code, from));
        current_code = code;
    endtask

    task automatic sweep_codes();
        real phases [0:4] = '{1ps, 5ns, 12.5ns, 20ns, 24.999ns};

        step_code(0, 3ns);
        for (int code = 1; code < 32; code++)
            step_code(code, phases[code % 5]);
        for (int code = 30; code >= 0; code--)
            step_code(code, phases[code % 5]);

        step_code(31, 1ps);
        step_code(0, 24.999ns);
        step_code(16, 12.5ns);
        step_code(15, 6ns);
        step_code(7, 18ns);
        step_code(23, 2ns);
    endtask

    // code changes while the LO runs
    task automatic code_change_in_burst();
        int  codes [0:2] = '{9, 22, 23};
        int  edges;
        real ratio;

        step_code(31, 2ns);
        at_phase(5ns);
        en = 1'b1;
        #2us;
        check(ready, "burst: not ready");

        edges = enable_edges();
        ratio = i_bb / gm_static;
        foreach (codes[n]) begin
            step_code(codes[n], 4ns + n * 7ns);
            check(close(i_bb / gm_static, ratio, 1e-2),
                  $sformatf("burst: i_bb does not follow gm_static at code %0d", codes[n]));
            rf_positive = 1'b0;
            rf_negative = 1'b0;
            #20ns;
            check(rf_positive && rf_negative, $sformatf("burst: i_rf does not follow the LO at code %0d", codes[n]));
        end
        check(enable_edges() == edges, "burst: an enable moved on a code change");
    endtask

    // 15 to 16 and back with the bits spread over a clock edge
    // The first split bits in the given order move just ahead of an edge,
    // the others just after it, so the edge catches a mixed code.
    task automatic skewed_step(input int to, input bit msb_first, input int split);
        string      label = $sformatf("skewed step %0d to %0d, %s first, %0d bits ahead",
                                      current_code, to, msb_first ? "msb" : "lsb", split);
        logic [4:0] target = 5'(to);
        int         bit_index;
        int         changes;
        int         mixed_before;
        real        elapsed = 0.0;
        real        moment;

        skew_from = current_code;
        skew_to = to;
        changes = th_changes;
        mixed_before = mixed_samples;
        @(posedge clk);
        watch_skew = 1'b1;
        for (int i = 0; i < 5; i++) begin
            bit_index = msb_first ? 4 - i : i;
            moment = (i < split) ? PERIOD - (split - i) * 1ns : PERIOD + (i - split + 1) * 1ns;
            #(moment - elapsed);
            elapsed = moment;
            gain[bit_index] = target[bit_index];
        end
        #200ns;
        watch_skew = 1'b0;

        check(mixed_samples > mixed_before, $sformatf("%s: no mixed sample was caught", label));
        check(th == thermometer(to), $sformatf("%s: th shows %0d lines", label, $countones(th)));
        check(th_changes - changes == 1, $sformatf("%s: th moved %0d times", label, th_changes - changes));
        current_code = to;
    endtask

    // Every bit moves at its own random time within 20 ns, which is less
    // than a period, so a mixed sample lasts one clock at most.
    task automatic random_skew(input int trials);
        int         seed = 17;
        int         order [0:4];
        real        moments [0:4];
        logic [4:0] target;
        real        start;
        real        elapsed;
        int         changes;
        int         swap;
        real        swap_time;
        int         mixed_before = mixed_samples;

        repeat (trials) begin
            skew_from = current_code;
            skew_to = (current_code == 15) ? 16 : 15;
            target = 5'(skew_to);
            changes = th_changes;
            start = ($unsigned($random(seed)) % 25000) * 1ps;
            for (int i = 0; i < 5; i++) begin
                order[i] = i;
                moments[i] = start + ($unsigned($random(seed)) % 20000) * 1ps;
            end
            for (int i = 1; i < 5; i++)
                for (int j = i; j > 0 && moments[j] < moments[j - 1]; j--) begin
                    swap_time = moments[j];
                    moments[j] = moments[j - 1];
                    moments[j - 1] = swap_time;
                    swap = order[j];
                    order[j] = order[j - 1];
                    order[j - 1] = swap;
                end

            @(posedge clk);
            watch_skew = 1'b1;
            elapsed = 0.0;
            for (int i = 0; i < 5; i++) begin
                #(moments[i] - elapsed);
                elapsed = moments[i];
                gain[order[i]] = target[order[i]];
            end
            #150ns;
            watch_skew = 1'b0;

            check(th == thermometer(skew_to),
                  $sformatf("random skew to %0d: th shows %0d lines", skew_to, $countones(th)));
            check(th_changes - changes == 1,
                  $sformatf("random skew to %0d: th moved %0d times", skew_to, th_changes - changes));
            current_code = skew_to;
        end
        check(mixed_samples > mixed_before, "random skew: no mixed sample was caught");
    endtask

    // test sequence
    initial begin
        at_phase(10ns);
        rst_n = 1'b1;
        step_code(31, 5ns);

        release_and_drop(0ps);
        release_and_drop(1ps);
        release_and_drop(6.25ns);
        release_and_drop(12.5ns);
        release_and_drop(18.75ns);
        release_and_drop(24.999ns);

        fall_in_cmfb_count();
        fall_in_lo_count();
        low_pulse(1us, 1);
        low_pulse(1us, 2);
        low_pulse(1us, 3);
        low_pulse(650ns, 1);
        low_pulse(650ns, 2);
        low_pulse(200ns, 1);
        random_toggles(400);

        enable_under_reset(200ns);
        enable_under_reset(600ns);
        enable_under_reset(1.5us);

        sweep_codes();
        code_change_in_burst();

        // skew with the LO running
        step_code(15, 8ns);
        for (int msb_first = 0; msb_first < 2; msb_first++)
            for (int split = 1; split < 5; split++) begin
                skewed_step(16, msb_first, split);
                skewed_step(15, msb_first, split);
            end
        random_skew(400);
        check(ready, "skew: ready lost during the code steps");

        en = 1'b0;
        #300ns;

        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #5ms;
        $fatal(1, "tb_logic: simulation ran past 5 ms");
    end

endmodule
