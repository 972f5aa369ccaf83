// 16-tap weight bank
`timescale 1ns / 1ps

module weight_bank16 (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        RANGE,
    input  logic        LOAD,
    input  logic        LOAD_RANGE,
    input  logic [79:0] WEIGHT,
    output logic [15:0] SIGN,
    output logic [63:0] MAG
);

    `include "weight_defaults16.svh"

    weight_bank #(
        .TAPS          (16),
        .RESET_RANGE_A (WEIGHT16_RANGE_A),
        .RESET_RANGE_B (WEIGHT16_RANGE_B)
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
