// Real-number model of txmod. The baseband input passes a single pole and a
// cubic term, and the conversion conductance follows the RL bridge segments
// that th switches in, K·(Rf/Rin)·(G_RL + Gsh)/2. The output stage rises with
// a delay and one time constant once bias_en and cmfb_en are both high, and
// the LO commutates the mirrored current with efficiency eta while lo_en is high.

`timescale 1ps / 1fs

module tx_model
    import tx_model_params::*;
#(
    parameter real STEP_PS = 10.0
) (
    input  real         vin,
    input  logic        bias_en,
    input  logic        cmfb_en,
    input  logic        lo_en,
    input  logic        lo,
    input  logic [30:0] th,
    output real         i_bb,
    output real         i_rf,
    output real         gm_static
);

    localparam real STEP = STEP_PS * 1e-12;
    localparam real PI   = 3.14159265358979;

    real filtered = 0.0;
    real envelope = 0.0;
    real released_at = 0.0;
    real g_bridge;
    real cubic;

    // bridge conductance of the segments that are switched in
    // Each th line adds the step between its two codes, so a line pattern
    // that is no thermometer still gives the conductance the array would have.
    always @* begin
        g_bridge = rl_conductance(0);
        for (int k = 0; k < 31; k++)
            if (th[k])
                g_bridge += rl_conductance(k + 1) - rl_conductance(k);
    end

    // cubic term, between its values at codes 0 and 31
    always @* begin
        cubic = CUBIC_CODE0 + (CUBIC_CODE31 - CUBIC_CODE0)
              * (g_bridge - rl_conductance(0)) / (rl_conductance(31) - rl_conductance(0));
        gm_static = K_MIRROR * FEEDBACK_RATIO * (g_bridge + G_SHUNT) / 2.0;
    end

    // pole and wake-up
    always #(STEP_PS) begin
        filtered += (vin - filtered) * (1.0 - $exp(-2.0 * PI * F_POLE * STEP));

        if (!(bias_en && cmfb_en)) begin
            envelope    = 0.0;
            released_at = $realtime * 1e-12;
        end else if ($realtime * 1e-12 - released_at >= WAKE_DELAY) begin
            envelope += (1.0 - envelope) * (1.0 - $exp(-STEP / WAKE_TAU));
        end
    end

    // mirrored and commutated currents
    // ETA was measured with the LO running, so a held LO reads ETA times the
    // static current.
    always @* begin
        i_bb = envelope * gm_static * (filtered + cubic * filtered ** 3);
        i_rf = lo_en ? ETA * i_bb * (lo ? 1.0 : -1.0) : 0.0;
    end

endmodule
