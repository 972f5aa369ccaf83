// Weight bank code levels after reset
`timescale 1ns / 1ps

// Runs the bank out of reset at the RANGE level given by +range=N and
// writes its code pins as an ngspice script, bank_levels.cir. The .ac benches
// set their code pin sources from it, because d_cosim advances Icarus only in
// a transient, and the burst bench checks its co-simulated pins against it.
// TAPS = 16 (iverilog -P weight_bank_levels.TAPS=16) runs the 16-tap bank,
// which needs rtl/weight_bank16.sv as well, and HIGH_BAND = 1 the hb line's,
// which needs rtl/weight_bank_hb.sv.
module weight_bank_levels;

    parameter int TAPS = 8;
    parameter bit HIGH_BAND = 0;

    logic                clock = 1'b0;
    logic                reset_n;
    logic                range_level;
    logic [TAPS-1:0]     sign;
    logic [4*TAPS-1:0]   mag;
    integer              range_argument;
    integer              file;
    integer              unknown_bits;

    // 16 taps or the hb line in their wrappers, else the 8-tap bank, loads tied off
    `define LEVELS_PORTS .CLK(clock), .RST_N(reset_n), .RANGE(range_level), .LOAD(1'b0), .LOAD_RANGE(1'b0), \
        .WEIGHT('0), .SIGN(sign), .MAG(mag)
    if (TAPS == 16) begin : taps16
        weight_bank16 bank (`LEVELS_PORTS);
    end else if (HIGH_BAND) begin : taps8_hb
        weight_bank_hb bank (`LEVELS_PORTS);
    end else begin : taps8
        weight_bank bank (`LEVELS_PORTS);
    end
    `undef LEVELS_PORTS

    // 50 MHz clock
    always #10 clock = ~clock;

    initial begin
        if (TAPS != 8 && TAPS != 16 || HIGH_BAND && TAPS != 8)
            $fatal(1, "weight_bank_levels: no bank has %0d taps", TAPS);
        if (!$value$plusargs("range=%d", range_argument))
            $fatal(1, "weight_bank_levels: no +range=N given");
        range_level = range_argument[0];

        // assert reset between edges, release it, then two clock edges
        #1 reset_n = 1'b0;
        #30 reset_n = 1'b1;
        repeat (2) @(posedge clock);
        #1;

        // write the pins, magnitude bits first, as the benches loop over them
        unknown_bits = $countbits({sign, mag}, 1'bx, 1'bz);
        file = $fopen("bank_levels.cir", "w");
        if (file == 0)
            $fatal(1, "weight_bank_levels: cannot write bank_levels.cir");
        $fdisplay(file, "*ng_script");
        $fdisplay(file, "* written by benches/weight_bank_levels.sv at RANGE = %0d", range_level);
        $fdisplay(file, ".control");
        $fwrite(file, "compose bank_bits values");
        for (int bit_index = 0; bit_index < 4 * TAPS; bit_index++)
            $fwrite(file, " %0d", mag[bit_index]);
        for (int bit_index = 0; bit_index < TAPS; bit_index++)
            $fwrite(file, " %0d", sign[bit_index]);
        $fdisplay(file, "");
        $fdisplay(file, "let bank_unknown_bits = %0d", unknown_bits);
        $fdisplay(file, ".endc");
        $fclose(file);
        $display("weight_bank_levels: RANGE = %0d, SIGN = %b, MAG = %h, %0d unknown bits",
                 range_level, sign, mag, unknown_bits);
        $finish;
    end

endmodule
