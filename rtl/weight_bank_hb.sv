// Weight bank of the hb line
`timescale 1ns / 1ps

module weight_bank_hb (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        RANGE,
    input  logic        LOAD,
    input  logic        LOAD_RANGE,
    input  logic [39:0] WEIGHT,
    output logic [7:0]  SIGN,
    output logic [31:0] MAG
);

    `include "weight_defaults_hb.svh"

    weight_bank #(
        .TAPS          (8),
        .RESET_RANGE_A (WEIGHT_HB_RANGE_H),
        .RESET_RANGE_B (WEIGHT_HB_RANGE_H2)
    ) bank (
        .CLK        (CLK),
        .RST_N      (RST_N),
        .RANGE      (RANGE),
        .LOAD       (LOAD),
        .LOAD_RANGE (LOAD_RANGE),
        .WEIGHT     (WEIGHT),
        .SIGN       (SIGN),
        .MAG        (MAG)
    );

endmodule
