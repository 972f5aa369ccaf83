// Tap weight bank
`timescale 1ns / 1ps

// The ports are declared in the body, after the include that gives the
// parameters their defaults.
module weight_bank (CLK, RST_N, RANGE, LOAD, LOAD_RANGE, WEIGHT, SIGN, MAG);

    `include "weight_defaults.svh"

    // The reset sets default to the synthesized 8-tap sets. Other tap counts
    // must set both, and otherwise leave the code pins unknown after reset,
    // which the reset tests count.
    parameter int                TAPS          = 8;
    parameter logic [5*TAPS-1:0] RESET_RANGE_A = TAPS == 8 ? WEIGHT_RANGE_A : 'x;
    parameter logic [5*TAPS-1:0] RESET_RANGE_B = TAPS == 8 ? WEIGHT_RANGE_B : 'x;

    input  logic              CLK;
    input  logic              RST_N;
    input  logic              RANGE;
    input  logic              LOAD;
    input  logic              LOAD_RANGE;
    input  logic [5*TAPS-1:0] WEIGHT;
    output logic [TAPS-1:0]   SIGN;
    output logic [4*TAPS-1:0] MAG;

    logic [5*TAPS-1:0] bank_a;
    logic [5*TAPS-1:0] bank_b;
    logic [5*TAPS-1:0] selected;

    // load either bank, reset to the synthesized sets
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            bank_a <= RESET_RANGE_A;
            bank_b <= RESET_RANGE_B;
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
        for (int k = 0; k < TAPS; k++) begin
            SIGN[k]        = selected[5*k+4];
            MAG[4*k +: 4]  = selected[5*k +: 4];
        end
    end

endmodule
