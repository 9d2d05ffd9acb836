// ============================================================================
// sar8_model.sv  real-number model of the sar8 analog core
// ============================================================================

`timescale 1ns/1ps

module sar8_model (
    input  logic        clk,
    input  logic        samp,
    input  logic        vcm_on,
    input  logic        short_on,
    input  logic        equalize,
    input  logic        s_on,
    input  logic        rep_on,
    input  logic        drv_en,
    input  logic        comp_en,
    input  logic [15:0] sec,
    input  logic [15:0] dp,
    input  logic [15:0] dn,
    input  real         vin_p,
    input  real         vin_n,
    input  real         slope_p,
    input  real         slope_n,
    output logic        decision
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real FEMTO     = 1.0e-15;
    localparam int  SECTIONS  = 16;
    localparam int  POINTS    = 16;

    // Bus nodes: X, Y and the replica input of side P, then of side N
    localparam int  X         = 0;
    localparam int  Y         = 1;
    localparam int  REPLICA   = 2;
    localparam int  BUSES     = 6;

    // ------------------------------------------------------------------------
    // Parameters, read from the file at start
    // ------------------------------------------------------------------------

    real vref;
    real vcm;
    real temp;
    real cc      [0:1][0:SECTIONS-1];
    real cf      [0:1][0:SECTIONS-1];
    real cx      [0:1];
    real cy      [0:1];
    real crep    [0:1];
    real offset;
    real noise;
    real delay;
    real clock_delay;
    int  points;
    real table_v [0:POINTS-1];
    real table_t [0:POINTS-1];

    int  seed      = 1;
    bit  noisy     = 1;
    bit  loaded    = 0;

    // names and values in file order, checked against the list of names
    task fail(input string message);
        $display("ERROR: sar8_model: %s", message);
        $finish(2);
    endtask

    // Whether a name begins with a prefix
    function bit starts(input string name, input string prefix);
        starts = name.len() > prefix.len();
        for (int i = 0; starts && i < prefix.len(); i++)
            if (name[i] != prefix[i])
                starts = 0;
    endfunction

    // Value of the one or two decimal digits that end a name after a
    // prefix of the given length, or -1
    function int digits(input string name, input int from);
        int count;
        count  = name.len() - from;
        digits = 0;
        if (count < 1 || count > 2)
            return -1;
        for (int i = from; i < name.len(); i++) begin
            if (name[i] < "0" || name[i] > "9")
                return -1;
            digits = 10 * digits + (name[i] - "0");
        end
    endfunction

    // Index of a name KIND_pK or KIND_nK (side 0 for P), or -1
    function int side_index(input string name, input string kind);
        int value;
        side_index = -1;
        if (!starts(name, kind) || name.len() < kind.len() + 3 || name[kind.len()] != "_")
            return -1;
        value = digits(name, kind.len() + 2);
        if (value < 0 || value >= SECTIONS)
            return -1;
        if (name[kind.len() + 1] == "p")
            side_index = value;
        else if (name[kind.len() + 1] == "n")
            side_index = SECTIONS + value;
    endfunction

    // Place of a scalar name in the list of scalars, or -1
    function int scalar_index(input string name);
        scalar_index = -1;
        if (name == "vref")             scalar_index = 0;
        else if (name == "vcm")         scalar_index = 1;
        else if (name == "temp")        scalar_index = 2;
        else if (name == "cx_p")        scalar_index = 3;
        else if (name == "cx_n")        scalar_index = 4;
        else if (name == "cy_p")        scalar_index = 5;
        else if (name == "cy_n")        scalar_index = 6;
        else if (name == "crep_p")      scalar_index = 7;
        else if (name == "crep_n")      scalar_index = 8;
        else if (name == "offset_mv")   scalar_index = 9;
        else if (name == "noise_uv")    scalar_index = 10;
        else if (name == "delay_ns")    scalar_index = 11;
        else if (name == "clock_delay_ns") scalar_index = 12;
        else if (name == "sampler_points") scalar_index = 13;
    endfunction

    // Index of a sampler table name KINDi, or -1
    function int table_index(input string name, input string kind);
        table_index = -1;
        if (!starts(name, kind))
            return -1;
        table_index = digits(name, kind.len());
        if (table_index >= POINTS)
            table_index = -1;
    endfunction

    task load(input string path);
        int    file;
        int    count;
        int    index;
        string line;
        string name;
        string tail;
        real   value;
        int    seen_scalar [0:13];
        int    seen_cc [0:1][0:SECTIONS-1];
        int    seen_cf [0:1][0:SECTIONS-1];
        int    seen_v  [0:POINTS-1];
        int    seen_t  [0:POINTS-1];

        foreach (seen_cc[s, k]) begin
            seen_cc[s][k] = 0;
            seen_cf[s][k] = 0;
        end
        foreach (seen_scalar[i])
            seen_scalar[i] = 0;
        foreach (seen_v[i]) begin
            seen_v[i] = 0;
            seen_t[i] = 0;
        end

        file = $fopen(path, "r");
        if (file == 0)
            fail({"cannot open parameter file ", path});

        while ($fgets(line, file)) begin
            count = $sscanf(line, "%s %s", name, tail);
            if (count < 1 || name.len() == 0 || name[0] == "#")
                continue;
            if (count < 2 || $sscanf(tail, "%f", value) != 1 || !is_number(tail))
                fail({"no number for ", name});
            index = side_index(name, "cc");
            if (index >= 0) begin
                cc[index / SECTIONS][index % SECTIONS] = value * FEMTO;
                seen_cc[index / SECTIONS][index % SECTIONS]++;
                continue;
            end
            index = side_index(name, "cf");
            if (index >= 0) begin
                cf[index / SECTIONS][index % SECTIONS] = value * FEMTO;
                seen_cf[index / SECTIONS][index % SECTIONS]++;
                continue;
            end
            index = table_index(name, "sampler_v_");
            if (index >= 0) begin
                table_v[index] = value;
                seen_v[index]++;
                continue;
            end
            index = table_index(name, "sampler_tau_");
            if (index >= 0) begin
                table_t[index] = value * 1.0e-9;
                seen_t[index]++;
                continue;
            end

            index = scalar_index(name);
            if (index < 0)
                fail({"unknown parameter ", name});
            if (seen_scalar[index] > 0)
                fail({"parameter given twice: ", name});
            seen_scalar[index]++;
            case (index)
                0:  vref        = value;
                1:  vcm         = value;
                2:  temp        = value;
                3:  cx[0]       = value * FEMTO;
                4:  cx[1]       = value * FEMTO;
                5:  cy[0]       = value * FEMTO;
                6:  cy[1]       = value * FEMTO;
                7:  crep[0]     = value * FEMTO;
                8:  crep[1]     = value * FEMTO;
                9:  offset      = value * 1.0e-3;
                10: noise       = value * 1.0e-6;
                11: delay       = value;
                12: clock_delay = value;
                13: points      = $rtoi(value);
            endcase
        end
        $fclose(file);

        foreach (seen_cc[s, k])
            if (seen_cc[s][k] != 1 || seen_cf[s][k] != 1)
                fail($sformatf("weights of section %0d side %0d missing or repeated", k, s));
        foreach (seen_scalar[i])
            if (seen_scalar[i] != 1)
                fail($sformatf("scalar parameter %0d of the list is missing", i));
        if (points < 2 || points > POINTS)
            fail($sformatf("sampler_points %0d out of 2 to %0d", points, POINTS));
        for (int i = 0; i < POINTS; i++) begin
            if ((i < points) != (seen_v[i] == 1 && seen_t[i] == 1) || seen_v[i] > 1 || seen_t[i] > 1)
                fail($sformatf("sampler point %0d missing, repeated or beyond sampler_points", i));
            if (i > 0 && i < points && table_v[i] <= table_v[i - 1])
                fail("sampler voltages do not rise");
        end
        for (int s = 0; s < 2; s++) begin
            for (int k = 0; k < SECTIONS; k++)
                if (cc[s][k] <= 0.0 || cf[s][k] < cc[s][k])
                    fail($sformatf("section %0d side %0d: coarse weight above fine weight or not positive", k, s));
            if (cx[s] < 0.0 || cy[s] < 0.0 || crep[s] < 0.0)
                fail("negative bus capacitance");
        end
        if (temp < -273.0 || delay < 0.0 || clock_delay < 0.0 || noise < 0.0)
            fail("temperature, delay or noise out of range");
        loaded = 1;
    endtask

    function bit is_number(input string text);
        bit digit;
        is_number = 1;
        digit     = 0;
        for (int i = 0; i < text.len(); i++) begin
            if (text[i] >= "0" && text[i] <= "9")
                digit = 1;
            else if (text[i] != "+" && text[i] != "-" && text[i] != "." && text[i] != "e" && text[i] != "E")
                is_number = 0;
        end
        is_number = is_number && digit;
    endfunction

    initial begin
        string path;
        real   forced;
        int    flag;
        decision = 1'b0;
        if (!$value$plusargs("params=%s", path))
            fail("no +params=FILE");
        load(path);
        if ($value$plusargs("seed=%d", flag))
            seed = flag;
        if ($value$plusargs("noise=%d", flag))
            noisy = (flag != 0);
        if ($value$plusargs("offset_mv=%f", forced))
            offset = forced * 1.0e-3;
    end

    // ------------------------------------------------------------------------
    // State of both sides
    // ------------------------------------------------------------------------

    // Every bus node of a group holds the group's voltage. A section joined
    // to its bus is part of the bus's group; an isolated one keeps its own.
    real top     [0:1][0:SECTIONS-1];
    real bottom  [0:1][0:SECTIONS-1];
    real level   [0:BUSES-1];
    real fixed   [0:BUSES-1];
    real node    [0:BUSES-1];
    int  group   [0:BUSES-1];
    int  earlier [0:BUSES-1];
    bit  held    [0:BUSES-1];
    bit  cut     [0:BUSES-1];
    real charge  [0:BUSES-1];
    real total   [0:BUSES-1];

    function real gauss();
        gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function real thermal(input real capacitance);
        thermal = $sqrt(BOLTZMANN * (temp + 273.15) / capacitance);
    endfunction

    // Tracking time constant at one input level, linear between table points
    function real tau(input real input_level);
        int i;
        if (input_level <= table_v[0])
            return table_t[0];
        for (i = 1; i < points - 1 && input_level > table_v[i]; i++)
            ;
        if (input_level >= table_v[i])
            return table_t[i];
        return table_t[i - 1] + (table_t[i] - table_t[i - 1]) * (input_level - table_v[i - 1])
                                / (table_v[i] - table_v[i - 1]);
    endfunction

    // The bottom plates follow the input late by tau(v) at the sampling instant
    function real sampled(input int side);
        real input_level;
        real slope;
        input_level = side ? vin_n : vin_p;
        slope       = side ? slope_n : slope_p;
        return input_level - tau(input_level) * slope;
    endfunction

    function int bus_of(input int side, input int section);
        bus_of = 3 * side + (section < 8 ? X : Y);
    endfunction

    // ------------------------------------------------------------------------
    // Groups of one word
    // ------------------------------------------------------------------------

    // Bus labels through S, the replica switch and the short, the
    // capacitance of each bus node with its joined sections, and whether
    // the vcm switch holds it.
    task label(input logic [55:0] word);
        int b;
        for (b = 0; b < BUSES; b++) begin
            group[b] = b;
            node[b]  = fixed[b];
        end
        for (int pass = 0; pass < 2; pass++) begin
            for (int side = 0; side < 2; side++) begin
                if (word[51])
                    merge(3 * side + X, 3 * side + Y);
                if (word[50])
                    merge(3 * side + Y, 3 * side + REPLICA);
            end
            if (word[53] | word[52]) begin
                merge(X, 3 + X);
                merge(Y, 3 + Y);
            end
        end
        for (int side = 0; side < 2; side++)
            for (int k = 0; k < SECTIONS; k++)
                if (word[32 + k]) begin
                    b = bus_of(side, k);
                    node[b] += cf[side][k];
                end
        for (b = 0; b < BUSES; b++)
            held[b] = 0;
        for (b = 0; b < BUSES; b++)
            if (word[54] && b % 3 != REPLICA)
                held[group[b]] = 1;
        for (b = 0; b < BUSES; b++)
            held[b] = held[group[b]];
    endtask

    task merge(input int a, input int b);
        int low;
        low = (group[a] < group[b]) ? group[a] : group[b];
        for (int n = 0; n < BUSES; n++)
            if (group[n] == group[a] || group[n] == group[b])
                group[n] = low;
    endtask

    function real group_capacitance(input int g);
        group_capacitance = 0.0;
        for (int b = 0; b < BUSES; b++)
            if (group[b] == g)
                group_capacitance += node[b];
    endfunction

    // ------------------------------------------------------------------------
    // Charge steps
    // ------------------------------------------------------------------------

    // Switches that open do so first, then the plates move, then the
    // switches that close share charge, the order phase_gen keeps.
    task step(input logic [55:0] previous, input logic [55:0] present);
        logic [55:0] kept;
        logic [15:0] opened;
        logic [15:0] closed;
        real         target;
        real         moved;
        bit          plates;
        int          bus;

        kept   = previous & present;
        opened = previous[47:32] & ~present[47:32];
        closed = present[47:32] & ~previous[47:32];

        // bottom plates still on the input take it at this instant
        if (previous[55])
            for (int side = 0; side < 2; side++)
                for (int k = 0; k < SECTIONS; k++)
                    bottom[side][k] = sampled(side);

        // opening switches, with the kT/C of each group they cut
        label(previous);
        for (int b = 0; b < BUSES; b++) begin
            earlier[b] = group[b];
            cut[b]     = held[b];
        end
        if (opened != 0)
            for (int side = 0; side < 2; side++)
                for (int k = 0; k < SECTIONS; k++)
                    if (opened[k]) begin
                        top[side][k] = level[bus_of(side, k)];
                        if (noisy)
                            top[side][k] += gauss() * thermal(cf[side][k]);
                        cut[bus_of(side, k)] = 1;
                    end
        label(kept);
        if (noisy)
            for (int b = 0; b < BUSES; b++) begin
                for (int n = 0; n < BUSES; n++)
                    if (earlier[n] == earlier[b] && group[n] != group[b])
                        cut[b] = 1;
                if (cut[b] && held[b])
                    cut[b] = 0;
            end
        if (noisy)
            for (int g = 0; g < BUSES; g++)
                if (group[g] == g && group_cut(g))
                    shift(g, gauss() * thermal(group_capacitance(g)));

        // plates of the new word
        plates = previous[55] || present[55] || previous[49] != present[49]
                 || previous[31:0] != present[31:0];
        if (plates) begin
            for (int b = 0; b < BUSES; b++)
                charge[b] = 0.0;
            for (int side = 0; side < 2; side++)
                for (int k = 0; k < SECTIONS; k++) begin
                    if (present[55])
                        target = sampled(side);
                    else if (present[49])
                        target = (side == 0 ? present[16 + k] : present[k]) ? vref : 0.0;
                    else
                        target = bottom[side][k];
                    moved = cc[side][k] * (target - bottom[side][k]);
                    bottom[side][k] = target;
                    bus = group[bus_of(side, k)];
                    if (kept[32 + k])
                        charge[bus] += moved;
                    else
                        top[side][k] += moved / cf[side][k];
                end
            for (int g = 0; g < BUSES; g++)
                if (group[g] == g && !held[g] && charge[g] != 0.0)
                    shift(g, charge[g] / group_capacitance(g));
        end

        // closing switches share charge
        for (int b = 0; b < BUSES; b++)
            charge[b] = level[b] * node[b];
        if (closed != 0)
            for (int side = 0; side < 2; side++)
                for (int k = 0; k < SECTIONS; k++)
                    if (closed[k]) begin
                        bus = bus_of(side, k);
                        charge[bus] += top[side][k] * cf[side][k];
                    end
        label(present);
        for (int g = 0; g < BUSES; g++) begin
            total[g] = 0.0;
            for (int b = 0; b < BUSES; b++)
                if (group[b] == g)
                    total[g] += charge[b];
        end
        for (int b = 0; b < BUSES; b++)
            level[b] = held[b] ? vcm : total[group[b]] / group_capacitance(group[b]);
    endtask

    function bit group_cut(input int g);
        group_cut = 0;
        for (int b = 0; b < BUSES; b++)
            if (group[b] == g && cut[b])
                group_cut = 1;
    endfunction

    task shift(input int g, input real amount);
        for (int b = 0; b < BUSES; b++)
            if (group[b] == g)
                level[b] += amount;
    endtask

    // ------------------------------------------------------------------------
    // Control word
    // ------------------------------------------------------------------------

    wire [55:0] word = {samp, vcm_on, short_on, equalize, s_on, rep_on, drv_en, comp_en, sec, dp, dn};
    logic [55:0] applied;
    bit          started = 0;

    // The RTL settles its outputs over several delta cycles, so the word is
    // taken 1 ps after it moves.
    always @(word) begin
        #0.001;
        if (loaded && !$isunknown(word) && word !== applied) begin
            if (!started) begin
                for (int side = 0; side < 2; side++) begin
                    for (int k = 0; k < SECTIONS; k++) begin
                        top[side][k]    = vcm;
                        bottom[side][k] = sampled(side);
                    end
                    fixed[3 * side + X]       = cx[side];
                    fixed[3 * side + Y]       = cy[side];
                    fixed[3 * side + REPLICA] = crep[side];
                end
                for (int b = 0; b < BUSES; b++)
                    level[b] = vcm;
                applied = word;
                started = 1;
            end
            step(applied, word);
            applied = word;
        end
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    // inp is bus X of side N and inn bus X of side P
    real difference;
    real seen_delay;
    always @(negedge clk) begin
        if (started && comp_en === 1'b1) begin
            #(clock_delay);
            difference = level[3 + X] - level[X] - offset + (noisy ? noise * gauss() : 0.0);
            seen_delay = delay;
            decision <= #(seen_delay) (difference > 0.0);
        end
    end

endmodule
