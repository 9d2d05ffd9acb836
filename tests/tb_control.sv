// ============================================================================
// tb_control.sv  sar8_control against a charge model of the array
// ============================================================================

`timescale 1ns/1ps

module tb_control;

    localparam real PERIOD    = 10.4;
    localparam real VREF      = 1.2;
    localparam real VCM       = 0.5;
    localparam real VIN_CM    = 0.6;
    localparam real LSB       = 2.0 * VREF / 256.0;
    localparam real UNIT      = 16.0e-15;
    localparam real BUS       = 16.0e-15;
    localparam int  NODES     = 36;
    localparam int  SIDE      = 18;
    localparam int  X         = 16;
    localparam int  Y         = 17;
    localparam int  MAX_EDGES = 40;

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
    // Charge model of both sides
    // ------------------------------------------------------------------------

    // Node side*18 + s is the top plate of section s (0 to 7 SCA1, 8 to 15
    // SCA2); nodes 16 and 17 are the buses X and Y with their own load.
    real volt   [0:NODES-1];
    real bottom [0:NODES-1];
    real target [0:NODES-1];
    real cap    [0:NODES-1];
    int  label  [0:NODES-1];
    int  edge_a [0:MAX_EDGES-1];
    int  edge_b [0:MAX_EDGES-1];
    int  edges;
    real vin_p;
    real vin_n;

    function automatic int units(input int section);
        case (section % 8)
            0, 1:    units = 4;
            2, 3:    units = 2;
            default: units = 1;
        endcase
    endfunction

    task automatic model_reset();
        for (int side = 0; side < 2; side++) begin
            for (int n = 0; n < SIDE; n++) begin
                cap[side * SIDE + n]    = (n < 16) ? units(n) * UNIT : BUS;
                volt[side * SIDE + n]   = VCM;
                bottom[side * SIDE + n] = (side == 0) ? vin_p : vin_n;
            end
        end
    endtask

    // Groups of nodes joined by the switches of a word
    task automatic join_groups(input logic [55:0] w);
        logic [15:0] sections;
        logic        joined;
        logic        shorted;
        int          low;
        bit          changed;

        sections = w[47:32];
        joined   = w[51];
        shorted  = w[53] | w[52];
        edges    = 0;
        for (int side = 0; side < 2; side++) begin
            for (int s = 0; s < 16; s++) begin
                if (sections[s]) begin
                    edge_a[edges] = side * SIDE + s;
                    edge_b[edges] = side * SIDE + ((s < 8) ? X : Y);
                    edges++;
                end
            end
            if (joined) begin
                edge_a[edges] = side * SIDE + X;
                edge_b[edges] = side * SIDE + Y;
                edges++;
            end
        end
        if (shorted) begin
            edge_a[edges] = X;  edge_b[edges] = SIDE + X;  edges++;
            edge_a[edges] = Y;  edge_b[edges] = SIDE + Y;  edges++;
        end

        for (int n = 0; n < NODES; n++)
            label[n] = n;
        changed = 1;
        for (int pass = 0; pass < NODES && changed; pass++) begin
            changed = 0;
            for (int e = 0; e < edges; e++) begin
                low = (label[edge_a[e]] < label[edge_b[e]]) ? label[edge_a[e]] : label[edge_b[e]];
                if (label[edge_a[e]] != low || label[edge_b[e]] != low)
                    changed = 1;
                label[edge_a[e]] = low;
                label[edge_b[e]] = low;
            end
        end
    endtask

    // Capacitance-weighted average over each group; groups on a bus held by
    // the vcm switch go to vcm instead.
    task automatic share(input bit held);
        real sum_charge;
        real sum_cap;
        bit  on_bus;

        for (int root = 0; root < NODES; root++) begin
            if (label[root] != root)
                continue;
            sum_charge = 0.0;
            sum_cap    = 0.0;
            on_bus     = 0;
            for (int n = 0; n < NODES; n++) begin
                if (label[n] == root) begin
                    sum_charge += cap[n] * volt[n];
                    sum_cap    += cap[n];
                    if (n % SIDE >= 16)
                        on_bus = 1;
                end
            end
            if (sum_cap > 0.0) begin
                for (int n = 0; n < NODES; n++)
                    if (label[n] == root)
                        volt[n] = (held && on_bus) ? VCM : sum_charge / sum_cap;
            end
        end
    endtask

    // Switches that open do so first, then the bottom plates move, then the
    // switches that close share charge.
    task automatic model_step(input logic [55:0] previous, input logic [55:0] present);
        logic [55:0] kept;
        real         shift;
        real         sum_cap;

        kept = previous & present;
        join_groups(kept);

        for (int side = 0; side < 2; side++) begin
            for (int s = 0; s < 16; s++) begin
                int n;
                n = side * SIDE + s;
                if (present[55])
                    target[n] = (side == 0) ? vin_p : vin_n;
                else if (present[49])
                    target[n] = (side == 0 ? present[16 + s] : present[s]) ? VREF : 0.0;
                else
                    target[n] = bottom[n];
            end
            target[side * SIDE + X] = 0.0;
            target[side * SIDE + Y] = 0.0;
        end

        for (int root = 0; root < NODES; root++) begin
            if (label[root] != root)
                continue;
            shift   = 0.0;
            sum_cap = 0.0;
            for (int n = 0; n < NODES; n++) begin
                if (label[n] == root) begin
                    if (n % SIDE < 16)
                        shift += cap[n] * (target[n] - bottom[n]);
                    sum_cap += cap[n];
                end
            end
            if (sum_cap > 0.0)
                for (int n = 0; n < NODES; n++)
                    if (label[n] == root)
                        volt[n] += shift / sum_cap;
        end
        for (int n = 0; n < NODES; n++)
            if (n % SIDE < 16)
                bottom[n] = target[n];
        share(kept[54]);

        join_groups(present);
        share(present[54]);
    endtask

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
    bit          unknown_decisions;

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
        real vin;

        // Code centres, full scale and over-range
        for (int c = 0; c < 256; c++)
            inputs.push_back((c + 0.5 - 128.0) * LSB);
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
        model_reset();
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
        model_reset();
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
            model_step(last_word, word);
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

            // Outputs stay put while the decision moves in the low half
            @(negedge clk);
            #2;
            if (comp_en) begin
                decision = (volt[SIDE + X] > volt[X]);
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
            #(PERIOD / 2.0 - 2.5);
            check(word === last_word, $sformatf("conversion %0d cycle %0d: word moved within the cycle",
                                                conversions, cycle));
        end
    endtask

endmodule
