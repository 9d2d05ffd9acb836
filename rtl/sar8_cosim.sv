// ============================================================================
// sar8_cosim.sv  sar8_control with vector ports for d_cosim
// ============================================================================

`timescale 1ns/1ps

// The Icarus shim of d_cosim carries at most 32 bits a port, so the outputs
// leave on four ports. In declaration order their nodes form one list, most
// significant bit first: code, valid, switches, sec, dp, dn.
module sar8_cosim (
    input  wire [2:0]  in,
    output wire [16:0] out_control,
    output wire [15:0] out_sec,
    output wire [15:0] out_dp,
    output wire [15:0] out_dn
);

    wire [7:0] code;
    wire       valid;
    wire       samp;
    wire       vcm_on;
    wire       short_on;
    wire       equalize;
    wire       s_on;
    wire       rep_on;
    wire       drv_en;
    wire       comp_en;

    sar8_control control (
        .clk      (in[2]),
        .rst_n    (in[1]),
        .decision (in[0]),
        .code     (code),
        .valid    (valid),
        .samp     (samp),
        .vcm_on   (vcm_on),
        .short_on (short_on),
        .equalize (equalize),
        .s_on     (s_on),
        .rep_on   (rep_on),
        .drv_en   (drv_en),
        .comp_en  (comp_en),
        .sec      (out_sec),
        .dp       (out_dp),
        .dn       (out_dn)
    );

    assign out_control = {code, valid, samp, vcm_on, short_on, equalize, s_on, rep_on, drv_en, comp_en};

endmodule
