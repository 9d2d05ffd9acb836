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
    localparam int  SCALARS   = 10;

    // Nodes: tops of side P, tops of side N, buses X and Y of side P, of
    // side N, then the replica inputs. The first FLOATING come from the
    // capacitance matrix, the replica inputs from crep alone.
    localparam int  BUS       = 2 * SECTIONS;
    localparam int  REPLICA   = BUS + 4;
    localparam int  FLOATING  = REPLICA;
    localparam int  NODES     = REPLICA + 2;
    localparam int  BOTTOMS   = 2 * SECTIONS;

    // ------------------------------------------------------------------------
    // Parameters, read from the file at start
    // ------------------------------------------------------------------------

    real vref;
    real vcm;
    real temp;
    real crep    [0:1];
    real offset;
    real noise;
    real delay;
    real clock_delay;
    int  points;
    real table_v [0:POINTS-1];
    real table_t [0:POINTS-1];

    // Maxwell matrix of the nodes in F, with the couplings negative, and
    // the coupling of each node to each bottom plate
    real maxwell [0:NODES-1][0:NODES-1];
    real plate   [0:NODES-1][0:BOTTOMS-1];

    int  seed      = 1;
    bit  noisy     = 1;
    bit  loaded    = 0;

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
    // prefix of the given length, or -1. A leading zero is refused.
    function int digits(input string name, input int from);
        int count;
        count  = name.len() - from;
        digits = 0;
        if (count < 1 || count > 2 || (count == 2 && name[from] == "0"))
            return -1;
        for (int i = from; i < name.len(); i++) begin
            if (name[i] < "0" || name[i] > "9")
                return -1;
            digits = 10 * digits + (name[i] - "0");
        end
    endfunction

    // Section number after a two-letter prefix, or -1
    function int section_of(input string name, input string prefix);
        section_of = -1;
        if (starts(name, prefix))
            section_of = digits(name, 2);
        if (section_of >= SECTIONS)
            section_of = -1;
    endfunction

    // Node of a top or bus name (tp3, tn12, x_p, y_n), or -1
    function int node_index(input string name);
        int k;
        node_index = -1;
        if (name == "x_p")      node_index = BUS;
        else if (name == "y_p") node_index = BUS + 1;
        else if (name == "x_n") node_index = BUS + 2;
        else if (name == "y_n") node_index = BUS + 3;
        k = section_of(name, "tp");
        if (k >= 0)
            node_index = k;
        k = section_of(name, "tn");
        if (k >= 0)
            node_index = SECTIONS + k;
    endfunction

    // Bottom plate of a name bp3 or bn12, or -1
    function int bottom_index(input string name);
        int k;
        bottom_index = -1;
        k = section_of(name, "bp");
        if (k >= 0)
            bottom_index = k;
        k = section_of(name, "bn");
        if (k >= 0)
            bottom_index = SECTIONS + k;
    endfunction

    function string node_name(input int index);
        if (index < SECTIONS)
            return $sformatf("tp%0d", index);
        if (index < BUS)
            return $sformatf("tn%0d", index - SECTIONS);
        case (index)
            BUS:     return "x_p";
            BUS + 1: return "y_p";
            BUS + 2: return "x_n";
            BUS + 3: return "y_n";
        endcase
        return $sformatf("replica %0d", index - REPLICA);
    endfunction

    // Place of a scalar name in the list of scalars, or -1
    function int scalar_index(input string name);
        scalar_index = -1;
        if (name == "vref")                scalar_index = 0;
        else if (name == "vcm")            scalar_index = 1;
        else if (name == "temp")           scalar_index = 2;
        else if (name == "crep_p")         scalar_index = 3;
        else if (name == "crep_n")         scalar_index = 4;
        else if (name == "offset_mv")      scalar_index = 5;
        else if (name == "noise_uv")       scalar_index = 6;
        else if (name == "delay_ns")       scalar_index = 7;
        else if (name == "clock_delay_ns") scalar_index = 8;
        else if (name == "sampler_points") scalar_index = 9;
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

    // Blanks are compared by code, since Icarus reads the escaped
    // characters of a literal differently.
    function int word_count(input string text);
        bit  in_word;
        bit  blank;
        byte character;
        in_word    = 0;
        word_count = 0;
        for (int i = 0; i < text.len(); i++) begin
            character = text[i];
            blank     = character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
            if (!blank && !in_word)
                word_count++;
            in_word = !blank;
        end
    endfunction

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

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // Lines are "NAME VALUE", "self NODE fF" or "couple NODE OTHER fF", the
    // other end a node or a bottom plate. Every entry must be given once.
    int seen_scalar [0:SCALARS-1];
    int seen_v      [0:POINTS-1];
    int seen_t      [0:POINTS-1];
    int seen_self   [0:FLOATING-1];
    int seen_pair   [0:FLOATING-1][0:FLOATING-1];
    int seen_plate  [0:FLOATING-1][0:BOTTOMS-1];
    int links       [0:NODES-1];
    int linked      [0:NODES-1][0:NODES-1];
    int plates      [0:NODES-1];
    int plated      [0:NODES-1][0:BOTTOMS-1];

    task load(input string path);
        int    file;
        int    count;
        int    index;
        int    first;
        int    second;
        string line;
        string name;
        string first_word;
        string second_word;
        string third_word;
        real   value;
        real   sum;

        foreach (seen_scalar[i])
            seen_scalar[i] = 0;
        for (int i = 0; i < POINTS; i++) begin
            seen_v[i] = 0;
            seen_t[i] = 0;
        end
        for (int i = 0; i < NODES; i++) begin
            for (int j = 0; j < NODES; j++)
                maxwell[i][j] = 0.0;
            for (int b = 0; b < BOTTOMS; b++)
                plate[i][b] = 0.0;
        end
        for (int i = 0; i < FLOATING; i++) begin
            seen_self[i] = 0;
            for (int j = 0; j < FLOATING; j++)
                seen_pair[i][j] = 0;
            for (int b = 0; b < BOTTOMS; b++)
                seen_plate[i][b] = 0;
        end

        file = $fopen(path, "r");
        if (file == 0)
            fail({"cannot open parameter file ", path});

        while ($fgets(line, file)) begin
            // Words are counted first, because $sscanf as Verilator builds
            // it returns -1 when the line ends before the format does.
            count = word_count(line);
            if (count == 0 || $sscanf(line, "%s", name) != 1 || name[0] == "#")
                continue;
            case (count)
                2:       void'($sscanf(line, "%s %s", name, first_word));
                3:       void'($sscanf(line, "%s %s %s", name, first_word, second_word));
                4:       void'($sscanf(line, "%s %s %s %s", name, first_word, second_word, third_word));
                default: ;
            endcase

            // matrix entries
            if (name == "self") begin
                if (count != 3 || !is_number(second_word) || $sscanf(second_word, "%f", value) != 1)
                    fail({"garbled self line: ", line});
                index = node_index(first_word);
                if (index < 0)
                    fail({"unknown node in self line: ", line});
                if (seen_self[index] > 0)
                    fail({"self capacitance given twice: ", first_word});
                seen_self[index]++;
                maxwell[index][index] = value * FEMTO;
                continue;
            end
            if (name == "couple") begin
                if (count != 4 || !is_number(third_word) || $sscanf(third_word, "%f", value) != 1)
                    fail({"garbled couple line: ", line});
                first = node_index(first_word);
                if (first < 0)
                    fail({"unknown node in couple line: ", line});
                if (value < 0.0)
                    fail({"negative coupling: ", line});
                second = node_index(second_word);
                if (second >= 0) begin
                    if (second == first)
                        fail({"node coupled to itself: ", line});
                    if (seen_pair[first][second] > 0)
                        fail({"coupling given twice: ", line});
                    seen_pair[first][second]++;
                    seen_pair[second][first]++;
                    maxwell[first][second] = -value * FEMTO;
                    maxwell[second][first] = -value * FEMTO;
                    continue;
                end
                second = bottom_index(second_word);
                if (second < 0)
                    fail({"unknown node in couple line: ", line});
                if (seen_plate[first][second] > 0)
                    fail({"coupling given twice: ", line});
                seen_plate[first][second]++;
                plate[first][second] = value * FEMTO;
                continue;
            end

            // scalars and the sampler table
            if (count < 2 || !is_number(first_word) || $sscanf(first_word, "%f", value) != 1)
                fail({"no number for ", name});
            if (count > 2)
                fail({"garbled line: ", line});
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
                0: vref        = value;
                1: vcm         = value;
                2: temp        = value;
                3: crep[0]     = value * FEMTO;
                4: crep[1]     = value * FEMTO;
                5: offset      = value * 1.0e-3;
                6: noise       = value * 1.0e-6;
                7: delay       = value;
                8: clock_delay = value;
                9: points      = $rtoi(value);
            endcase
        end
        $fclose(file);

        // every entry once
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
        for (int i = 0; i < FLOATING; i++) begin
            if (seen_self[i] != 1)
                fail({"self capacitance missing: ", node_name(i)});
            for (int j = 0; j < FLOATING; j++)
                if (j != i && seen_pair[i][j] != 1)
                    fail({"coupling missing: ", node_name(i), " ", node_name(j)});
            for (int b = 0; b < BOTTOMS; b++)
                if (seen_plate[i][b] != 1)
                    fail($sformatf("coupling missing: %s to bottom plate %0d", node_name(i), b));
        end

        // The rest of each self term goes to nodes held at AC ground, so it
        // cannot be negative.
        for (int i = 0; i < FLOATING; i++) begin
            sum = 0.0;
            for (int j = 0; j < FLOATING; j++)
                if (j != i)
                    sum -= maxwell[i][j];
            for (int b = 0; b < BOTTOMS; b++)
                sum += plate[i][b];
            if (maxwell[i][i] <= 0.0 || maxwell[i][i] < sum * (1.0 - 1.0e-6))
                fail({"self capacitance not positive or below the sum of its couplings: ", node_name(i)});
        end
        for (int side = 0; side < 2; side++) begin
            if (crep[side] <= 0.0)
                fail("replica capacitance not positive");
            maxwell[REPLICA + side][REPLICA + side] = crep[side];
        end
        if (temp < -273.0 || delay < 0.0 || clock_delay < 0.0 || noise < 0.0)
            fail("temperature, delay or noise out of range");

        // couplings that are not zero, so that a sparse file runs fast
        for (int i = 0; i < NODES; i++) begin
            links[i]  = 0;
            plates[i] = 0;
            for (int j = 0; j < NODES; j++)
                if (j != i && maxwell[i][j] != 0.0) begin
                    linked[i][links[i]] = j;
                    links[i]++;
                end
            for (int b = 0; b < BOTTOMS; b++)
                if (plate[i][b] != 0.0) begin
                    plated[i][plates[i]] = b;
                    plates[i]++;
                end
        end
        loaded = 1;
    endtask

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

    real level   [0:NODES-1];
    real bottom  [0:BOTTOMS-1];
    real target  [0:BOTTOMS-1];
    real charge  [0:NODES-1];
    real total   [0:NODES-1];
    int  group   [0:NODES-1];
    bit  held    [0:NODES-1];
    int  earlier [0:NODES-1];
    bit  was_held[0:NODES-1];
    int  split   [0:NODES-1];
    bit  cut     [0:NODES-1];
    int  column  [0:NODES-1];

    function real gauss();
        gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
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

    // ------------------------------------------------------------------------
    // Groups of one word
    // ------------------------------------------------------------------------

    // Nodes joined through S, the replica switch, the short and equalize,
    // and each section switch. A group is named by its lowest bus node or
    // by its one top, and the vcm switch holds every group with a bus.
    // A closed switch adds no capacitance of its own. Its channel takes
    // charge at closing and gives it back at opening, which is charge
    // injection, and the model holds none.
    task label(input logic [55:0] word);
        int x;
        int y;
        for (int n = 0; n < NODES; n++)
            group[n] = n;
        for (int side = 0; side < 2; side++) begin
            x = BUS + 2 * side;
            y = x + 1;
            if (word[51])
                merge(x, y);
            if (word[50])
                merge(y, REPLICA + side);
        end
        if (word[53] | word[52]) begin
            merge(BUS, BUS + 2);
            merge(BUS + 1, BUS + 3);
        end
        for (int side = 0; side < 2; side++)
            for (int k = 0; k < SECTIONS; k++)
                if (word[32 + k])
                    group[SECTIONS * side + k] = group[BUS + 2 * side + (k < 8 ? 0 : 1)];
        for (int n = 0; n < NODES; n++)
            held[n] = 0;
        if (word[54])
            for (int b = BUS; b < BUS + 4; b++)
                held[group[b]] = 1;
        for (int n = 0; n < NODES; n++)
            held[n] = held[group[n]];
    endtask

    task merge(input int a, input int b);
        int low;
        int high;
        low  = (group[a] < group[b]) ? group[a] : group[b];
        high = (group[a] < group[b]) ? group[b] : group[a];
        for (int n = BUS; n < NODES; n++)
            if (group[n] == high)
                group[n] = low;
    endtask

    // ------------------------------------------------------------------------
    // Charge steps
    // ------------------------------------------------------------------------

    // Switches that open do so first, then the plates move, then the
    // switches that close share charge, the order phase_gen keeps. Each
    // group of the closed switches keeps the charge it held before, so one
    // solve with the new plate levels covers the three parts.
    task step(input logic [55:0] previous, input logic [55:0] present);
        logic [55:0] opened;
        logic [55:0] closed;
        bit          cuts;
        bit          changed;

        opened = previous & ~present;
        closed = present & ~previous;
        cuts   = noisy && ((opened[54:50] != 0) || (opened[47:32] != 0));

        // bottom plates still on the input take it at this instant
        if (previous[55])
            for (int side = 0; side < 2; side++)
                for (int k = 0; k < SECTIONS; k++)
                    bottom[SECTIONS * side + k] = sampled(side);

        // plate levels of the new word
        changed = cuts || (closed[54:50] != 0) || (closed[47:32] != 0);
        for (int side = 0; side < 2; side++)
            for (int k = 0; k < SECTIONS; k++) begin
                if (present[55])
                    target[SECTIONS * side + k] = sampled(side);
                else if (present[49])
                    target[SECTIONS * side + k] = (side == 0 ? present[16 + k] : present[k]) ? vref : 0.0;
                else
                    target[SECTIONS * side + k] = bottom[SECTIONS * side + k];
                if (target[SECTIONS * side + k] != bottom[SECTIONS * side + k])
                    changed = 1;
            end
        if (!changed)
            return;

        // charge of every node before the step
        for (int i = 0; i < NODES; i++) begin
            charge[i] = maxwell[i][i] * level[i];
            for (int l = 0; l < links[i]; l++)
                charge[i] += maxwell[i][linked[i][l]] * level[linked[i][l]];
            for (int l = 0; l < plates[i]; l++)
                charge[i] -= plate[i][plated[i][l]] * bottom[plated[i][l]];
        end

        // kT/C of every group that an opening switch cuts from the rest of
        // its group or from vcm, as a charge on the group
        if (cuts)
            inject(previous, previous & present);

        for (int b = 0; b < BOTTOMS; b++)
            bottom[b] = target[b];
        settle(present);
    endtask

    task inject(input logic [55:0] previous, input logic [55:0] kept);
        label(previous);
        for (int n = 0; n < NODES; n++) begin
            earlier[n]  = group[n];
            was_held[n] = held[n];
            split[n]    = -1;
            cut[n]      = 0;
            total[n]    = 0.0;
        end
        label(kept);
        for (int n = 0; n < NODES; n++)
            if (split[earlier[n]] < 0)
                split[earlier[n]] = group[n];
            else if (split[earlier[n]] != group[n])
                split[earlier[n]] = NODES;
        for (int n = 0; n < NODES; n++)
            if (!held[n] && (was_held[n] || split[earlier[n]] == NODES))
                cut[group[n]] = 1;
        for (int i = 0; i < NODES; i++)
            if (cut[group[i]])
                for (int j = 0; j < NODES; j++)
                    if (group[j] == group[i])
                        total[group[i]] += maxwell[i][j];
        for (int g = 0; g < NODES; g++)
            if (cut[g])
                charge[g] += gauss() * $sqrt(BOLTZMANN * (temp + 273.15) * total[g]);
    endtask

    // New level of every group of a word from the charges of its nodes: one
    // unknown per group that vcm does not hold.
    real matrix [0:NODES-1][0:NODES-1];
    real known  [0:NODES-1];
    real answer [0:NODES-1];

    task settle(input logic [55:0] word);
        int unknowns;
        int row;
        int other;
        label(word);
        unknowns = 0;
        for (int n = 0; n < NODES; n++)
            if (group[n] == n && !held[n]) begin
                column[n] = unknowns;
                unknowns++;
            end
        for (int n = 0; n < NODES; n++)
            column[n] = held[n] ? -1 : column[group[n]];

        for (int r = 0; r < unknowns; r++) begin
            known[r] = 0.0;
            for (int c = 0; c < unknowns; c++)
                matrix[r][c] = 0.0;
        end
        for (int i = 0; i < NODES; i++) begin
            row = column[i];
            if (row >= 0) begin
                known[row] += charge[i];
                matrix[row][row] += maxwell[i][i];
                for (int l = 0; l < plates[i]; l++)
                    known[row] += plate[i][plated[i][l]] * bottom[plated[i][l]];
                for (int l = 0; l < links[i]; l++) begin
                    other = linked[i][l];
                    if (column[other] >= 0)
                        matrix[row][column[other]] += maxwell[i][other];
                    else
                        known[row] -= maxwell[i][other] * vcm;
                end
            end
        end

        eliminate(unknowns);
        for (int n = 0; n < NODES; n++)
            level[n] = (column[n] >= 0) ? answer[column[n]] : vcm;
    endtask

    // Gaussian elimination with partial pivoting on matrix and known
    task eliminate(input int size);
        int  best;
        real swap;
        real factor;
        for (int c = 0; c < size; c++) begin
            best = c;
            for (int r = c + 1; r < size; r++)
                if ((matrix[r][c] < 0 ? -matrix[r][c] : matrix[r][c])
                        > (matrix[best][c] < 0 ? -matrix[best][c] : matrix[best][c]))
                    best = r;
            if ((matrix[best][c] < 0 ? -matrix[best][c] : matrix[best][c]) < 1.0e-21)
                fail("singular capacitance matrix of the groups");
            if (best != c) begin
                for (int k = c; k < size; k++) begin
                    swap            = matrix[c][k];
                    matrix[c][k]    = matrix[best][k];
                    matrix[best][k] = swap;
                end
                swap        = known[c];
                known[c]    = known[best];
                known[best] = swap;
            end
            for (int r = c + 1; r < size; r++) begin
                factor = matrix[r][c] / matrix[c][c];
                if (factor != 0.0) begin
                    for (int k = c; k < size; k++)
                        matrix[r][k] -= factor * matrix[c][k];
                    known[r] -= factor * known[c];
                end
            end
        end
        for (int r = size - 1; r >= 0; r--) begin
            answer[r] = known[r];
            for (int k = r + 1; k < size; k++)
                answer[r] -= matrix[r][k] * answer[k];
            answer[r] = answer[r] / matrix[r][r];
        end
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
                for (int side = 0; side < 2; side++)
                    for (int k = 0; k < SECTIONS; k++)
                        bottom[SECTIONS * side + k] = sampled(side);
                for (int n = 0; n < NODES; n++)
                    level[n] = vcm;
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
            difference = level[BUS + 2] - level[BUS] - offset + (noisy ? noise * gauss() : 0.0);
            seen_delay = delay;
            decision <= #(seen_delay) (difference > 0.0);
        end
    end

endmodule
