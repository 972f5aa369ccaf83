// Weight bank for ngspice co-simulation
`timescale 1ns / 1ps

// The ngspice Icarus shim takes the first top-level module and maps each
// XSPICE vector onto its ports in order, most significant bit first, with
// at most 32 bits a port. The ports are therefore declared ascending, so
// that XSPICE bit i is index i, and WEIGHT is split in two.
module weight_bank_cosim (
    input  logic [0:4]  control,
    input  logic [0:19] weight_low,
    input  logic [0:19] weight_high,
    output logic [0:31] mag,
    output logic [0:7]  sign
);

    logic [39:0] weight;
    logic [31:0] bank_mag;
    logic [7:0]  bank_sign;

    // reorder into the bank's descending buses
    always_comb begin
        for (int bit_index = 0; bit_index < 20; bit_index++) begin
            weight[bit_index]      = weight_low[bit_index];
            weight[bit_index + 20] = weight_high[bit_index];
        end
        for (int bit_index = 0; bit_index < 32; bit_index++)
            mag[bit_index] = bank_mag[bit_index];
        for (int bit_index = 0; bit_index < 8; bit_index++)
            sign[bit_index] = bank_sign[bit_index];
    end

    weight_bank bank (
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
