// =============================================================================
// freq_counter_tb.sv   Self-checking bench of the test-mode counter
// =============================================================================

`timescale 1ns / 1fs

module freq_counter_tb;

    // =========================================================================
    // Settings
    // =========================================================================

    localparam real REF_HZ      = 50.0e6;
    localparam real REF_SLOW_HZ = 2.4e6;
    localparam real LIMIT_NS    = 10.0e6;
    localparam real TOLERANCE   = 1.0;
    localparam real KVCO_SHARE  = 0.05;
    localparam real VTUNE_STEP  = 0.1;
    localparam int  FULL_SCALE  = 65535;

    // The 2.35 GHz case runs on a plain clock, since the model at its
    // typical parameters tops out at 2.24 GHz and the transistors at the fast
    // corner at 2.27 GHz. The saturation case runs on the same clock.
    localparam real PLAIN_HZ    = 2.35e9 / 16.0;
    localparam real OVER_HZ     = 2.5e9 / 16.0;

    typedef enum int {FROM_MODEL, FROM_PLAIN, HELD_HIGH} source_t;

    // =========================================================================
    // Counter, model and clocks
    // =========================================================================

    logic        refclk      = 1'b0;
    logic        plain_clock = 1'b0;
    logic        model_pclk;
    logic        pclk;
    logic        rst_n;
    logic        tm;
    logic        start;
    logic        enable;
    logic [2:0]  wsel;
    logic [1:0]  band;
    logic [15:0] count;
    logic        done;

    real         vtune;
    real         tank_hz;
    real         amplitude_v;
    real         q_tank;
    real         rp_ohm;
    real         ref_hz   = REF_HZ;
    real         plain_hz = 0.0;
    source_t     source   = FROM_MODEL;

    irivco_vco vco (
        .vtune       (vtune),
        .band        (band),
        .vdd         (1.8),
        .temp        (27.0),
        .en          (enable),
        .tm          (tm),
        .freq_hz     (tank_hz),
        .amplitude_v (amplitude_v),
        .q_tank      (q_tank),
        .rp_ohm      (rp_ohm),
        .pclk        (model_pclk)
    );

    freq_counter dut (
        .refclk (refclk),
        .pclk   (pclk),
        .rst_n  (rst_n),
        .tm     (tm),
        .start  (start),
        .wsel   (wsel),
        .count  (count),
        .done   (done)
    );

    assign pclk = source == FROM_MODEL ? model_pclk
                : source == FROM_PLAIN ? plain_clock
                :                        1'b1;

    always #(0.5e9 / ref_hz) refclk = ~refclk;

    always begin
        if (plain_hz > 0.0) #(0.5e9 / plain_hz) plain_clock = ~plain_clock;
        else                @(plain_hz);
    end

    // =========================================================================
    // Failures and monitors
    // =========================================================================

    int    failures      = 0;
    bit    watching      = 1'b0;
    bit    done_expected = 1'b0;
    bit    frozen        = 1'b0;
    string activity      = "before the first window";
    bit    flagged [3];

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1.0e3, what);
    endtask

    // A monitor counts one failure a stretch of the run, however often it trips
    task automatic begin_stretch(input string name);
        activity = name;
        foreach (flagged[i]) flagged[i] = 1'b0;
    endtask

    task automatic flag(input int monitor, input string what);
        if (!flagged[monitor]) fail($sformatf("%s (%s)", what, activity));
        flagged[monitor] = 1'b1;
    endtask

    // DONE may rise only inside a handshake that the bench has opened
    always @(posedge done)
        if (watching && !done_expected)
            flag(0, "DONE rose with no window under way");

    always @(negedge done)
        if (watching && start === 1'b1 && rst_n === 1'b1 && tm === 1'b1)
            flag(1, "DONE fell while START was high");

    // COUNT holds from DONE's rise until the next START
    always @(count)
        if (watching && (done === 1'b1 || frozen))
            flag(2, $sformatf("COUNT changed to %0d after DONE, before a new START", count));

    initial begin
        #(LIMIT_NS);
        fail($sformatf("time-out after %0.1f ms of simulated time (%s)", LIMIT_NS / 1.0e6, activity));
        $display("failures = %0d", failures);
        $finish;
    end

    // =========================================================================
    // Helpers
    // =========================================================================

    function automatic int window_periods(input int code);
        return 16 << (code > 6 ? 6 : code);
    endfunction

    function automatic real pclk_hz();
        case (source)
            FROM_MODEL: return tank_hz / 16.0;
            FROM_PLAIN: return plain_hz;
            default:    return 0.0;
        endcase
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    task automatic periods(input real number);
        #(number * 1.0e9 / ref_hz);
    endtask

    task automatic wait_done(input logic level, input real limit_periods, output bit seen);
        fork
            wait (done === level);
            periods(limit_periods);
        join_any
        disable fork;
        seen = done === level;
    endtask

    // COUNT is held against the prescaled frequency times the window, which
    // is f_pclk N / f_REF. The gate enters the pclk domain through the same
    // two flops at its rise and at its fall, so it lasts N REFCLK periods
    // there too. COUNT is the number of pclk edges in that time, the figure
    // rounded up or down, hence the tolerance of one count.
    task automatic check_count(input string label, input int code, input real reference_hz);
        int  number;
        real expected;

        number   = window_periods(code);
        expected = reference_hz * number / ref_hz;
        if ($isunknown(count))
            fail($sformatf("%s: COUNT is unknown (%b)", label, count));
        else if (expected >= FULL_SCALE + TOLERANCE) begin
            if (count != FULL_SCALE)
                fail($sformatf("%s: COUNT %0d does not saturate at %0d for %0.2f edges",
                               label, count, FULL_SCALE, expected));
        end else if (distance(count, expected) > TOLERANCE)
            fail($sformatf("%s: COUNT %0d against %0.2f edges of pclk in the window",
                           label, count, expected));
        $display("%s: WSEL %0d, N %0d, REFCLK %0.3f MHz, pclk %0.4f MHz, COUNT %0d, expected %0.2f",
                 label, code, number, ref_hz / 1.0e6, reference_hz / 1.0e6, count, expected);
    endtask

    // =========================================================================
    // One window by the four-phase handshake
    // =========================================================================

    // DONE is allowed N + 16 REFCLK periods after START. The synchronisers and
    // the state machine take about eight of them beyond the window.
    task automatic measure(input string label, input int code, input real hold,
                           output int counted, output real reference_hz);
        int  number;
        real started;
        bit  seen;

        begin_stretch(label);
        number       = window_periods(code);
        counted      = -1;
        wsel         = code;

        // a change of VTUNE or band reaches freq_hz and pclk within this wait
        periods(4);
        reference_hz = pclk_hz();
        if (!(reference_hz > 0.0)) begin
            fail($sformatf("%s: no pclk frequency to measure against", label));
            return;
        end
        if (done !== 1'b0)
            fail($sformatf("%s: DONE is %b before START", label, done));

        @(negedge refclk);
        frozen        = 1'b0;
        done_expected = 1'b1;
        start         = 1'b1;
        started       = $realtime;

        wait_done(1'b1, number + 16, seen);
        if (!seen) begin
            fail($sformatf("%s: DONE did not rise within %0d REFCLK periods of START",
                           label, number + 16));
        end else begin
            frozen = 1'b1;
            if ($realtime - started < number * 1.0e9 / ref_hz)
                fail($sformatf("%s: DONE rose %0.1f REFCLK periods after START, inside the window of %0d",
                               label, ($realtime - started) * ref_hz / 1.0e9, number));
            check_count(label, code, reference_hz);
            counted = count;

            // no second window may start while START stays high
            periods(hold);
        end

        @(negedge refclk);
        start = 1'b0;
        wait_done(1'b0, 6, seen);
        if (!seen)
            fail($sformatf("%s: DONE did not fall within 6 REFCLK periods of START falling", label));
        done_expected = 1'b0;
        begin_stretch($sformatf("START low after %s", label));
        periods(8);
        @(negedge refclk);
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    int  counted;
    int  first_count;
    real reference_hz;
    real first_hz;
    real tester_hz [2];
    real model_hz [2];
    real tester_kvco;
    real model_kvco;
    real released;
    bit  seen;

    // The bench drives the pins on or just after REFCLK's falling edge, away
    // from the edge that samples them.
    initial begin
        rst_n  = 1'b0;
        tm     = 1'b0;
        start  = 1'b0;
        enable = 1'b1;
        wsel   = 3'd0;
        band   = 2'd0;
        vtune  = 1.0;

        @(negedge refclk);
        periods(4);
        tm = 1'b1;
        periods(4);
        rst_n = 1'b1;
        periods(8);
        if (done !== 1'b0 || count !== 16'd0)
            fail($sformatf("after reset: DONE %b and COUNT %b, not 0", done, count));
        watching = 1'b1;

        // ---------------------------------------------------------------------
        // Every WSEL code
        // ---------------------------------------------------------------------

        // band 0 near the top of its range, so that a REFCLK period holds
        // more than two pclk edges and a window one period off shows
        band  = 2'd0;
        vtune = 1.0;
        for (int code = 0; code < 8; code++)
            measure("code sweep", code, window_periods(code) + 16,
                    counted, reference_hz);

        // ---------------------------------------------------------------------
        // Two windows at two frequencies
        // ---------------------------------------------------------------------

        band  = 2'd1;
        vtune = 0.6;
        measure("first of two", 5, 528, first_count, first_hz);

        band  = 2'd0;
        vtune = 1.2;
        measure("second of two", 5, 528, counted, reference_hz);
        if (distance(reference_hz, first_hz) * window_periods(5) / ref_hz < 4.0 * TOLERANCE)
            fail("two windows: the two frequencies are too close to tell the counts apart");
        else if (distance(counted, first_count) < 2.0)
            fail($sformatf("two windows: COUNT %0d twice", counted));

        // ---------------------------------------------------------------------
        // RST_N in a window
        // ---------------------------------------------------------------------

        // The tester lowers START while RST_N is low, so after the release no
        // window may start until START rises again.
        begin_stretch("RST_N in a window");
        wsel   = 3'd4;
        frozen = 1'b0;
        start  = 1'b1;
        periods(128);
        rst_n = 1'b0;
        #1;
        if (done !== 1'b0 || count !== 16'd0)
            fail($sformatf("RST_N in a window: DONE %b and COUNT %0d right after RST_N fell",
                           done, count));
        periods(4);
        start = 1'b0;
        periods(4);
        rst_n = 1'b1;
        begin_stretch("START low after RST_N");
        periods(2 * 256 + 32);
        if (count !== 16'd0)
            fail($sformatf("RST_N in a window: COUNT %0d with no window since the reset", count));
        measure("after RST_N", 4, 272, counted, reference_hz);

        // ---------------------------------------------------------------------
        // TM in a window
        // ---------------------------------------------------------------------

        // START stays high through TM. Whether or not the counter takes the
        // held START as a new request, DONE may only rise on a whole window.
        begin_stretch("TM in a window");
        band  = 2'd2;
        vtune = 0.9;
        wsel  = 3'd4;
        periods(4);
        frozen = 1'b0;
        start  = 1'b1;
        periods(128);
        tm = 1'b0;
        #1;
        if (done !== 1'b0 || count !== 16'd0)
            fail($sformatf("TM in a window: DONE %b and COUNT %0d right after TM fell", done, count));
        periods(8);
        begin_stretch("TM released with START high");
        done_expected = 1'b1;
        reference_hz  = pclk_hz();
        tm            = 1'b1;
        released      = $realtime;
        wait_done(1'b1, 256 + 24, seen);
        if (seen) begin
            if ($realtime - released < 256 * 1.0e9 / ref_hz)
                fail($sformatf("TM in a window: DONE rose %0.1f REFCLK periods after TM, inside a window",
                               ($realtime - released) * ref_hz / 1.0e9));
            check_count("TM released with START high", 4, reference_hz);
        end else begin
            $display("TM released with START high: no window until START rises again");
        end
        @(negedge refclk);
        start = 1'b0;
        wait_done(1'b0, 6, seen);
        if (!seen)
            fail("TM in a window: DONE did not fall within 6 REFCLK periods of START falling");
        done_expected = 1'b0;
        periods(8);
        measure("after TM", 4, 272, counted, reference_hz);

        // ---------------------------------------------------------------------
        // Stopped pclk
        // ---------------------------------------------------------------------

        // The model is disabled half way through the window, after the pclk
        // domain has taken the gate. A reset clears the counter afterwards.
        begin_stretch("pclk stopped in a window");
        wsel   = 3'd3;
        frozen = 1'b0;
        start  = 1'b1;
        periods(64);
        enable = 1'b0;
        periods(1024);
        if (!flagged[0])
            $display("pclk stopped in a window: DONE low for 1024 REFCLK periods, a window is 128");
        start = 1'b0;
        rst_n = 1'b0;
        periods(4);
        enable = 1'b1;
        periods(4);
        rst_n = 1'b1;
        periods(8);
        measure("after the stopped pclk", 3, 144, counted, reference_hz);

        // pclk held high from before START, so the gate never reaches COUNT
        begin_stretch("pclk held high");
        source = HELD_HIGH;
        periods(4);
        frozen = 1'b0;
        start  = 1'b1;
        periods(1024);
        if (!flagged[0])
            $display("pclk held high: DONE low for 1024 REFCLK periods, a window is 128");
        start = 1'b0;
        rst_n = 1'b0;
        periods(4);
        source = FROM_MODEL;
        periods(4);
        rst_n = 1'b1;
        periods(8);
        measure("after the held pclk", 3, 144, counted, reference_hz);

        // ---------------------------------------------------------------------
        // REFCLK 2.4 MHz: Kvco as the tester reads it
        // ---------------------------------------------------------------------

        // The tester's frequency is 16 COUNT f_REF / N, and its Kvco the
        // difference of two such over the VTUNE step.
        begin_stretch("REFCLK change");
        ref_hz = REF_SLOW_HZ;
        periods(8);
        @(negedge refclk);

        band = 2'd1;
        for (int step = 0; step < 2; step++) begin
            vtune = 0.8 + step * VTUNE_STEP;
            measure($sformatf("Kvco, VTUNE %0.1f V", vtune), 6, 16, counted, reference_hz);
            model_hz[step]  = 16.0 * reference_hz;
            tester_hz[step] = 16.0 * counted * ref_hz / window_periods(6);
        end
        model_kvco  = (model_hz[1] - model_hz[0]) / VTUNE_STEP;
        tester_kvco = (tester_hz[1] - tester_hz[0]) / VTUNE_STEP;
        if (!(model_kvco != 0.0))
            fail("Kvco: the model gives no frequency step to compare with");
        else if (distance(tester_kvco, model_kvco) > KVCO_SHARE * distance(model_kvco, 0.0))
            fail($sformatf("Kvco: %0.2f MHz/V from the counts against the model's %0.2f MHz/V",
                           tester_kvco / 1.0e6, model_kvco / 1.0e6));
        $display("Kvco, band 1, VTUNE 0.8 to 0.9 V: %0.2f MHz/V from the counts, %0.2f MHz/V in the model",
                 tester_kvco / 1.0e6, model_kvco / 1.0e6);

        // ---------------------------------------------------------------------
        // REFCLK 2.4 MHz: pclk 147 MHz and saturation
        // ---------------------------------------------------------------------

        plain_hz = PLAIN_HZ;
        source   = FROM_PLAIN;
        periods(4);
        measure("pclk 147 MHz", 6, 16, counted, reference_hz);
        if (!(counted >= 0 && counted < FULL_SCALE))
            fail($sformatf("pclk 147 MHz: COUNT %0d is not under saturation", counted));

        plain_hz = OVER_HZ;
        periods(4);
        measure("pclk 156 MHz, past full scale", 6, 16, counted, reference_hz);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
