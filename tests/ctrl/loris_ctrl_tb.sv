// Self-checking testbench of loris_ctrl, with BS from seeded patterns and from the modulator model

`timescale 1ns / 1ps

module loris_ctrl_tb;

    localparam real PERIOD = 976.5625;
    localparam int SETTLE = 32;
    localparam int SHIFT_BITS = 11;

    typedef enum int {ZEROS, ONES, RANDOM, MODEL} source_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic long_window = 1'b0;
    logic bs_pattern = 1'b0;
    logic bs_model;
    logic bs;
    logic sdo;
    logic sdo_valid;
    real vin = 0.0;

    source_t source = ZEROS;
    int density_permille = 500;
    int pattern_seed = 20261;

    loris_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .test(test),
        .long_window(long_window),
        .bs(bs),
        .sdo(sdo),
        .sdo_valid(sdo_valid)
    );

    loris_modulator modulator (
        .clk(clk),
        .rst_n(rst_n),
        .vin(vin),
        .bs(bs_model)
    );

    assign bs = (source == MODEL) ? bs_model : bs_pattern;

    // clock, 50% duty
    initial forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // pattern BS, changing 10 ns after the falling edge as the analog bit register does
    always @(negedge clk) begin
        #10;
        case (source)
            ZEROS: bs_pattern = 1'b0;
            ONES: bs_pattern = 1'b1;
            RANDOM: bs_pattern = ($unsigned($random(pattern_seed)) % 1000) < density_permille;
            default: bs_pattern = 1'b0;
        endcase
    end

    // figures
    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int counts_compared = 0;
    int sequences_expected = 0;
    int clock_count = 0;
    bit reset_seen = 0;

    task automatic fail(string message);
        failures++;
        $display("FAIL at %.3f us: %s", $realtime / 1000, message);
    endtask

    // Scoreboard, written from the operation: edges are numbered from the first rising edge with
    // RST_N high and TEST high, ones are counted at edges 33 to 32 + window, and the count is
    // expected MSB first at the 11 edges after the last counted one.
    int edge_number = 0;
    bit reference_long = 0;
    int reference_ones = 0;
    int last_counted = 0;
    bit expect_valid = 0;
    bit expect_sdo = 0;
    int serial_count = 0;
    int serial_bits = 0;

    always @(negedge rst_n) begin
        reset_seen = 1;
        edge_number = 0;
        expect_valid = 0;
        expect_sdo = 0;
        #1;
        checks++;
        if (sdo !== 1'b0 || sdo_valid !== 1'b0)
            fail($sformatf("outputs not low 1 ns after RST_N fell: sdo %b, sdo_valid %b", sdo, sdo_valid));
    end

    always @(posedge clk) begin
        clock_count++;

        // outputs against what the previous edge left
        if (reset_seen) begin
            checks++;
            if (expect_valid) begin
                if (sdo_valid !== 1'b1 || sdo !== expect_sdo)
                    fail($sformatf("edge %0d: sdo_valid %b sdo %b, expected bit %0d of count %0d = %b",
                                   edge_number, sdo_valid, sdo, SHIFT_BITS - 1 - (edge_number - last_counted),
                                   reference_ones, expect_sdo));
            end else if (sdo_valid !== 1'b0 || sdo !== 1'b0) begin
                fail($sformatf("edge %0d: sdo_valid %b sdo %b outside the shift, expected both low",
                               edge_number, sdo_valid, sdo));
            end
        end

        // receiver, sampling SDO where SDO_VALID is high
        if (sdo_valid === 1'b1) begin
            serial_count = (serial_count << 1) | (sdo === 1'b1);
            serial_bits++;
        end else begin
            serial_count = 0;
            serial_bits = 0;
        end

        // reference sequence
        if (rst_n !== 1'b1 || test !== 1'b1) begin
            edge_number = 0;
            expect_valid = 0;
        end else begin
            edge_number++;
            if (edge_number == 1) reference_ones = 0;
            if (edge_number == SETTLE) begin
                reference_long = long_window;
                last_counted = SETTLE + (reference_long ? 1024 : 128);
            end
            if (edge_number > SETTLE && edge_number <= last_counted) reference_ones += (bs === 1'b1);
            if (edge_number > SETTLE && edge_number >= last_counted && edge_number < last_counted + SHIFT_BITS) begin
                expect_valid = 1;
                expect_sdo = (reference_ones >> (SHIFT_BITS - 1 - (edge_number - last_counted))) & 1;
            end else begin
                expect_valid = 0;
            end

            // whole count at the last bit of the shift
            if (edge_number > SETTLE && edge_number == last_counted + SHIFT_BITS) begin
                checks++;
                counts_compared++;
                if (serial_bits != SHIFT_BITS || serial_count != reference_ones)
                    fail($sformatf("serial count %0d in %0d bits, bench count %0d over %0d clocks (%s)",
                                   serial_count, serial_bits, reference_ones, last_counted - SETTLE,
                                   source.name()));
                if (source == MODEL)
                    $display("model vin %.3f V, %0d clocks: count %0d", vin, last_counted - SETTLE,
                             reference_ones);
            end
        end
    end

    // no unknown output at any clock edge once RST_N has been low
    always @(clk) begin
        if (reset_seen && ($isunknown(sdo) || $isunknown(sdo_valid))) begin
            unknown_outputs++;
            $display("UNKNOWN at %.3f us: sdo %b, sdo_valid %b", $realtime / 1000, sdo, sdo_valid);
        end
    end

    // stimulus helpers; every input changes 100 ns into a low phase, and every task below starts
    // and ends in one
    int start_clock = 0;

    task automatic low_phase();
        @(negedge clk);
        #100;
    endtask

    task automatic after_edge(int number);
        do @(negedge clk); while (clock_count < start_clock + number);
        #100;
    endtask

    task automatic release_reset(bit long_value);
        rst_n = 1'b0;
        repeat (3) low_phase();
        long_window = long_value;
        test = 1'b1;
        rst_n = 1'b1;
        start_clock = clock_count;
    endtask

    task automatic raise_test();
        test = 1'b1;
        start_clock = clock_count;
    endtask

    function automatic int window_clocks(bit long_value);
        return long_value ? 1024 : 128;
    endfunction

    function automatic int sequence_clocks(bit long_value);
        return SETTLE + window_clocks(long_value) + SHIFT_BITS + 4;
    endfunction

    // a sequence cut after this edge has already sent its count
    function automatic bit sent_by(int cut, bit long_value);
        return cut >= SETTLE + window_clocks(long_value) + SHIFT_BITS;
    endfunction

    task automatic full_sequence(bit long_value);
        release_reset(long_value);
        sequences_expected++;
        after_edge(sequence_clocks(long_value));
    endtask

    task automatic cut_by_reset(int cut, bit long_value);
        release_reset(long_value);
        after_edge(cut);
        if (sent_by(cut, long_value)) sequences_expected++;
        full_sequence(long_value);
    endtask

    task automatic cut_by_test(int cut, bit long_value, int low_clocks);
        release_reset(long_value);
        after_edge(cut);
        if (sent_by(cut, long_value)) sequences_expected++;
        test = 1'b0;
        repeat (low_clocks) low_phase();
        raise_test();
        sequences_expected++;
        after_edge(sequence_clocks(long_value));
    endtask

    task automatic use_pattern(source_t kind, int density);
        source = kind;
        density_permille = density;
    endtask

    task automatic use_model(real input_volts);
        source = MODEL;
        vin = input_volts;
    endtask

    int random_seed = 7331;
    int densities[6] = '{500, 750, 250, 30, 970, 630};
    real model_inputs[5] = '{0.2, -0.2, 0.0, 0.3, -0.35};
    int reset_cuts[5] = '{15, 90, 165, 170, 171};
    int test_cuts[6] = '{1, 10, 100, 164, 171, 180};
    int long_toggles[4] = '{33, 60, 100, 159};

    initial begin
        // RST_N falls before the first clock edge, so only the reset can make the outputs known
        #100 rst_n = 1'b0;
        low_phase();

        // short windows of seeded random patterns
        foreach (densities[i]) begin
            use_pattern(RANDOM, densities[i]);
            full_sequence(0);
        end

        // all ones and all zeros, both windows
        use_pattern(ONES, 0);
        full_sequence(0);
        full_sequence(1);
        use_pattern(ZEROS, 0);
        full_sequence(0);
        full_sequence(1);

        // long windows of random patterns
        use_pattern(RANDOM, 500);
        full_sequence(1);
        use_pattern(RANDOM, 880);
        full_sequence(1);

        // the modulator model
        foreach (model_inputs[i]) begin
            use_model(model_inputs[i]);
            full_sequence(0);
        end
        use_model(0.1);
        full_sequence(1);

        // idle after a count
        use_pattern(RANDOM, 600);
        full_sequence(0);
        repeat (100) low_phase();

        // RST_N pulsed in the settle, the count and the shift
        foreach (reset_cuts[i]) cut_by_reset(reset_cuts[i], 0);
        cut_by_reset(700, 1);

        // a reset pulse shorter than a clock, in the count
        release_reset(0);
        after_edge(60);
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        start_clock = clock_count;
        sequences_expected++;
        after_edge(sequence_clocks(0));

        // LONG raised before the count is taken, and changed during and after counts
        release_reset(0);
        after_edge(20);
        long_window = 1'b1;
        sequences_expected++;
        after_edge(sequence_clocks(1));

        release_reset(0);
        sequences_expected++;
        foreach (long_toggles[i]) begin
            after_edge(long_toggles[i]);
            long_window = ~long_window;
        end
        after_edge(sequence_clocks(0));

        release_reset(1);
        sequences_expected++;
        after_edge(500);
        long_window = 1'b0;
        after_edge(1050);
        long_window = 1'b1;
        after_edge(sequence_clocks(1));

        release_reset(0);
        sequences_expected++;
        after_edge(163);
        long_window = 1'b1;
        after_edge(sequence_clocks(0) + 20);
        long_window = 1'b0;
        after_edge(sequence_clocks(0) + 40);

        // TEST low in the settle, the count, the shift and after it, then a new sequence
        foreach (test_cuts[i]) cut_by_test(test_cuts[i], 0, 5);
        cut_by_test(1060, 1, 2);

        // TEST low through the reset, raised seven clocks after RST_N
        test = 1'b0;
        long_window = 1'b0;
        rst_n = 1'b0;
        repeat (3) low_phase();
        rst_n = 1'b1;
        repeat (7) low_phase();
        raise_test();
        sequences_expected++;
        after_edge(sequence_clocks(0));

        // random sequences, each cut at a random edge by RST_N, TEST or a change of LONG
        repeat (24) begin
            bit long_value;
            int kind;
            int cut;
            long_value = ($unsigned($random(random_seed)) % 4) == 0;
            use_pattern(RANDOM, $unsigned($random(random_seed)) % 1001);
            cut = 1 + $unsigned($random(random_seed)) % (sequence_clocks(long_value) - 1);
            kind = $unsigned($random(random_seed)) % 3;
            case (kind)
                0: cut_by_reset(cut, long_value);
                1: cut_by_test(cut, long_value, 1 + $unsigned($random(random_seed)) % 4);
                default: begin
                    release_reset(long_value);
                    after_edge(cut);
                    long_window = ~long_window;
                    sequences_expected++;
                    if (cut < SETTLE) after_edge(sequence_clocks(~long_value));
                    else after_edge(sequence_clocks(long_value));
                end
            endcase
        end

        checks++;
        if (counts_compared != sequences_expected)
            fail($sformatf("%0d counts compared, %0d sequences run to the end", counts_compared,
                           sequences_expected));

        $display("counts = %0d", counts_compared);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("ctrl bench finished");
        $finish;
    end

endmodule
