// =============================================================================
// model_tb.sv   Mid-tune frequency of the real-number VCO model
// =============================================================================

`timescale 1ns / 1fs

module model_tb #(
    parameter real VDD_V            = 1.8,
    parameter real TEMP_C           = 27.0,
    parameter real VTUNE_MID_V      = 0.8,
    parameter real VTUNE_STEP_V     = 0.1,
    parameter int  PCLK_PERIODS     = 2000,

    // model parameters, passed on unchanged
    parameter real VDD_REF_V        = 1.8,
    parameter real TEMP_REF_C       = 27.0,
    parameter real L_H              = 2.0600e-9,
    parameter real RS_OHM           = 3.641,
    parameter real RS_PER_K         = 3.5000e-3,
    parameter real C_REST_F         = 1.9834e-12,
    parameter real C_LSB_F          = 6.4194e-13,
    parameter real C_MSB_F          = 1.3242e-12,
    parameter real C_BLOCK_F        = 1.0189e-11,
    parameter real C_GATE_MIN_F     = 4.8249e-12,
    parameter real C_GATE_SPAN_F    = 2.0431e-12,
    parameter real C_GATE_SLOPE_F   = 9.6100e-13,
    parameter real V_MID_V          = -0.05674,
    parameter real V_WIDTH_V        = 0.2429,
    parameter real V_BIAS_V         = 0.3633,
    parameter real V_BIAS_PER_V     = 6.7600e-3,
    parameter real V_BIAS_PER_K     = -1.7770e-4,
    parameter real I_TAIL_A         = 6.2257e-3,
    parameter real I_TAIL_PER_V     = 0.1037,
    parameter real I_TAIL_PER_K     = 2.6043e-4,
    parameter real TAIL_UNITS       = 32.0,
    parameter real Q_GATE           = 2.568,
    parameter real Q_GATE_PER_V     = -2.993,
    parameter real Q_GATE_MIN       = 0.5,
    parameter real R_OTHER_OHM      = 1.0e12,
    parameter real A_MAX_V          = 1.082,
    parameter real A_MAX_PER_V      = 0.0831
);

    real        vtune, vdd, temp;
    logic [1:0] band;
    logic       en, tm, pclk;
    real        frequency, amplitude, q_tank, rp;

    irivco_vco #(
        .VDD_REF_V      (VDD_REF_V),
        .TEMP_REF_C     (TEMP_REF_C),
        .L_H            (L_H),
        .RS_OHM         (RS_OHM),
        .RS_PER_K       (RS_PER_K),
        .C_REST_F       (C_REST_F),
        .C_LSB_F        (C_LSB_F),
        .C_MSB_F        (C_MSB_F),
        .C_BLOCK_F      (C_BLOCK_F),
        .C_GATE_MIN_F   (C_GATE_MIN_F),
        .C_GATE_SPAN_F  (C_GATE_SPAN_F),
        .C_GATE_SLOPE_F (C_GATE_SLOPE_F),
        .V_MID_V        (V_MID_V),
        .V_WIDTH_V      (V_WIDTH_V),
        .V_BIAS_V       (V_BIAS_V),
        .V_BIAS_PER_V   (V_BIAS_PER_V),
        .V_BIAS_PER_K   (V_BIAS_PER_K),
        .I_TAIL_A       (I_TAIL_A),
        .I_TAIL_PER_V   (I_TAIL_PER_V),
        .I_TAIL_PER_K   (I_TAIL_PER_K),
        .TAIL_UNITS     (TAIL_UNITS),
        .Q_GATE         (Q_GATE),
        .Q_GATE_PER_V   (Q_GATE_PER_V),
        .Q_GATE_MIN     (Q_GATE_MIN),
        .R_OTHER_OHM    (R_OTHER_OHM),
        .A_MAX_V        (A_MAX_V),
        .A_MAX_PER_V    (A_MAX_PER_V)
    ) vco (
        .vtune       (vtune),
        .band        (band),
        .vdd         (vdd),
        .temp        (temp),
        .en          (en),
        .tm          (tm),
        .freq_hz     (frequency),
        .amplitude_v (amplitude),
        .q_tank      (q_tank),
        .rp_ohm      (rp),
        .pclk        (pclk)
    );

    real low, high, first, last, measured;

    initial begin
        vdd   = VDD_V;
        temp  = TEMP_C;
        en    = 1'b1;
        tm    = 1'b1;

        for (int code = 0; code < 4; code++) begin
            band = code;

            // gain from the model's own output, either side of mid-tune
            vtune = VTUNE_MID_V - VTUNE_STEP_V / 2.0;
            #1;
            low = frequency;
            vtune = VTUNE_MID_V + VTUNE_STEP_V / 2.0;
            #1;
            high = frequency;

            // frequency as the counter sees it, from the prescaled clock
            vtune = VTUNE_MID_V;
            @(posedge pclk);
            first = $realtime;
            repeat (PCLK_PERIODS) @(posedge pclk);
            last = $realtime;
            measured = 16.0 * PCLK_PERIODS / ((last - first) * 1e-9);

            $display("band %0d frequency_hz %.6e pclk_hz %.6e amplitude_v %.5f q %.4f rp_ohm %.3f gain_hz_per_v %.6e",
                     code, frequency, measured, amplitude, q_tank, rp,
                     (high - low) / VTUNE_STEP_V);
        end
        $finish;
    end

endmodule
