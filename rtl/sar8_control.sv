// ============================================================================
// sar8_control.sv  conversion sequence and section selection of sar8
// ============================================================================

`timescale 1ns/1ps

module sar8_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    output logic [7:0]  code,
    output logic        valid,
    output logic        samp,
    output logic        vcm_on,
    output logic        short_on,
    output logic        equalize,
    output logic        s_on,
    output logic        rep_on,
    output logic        drv_en,
    output logic        comp_en,
    output logic [15:0] sec,
    output logic [15:0] dp,
    output logic [15:0] dn
);

    localparam logic [3:0]  LAST_CYCLE   = 4'd11;
    localparam logic [15:0] PLATES_START = 16'h5555;
    localparam logic [55:0] RESET_WORD   = {8'b1110_1100, 16'hffff, PLATES_START, PLATES_START};

    // ------------------------------------------------------------------------
    // Switch states of each cycle
    // ------------------------------------------------------------------------

    // samp vcm_on short_on equalize s_on rep_on drv_en comp_en
    function automatic logic [7:0] switches(input logic [3:0] cycle);
        case (cycle)
            4'd0, 4'd1:             switches = 8'b1110_1100;
            4'd2, 4'd3, 4'd4, 4'd5: switches = 8'b0000_1111;
            4'd6:                   switches = 8'b0000_0110;
            4'd7:                   switches = 8'b0001_1010;
            default:                switches = 8'b0000_1011;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Fine selection table
    // ------------------------------------------------------------------------

    // Written by scripts/fine_table.tcl, which also checks these lines. The
    // index is the fine step (0 in cycle 8) and the earlier moves toward this
    // array, oldest in the top bit; bit k of the result joins section k.
    function automatic logic [7:0] fine_sections(input logic [1:0] step, input logic [2:0] toward);
        case ({step, toward})
            5'b00_000: fine_sections = 8'b0001_0000;
            5'b01_000: fine_sections = 8'b0000_0000;
            5'b01_100: fine_sections = 8'b0000_0100;
            5'b10_000: fine_sections = 8'b0000_0000;
            5'b10_010: fine_sections = 8'b0000_0100;
            5'b10_100: fine_sections = 8'b0000_1000;
            5'b10_110: fine_sections = 8'b0000_0001;
            5'b11_000: fine_sections = 8'b0000_0000;
            5'b11_001: fine_sections = 8'b0000_0100;
            5'b11_010: fine_sections = 8'b0000_1000;
            5'b11_011: fine_sections = 8'b0000_0001;
            5'b11_100: fine_sections = 8'b0000_0001;
            5'b11_101: fine_sections = 8'b0110_0001;
            5'b11_110: fine_sections = 8'b0000_1010;
            5'b11_111: fine_sections = 8'b0110_1010;
            default:   fine_sections = 8'b0000_0000;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Control word of the next cycle for one value of the newest decision
    // ------------------------------------------------------------------------

    function automatic logic [15:0] split_step(input logic [15:0] plates, input logic [15:0] moving,
                                               input logic set);
        split_step = set ? (plates | moving) : (plates & ~moving);
    endfunction

    function automatic logic [55:0] next_word(
        input logic [3:0]  cycle,
        input logic [55:0] word,
        input logic [1:7]  known,
        input logic        newest
    );
        logic [15:0] sections;
        logic [15:0] plates_p;
        logic [15:0] plates_n;
        logic [15:0] even;
        logic [15:0] odd;
        logic [2:0]  toward_b;
        logic [2:0]  history;
        logic        bound;

        {sections, plates_p, plates_n} = word[47:0];
        even     = 16'h0000;
        odd      = 16'h0000;
        toward_b = 3'b000;
        history  = 3'b000;
        bound    = known[4];

        case (cycle)
            4'd3: begin even = 16'h0101; odd = 16'h0202; end
            4'd4: begin even = 16'h0404; odd = 16'h0808; end
            4'd5: begin even = 16'h1010; odd = 16'h2020; end
            4'd6: begin even = 16'h4000; odd = 16'h8000; end
            default: ;
        endcase

        // Each coarse step moves P up and N down, or P down and N up
        if (newest) begin
            plates_p = split_step(plates_p, odd, 1'b1);
            plates_n = split_step(plates_n, even, 1'b0);
        end else begin
            plates_p = split_step(plates_p, even, 1'b0);
            plates_n = split_step(plates_n, odd, 1'b1);
        end

        case (cycle)
            4'd9: begin
                toward_b = {newest == bound, 2'b00};
                history  = 3'b100;
            end
            4'd10: begin
                toward_b = {known[5] == bound, newest == bound, 1'b0};
                history  = 3'b110;
            end
            4'd11: begin
                toward_b = {known[5] == bound, known[6] == bound, newest == bound};
                history  = 3'b111;
            end
            default: ;
        endcase

        case (cycle)
            4'd1, 4'd2: begin
                sections = 16'hffff;
                plates_p = PLATES_START;
                plates_n = PLATES_START;
            end
            4'd7:
                sections = 16'h0000;
            4'd8, 4'd9, 4'd10, 4'd11:
                sections = sections
                         | {fine_sections(cycle[1:0], toward_b), fine_sections(cycle[1:0], ~toward_b & history)};
            default:
                sections = 16'hffff;
        endcase

        next_word = {switches(cycle), sections, plates_p, plates_n};
    endfunction

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic [3:0]  cycle;
    logic [3:0]  cycle_next;
    logic        decision_q;
    logic [1:7]  bits;
    logic [1:7]  known;
    logic        primed;
    logic [55:0] word;
    logic [55:0] word_change;

    // Both candidate words are kept as nets, so that the late decision meets
    // a single mux in front of the word register.
    (* keep *) logic [55:0] word_if_one;
    (* keep *) logic [55:0] word_if_zero;

    assign cycle_next   = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
    assign word_if_one  = next_word(cycle_next, word, known, 1'b1);
    assign word_if_zero = next_word(cycle_next, word, known, 1'b0);

    // Decision bits including the one registered at the last edge
    always_comb begin
        known = bits;
        case (cycle)
            4'd3:  known[1] = decision_q;
            4'd4:  known[2] = decision_q;
            4'd5:  known[3] = decision_q;
            4'd6:  known[4] = decision_q;
            4'd9:  known[5] = decision_q;
            4'd10: known[6] = decision_q;
            4'd11: known[7] = decision_q;
            default: ;
        endcase
    end

    // Every output leaves a register, so the clock-to-output window holds
    // one register delay. The decision selects the next word through one
    // mux; a decision late enough to split that register would also miss
    // the setup time that the flow holds with the comparator at 9 ns.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= 4'd0;
            decision_q  <= 1'b0;
            bits        <= '0;
            primed      <= 1'b0;
            word_change <= '0;
            code        <= 8'h00;
            valid       <= 1'b0;
        end else begin
            cycle       <= cycle_next;
            decision_q  <= decision;
            bits        <= known;
            word_change <= (decision ? word_if_one : word_if_zero) ^ RESET_WORD;
            valid       <= primed && cycle == 4'd0;

            if (primed && cycle == 4'd0)
                code <= {known, decision_q};

            if (cycle == LAST_CYCLE)
                primed <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // The register holds each bit against its reset value, so that every bit
    // resets to zero. The kit's set flip-flops are 0.4 ns slower to the
    // output at the slow corner.
    assign word = word_change ^ RESET_WORD;

    assign {samp, vcm_on, short_on, equalize, s_on, rep_on, drv_en, comp_en} = word[55:48];
    assign sec = word[47:32];
    assign dp  = word[31:16];
    assign dn  = word[15:0];

endmodule
