// ============================================================================
// tb_reset.sv  unknown outputs of sar8_control after reset
// ============================================================================

`timescale 1ns/1ps

module tb_reset;

    localparam real PERIOD = 10.4;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'bx;
    logic        decision = 1'bx;
    logic [7:0]  code;
    logic        valid;
    logic        samp;
    logic        vcm_on;
    logic        short_on;
    logic        equalize;
    logic        s_on;
    logic        rep_on;
    logic        drv_en;
    logic        comp_en;
    logic [15:0] sec;
    logic [15:0] dp;
    logic [15:0] dn;

    sar8_control dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    wire [65:0] outputs = {code, valid, samp, vcm_on, short_on, equalize, s_on, rep_on, drv_en, comp_en,
                           sec, dp, dn};

    // ------------------------------------------------------------------------
    // Sampling of the outputs once reset has been asserted
    // ------------------------------------------------------------------------

    bit armed   = 0;
    int samples = 0;
    int unknown = 0;

    task automatic sample(input string where);
        samples++;
        for (int k = 0; k < $bits(outputs); k++) begin
            if ($isunknown(outputs[k])) begin
                unknown++;
                if (unknown <= 20)
                    $display("unknown output bit %0d at %0t ns (%s)", k, $realtime, where);
            end
        end
    endtask

    // Every edge of the clock and every output change, a little after
    always @(clk or outputs) begin
        if (armed) begin
            #0.1;
            sample("edge");
        end
    end

    // ------------------------------------------------------------------------
    // Decisions of a running conversion
    // ------------------------------------------------------------------------

    // A known random decision while the comparator is clocked, unknown
    // otherwise; unknown throughout while drive_unknown is set.
    bit drive_unknown = 1;
    int seed          = 7;

    always @(negedge clk) begin
        #2;
        if (drive_unknown || rst_n !== 1'b1 || comp_en !== 1'b1)
            decision = 1'bx;
        else
            decision = $random(seed) & 1;
    end

    initial begin
        // Power-up with the reset pin unknown, then reset with an unknown
        // decision and a running clock
        #3;
        rst_n = 1'b0;
        armed = 1;
        #0.1;
        sample("first assertion");
        repeat (3) @(posedge clk);

        // Release between edges, then two conversions
        @(negedge clk);
        rst_n         = 1'b1;
        drive_unknown = 0;
        repeat (26) @(posedge clk);

        // Reset in the fine phase of a conversion, with the decision unknown
        repeat (8) @(posedge clk);
        #(PERIOD / 4.0);
        drive_unknown = 1;
        decision      = 1'bx;
        rst_n         = 1'b0;
        #0.1;
        sample("assertion in cycle 8");
        repeat (2) @(posedge clk);

        // Reset in a coarse step, asserted just after a rising edge
        @(negedge clk);
        rst_n         = 1'b1;
        drive_unknown = 0;
        repeat (16) @(posedge clk);
        #0.2;
        drive_unknown = 1;
        decision      = 1'bx;
        rst_n         = 1'b0;
        #0.1;
        sample("assertion in cycle 4");
        repeat (2) @(posedge clk);

        @(negedge clk);
        rst_n         = 1'b1;
        drive_unknown = 0;
        repeat (24) @(posedge clk);

        $display("reset samples = %0d", samples);
        $display("reset_unknowns = %0d", unknown);
        $finish;
    end

endmodule
