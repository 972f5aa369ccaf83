// Weight bank power-up reset test
`timescale 1ns / 1ps

module weight_bank_reset_tb #(parameter int TAPS = 8, parameter bit HIGH_BAND = 0);

    localparam int PINS = 5 * TAPS;
    localparam real PERIOD = 20.0;
    localparam int POWER_UPS = 3;

    // One bank for each power-up state of the inputs: unknown, floating and
    // random. RST_N starts unknown on every bank, so its fall is an edge.
    logic [POWER_UPS-1:0] clock;
    logic [POWER_UPS-1:0] reset_n;
    logic [POWER_UPS-1:0] range_level;
    logic [POWER_UPS-1:0] load;
    logic [POWER_UPS-1:0] load_range;
    logic [PINS-1:0]   weight [POWER_UPS];
    wire  [TAPS-1:0]   sign [POWER_UPS];
    wire  [4*TAPS-1:0] mag [POWER_UPS];

    string state_name [POWER_UPS] = '{"unknown inputs", "floating inputs", "random inputs"};
    integer seed = 1;
    int unknown_outputs = 0;
    int checks = 0;

    // the 16-tap bank and the hb line's are their own tops, with their own reset sets
    `define POWER_UP_PORTS(i) .CLK(clock[i]), .RST_N(reset_n[i]), .RANGE(range_level[i]), .LOAD(load[i]), \
        .LOAD_RANGE(load_range[i]), .WEIGHT(weight[i]), .SIGN(sign[i]), .MAG(mag[i])
    for (genvar i = 0; i < POWER_UPS; i++) begin : power_up
        if (TAPS == 16) begin : bank16
            weight_bank16 dut (`POWER_UP_PORTS(i));
        end else if (HIGH_BAND) begin : bank_hb
            weight_bank_hb dut (`POWER_UP_PORTS(i));
        end else begin : bank
            weight_bank #(.TAPS(TAPS)) dut (`POWER_UP_PORTS(i));
        end
    end
    `undef POWER_UP_PORTS

    function automatic int unknown_bits(input logic [PINS-1:0] pins);
        int count;
        count = 0;
        for (int b = 0; b < PINS; b++)
            if (pins[b] !== 1'b0 && pins[b] !== 1'b1) count++;
        return count;
    endfunction

    // count unknown pins of every bank at one RANGE level
    task automatic check_all(input string label, input logic level);
        int count;
        range_level = {POWER_UPS{level}};
        #(PERIOD / 4);
        for (int i = 0; i < POWER_UPS; i++) begin
            count = unknown_bits({sign[i], mag[i]});
            unknown_outputs += count;
            checks++;
            $display("logic_reset: %s, %s, RANGE %b: %0d of %0d output bits unknown", state_name[i], label, level,
                     count, PINS);
        end
    endtask

    task automatic clock_cycles(input int count);
        repeat (count) begin
            #(PERIOD / 2) clock = '1;
            #(PERIOD / 2) clock = '0;
        end
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        $display("logic_reset: %0d-tap %sbank, seed %0d", TAPS, HIGH_BAND ? "hb " : "", seed);

        // power up with no clock edge
        clock = {1'b0, 1'bz, 1'bx};
        reset_n = 'x;
        range_level = {1'b0, 1'bz, 1'bx};
        range_level[2] = $random(seed);
        load = {1'b0, 1'bz, 1'bx};
        load[2] = $random(seed);
        load_range = {1'b0, 1'bz, 1'bx};
        load_range[2] = $random(seed);
        weight[0] = 'x;
        weight[1] = 'z;
        if (PINS > 64) weight[2] = {$random(seed), $random(seed), $random(seed)};
        else weight[2] = {$random(seed), $random(seed)};
        #(PERIOD);

        // assert RST_N with the clock still
        reset_n = '0;
        check_all("reset asserted, no clock", 1'b0);
        check_all("reset asserted, no clock", 1'b1);

        // clock with LOAD and WEIGHT still unknown, reset held
        clock = '0;
        clock_cycles(3);
        check_all("reset held, clock running", 1'b0);
        check_all("reset held, clock running", 1'b1);

        // release between edges with LOAD low, WEIGHT still unknown
        load = '0;
        #(PERIOD / 4) reset_n = '1;
        clock_cycles(4);
        check_all("reset released, clock running", 1'b0);
        clock_cycles(4);
        check_all("reset released, clock running", 1'b1);

        $display("logic_reset: %0d checks of %0d output bits", checks, PINS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
