// ============================================================================
// sar8_run.sv  conversions of the model under sar8_control
// ============================================================================

`timescale 1ns/1ps

module sar8_run;

    localparam real PERIOD = 10.4;
    localparam real PI     = 3.14159265358979;
    localparam real VIN_CM = 0.6;
    localparam int  STEPS  = 24;

    // ------------------------------------------------------------------------
    // Control logic and model
    // ------------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        decision;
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
    real         vin_p   = VIN_CM;
    real         vin_n   = VIN_CM;
    real         slope_p = 0.0;
    real         slope_n = 0.0;

    sar8_control control (.*);
    sar8_model   model (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Input of each side
    // ------------------------------------------------------------------------

    // A held input, or a tone that is evaluated half a cycle ahead, at the
    // rising edge where the sampling switches open.
    bit  tone_on   = 0;
    real amplitude = 0.0;
    real frequency = 0.0;

    task automatic hold(input real difference);
        if (tone_on)
            return;
        vin_p   = VIN_CM + difference / 2.0;
        vin_n   = VIN_CM - difference / 2.0;
        slope_p = 0.0;
        slope_n = 0.0;
    endtask

    always @(negedge clk) begin
        real at;
        real level;
        real rate;
        if (tone_on) begin
            at      = ($realtime + PERIOD / 2.0 + 0.001) * 1.0e-9;
            level   = amplitude / 2.0 * $sin(2.0 * PI * frequency * at);
            rate    = amplitude / 2.0 * 2.0 * PI * frequency * $cos(2.0 * PI * frequency * at);
            vin_p   = VIN_CM + level;
            vin_n   = VIN_CM - level;
            slope_p = rate;
            slope_n = -rate;
        end
    end

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------

    int  codes  [$];
    int  result [$];
    real inputs [$];

    always @(negedge clk)
        if (rst_n && valid === 1'b1)
            codes.push_back(code);

    // One code for each held input, in order. The first conversion after
    // reset converts the first input too, and its code is dropped.
    task automatic convert();
        rst_n = 1'b0;
        codes.delete();
        hold(inputs[0]);
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        for (int i = 0; i < inputs.size(); i++) begin
            @(negedge samp);
            #(2.0 * PERIOD);
            hold(inputs[i]);
        end
        while (codes.size() < inputs.size() + 1)
            @(posedge clk);
        result.delete();
        for (int i = 1; i < codes.size(); i++)
            result.push_back(codes[i]);
    endtask

    // Each edge by bisection, all edges a batch at a time. Without noise
    // every decision compares the input with a level set by the earlier
    // decisions, so the code never falls as the input rises.
    task automatic edges(input real full);
        real low  [1:255];
        real high [1:255];
        for (int k = 1; k < 256; k++) begin
            low[k]  = -full;
            high[k] = full;
        end

        inputs.delete();
        inputs.push_back(-full);
        inputs.push_back(full);
        convert();
        if (result[0] != 0 || result[1] != 255)
            fail($sformatf("codes %0d and %0d at the ends of the search range", result[0], result[1]));

        for (int step = 0; step < STEPS; step++) begin
            inputs.delete();
            for (int k = 1; k < 256; k++)
                inputs.push_back((low[k] + high[k]) / 2.0);
            convert();
            for (int k = 1; k < 256; k++)
                if (result[k - 1] >= k)
                    high[k] = inputs[k - 1];
                else
                    low[k] = inputs[k - 1];
        end
        for (int k = 1; k < 256; k++)
            $display("EDGE %0d %.9e", k, (low[k] + high[k]) / 2.0);
    endtask

    task automatic fail(input string message);
        $display("ERROR: sar8_run: %s", message);
        $finish(2);
    endtask

    // ------------------------------------------------------------------------
    // Modes
    // ------------------------------------------------------------------------

    initial begin
        string path;
        string line;
        int    file;
        int    points;
        int    periods;
        real   level;
        real   dbfs;
        real   vref;

        #1;
        vref = model.vref;

        if ($value$plusargs("inputs=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                fail({"cannot open ", path});
            while ($fgets(line, file))
                if ($sscanf(line, "%f", level) == 1)
                    inputs.push_back(level);
            $fclose(file);
            if (inputs.size() == 0)
                fail({"no inputs in ", path});
            convert();
            foreach (result[i])
                $display("CODE %0d %0d", i, result[i]);

        end else if ($test$plusargs("edges")) begin
            edges(1.1 * vref);

        end else if ($value$plusargs("tone=%d", points)) begin
            if (!$value$plusargs("periods=%d", periods) || !$value$plusargs("dbfs=%f", dbfs))
                fail("a tone needs +periods and +dbfs");
            amplitude = vref * $pow(10.0, dbfs / 20.0);
            frequency = periods / (points * 12.0 * PERIOD * 1.0e-9);
            for (int i = 0; i < points; i++)
                inputs.push_back(0.0);
            tone_on = 1;
            convert();
            foreach (result[i])
                $display("CODE %0d %0d", i, result[i]);

        end else begin
            fail("no mode: +inputs=FILE, +edges or +tone=POINTS");
        end

        $display("END");
        $finish;
    end

endmodule
