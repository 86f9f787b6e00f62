`timescale 1ns / 1ps

module edge_counter_tb;

    localparam integer MAX_CYCLES = 70000;
    localparam integer MAX_EDGES  = 4096;
    localparam integer MAX_WINDOWS = 256;
    localparam real    GUARD_NS = 0.1;

    // SEEDS
    localparam integer SEED_TRAIN_0P5_MHZ = 500;
    localparam integer SEED_TRAIN_1_MHZ   = 1000;
    localparam integer SEED_TRAIN_2_MHZ   = 2000;
    localparam integer SEED_TRAIN_3_MHZ   = 3000;
    localparam integer SEED_TRAIN_3P5_MHZ = 3500;
    localparam integer SEED_TRAIN_4_MHZ   = 4000;
    localparam integer SEED_BOUNDS        = 41;
    localparam integer SEED_SATURATION    = 255;
    localparam integer SEED_SHORT_WINDOWS = 12;
    localparam integer SEED_SLOW_CLOCK    = 14;
    localparam integer SEED_LONGEST_WINDOW = 65536;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        SW_LV = 1'b0;
    logic [15:0] WIN = 16'd250;
    logic [7:0]  LO = 8'd0;
    logic [7:0]  HI = 8'd255;
    wire  [7:0]  COUNT;
    wire         DONE;
    wire         IN_RANGE;

    edge_counter dut (
        .CLK(CLK), .RST_N(RST_N), .SW_LV(SW_LV), .WIN(WIN), .LO(LO), .HI(HI),
        .COUNT(COUNT), .DONE(DONE), .IN_RANGE(IN_RANGE)
    );

    integer failures = 0;
    integer unknown_outputs = 0;
    integer seed;
    reg [8*24-1:0] test_name;

    // CLOCK
    real clock_period = 20.0;

    always begin
        #(clock_period / 2.0) CLK = ~CLK;
    end

    // CLOCK EDGES SINCE RESET RELEASE
    realtime posedge_time [0:MAX_CYCLES-1];
    realtime last_posedge = 0.0;
    integer  cycles = 0;

    always @(posedge CLK) begin
        last_posedge = $realtime;
        if (RST_N === 1'b1 && cycles < MAX_CYCLES) begin
            posedge_time[cycles] = $realtime;
            cycles = cycles + 1;
        end
    end

    // OUTPUT CAPTURE
    // Outputs are read half a cycle after each edge. Every unknown bit seen once the
    // first reset has been applied counts.
    bit     watch_unknowns = 0;
    integer done_count = 0;
    integer done_cycle    [0:MAX_WINDOWS-1];
    integer done_value    [0:MAX_WINDOWS-1];
    integer done_in_range [0:MAX_WINDOWS-1];
    integer done_lo       [0:MAX_WINDOWS-1];
    integer done_hi       [0:MAX_WINDOWS-1];

    always @(negedge CLK) begin
        if (watch_unknowns && (^{COUNT, DONE, IN_RANGE}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= 10)
                $display("FAIL %0s: unknown output at %0.3f ns (COUNT %b DONE %b IN_RANGE %b)",
                         test_name, $realtime, COUNT, DONE, IN_RANGE);
        end
        if (RST_N === 1'b1 && cycles > 0 && DONE === 1'b1 && done_count < MAX_WINDOWS) begin
            done_cycle[done_count]    = cycles - 1;
            done_value[done_count]    = COUNT;
            done_in_range[done_count] = IN_RANGE;
            done_lo[done_count]       = LO;
            done_hi[done_count]       = HI;
            done_count = done_count + 1;
        end
    end

    // EDGE TRAIN
    realtime edge_time [0:MAX_EDGES-1];
    integer  edge_count = 0;

    function real uniform(input real low, input real high);
        uniform = low + (high - low) * ($random(seed) & 32'h7fffffff) / 2147483647.0;
    endfunction

    // A transition closer than GUARD_NS to a clock edge is moved past it, because
    // a zero-delay simulation samples a simultaneous change in either order.
    task automatic settle_off_clock;
        realtime since;
        since = $realtime - last_posedge;
        if (since < GUARD_NS || clock_period - since < GUARD_NS)
            #(2.0 * GUARD_NS);
    endtask

    // Rising edges at frequency_mhz, each period and duty drawn around the nominal ones
    task automatic drive_train(input real frequency_mhz, input real duty, input real spread,
                               input real duration_ns);
        real period_ns;
        real this_period;
        real high_ns;
        realtime stop;
        stop = $realtime + duration_ns;
        period_ns = 1000.0 / frequency_mhz;
        #(uniform(0.0, period_ns));
        while ($realtime + period_ns < stop) begin
            this_period = period_ns * uniform(1.0 - spread, 1.0 + spread);
            high_ns = this_period * uniform(duty - spread, duty + spread);
            settle_off_clock();
            SW_LV = 1'b1;
            if (edge_count < MAX_EDGES) begin
                edge_time[edge_count] = $realtime;
                edge_count = edge_count + 1;
            end
            #(high_ns);
            settle_off_clock();
            SW_LV = 1'b0;
            #(this_period - high_ns);
        end
    endtask

    // REFERENCE MODEL
    // An edge is seen by the first clock edge after it and reaches the count two
    // clock edges later. Edges before the first clock edge after reset release are
    // not counted.
    function integer window_cycles;
        window_cycles = (WIN == 16'd0) ? 65536 : WIN;
    endfunction

    function integer expected_count(input integer window);
        integer edge_index;
        integer first;
        integer counted_at;
        expected_count = 0;
        first = 0;
        for (edge_index = 0; edge_index < edge_count; edge_index = edge_index + 1) begin
            while (first < cycles && posedge_time[first] <= edge_time[edge_index])
                first = first + 1;
            counted_at = first + 2;
            if (first >= 1 && first < cycles && counted_at / window_cycles() == window)
                expected_count = expected_count + 1;
        end
        if (expected_count > 255)
            expected_count = 255;
    endfunction

    task fail(input [8*80-1:0] message);
        failures = failures + 1;
        $display("FAIL %0s: %0s", test_name, message);
    endtask

    // Every completed window, in order and without gaps, against the model
    task automatic check_windows(input integer min_windows);
        integer window;
        integer expected;
        integer expected_in_range;
        if (done_count < min_windows || done_count != cycles / window_cycles()) begin
            failures = failures + 1;
            $display("FAIL %0s: %0d windows done after %0d cycles of %0d, expected %0d (at least %0d)",
                     test_name, done_count, cycles, window_cycles(), cycles / window_cycles(), min_windows);
        end
        for (window = 0; window < done_count; window = window + 1) begin
            expected = expected_count(window);
            expected_in_range = (expected >= done_lo[window]) && (expected <= done_hi[window]);
            if (done_cycle[window] != (window + 1) * window_cycles() - 1) begin
                failures = failures + 1;
                $display("FAIL %0s: window %0d done at cycle %0d, expected %0d",
                         test_name, window, done_cycle[window], (window + 1) * window_cycles() - 1);
            end
            if (done_value[window] != expected || done_in_range[window] != expected_in_range) begin
                failures = failures + 1;
                $display("FAIL %0s: window %0d COUNT %0d IN_RANGE %0d, expected %0d and %0d (LO %0d HI %0d)",
                         test_name, window, done_value[window], done_in_range[window], expected,
                         expected_in_range, done_lo[window], done_hi[window]);
            end
        end
    endtask

    // Reset, new settings, release half a cycle away from a clock edge
    task automatic start_test(input [8*24-1:0] name, input integer test_seed, input real period_ns,
                              input integer window, input integer low, input integer high);
        test_name = name;
        seed = test_seed;
        #1 RST_N = 1'b0;
        SW_LV = 1'b0;
        clock_period = period_ns;
        WIN = window;
        LO = low;
        HI = high;
        edge_count = 0;
        done_count = 0;
        repeat (3) @(posedge CLK);
        @(negedge CLK);
        cycles = 0;
        RST_N = 1'b1;
    endtask

    task automatic wait_for_done;
        @(negedge CLK);
        while (DONE !== 1'b1)
            @(negedge CLK);
    endtask

    task automatic wait_cycles(input integer count);
        repeat (count) @(posedge CLK);
        @(negedge CLK);
    endtask

    task automatic finish_test(input integer min_windows);
        check_windows(min_windows);
        $display("test %0s: %0d windows, %0d edges, failures so far %0d", test_name, done_count,
                 edge_count, failures);
    endtask

    task automatic train_test(input [8*24-1:0] name, input integer test_seed, input real frequency_mhz);
        integer nominal;
        nominal = frequency_mhz * 5.0;
        start_test(name, test_seed, 20.0, 250, nominal - 1, nominal + 1);
        drive_train(frequency_mhz, 0.5, 0.2, 6 * 5000.0);
        wait_cycles(6 * 250 - cycles + 3);
        finish_test(6);
    endtask

    // RESET
    task automatic reset_test;
        test_name = "reset";
        #3 RST_N = 1'b0;
        #0.5;
        watch_unknowns = 1;
        if ((^{COUNT, DONE, IN_RANGE}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("FAIL reset: unknown output before the first clock edge");
        end
        if (COUNT !== 8'd0 || DONE !== 1'b0 || IN_RANGE !== 1'b0)
            fail("outputs not cleared by reset alone");
        WIN = 16'd20;
        SW_LV = 1'b1;
        repeat (4) @(posedge CLK);
        @(negedge CLK);
        cycles = 0;
        done_count = 0;
        edge_count = 0;
        RST_N = 1'b1;
        wait_cycles(45);
        check_windows(2);
        if (done_count > 0 && done_value[0] != 0)
            fail("a line high at reset release was counted");

        // Reset in mid-window clears every output without a clock edge
        SW_LV = 1'b0;
        wait_cycles(5);
        SW_LV = 1'b1;
        wait_cycles(5);
        #3 RST_N = 1'b0;
        #0.5;
        if (COUNT !== 8'd0 || DONE !== 1'b0 || IN_RANGE !== 1'b0)
            fail("outputs not cleared by a reset in mid-window");
        $display("test reset: failures so far %0d, unknown outputs %0d", failures, unknown_outputs);
    endtask

    // BOUNDS
    // A 2 MHz train against 2 us windows gives exactly four edges in each whole window,
    // and the bounds step around four after each window. The first window loses the
    // synchroniser's latency and is not judged against four.
    task automatic bounds_test;
        integer window;
        integer lows      [0:6];
        integer highs     [0:6];
        integer expect_in [0:6];
        lows[0] = 0; highs[0] = 255; expect_in[0] = 1;
        lows[1] = 4; highs[1] = 200; expect_in[1] = 1;
        lows[2] = 5; highs[2] = 200; expect_in[2] = 0;
        lows[3] = 0; highs[3] = 4;   expect_in[3] = 1;
        lows[4] = 0; highs[4] = 3;   expect_in[4] = 0;
        lows[5] = 4; highs[5] = 4;   expect_in[5] = 1;
        lows[6] = 3; highs[6] = 5;   expect_in[6] = 1;
        start_test("bounds", SEED_BOUNDS, 20.0, 100, lows[0], highs[0]);
        fork
            drive_train(2.0, 0.4, 0.0, 7 * 2000.0 + 600.0);
            for (window = 1; window < 7; window = window + 1) begin
                wait_for_done();
                LO = lows[window];
                HI = highs[window];
            end
        join
        wait_cycles(7 * 100 - cycles + 3);
        for (window = 1; window < 7 && window < done_count; window = window + 1) begin
            if (expected_count(window) != 4)
                fail("the model does not give four edges in a whole window");
            if (done_in_range[window] != expect_in[window]) begin
                failures = failures + 1;
                $display("FAIL bounds: window %0d LO %0d HI %0d gave IN_RANGE %0d", window,
                         lows[window], highs[window], done_in_range[window]);
            end
        end
        finish_test(7);
    endtask

    // SATURATION
    // 4 MHz against 70 us windows is about 280 edges. HI of 254 must read out of range.
    task automatic saturation_test;
        start_test("saturation", SEED_SATURATION, 20.0, 3500, 200, 255);
        fork
            drive_train(4.0, 0.5, 0.1, 2 * 70000.0);
            begin
                wait_for_done();
                HI = 254;
            end
        join
        wait_cycles(2 * 3500 - cycles + 3);
        if (done_count > 0 && done_value[0] != 255)
            fail("first window did not saturate at 255");
        if (done_count > 1 && done_in_range[1] != 0)
            fail("a saturated count read in range against HI of 254");
        finish_test(2);
    endtask

    // ONE- AND TWO-CYCLE WINDOWS
    task automatic short_window_test(input [8*24-1:0] name, input integer window);
        start_test(name, SEED_SHORT_WINDOWS + window, 20.0, window, 1, 1);
        drive_train(3.0, 0.5, 0.2, 200 * 20.0 * window - 400.0);
        wait_cycles(200 * window - cycles);
        finish_test(200);
    endtask

    // SLOWEST CLOCK
    // A 14 MHz clock is four times 3.5 MHz, the fastest switching of the modulator.
    task automatic slow_clock_test;
        start_test("slow_clock", SEED_SLOW_CLOCK, 71.428, 70, 16, 19);
        drive_train(3.5, 0.5, 0.0, 4 * 70 * 71.428);
        wait_cycles(4 * 70 - cycles + 3);
        finish_test(4);
    endtask

    // WIN OF ZERO
    // 65536 cycles, so a 0.5 MHz train saturates the count
    task automatic longest_window_test;
        start_test("longest_window", SEED_LONGEST_WINDOW, 20.0, 0, 255, 255);
        drive_train(0.5, 0.5, 0.2, 65536 * 20.0);
        wait_cycles(65536 - cycles + 3);
        finish_test(1);
    endtask

    initial begin
        reset_test();
        train_test("train_0p5_mhz", SEED_TRAIN_0P5_MHZ, 0.5);
        train_test("train_1_mhz", SEED_TRAIN_1_MHZ, 1.0);
        train_test("train_2_mhz", SEED_TRAIN_2_MHZ, 2.0);
        train_test("train_3_mhz", SEED_TRAIN_3_MHZ, 3.0);
        train_test("train_3p5_mhz", SEED_TRAIN_3P5_MHZ, 3.5);
        train_test("train_4_mhz", SEED_TRAIN_4_MHZ, 4.0);
        bounds_test();
        saturation_test();
        short_window_test("window_of_1", 1);
        short_window_test("window_of_2", 2);
        slow_clock_test();
        longest_window_test();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
