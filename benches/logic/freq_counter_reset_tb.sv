// =============================================================================
// freq_counter_reset_tb.sv   Unknown counter outputs after reset
// =============================================================================

`timescale 1ns / 1ps

module freq_counter_reset_tb;

    localparam int COUNTERS = 3;

    string names [COUNTERS] = '{"RST_N low, clocks stopped",
                                "RST_N low, clocks running",
                                "TM low, REFCLK running"};

    // =========================================================================
    // Pins and counters
    // =========================================================================

    // Every pin starts unknown, and the RTL has no initial value of its own
    logic [COUNTERS-1:0] refclk;
    logic [COUNTERS-1:0] pclk;
    logic [COUNTERS-1:0] rst_n  = 'x;
    logic [COUNTERS-1:0] tm     = 'x;
    logic [COUNTERS-1:0] start  = 'x;
    logic [2:0]          wsel   = 'x;
    logic [15:0]         count [COUNTERS];
    logic                done  [COUNTERS];

    for (genvar index = 0; index < COUNTERS; index++) begin : counters
        freq_counter dut (
            .refclk (refclk[index]),
            .pclk   (pclk[index]),
            .rst_n  (rst_n[index]),
            .tm     (tm[index]),
            .start  (start[index]),
            .wsel   (wsel),
            .count  (count[index]),
            .done   (done[index])
        );
    end

    // =========================================================================
    // Clocks
    // =========================================================================

    logic ref_running  = 1'b0;
    logic pclk_running = 1'b0;
    bit   clocks_on    = 1'b0;

    always #10.0 if (clocks_on) ref_running  = ~ref_running;
    always #4.0  if (clocks_on) pclk_running = ~pclk_running;

    // The third counter's pclk stays low while TM is low, as the prescaler's does
    assign refclk[0] = clocks_on ? 1'b0 : 1'bx;
    assign pclk[0]   = clocks_on ? 1'b0 : 1'bx;
    assign refclk[1] = clocks_on ? ref_running : 1'bx;
    assign pclk[1]   = clocks_on ? pclk_running : 1'bx;
    assign refclk[2] = clocks_on ? ref_running : 1'bx;
    assign pclk[2]   = clocks_on ? pclk_running & tm[2] : 1'bx;

    // =========================================================================
    // Reset and its release
    // =========================================================================

    logic [16:0] unknown [COUNTERS];
    int          total;

    task automatic sample(input string when);
        logic [16:0] outputs;

        for (int index = 0; index < COUNTERS; index++) begin
            outputs = {done[index], count[index]};
            for (int bit_index = 0; bit_index < 17; bit_index++)
                if ($isunknown(outputs[bit_index])) unknown[index][bit_index] = 1'b1;
            $display("%s, %s: COUNT %b, DONE %b", names[index], when, count[index], done[index]);
        end
    endtask

    initial begin
        foreach (unknown[index]) unknown[index] = '0;

        #5;
        clocks_on = 1'b1;
        start     = '0;
        wsel      = 3'd0;

        #5;
        rst_n = 3'b100;
        tm    = 3'b011;

        #500;
        sample("in reset");

        rst_n = 3'b111;
        tm    = 3'b111;

        #500;
        sample("after release");

        total = 0;
        foreach (unknown[index]) total += $countones(unknown[index]);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
