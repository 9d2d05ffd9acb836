// ============================================================================
// tb_control.sv  sar8_control against the real-number model
// ============================================================================

`timescale 1ns/1ps

module tb_control;

    localparam real PERIOD  = 10.4;
    localparam real VREF    = 1.2;
    localparam real VIN_CM  = 0.6;
    localparam real LSB     = 2.0 * VREF / 256.0;
    localparam int  RANDOM  = 200;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b0;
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

    wire [55:0] word = {samp, vcm_on, short_on, equalize, s_on, rep_on, drv_en, comp_en, sec, dp, dn};

    // ------------------------------------------------------------------------
    // Check counting
    // ------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 40)
                $display("FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Model of the analog core
    // ------------------------------------------------------------------------

    // The model reads its parameters from +params and runs with +noise=0
    logic model_decision;
    real  vin_p   = VIN_CM;
    real  vin_n   = VIN_CM;
    real  slope_p = 0.0;
    real  slope_n = 0.0;

    sar8_model model (
        .clk      (clk),
        .samp     (samp),
        .vcm_on   (vcm_on),
        .short_on (short_on),
        .equalize (equalize),
        .s_on     (s_on),
        .rep_on   (rep_on),
        .drv_en   (drv_en),
        .comp_en  (comp_en),
        .sec      (sec),
        .dp       (dp),
        .dn       (dn),
        .vin_p    (vin_p),
        .vin_n    (vin_n),
        .slope_p  (slope_p),
        .slope_n  (slope_n),
        .decision (model_decision)
    );

    function automatic int units(input int section);
        case (section % 8)
            0, 1:    units = 4;
            2, 3:    units = 2;
            default: units = 1;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Expected control word
    // ------------------------------------------------------------------------

    function automatic logic [7:0] expected_switches(input int cycle);
        case (cycle)
            0, 1:       expected_switches = 8'b1110_1100;
            2, 3, 4, 5: expected_switches = 8'b0000_1111;
            6:          expected_switches = 8'b0000_0110;
            7:          expected_switches = 8'b0001_1010;
            default:    expected_switches = 8'b0000_1011;
        endcase
    endfunction

    function automatic int array_units(input logic [7:0] sections);
        array_units = 0;
        for (int k = 0; k < 8; k++)
            if (sections[k])
                array_units += units(k);
    endfunction

    // ------------------------------------------------------------------------
    // Conversion state of the testbench
    // ------------------------------------------------------------------------

    int          cycle;
    bit          primed;
    bit [1:8]    made;
    logic [15:0] plates_p;
    logic [15:0] plates_n;
    logic [15:0] joined_before;
    int          own_b;
    logic [55:0] last_word;
    real         input_now;
    real         input_done;
    int          conversions;
    int          valid_seen;
    int          randomness = 1;
    int          seed       = 11;

    function automatic int ideal_code(input real vin);
        real position;
        position = vin / LSB + 128.0;
        if (position < 0.0)
            ideal_code = 0;
        else if (position >= 255.0)
            ideal_code = 255;
        else
            ideal_code = $rtoi($floor(position));
    endfunction

    // One pair of a capacitor-splitting step on the expected plates
    task automatic expect_split(input logic [15:0] even, input logic [15:0] odd, input bit up);
        if (up) begin
            plates_p = plates_p | odd;
            plates_n = plates_n & ~even;
        end else begin
            plates_p = plates_p & ~even;
            plates_n = plates_n | odd;
        end
    endtask

    // Checks of the word in the cycle just entered, against the decisions
    // the model has made so far
    task automatic check_cycle();
        string where;
        int    step;
        int    units_a;
        int    units_b;
        bit    toward_b;

        where = $sformatf("conversion %0d cycle %0d", conversions, cycle);

        check(!$isunknown(word) && !$isunknown(code) && !$isunknown(valid), {where, ": unknown output"});
        check(word[55:48] === expected_switches(cycle),
              $sformatf("%s: switches %b", where, word[55:48]));
        check(valid === (primed && cycle == 1), $sformatf("%s: valid %b", where, valid));
        check(!(samp && drv_en) && (samp || drv_en), {where, ": plates driven by both or neither"});

        if (cycle == 2) begin
            plates_p = 16'h5555;
            plates_n = 16'h5555;
        end
        case (cycle)
            3: expect_split(16'h0101, 16'h0202, made[1]);
            4: expect_split(16'h0404, 16'h0808, made[2]);
            5: expect_split(16'h1010, 16'h2020, made[3]);
            6: expect_split(16'h4000, 16'h8000, made[4]);
            default: ;
        endcase
        if (cycle >= 2) begin
            check(dp === plates_p, $sformatf("%s: dp %h, expected %h", where, dp, plates_p));
            check(dn === plates_n, $sformatf("%s: dn %h, expected %h", where, dn, plates_n));
            check(dp[7:6] === 2'b01 && dn[7:6] === 2'b01, {where, ": SCA1 k = 6/7 moved"});
        end

        if (cycle <= 6)
            check(sec === 16'hffff, $sformatf("%s: sec %h", where, sec));
        else if (cycle == 7)
            check(sec === 16'h0000, $sformatf("%s: sec %h", where, sec));
        else begin
            step = cycle - 8;
            check((sec & joined_before) === joined_before, {where, ": a joined section dropped"});
            units_a = array_units(sec[7:0]);
            units_b = array_units(sec[15:8]);
            if (step == 0) begin
                own_b = 1;
            end else begin
                toward_b = (made[4 + step] == made[4]);
                own_b    = toward_b ? 2 * own_b + 1 : 2 * own_b - 1;
            end
            check(units_a + units_b == (2 << step),
                  $sformatf("%s: node holds %0d units", where, units_a + units_b));
            check(units_b == own_b, $sformatf("%s: %0d units of B, expected %0d", where, units_b, own_b));
            check(units_a <= 15 && units_b <= 15, {where, ": more than 15 units of one array"});
            joined_before = sec;
        end
        if (cycle == 7)
            joined_before = 16'h0000;
    endtask

    // ------------------------------------------------------------------------
    // Clocked testbench process
    // ------------------------------------------------------------------------

    real inputs [$];

    initial begin
        int position;

        // Code centres, seeded random inputs at least 0.02 LSB from a code
        // edge, full scale and over-range
        for (int c = 0; c < 256; c++)
            inputs.push_back((c + 0.5 - 128.0) * LSB);
        for (int r = 0; r < RANDOM; r++) begin
            position = $dist_uniform(seed, 0, 255);
            inputs.push_back((position + $dist_uniform(seed, 2, 98) / 100.0 - 128.0) * LSB);
        end
        inputs.push_back(VREF);
        inputs.push_back(-VREF);
        inputs.push_back(1.25);
        inputs.push_back(-1.25);
        inputs.push_back(1.6);
        inputs.push_back(-1.6);
        inputs.push_back(2.25 * LSB);
        inputs.push_back(-2.25 * LSB);

        // Reset with an unknown decision and a running clock
        input_now = inputs.pop_front();
        vin_p     = VIN_CM + input_now / 2.0;
        vin_n     = VIN_CM - input_now / 2.0;
        #(3.3 * PERIOD);
        check(!$isunknown(word) && !$isunknown(code) && !$isunknown(valid), "reset: unknown output");
        check(word === {8'b1110_1100, 16'hffff, 16'h5555, 16'h5555} && valid === 1'b0,
              $sformatf("reset: word %h", word));

        run_conversions(inputs.size() + 2);

        // Reset in the middle of a conversion takes effect without a clock
        @(posedge clk);
        repeat (8) @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #(PERIOD / 8.0);
        check(!$isunknown(word) && !$isunknown(code) && !$isunknown(valid), "second reset: unknown output");
        check(word === {8'b1110_1100, 16'hffff, 16'h5555, 16'h5555} && valid === 1'b0,
              $sformatf("second reset: word %h", word));
        #(2.0 * PERIOD);

        inputs.push_back(100.5 * LSB);
        inputs.push_back(-37.5 * LSB);
        input_now = 9.5 * LSB;
        vin_p     = VIN_CM + input_now / 2.0;
        vin_n     = VIN_CM - input_now / 2.0;
        run_conversions(4);

        check(valid_seen == conversions - 2,
              $sformatf("%0d valid pulses for %0d conversions", valid_seen, conversions));

        $display("%0d conversions, %0d valid codes", conversions, valid_seen);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Conversions from a released reset; the reset word stands for cycle 0
    task automatic run_conversions(input int count);
        @(negedge clk);
        rst_n         = 1'b1;
        cycle         = 0;
        primed        = 0;
        last_word     = word;
        joined_before = 16'h0000;
        check_cycle();

        repeat (12 * count) begin
            @(posedge clk);
            #1;
            cycle = (cycle == 11) ? 0 : cycle + 1;

            if (cycle == 0) begin
                conversions++;
                primed     = 1;
                input_done = input_now;
                input_now  = (inputs.size() > 0) ? inputs.pop_front() : 0.0;
                vin_p      = VIN_CM + input_now / 2.0;
                vin_n      = VIN_CM - input_now / 2.0;
            end
            last_word = word;
            check_cycle();

            if (cycle == 1 && primed) begin
                valid_seen++;
                check(code === {made[1:7], made[8]},
                      $sformatf("code %0d, decisions %b", code, made));
                check(code == ideal_code(input_done),
                      $sformatf("input %0.2f LSB: code %0d, ideal %0d", input_done / LSB, code,
                                ideal_code(input_done)));
            end

            // Outputs stay put while the decision moves in the low half. The
            // model decides 2 ns after the falling edge; outside the
            // comparator's cycles the logic must ignore an unknown or random
            // decision.
            @(negedge clk);
            #4;
            if (comp_en) begin
                check(!$isunknown(model_decision), $sformatf("conversion %0d cycle %0d: no decision",
                                                             conversions, cycle));
                decision = model_decision;
                case (cycle)
                    2, 3, 4, 5:  made[cycle - 1] = decision;
                    8, 9, 10, 11: made[cycle - 3] = decision;
                    default: ;
                endcase
            end else if (conversions % 2 == 0) begin
                decision = 1'bx;
            end else begin
                randomness = randomness * 1103515245 + 12345;
                decision   = randomness[16];
            end
            #(PERIOD / 2.0 - 4.5);
            check(word === last_word, $sformatf("conversion %0d cycle %0d: word moved within the cycle",
                                                conversions, cycle));
        end
    endtask

endmodule
