// =============================================================================
// model_tb.sv   Mid-tune frequency of the real-number VCO model
// =============================================================================

`timescale 1ns / 1fs

module model_tb #(
    parameter real VDD_V            = 1.8,
    parameter real TEMP_C           = 27.0,
    parameter real VTUNE_MID_V      = 0.8,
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

    real first, last, measured;
    real fit_tunes [2] = '{0.3, 1.3};

    initial begin
        vdd   = VDD_V;
        temp  = TEMP_C;
        en    = 1'b1;
        tm    = 1'b1;

        for (int code = 0; code < 4; code++) begin
            band = code;

            // tuning curve in 0.1 V steps, from which the bias noise takes
            // each step's gain
            for (int step = 3; step <= 13; step++) begin
                vtune = 0.1 * step;
                #1;
                $display("step band %0d vtune %.3f frequency_hz %.9e", code, vtune, frequency);
            end

            // frequency as the counter sees it, from the prescaled clock
            vtune = VTUNE_MID_V;
            @(posedge pclk);
            first = $realtime;
            repeat (PCLK_PERIODS) @(posedge pclk);
            last = $realtime;
            measured = 16.0 * PCLK_PERIODS / ((last - first) * 1e-9);

            $display("band %0d frequency_hz %.6e pclk_hz %.6e amplitude_v %.5f q %.4f rp_ohm %.3f",
                     code, frequency, measured, amplitude, q_tank, rp);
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
