// 16-tap weight bank for ngspice co-simulation
`timescale 1ns / 1ps

// Ports as in weight_bank_cosim.sv: ascending, at most 32 bits each, so WEIGHT
// comes in four parts and MAG leaves in two.
module weight_bank16_cosim (
    input  logic [0:4]  control,
    input  logic [0:19] weight_0,
    input  logic [0:19] weight_1,
    input  logic [0:19] weight_2,
    input  logic [0:19] weight_3,
    output logic [0:31] mag_low,
    output logic [0:31] mag_high,
    output logic [0:15] sign
);

    logic [79:0] weight;
    logic [63:0] bank_mag;
    logic [15:0] bank_sign;

    // reorder into the bank's descending buses
    always_comb begin
        for (int bit_index = 0; bit_index < 20; bit_index++) begin
            weight[bit_index]      = weight_0[bit_index];
            weight[bit_index + 20] = weight_1[bit_index];
            weight[bit_index + 40] = weight_2[bit_index];
            weight[bit_index + 60] = weight_3[bit_index];
        end
        for (int bit_index = 0; bit_index < 32; bit_index++) begin
            mag_low[bit_index]  = bank_mag[bit_index];
            mag_high[bit_index] = bank_mag[bit_index + 32];
        end
        for (int bit_index = 0; bit_index < 16; bit_index++)
            sign[bit_index] = bank_sign[bit_index];
    end

    weight_bank16 bank (
        .CLK        (control[0]),
        .RST_N      (control[1]),
        .RANGE      (control[2]),
        .LOAD       (control[3]),
        .LOAD_RANGE (control[4]),
        .WEIGHT     (weight),
        .SIGN       (bank_sign),
        .MAG        (bank_mag)
    );

endmodule
