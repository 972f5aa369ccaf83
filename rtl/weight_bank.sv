// Tap weight bank
`timescale 1ns / 1ps

module weight_bank (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        RANGE,
    input  logic        LOAD,
    input  logic        LOAD_RANGE,
    input  logic [39:0] WEIGHT,
    output logic [7:0]  SIGN,
    output logic [31:0] MAG
);

    `include "weight_defaults.svh"

    logic [39:0] bank_a;
    logic [39:0] bank_b;
    logic [39:0] selected;

    // load either bank, reset to the synthesized sets
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            bank_a <= WEIGHT_RANGE_A;
            bank_b <= WEIGHT_RANGE_B;
        end else if (LOAD) begin
            if (LOAD_RANGE)
                bank_b <= WEIGHT;
            else
                bank_a <= WEIGHT;
        end
    end

    // The bank registers drive the code pins through one select, so the
    // codes of the strapped RANGE level are on the pins while RST_N is low,
    // before any clock edge.
    assign selected = RANGE ? bank_b : bank_a;

    // unpack tap k from WEIGHT[5k+4:5k], sign on top
    always_comb begin
        for (int k = 0; k < 8; k++) begin
            SIGN[k]        = selected[5*k+4];
            MAG[4*k +: 4]  = selected[5*k +: 4];
        end
    end

endmodule
