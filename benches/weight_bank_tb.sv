// Weight bank testbench
`timescale 1ns / 1ps

module weight_bank_tb #(parameter int TAPS = 8, parameter bit HIGH_BAND = 0);

    localparam int WIDTH = 5 * TAPS;
    localparam real PERIOD = 20.0;
    localparam int RANDOM_CYCLES = 4000;

    logic               CLK = 1'b0;
    logic               RST_N;
    logic               RANGE = 1'b0;
    logic               LOAD = 1'b0;
    logic               LOAD_RANGE = 1'b0;
    logic [WIDTH-1:0]   WEIGHT = '0;
    wire  [TAPS-1:0]    SIGN;
    wire  [4*TAPS-1:0]  MAG;

    // the 16-tap bank and the hb line's are their own tops, with their own reset sets
    if (TAPS == 16) begin : bank16
        weight_bank16 dut (.*);
    end else if (HIGH_BAND) begin : bank_hb
        weight_bank_hb dut (.*);
    end else begin : bank
        weight_bank dut (.*);
    end

    // Reference model, bank 0 is Range A and bank 1 is Range B. Sign and
    // magnitude are kept apart so that a negative zero survives.
    int model_sign [2][TAPS];
    int model_mag  [2][TAPS];
    int reset_sign [2][TAPS];
    int reset_mag  [2][TAPS];

    int checks = 0;
    int failures = 0;
    int section_checks = 0;
    int section_failures = 0;
    integer seed = 1;
    bit clock_running = 0;

    initial begin
        wait (clock_running);
        forever #(PERIOD / 2) CLK = ~CLK;
    end

    // read the synthesized reset sets
    task automatic read_reset_codes(input string path);
        int handle;
        int fields;
        int tap;
        int sign;
        int mag;
        int code;
        int bank;
        int seen [2][TAPS];
        string line;
        string range_name;

        foreach (seen[b, t]) seen[b][t] = 0;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "logic_bench: cannot open %s", path);
        while ($fgets(line, handle) > 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            fields = $sscanf(line, "%s %d %d %d %d", range_name, tap, sign, mag, code);
            if (range_name == "range") continue;
            if (fields != 5) $fatal(1, "logic_bench: unreadable line in %s: %s", path, line);
            if (range_name == (TAPS == 16 ? "a16" : HIGH_BAND ? "h" : "a")) bank = 0;
            else if (range_name == (TAPS == 16 ? "b16" : HIGH_BAND ? "h2" : "b")) bank = 1;
            else $fatal(1, "logic_bench: unknown range %s in %s", range_name, path);
            if (tap < 0 || tap >= TAPS || sign < 0 || sign > 1 || mag < 0 || mag > 15
                    || code != (sign ? -mag : mag))
                $fatal(1, "logic_bench: inconsistent code in %s: %s", path, line);
            reset_sign[bank][tap] = sign;
            reset_mag[bank][tap] = mag;
            seen[bank][tap]++;
        end
        $fclose(handle);
        foreach (seen[b, t])
            if (seen[b][t] != 1) $fatal(1, "logic_bench: %s gives tap %0d of bank %0d %0d times", path, t, b, seen[b][t]);
    endtask

    task automatic model_reset();
        foreach (model_sign[b, t]) begin
            model_sign[b][t] = reset_sign[b][t];
            model_mag[b][t] = reset_mag[b][t];
        end
    endtask

    // unpack a WEIGHT word into one bank of the model, bit by bit
    task automatic model_load(input int bank, input logic [WIDTH-1:0] word);
        for (int tap = 0; tap < TAPS; tap++) begin
            model_mag[bank][tap] = 0;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (word[5 * tap + bit_index]) model_mag[bank][tap] += 1 << bit_index;
            model_sign[bank][tap] = word[5 * tap + 4] ? 1 : 0;
        end
    endtask

    // Pack the signed codes of code_list, tap 0 first, into a WEIGHT word.
    // Icarus takes no unpacked array argument, so the list is a variable. It
    // holds sixteen codes, and a bank of fewer taps takes the first ones.
    int code_list [16];

    function automatic logic [WIDTH-1:0] word_from_list();
        int magnitude;
        logic [WIDTH-1:0] word;

        word = '0;
        for (int tap = 0; tap < TAPS; tap++) begin
            magnitude = code_list[tap] < 0 ? -code_list[tap] : code_list[tap];
            if (magnitude > 15) $fatal(1, "logic_bench: code %0d out of range", code_list[tap]);
            word[5 * tap + 4] = code_list[tap] < 0;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                word[5 * tap + bit_index] = (magnitude >> bit_index) & 1;
        end
        return word;
    endfunction

    function automatic logic [WIDTH-1:0] random_word();
        logic [WIDTH-1:0] word;
        if (WIDTH > 64) word = {$random(seed), $random(seed), $random(seed)};
        else word = {$random(seed), $random(seed)};
        return word;
    endfunction

    function automatic string pin_codes(input logic [TAPS-1:0] sign, input logic [4*TAPS-1:0] mag);
        string text;
        text = "";
        for (int tap = 0; tap < TAPS; tap++)
            text = {text, $sformatf(" %s%0d", sign[tap] === 1'b1 ? "-" : (sign[tap] === 1'b0 ? "+" : "?"), mag[4 * tap +: 4])};
        return text;
    endfunction

    // Model clocking. The reset is taken as a level, so the model holds the
    // reset sets whenever RST_N is low, whatever its edges.
    always @(posedge CLK)
        if (RST_N === 1'b1 && LOAD === 1'b1) model_load(LOAD_RANGE, WEIGHT);

    always @(RST_N)
        if (RST_N !== 1'b1) model_reset();

    // compare the pins with the model bank that RANGE names
    task automatic check(input string label);
        int bank;
        logic [TAPS-1:0] expected_sign;
        logic [4*TAPS-1:0] expected_mag;

        bank = RANGE ? 1 : 0;
        for (int tap = 0; tap < TAPS; tap++) begin
            expected_sign[tap] = model_sign[bank][tap] != 0;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                expected_mag[4 * tap + bit_index] = (model_mag[bank][tap] >> bit_index) & 1;
        end
        checks++;
        section_checks++;
        if (SIGN !== expected_sign || MAG !== expected_mag) begin
            failures++;
            section_failures++;
            if (failures <= 20)
                $display("FAIL %s at %0t ps, RANGE %b: pins%s, expected%s", label, $time, RANGE,
                         pin_codes(SIGN, MAG), pin_codes(expected_sign, expected_mag));
        end
    endtask

    task automatic start_section();
        section_checks = 0;
        section_failures = 0;
    endtask

    task automatic end_section(input string name);
        $display("logic_bench: %s, %0d checks, %0d failed", name, section_checks, section_failures);
    endtask

    // One clock cycle. Inputs change a quarter period after the falling
    // edge, and the pins are checked before and after the rising edge.
    task automatic cycle(input string label, input logic range_level, input logic load,
                         input logic load_range, input logic [WIDTH-1:0] word);
        @(negedge CLK);
        #(PERIOD / 4);
        RANGE = range_level;
        LOAD = load;
        LOAD_RANGE = load_range;
        WEIGHT = word;
        #1 check({label, ", before edge"});
        @(posedge CLK);
        #1 check({label, ", after edge"});
    endtask

    // idle cycle with garbage on WEIGHT
    task automatic hold(input string label, input logic range_level);
        cycle(label, range_level, 1'b0, $random(seed), random_word());
    endtask

    // Assert RST_N offset ns after a rising edge, clock with LOAD high
    // while it is low, and release it between edges.
    task automatic pulse_reset(input string label, input real offset, input int low_cycles);
        @(posedge CLK);
        #(offset);
        RST_N = 1'b0;
        #1 check({label, ", reset asserted"});
        RANGE = ~RANGE;
        #1 check({label, ", RANGE changed in reset"});
        repeat (low_cycles)
            cycle({label, ", load in reset"}, $random(seed), 1'b1, $random(seed), random_word());
        @(negedge CLK);
        #(PERIOD / 8);
        RST_N = 1'b1;
        #1 check({label, ", reset released"});
    endtask

    logic [WIDTH-1:0] first_a;
    logic [WIDTH-1:0] first_b;
    logic [WIDTH-1:0] word;
    int reset_count;

    initial begin
        string path;

        if (TAPS != 8 && TAPS != 16) $fatal(1, "logic_bench: the bank has 8 or 16 taps, not %0d", TAPS);
        if (HIGH_BAND && TAPS != 8) $fatal(1, "logic_bench: the hb bank has 8 taps, not %0d", TAPS);
        if (!$value$plusargs("weights=%s", path)) $fatal(1, "logic_bench: no +weights=FILE");
        void'($value$plusargs("seed=%d", seed));
        read_reset_codes(path);
        $display("logic_bench: %0d-tap %sbank, reset sets from %s, seed %0d", TAPS, HIGH_BAND ? "hb " : "", path, seed);

        // Reset values at both levels, before any clock. RST_N starts unknown
        // and falls at 1 ns, because an always_ff never sees a reset that
        // is low from time zero.
        start_section();
        model_reset();
        #1 RST_N = 1'b0;
        #4 RANGE = 1'b0;
        #5 check("reset, no clock");
        RANGE = 1'b1;
        #5 check("reset, no clock");
        LOAD = 1'b1;
        WEIGHT = random_word();
        clock_running = 1;
        repeat (3) cycle("reset, clock running", 1'b0, 1'b1, 1'b0, random_word());
        repeat (3) cycle("reset, clock running", 1'b1, 1'b1, 1'b1, random_word());
        @(negedge CLK);
        #(PERIOD / 8);
        LOAD = 1'b0;
        RST_N = 1'b1;
        #1 check("reset released");
        hold("after reset", 1'b0);
        hold("after reset", 1'b1);
        end_section("reset values");

        // load each bank and look at both levels
        start_section();
        code_list = '{-7, 3, 0, 15, -15, 8, -1, 5, 14, -9, 6, -2, 12, -13, 1, -10};
        first_a = word_from_list();
        code_list = '{9, -12, 4, -4, 2, 0, 11, -6, -3, 7, -14, 10, -5, 13, -8, 15};
        first_b = word_from_list();
        cycle("load Range A bank", 1'b0, 1'b1, 1'b0, first_a);
        hold("Range B bank untouched", 1'b1);
        hold("Range A bank kept", 1'b0);
        cycle("load Range B bank", 1'b0, 1'b1, 1'b1, first_b);
        hold("Range B bank loaded", 1'b1);
        code_list = '{1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 0};
        cycle("load Range B bank while selected", 1'b1, 1'b1, 1'b1, word_from_list());
        code_list = '{-1, -2, -3, -4, -5, -6, -7, -8, -9, -10, -11, -12, -13, -14, -15, 0};
        cycle("load Range A bank while B selected", 1'b1, 1'b1, 1'b0, word_from_list());
        hold("Range A bank loaded", 1'b0);
        end_section("loads into each bank");

        // Load one tap at a time into each bank, the other taps holding
        // their own distinct codes, so that a tap driving another's pins shows
        start_section();
        for (int bank = 0; bank < 2; bank++)
            for (int tap = 0; tap < TAPS; tap++) begin
                for (int other = 0; other < TAPS; other++)
                    code_list[other] = (other % 2 ? -1 : 1) * (other % 15 + 1);
                code_list[tap] = bank ? -(15 - tap % 15) : 15 - tap % 15;
                cycle($sformatf("tap %0d", tap), bank, 1'b1, bank, word_from_list());
                hold($sformatf("tap %0d, other bank", tap), !bank);
                for (int other = 0; other < TAPS; other++)
                    code_list[other] = 0;
                code_list[tap] = bank ? 5 : -10;
                cycle($sformatf("tap %0d alone", tap), bank, 1'b1, bank, word_from_list());
                hold($sformatf("tap %0d alone, other bank", tap), !bank);
            end
        end_section("loads into each tap");

        // walk a single one through every WEIGHT bit of each bank
        start_section();
        for (int bank = 0; bank < 2; bank++)
            for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
                cycle("walking one", bank, 1'b1, bank, {{WIDTH - 1{1'b0}}, 1'b1} << bit_index);
                hold("walking one, other bank", !bank);
            end
        cycle("negative zero", 1'b0, 1'b1, 1'b0, {TAPS{5'b10000}});
        cycle("all set", 1'b0, 1'b1, 1'b1, {WIDTH{1'b1}});
        hold("all set", 1'b1);
        end_section("walking one");

        // RANGE changes with the banks holding different codes
        start_section();
        cycle("setup", 1'b0, 1'b1, 1'b0, first_a);
        cycle("setup", 1'b0, 1'b1, 1'b1, first_b);
        for (int step = 0; step < 6; step++)
            hold("RANGE toggle", step % 2);
        hold("RANGE held", 1'b1);
        hold("RANGE held", 1'b1);
        hold("RANGE back", 1'b0);
        end_section("RANGE changes");

        // load in the same cycle as a RANGE change, into either bank
        start_section();
        code_list = '{2, -2, 2, -2, 2, -2, 2, -2, -2, 2, -2, 2, -2, 2, -2, 2};
        cycle("RANGE 0 to 1, load B", 1'b1, 1'b1, 1'b1, word_from_list());
        code_list = '{3, 3, -3, -3, 3, 3, -3, -3, -3, -3, 3, 3, -3, -3, 3, 3};
        cycle("RANGE 1 to 0, load A", 1'b0, 1'b1, 1'b0, word_from_list());
        code_list = '{-9, 0, 9, 0, -9, 0, 9, 0, 0, 9, 0, -9, 0, 9, 0, -9};
        cycle("RANGE 0 to 1, load A", 1'b1, 1'b1, 1'b0, word_from_list());
        code_list = '{0, 13, 0, -13, 0, 13, 0, -13, 13, 0, -13, 0, 13, 0, -13, 0};
        cycle("RANGE 1 to 0, load B", 1'b0, 1'b1, 1'b1, word_from_list());
        hold("after", 1'b1);
        hold("after", 1'b0);
        end_section("load during a RANGE change");

        // back-to-back loads, same bank and alternating
        start_section();
        for (int step = 0; step < 8; step++)
            cycle("back to back, bank A", 1'b0, 1'b1, 1'b0, random_word());
        for (int step = 0; step < 8; step++)
            cycle("back to back, alternating", step[1], 1'b1, step[0], random_word());
        for (int step = 0; step < 8; step++)
            cycle("back to back, bank B", 1'b1, 1'b1, 1'b1, random_word());
        hold("after", 1'b0);
        hold("after", 1'b1);
        end_section("back-to-back loads");

        // reset in the middle of a sequence, in either clock phase
        start_section();
        cycle("setup", 1'b0, 1'b1, 1'b0, first_b);
        cycle("setup", 1'b1, 1'b1, 1'b1, first_a);
        pulse_reset("reset in high phase", 3.0, 2);
        hold("after reset", 1'b0);
        hold("after reset", 1'b1);
        cycle("setup", 1'b1, 1'b1, 1'b0, first_a);
        cycle("setup", 1'b0, 1'b1, 1'b1, first_b);
        pulse_reset("reset in low phase", 13.0, 0);
        cycle("load right after reset", 1'b0, 1'b1, 1'b0, first_b);
        hold("after reset", 1'b1);
        hold("after reset", 1'b0);
        end_section("reset in a sequence");

        // seeded random sequence with occasional resets
        start_section();
        reset_count = 0;
        for (int step = 0; step < RANDOM_CYCLES; step++) begin
            if (($random(seed) & 255) == 0) begin
                pulse_reset("random reset", 1.0 + ($random(seed) & 15), $random(seed) & 3);
                reset_count++;
            end else begin
                cycle("random", ($random(seed) & 3) == 0 ? ~RANGE : RANGE, $random(seed),
                      $random(seed), random_word());
            end
        end
        end_section($sformatf("random, %0d cycles, %0d resets", RANDOM_CYCLES, reset_count));

        $display("logic_bench: %0d checks in all", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
