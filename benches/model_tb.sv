// =============================================================================
// model_tb.sv   Mid-tune frequency of the real-number VCO model
// =============================================================================

`timescale 1ns / 1fs

module model_tb #(
    parameter real VDD_V            = 1.8,
    parameter real TEMP_C           = 27.0,
    parameter real VTUNE_MID_V      = 0.8,
    parameter real VTUNE_STEEP_V    = 0.35,
    parameter real VTUNE_STEP_V     = 0.1,
    parameter int  PCLK_PERIODS     = 2000
);

    real        vtune, vdd, temp;
    logic [1:0] band;
    logic       en, tm, pclk;
    real        frequency, amplitude, q_tank, rp;

    // The model bench sets the model's parameters by defparam from a
    // generated module, so the bench does not repeat their list.
    irivco_vco vco (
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
    real fit_tunes [2] = '{0.3, 1.3};

    initial begin
        vdd   = VDD_V;
        temp  = TEMP_C;
        en    = 1'b1;
        tm    = 1'b1;

        for (int code = 0; code < 4; code++) begin
            band = code;

            // gain from the model's own output where the tuning is steepest
            vtune = VTUNE_STEEP_V - VTUNE_STEP_V / 2.0;
            #1;
            low = frequency;
            vtune = VTUNE_STEEP_V + VTUNE_STEP_V / 2.0;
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
        // amplitude at the VTUNE ends, against which K_AMPLITUDE is fitted
        for (int code = 0; code < 4; code++) begin
            band = code;
            foreach (fit_tunes[k]) begin
                vtune = fit_tunes[k];
                #1;
                $display("fit band %0d vtune %.3f amplitude_v %.5f", code, vtune, amplitude);
            end
        end
        $finish;
    end

endmodule
