// =============================================================================
// irivco_vco.sv   Real-number model of the irivco VCO
// =============================================================================

`timescale 1ns / 1fs

// Defaults are the model bench's fit at tt, 1.8 V, 27 C on the extracted blocks.
module irivco_vco #(
    // reference point of the characterisation
    parameter real VDD_REF_V        = 1.8,
    parameter real TEMP_REF_C       = 27.0,

    // spiral, series branch
    parameter real L_H              = 2.0600e-9,
    parameter real RS_OHM           = 3.641,
    parameter real RS_PER_K         = 3.5000e-3,

    // capacitance a side: all but the bank and the varactor branch
    parameter real C_REST_F         = 2.9309e-12,
    parameter real C_LSB_F          = 5.6989e-13,
    parameter real C_MSB_F          = 1.1690e-12,

    // The gates take most of the tank's swing, and the transistors' tuning
    // curve under it is flatter than gate_large's averaging of the fitted
    // C-V gives. A factor on the gates' swing and a capacitance a side are
    // fitted together from settled transients at the VTUNE ends. The factor
    // comes out near 2 to 3 and is a fit, not a measured swing.
    parameter real K_SWING          = 2.48,
    parameter real C_SWING_F        = 3.6305e-14,

    // varactor branch a side: MIM block in series with the gate node, whose
    // capacitance against the gate-to-well voltage Vgw is
    // C_GATE_MIN + C_GATE_SPAN (1 + tanh((Vgw - V_MID) / V_WIDTH)) / 2 + C_GATE_SLOPE Vgw
    parameter real C_BLOCK_F        = 2.5155e-11,
    parameter real C_GATE_MIN_F     = 1.7370e-12,
    parameter real C_GATE_SPAN_F    = 1.6130e-12,
    parameter real C_GATE_SLOPE_F   = 2.8145e-13,
    parameter real V_MID_V          = 0.4191,
    parameter real V_WIDTH_V        = 0.3836,

    // varactor gate bias
    parameter real V_BIAS_V         = 1.234,
    parameter real V_BIAS_PER_V     = 3.2000e-3,
    parameter real V_BIAS_PER_K     = 2.1000e-5,

    // tail current of band 0 (32 units; B0 adds 2 and B1 adds 4), with its
    // relative slopes per volt and per kelvin
    parameter real I_TAIL_A         = 6.2266e-3,
    parameter real I_TAIL_PER_V     = 0.1015,
    parameter real I_TAIL_PER_K     = 2.5618e-4,
    parameter real TAIL_UNITS       = 32.0,

    // gate node quality factor, a straight line in the gate-to-well voltage
    parameter real Q_GATE           = 6.691,
    parameter real Q_GATE_PER_V     = -3.047,
    parameter real Q_GATE_MIN       = 0.5,

    // Tank loss besides the spiral and the varactor branches, differential.
    // The .ac cannot part it from the pairs' negative conductance, so the
    // bench leaves it out and the model's Q and amplitude are upper estimates.
    parameter real R_OTHER_OHM      = 1.0e12,

    // headroom: largest differential peak amplitude
    parameter real A_MAX_V          = 1.082,
    parameter real A_MAX_PER_V      = 0.0831,

    // amplitude over the current-limited (4/pi) I Rp, fitted from settled
    // transients at the VTUNE ends; the tail node's capacitance lets the
    // pairs carry more than the DC tail current at the swing's peaks
    parameter real K_AMPLITUDE      = 1.04
) (
    input  real        vtune,
    input  logic [1:0] band,
    input  real        vdd,
    input  real        temp,
    input  logic       en,
    input  logic       tm,
    output real        freq_hz,
    output real        amplitude_v,
    output real        q_tank,
    output real        rp_ohm,
    output logic       pclk
);

    localparam real PI     = 3.14159265358979;
    localparam int  ANGLES = 64;
    localparam int  PASSES = 8;

    // =========================================================================
    // Varactor branch
    // =========================================================================

    function automatic real gate_capacitance(input real gate_to_well);
        return C_GATE_MIN_F
             + C_GATE_SPAN_F * (1.0 + $tanh((gate_to_well - V_MID_V) / V_WIDTH_V)) / 2.0
             + C_GATE_SLOPE_F * gate_to_well;
    endfunction

    function automatic real gate_conductance(input real w, input real gate_to_well);
        real q;
        q = Q_GATE + Q_GATE_PER_V * gate_to_well;
        if (q < Q_GATE_MIN) q = Q_GATE_MIN;
        return w * gate_capacitance(gate_to_well) / q;
    endfunction

    // Large-signal gate node for a sine of peak `swing` about `bias`: the
    // fundamental of its current, which weights C and G by 2 cos^2
    real gate_c, gate_g;

    task automatic gate_large(input real w, input real bias, input real swing);
        real theta, weight, v;
        gate_c = 0.0;
        gate_g = 0.0;
        for (int i = 0; i < ANGLES; i++) begin
            theta  = 2.0 * PI * (i + 0.5) / ANGLES;
            weight = 2.0 * $cos(theta) ** 2 / ANGLES;
            v      = bias + swing * $sin(theta);
            gate_c += weight * gate_capacitance(v);
            gate_g += weight * gate_conductance(w, v);
        end
    endtask

    // Block (j w Cb) in series with the gate node (G + j w C): the branch's
    // capacitance and conductance as seen from the tank
    real branch_c, branch_g;

    task automatic branch(input real w, input real g, input real c);
        real denominator;
        denominator = g * g + (w * (C_BLOCK_F + c)) ** 2;
        branch_c = C_BLOCK_F * (g * g + w * w * c * (C_BLOCK_F + c)) / denominator;
        branch_g = (w * C_BLOCK_F) ** 2 * g / denominator;
    endtask

    // =========================================================================
    // Tank
    // =========================================================================

    real rs, bias, units, i_tail, a_max;
    real omega, c_side, gate_swing, g_tank, rp, amplitude;

    always @(vtune or band or vdd or temp or en) begin
        rs     = RS_OHM * (1.0 + RS_PER_K * (temp - TEMP_REF_C));
        bias   = V_BIAS_V + V_BIAS_PER_V * (vdd - VDD_REF_V)
               + V_BIAS_PER_K * (temp - TEMP_REF_C);
        units  = TAIL_UNITS + 2.0 * band[0] + 4.0 * band[1];
        i_tail = I_TAIL_A * units / TAIL_UNITS
               * (1.0 + I_TAIL_PER_V * (vdd - VDD_REF_V) + I_TAIL_PER_K * (temp - TEMP_REF_C));
        a_max  = A_MAX_V + A_MAX_PER_V * (vdd - VDD_REF_V);

        // Frequency, amplitude and the varactor's swing depend on each
        // other, so a few passes settle them from the small-signal tank.
        amplitude = 0.0;
        omega     = 2.0 * PI * 2.0e9;
        for (int pass = 0; pass < PASSES; pass++) begin
            gate_swing = K_SWING * amplitude / 2.0 * C_BLOCK_F
                       / (C_BLOCK_F + gate_capacitance(bias - vtune));
            gate_large(omega, bias - vtune, gate_swing);
            branch(omega, gate_g, gate_c);
            c_side = C_REST_F + C_LSB_F * band[0] + C_MSB_F * band[1] + branch_c + C_SWING_F;

            // w^2 = 1/(L C) - (Rs/L)^2 with the two sides in series
            omega = $sqrt(2.0 / (L_H * c_side) - (rs / L_H) ** 2);

            // parallel loss, differential: spiral, the two branches in
            // series, the rest
            g_tank = rs / (omega * L_H) ** 2 + branch_g / 2.0 + 1.0 / R_OTHER_OHM;
            rp     = 1.0 / g_tank;

            amplitude = K_AMPLITUDE * 4.0 / PI * i_tail * rp;
            if (amplitude > a_max) amplitude = a_max;
        end

        freq_hz     = en ? omega / (2.0 * PI) : 0.0;
        amplitude_v = en ? amplitude : 0.0;
        q_tank      = rp / (omega * L_H);
        rp_ohm      = rp;
    end

    // =========================================================================
    // Prescaled clock
    // =========================================================================

    // The prescaler divides by 16 and is held low while TM is low.
    initial pclk = 1'b0;

    always begin
        if (tm && en && freq_hz > 0.0) begin
            #(8.0e9 / freq_hz) pclk = ~pclk;
        end else begin
            pclk = 1'b0;
            @(tm or en or freq_hz);
        end
    end

endmodule
