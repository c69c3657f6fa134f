// Calibration testbench

`timescale 1ns / 1fs

module cal_tb;

    localparam real REF_HALF_NS = 15.625;
    localparam real WINDOW_S = 4.0e-6;
    localparam integer COUNT_FULL = 4095;
    localparam integer RESET_CODE = 3;

    // A calibration takes about 1340 reference cycles
    localparam integer DONE_LIMIT = 2000;
    localparam integer QUIET_CYCLES = 2000;

    // A power-down ends a calibration within this many reference cycles
    localparam integer ABORT_CYCLES = 4;

    // A start while en is low is refused within this many reference cycles
    localparam integer REFUSE_CYCLES = 8;

    localparam integer WINDOW_CYCLES = 128;

    localparam [1:0] MODE_NORMAL = 2'd0;
    localparam [1:0] MODE_LOW = 2'd1;
    localparam [1:0] MODE_HIGH = 2'd2;
    localparam [1:0] MODE_DIV3 = 2'd3;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic en = 1'b1;
    logic [1:0] mode = MODE_NORMAL;
    wire div;
    wire [2:0] code;
    wire done;
    wire error;
    wire prescaler_en;

    string cases;
    integer failures = 0;

    vco_cal dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(start),
        .en(en),
        .div(div),
        .code(code),
        .done(done),
        .error(error),
        .prescaler_en(prescaler_en)
    );

    cal_oscillator oscillator (
        .code(code),
        .mode(mode),
        .en(en),
        .run(prescaler_en),
        .div(div)
    );

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // Follow the search. The count of each code is taken from the capture
    // register when the code steps on, and that of code 7 when done rises.
    // The prescaler must run through the whole search and stop with done.
    logic armed = 1'b0;
    logic searching = 1'b0;
    logic finished = 1'b0;
    logic walk_ok = 1'b1;
    integer walk_code;
    integer counts [0:7];

    always @(negedge ref_clk)
        if (armed) begin
            if (!searching && done === 1'b0 && code === 3'd0 && prescaler_en === 1'b1) begin
                searching = 1'b1;
                walk_code = -1;
            end
            if (searching) begin
                if (done === 1'b0) begin
                    if ($isunknown(code) || error !== 1'b0 || prescaler_en !== 1'b1)
                        walk_ok = 1'b0;
                    else if (code != walk_code) begin
                        if (code == walk_code + 1) begin
                            if (walk_code >= 0)
                                counts[walk_code] = dut.measured;
                            walk_code = code;
                        end else
                            walk_ok = 1'b0;
                    end
                end else begin
                    if (walk_code == 7 && prescaler_en === 1'b0)
                        counts[7] = dut.measured;
                    else
                        walk_ok = 1'b0;
                    searching = 1'b0;
                    armed = 1'b0;
                    finished = 1'b1;
                end
            end
        end

    // Report one check
    task automatic check(input string name, input logic ok, input string detail);
        if (ok !== 1'b1)
            failures = failures + 1;
        $display("%s %s: %s", ok === 1'b1 ? "PASS" : "FAIL", name, detail);
    endtask

    // Load a frequency set from the case folder
    task automatic load(input string file);
        oscillator.load({cases, "/", file});
    endtask

    // Clear the record of the last search
    task automatic arm_monitor();
        integer index;
        for (index = 0; index < 8; index = index + 1)
            counts[index] = -1;
        walk_ok = 1'b1;
        finished = 1'b0;
        searching = 1'b0;
        armed = 1'b1;
    endtask

    // Raise start for one reference cycle, or leave it high
    task automatic pulse_start(input logic hold);
        @(posedge ref_clk);
        #2;
        armed = 1'b0;
        start = 1'b1;
        @(posedge ref_clk);
        #2;
        arm_monitor();
        if (!hold)
            start = 1'b0;
    endtask

    // Wait for the monitor to see done rise after a search
    task automatic wait_done(output logic ended);
        integer cycles;
        cycles = 0;
        while (!finished && cycles < DONE_LIMIT) begin
            @(posedge ref_clk);
            cycles = cycles + 1;
        end
        #2;
        ended = finished;
    endtask

    // Wait for the search to reach a code
    task automatic wait_code(input string name, input integer value);
        integer cycles;
        cycles = 0;
        while (code !== value && cycles < DONE_LIMIT) begin
            @(posedge ref_clk);
            cycles = cycles + 1;
        end
        if (code !== value)
            check({name, " reaches code"}, 1'b0, $sformatf("code %0d never came", value));
    endtask

    // Give the counts expected at a code, equal when the count is exact
    task automatic expected_counts(input integer index, input [1:0] run_mode,
                                   output integer low, output integer high);
        real edges;
        case (run_mode)
            MODE_LOW, MODE_HIGH: edges = 0.0;
            MODE_DIV3: edges = oscillator.frequency[index] / 3.0 * WINDOW_S;
            default: edges = oscillator.frequency[index] / 16.0 * WINDOW_S;
        endcase
        low = $floor(edges + 1.0e-6);
        high = $ceil(edges - 1.0e-6);
        if (low > COUNT_FULL)
            low = COUNT_FULL;
        if (high > COUNT_FULL)
            high = COUNT_FULL;
    endtask

    // Compare the counts of a search with the window of 128 reference cycles
    task automatic check_counts(input string name, input [1:0] run_mode);
        integer index;
        integer low;
        integer high;
        logic ok;
        string detail;
        ok = 1'b1;
        detail = "";
        for (index = 0; index < 8; index = index + 1) begin
            expected_counts(index, run_mode, low, high);
            if (counts[index] < low || counts[index] > high) begin
                ok = 1'b0;
                if (low == high)
                    detail = {detail, $sformatf(" code %0d %0d (expected %0d)",
                                                index, counts[index], low)};
                else
                    detail = {detail, $sformatf(" code %0d %0d (expected %0d or %0d)",
                                                index, counts[index], low, high)};
            end else
                detail = {detail, $sformatf(" %0d", counts[index])};
        end
        check({name, " counts"}, ok, detail.substr(1, detail.len() - 1));
    endtask

    // Check the outcome of one calibration
    task automatic check_result(input string name, input logic ended, input integer expect_code,
                                input logic expect_error);
        string detail;
        detail = $sformatf("code %0d error %b done %b, expected code %0d error %b done 1",
                           code, error, done, expect_code, expect_error);
        if (!ended)
            detail = {detail, ", no search ended"};
        check({name, " result"},
              ended && done === 1'b1 && code === expect_code && error === expect_error, detail);
    endtask

    // Wait for a calibration and check its code, flags, search and counts
    task automatic check_calibration(input string name, input [1:0] run_mode,
                                     input integer expect_code, input logic expect_error);
        logic ended;
        wait_done(ended);
        check_result(name, ended, expect_code, expect_error);
        check({name, " search"}, ended && walk_ok, "codes 0 to 7 in order with done and error low and the prescaler running");
        check_counts(name, run_mode);
    endtask

    // Run one calibration and check it
    task automatic calibrate(input string name, input string file, input [1:0] run_mode,
                             input integer expect_code, input logic expect_error);
        load(file);
        mode = run_mode;
        pulse_start(1'b0);
        check_calibration(name, run_mode, expect_code, expect_error);
    endtask

    // Hold reset, with the outputs checked while it is asserted
    task automatic apply_reset(input string name, input integer cycles);
        @(posedge ref_clk);
        #7;
        rst_n = 1'b0;
        armed = 1'b0;
        searching = 1'b0;
        #1;
        check({name, " assertion"}, code === RESET_CODE && done === 1'b0 && error === 1'b0
              && prescaler_en === 1'b0,
              $sformatf("code %0d done %b error %b prescaler_en %b at once, expected 3 0 0 0",
                        code, done, error, prescaler_en));
        repeat (cycles) @(posedge ref_clk);
        #5;
        rst_n = 1'b1;
    endtask

    // Check that nothing changes for a while
    task automatic check_quiet(input string name, input integer expect_code, input logic expect_done,
                               input logic expect_error);
        integer cycles;
        integer moved;
        moved = 0;
        for (cycles = 0; cycles < QUIET_CYCLES; cycles = cycles + 1) begin
            @(negedge ref_clk);
            if (code !== expect_code || done !== expect_done || error !== expect_error
                || prescaler_en !== 1'b0)
                moved = moved + 1;
        end
        check(name, moved == 0,
              $sformatf("code %0d done %b error %b prescaler_en 0 held for %0d cycles, %0d differ",
                        expect_code, expect_done, expect_error, QUIET_CYCLES, moved));
    endtask

    // Note the last rise of done
    realtime done_rose = 0.0;

    always @(posedge done)
        done_rose = $realtime;

    // Wait for the count window of a code to open
    task automatic wait_window(input string name, input integer value);
        integer cycles;
        cycles = 0;
        while (!(code === value && dut.window === 1'b1) && cycles < DONE_LIMIT) begin
            @(posedge ref_clk);
            cycles = cycles + 1;
        end
        if (cycles >= DONE_LIMIT)
            check({name, " reaches the window"}, 1'b0,
                  $sformatf("the window of code %0d never opened", value));
    endtask

    // Power the oscillator down during a calibration, some cycles into the
    // window of a code and 10 ns after a reference edge, and check that the
    // calibration ends at once in error
    task automatic power_down_in_search(input string name, input string file, input integer at_code,
                                        input integer cycles_in, input real low_ns,
                                        input real restart_ns);
        integer cycles;
        realtime fell;
        realtime elapsed;
        load(file);
        mode = MODE_NORMAL;
        oscillator.restart_ns = restart_ns;
        pulse_start(1'b0);
        wait_window(name, at_code);
        repeat (cycles_in) @(posedge ref_clk);
        #10;
        en = 1'b0;
        fell = $realtime;
        #(low_ns);
        en = 1'b1;

        // Time the end from the fall of en
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge ref_clk);
            cycles = cycles + 1;
        end
        #2;
        elapsed = done_rose - fell;
        check_result(name, done === 1'b1, RESET_CODE, 1'b1);
        check({name, " ends at once"},
              done === 1'b1 && done_rose >= fell && elapsed <= ABORT_CYCLES * 2.0 * REF_HALF_NS
              && prescaler_en === 1'b0,
              $sformatf("done %b and prescaler_en %b, done %.1f ns after en fell, expected 1 and 0 within %0d cycles",
                        done, prescaler_en, elapsed, ABORT_CYCLES));
        repeat (20) @(posedge ref_clk);
        oscillator.restart_ns = 0.0;
    endtask

    // Power the oscillator down, raise en 2 ns after a reference edge and
    // pulse start some cycles later, or in the same cycle. The oscillator
    // restarts 200 ns after en rises.
    task automatic start_after_wake(input string name, input integer cycles_after);
        load("cal_ss_cold.txt");
        mode = MODE_NORMAL;
        oscillator.restart_ns = 200.0;
        @(posedge ref_clk);
        #7;
        en = 1'b0;
        repeat (10) @(posedge ref_clk);
        #2;
        en = 1'b1;
        if (cycles_after > 0) begin
            repeat (cycles_after - 1) @(posedge ref_clk);
            pulse_start(1'b0);
        end else begin
            armed = 1'b0;
            start = 1'b1;
            @(posedge ref_clk);
            #2;
            arm_monitor();
            start = 1'b0;
        end
        check_calibration(name, MODE_NORMAL, 2, 1'b0);
        oscillator.restart_ns = 0.0;
    endtask

    // Power the oscillator down 10 ns before or after the reference edge that
    // captures the count of code 7
    task automatic power_down_at_capture(input string name, input logic after_capture,
                                         input integer expect_code, input logic expect_error);
        integer cycles;
        logic ended;
        load("cal_ff_hot.txt");
        mode = MODE_NORMAL;
        oscillator.restart_ns = 50.0;
        pulse_start(1'b0);
        cycles = 0;
        do begin
            @(negedge ref_clk);
            cycles = cycles + 1;
        end while (!(code === 3'd7 && dut.state === dut.DRAIN && dut.timer === 0)
                   && cycles < DONE_LIMIT);
        if (after_capture) begin
            @(posedge ref_clk);
            #10;
        end else
            #(REF_HALF_NS - 10.0);
        en = 1'b0;
        wait_done(ended);
        check_result(name, ended, expect_code, expect_error);
        repeat (20) @(posedge ref_clk);
        #2;
        en = 1'b1;
        repeat (20) @(posedge ref_clk);
        oscillator.restart_ns = 0.0;
    endtask

    // Stop a hung simulation
    initial begin
        #20ms;
        $fatal(1, "cal_tb: no end after 20 ms of simulated time");
    end

    initial begin : run
        logic ended;

        if (!$value$plusargs("cases=%s", cases))
            $fatal(1, "cal_tb: give the folder of frequency sets with +cases=PATH");
        load("cal_tt.txt");

        // Reset and idle
        repeat (4) @(posedge ref_clk);
        #5;
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        check_quiet("idle after reset", RESET_CODE, 1'b0, 1'b0);

        // Normal calibrations at the three corners
        calibrate("tt", "cal_tt.txt", MODE_NORMAL, 3, 1'b0);
        calibrate("ss_cold", "cal_ss_cold.txt", MODE_NORMAL, 2, 1'b0);
        calibrate("ff_hot", "cal_ff_hot.txt", MODE_NORMAL, 5, 1'b0);

        // Tie, band, tolerance, window and range
        calibrate("tie", "cal_tie.txt", MODE_NORMAL, 2, 1'b0);
        calibrate("band below", "cal_band_low.txt", MODE_NORMAL, RESET_CODE, 1'b1);
        calibrate("band above", "cal_band_high.txt", MODE_NORMAL, RESET_CODE, 1'b1);
        calibrate("tolerance met", "cal_limit_pass.txt", MODE_NORMAL, 5, 1'b0);
        calibrate("tolerance missed", "cal_limit_fail.txt", MODE_NORMAL, RESET_CODE, 1'b1);
        calibrate("window short", "cal_window_short.txt", MODE_NORMAL, 3, 1'b0);
        calibrate("window long", "cal_window_long.txt", MODE_NORMAL, 2, 1'b0);
        calibrate("range ends", "cal_range_inside.txt", MODE_NORMAL, 4, 1'b0);
        calibrate("range above", "cal_range_above.txt", MODE_NORMAL, RESET_CODE, 1'b1);
        calibrate("range below", "cal_range_below.txt", MODE_NORMAL, RESET_CODE, 1'b1);

        // Broken div
        calibrate("div low", "cal_tt.txt", MODE_LOW, RESET_CODE, 1'b1);
        calibrate("div high", "cal_tt.txt", MODE_HIGH, RESET_CODE, 1'b1);
        calibrate("div by 3", "cal_tt.txt", MODE_DIV3, RESET_CODE, 1'b1);
        calibrate("saturation", "cal_saturate.txt", MODE_DIV3, RESET_CODE, 1'b1);

        // Start held high runs once
        load("cal_tt.txt");
        mode = MODE_NORMAL;
        pulse_start(1'b1);
        wait_done(ended);
        check_result("start held", ended, 3, 1'b0);
        check_quiet("start held quiet", 3, 1'b1, 1'b0);
        start = 1'b0;

        // Start during a search is ignored
        load("cal_ss_cold.txt");
        pulse_start(1'b0);
        repeat (2) @(posedge ref_clk);
        wait_code("second start", 2);
        @(posedge ref_clk);
        #2;
        start = 1'b1;
        @(posedge ref_clk);
        #2;
        start = 1'b0;
        wait_done(ended);
        check_result("second start", ended, 2, 1'b0);
        check("second start search", ended && walk_ok, "codes 0 to 7 in order with done and error low and the prescaler running");
        check_quiet("second start quiet", 2, 1'b1, 1'b0);

        // Reset in a window, then a clean calibration
        load("cal_ff_hot.txt");
        pulse_start(1'b0);
        repeat (2) @(posedge ref_clk);
        wait_code("reset in search", 4);
        repeat (100) @(posedge ref_clk);
        apply_reset("reset in search", 5);
        repeat (3) @(posedge ref_clk);
        check_quiet("reset in search idle", RESET_CODE, 1'b0, 1'b0);
        calibrate("after reset", "cal_ss_cold.txt", MODE_NORMAL, 2, 1'b0);

        // Start held high through reset runs once after release
        load("cal_ff_hot.txt");
        @(posedge ref_clk);
        #2;
        start = 1'b1;
        apply_reset("reset with start", 5);
        arm_monitor();
        wait_done(ended);
        check_result("reset with start", ended, 5, 1'b0);
        check("reset with start search", ended && walk_ok,
              "codes 0 to 7 in order with done and error low and the prescaler running");
        check_quiet("reset with start quiet", 5, 1'b1, 1'b0);
        start = 1'b0;

        // Power-down during a search: a dip in the window of code 2, a
        // glitch between reference edges with a slow restart, and a dip in
        // the last cycle of the last window. Each would load code 2 or keep
        // code 3 without error if the counts were used.
        power_down_in_search("en dip in window", "cal_tt.txt", 2, 40, 100.0, 50.0);
        power_down_in_search("en glitch in window", "cal_tt.txt", 2, 60, 3.0, 200.0);
        power_down_in_search("en dip at last window end", "cal_tt.txt", 7, WINDOW_CYCLES - 1,
                             100.0, 50.0);

        // A fall of en up to the capture of the last count ends in error,
        // and a later one leaves the calibration to end as usual
        power_down_at_capture("en fall before last capture", 1'b0, RESET_CODE, 1'b1);
        power_down_at_capture("en fall after last capture", 1'b1, 5, 1'b0);

        // Start with en or up to 4 cycles after it waits for the synchronizer
        start_after_wake("start with en", 0);
        start_after_wake("start 1 cycle after en", 1);
        start_after_wake("start 2 cycles after en", 2);
        start_after_wake("start 3 cycles after en", 3);
        start_after_wake("start 4 cycles after en", 4);

        // Start held high while en and rst_n are released together runs once
        load("cal_ff_hot.txt");
        oscillator.restart_ns = 200.0;
        @(posedge ref_clk);
        #2;
        start = 1'b1;
        @(posedge ref_clk);
        #7;
        rst_n = 1'b0;
        en = 1'b0;
        armed = 1'b0;
        searching = 1'b0;
        repeat (5) @(posedge ref_clk);
        #5;
        rst_n = 1'b1;
        en = 1'b1;
        arm_monitor();
        check_calibration("en with reset release", MODE_NORMAL, 5, 1'b0);
        check_quiet("en with reset release quiet", 5, 1'b1, 1'b0);
        start = 1'b0;
        oscillator.restart_ns = 0.0;

        // Start with en held low past the wait is refused with error, and
        // leaves the prescaler stopped
        calibrate("before power-down", "cal_ss_cold.txt", MODE_NORMAL, 2, 1'b0);
        oscillator.restart_ns = 200.0;
        @(posedge ref_clk);
        #7;
        en = 1'b0;
        repeat (10) @(posedge ref_clk);
        pulse_start(1'b0);
        begin : refusal
            integer cycles;
            integer high_cycles;
            high_cycles = 0;
            for (cycles = 0; cycles < REFUSE_CYCLES; cycles = cycles + 1) begin
                @(posedge ref_clk);
                #2;
                if (prescaler_en !== 1'b0)
                    high_cycles = high_cycles + 1;
            end
            check_result("start with en low", 1'b1, RESET_CODE, 1'b1);
            check("start with en low prescaler", high_cycles == 0,
                  $sformatf("prescaler_en high in %0d of %0d cycles, expected none",
                            high_cycles, REFUSE_CYCLES));
        end
        check_quiet("start with en low quiet", RESET_CODE, 1'b1, 1'b1);

        // Start 5 cycles after en rises runs a full calibration
        @(posedge ref_clk);
        #7;
        en = 1'b1;
        repeat (4) @(posedge ref_clk);
        calibrate("start after en rises", "cal_ss_cold.txt", MODE_NORMAL, 2, 1'b0);
        oscillator.restart_ns = 0.0;

        // A power-down after done keeps the code
        fork
            begin
                #100;
                en = 1'b0;
                #1000;
                en = 1'b1;
            end
            check_quiet("en dip after done", 2, 1'b1, 1'b0);
        join

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
