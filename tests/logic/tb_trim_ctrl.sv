// trim_ctrl testbench

`timescale 1ns/1fs

module tb_trim_ctrl;

    localparam real XTAL_PERIOD = 31.25;

    logic       xtal = 1'b0;
    logic       clk_osc = 1'b0;
    logic       cal = 1'b0;
    logic       rst_n;
    logic       en;
    logic       range_select = 1'b0;
    logic [6:0] code;
    logic       done;

    trim_ctrl dut (.*);

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
            $display("  pass  %s", message);
        end else begin
            failed++;
            $display("  FAIL  %s (code %0d, done %b, t %0.3f us)", message, code, done, $realtime / 1e3);
        end
    endtask

    // Run the crystal while xtal_run is high
    bit xtal_run = 1'b1;

    initial begin
        #7.0;
        forever begin
            if (xtal_run) begin
                xtal = 1'b1;
                #(XTAL_PERIOD / 2);
                xtal = 1'b0;
                #(XTAL_PERIOD / 2);
            end else begin
                xtal = 1'b0;
                wait (xtal_run);
                #3.3;
            end
        end
    end

    // Model the oscillator in the selected range
    //   linear:    f(code) = f_mid (0.733 + code/240) / (0.733 + 64/240), with
    //              f_mid_2 in place of f_mid in range 2
    //   staircase: the window of 16 or 4 periods lasts exactly
    //              (stair_base + stair_code - code) xtal periods below code 28
    //              and half a period more from code 28 up, where the count
    //              starts at the late copy of the opening edge, so the count at
    //              stair_code is stair_base
    bit  staircase = 1'b0;
    real f_mid = 1.0e6;
    real f_mid_2 = 0.26e6;
    int  stair_base = 511;
    int  stair_code = 64;

    function automatic real target();
        return range_select ? 0.25e6 : 1.0e6;
    endfunction

    function automatic int window_periods();
        return range_select ? 4 : 16;
    endfunction

    // Count the periods from cal to done, settle wait and seven trials of wait and window
    function automatic int search_periods();
        return range_select ? 2 + 7 * (1 + 4) : 8 + 7 * (2 + 16);
    endfunction

    function automatic real frequency(input int value);
        return (range_select ? f_mid_2 : f_mid) * (0.733 + value / 240.0) / (0.733 + 64 / 240.0);
    endfunction

    function automatic real osc_period(input int value);
        real window;
        if (staircase) begin
            window = stair_base + stair_code - value + ((value >= 28) ? 0.5 : 0.0);
            return window * XTAL_PERIOD / window_periods();
        end
        return 1.0e9 / frequency(value);
    endfunction

    function automatic real shortest_period();
        real shortest = osc_period(127);
        for (int value = 0; value < 127; value++)
            if (osc_period(value) < shortest) shortest = osc_period(value);
        return shortest;
    endfunction

    function automatic int best_code();
        int  best = 0;
        real error;
        real best_error = 1.0e9;
        for (int value = 0; value < 128; value++) begin
            error = frequency(value) - target();
            if (error < 0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = value;
            end
        end
        return best;
    endfunction

    // Run the oscillator while en is high, one half period at a time from the
    // code at its start. Sixteen staircase periods span a whole number of xtal
    // periods, so the count comes out exact at any phase.
    initial begin
        real half;
        forever begin
            if (en !== 1'b1) begin
                clk_osc = 1'b0;
                wait (en);
                #1000.0;
            end else begin
                half = osc_period(code) / 2;
                clk_osc = 1'b1;
                #(half);
                clk_osc = 1'b0;
                #(half);
            end
        end
    end

    // Watch done and the held code while a case expects them fixed
    bit         watch_idle = 1'b0;
    logic [6:0] idle_code;
    int         idle_errors = 0;

    always @(posedge xtal)
        if (watch_idle && (done !== 1'b0 || code !== idle_code)) idle_errors++;

    task automatic wait_us(input real microseconds);
        #(microseconds * 1000.0);
    endtask

    task automatic raise_cal();
        cal = 1'b1;
        wait_us(0.5);
        cal = 1'b0;
    endtask

    // Start a search and wait for done, false on time-out
    task automatic search(output bit finished, output real duration);
        real start;
        start = $realtime;
        fork
            raise_cal();
        join_none
        #1;
        finished = 1'b0;
        fork : wait_done
            begin
                wait (done === 1'b0);
                wait (done === 1'b1);
                finished = 1'b1;
                disable wait_done;
            end
            begin
                wait_us(400.0);
                disable wait_done;
            end
        join
        duration = $realtime - start;
        wait_us(2.0);
    endtask

    // Count xtal edges from the next cal until done falls
    task automatic cal_to_done_low(output int cycles);
        cycles = 0;
        fork
            raise_cal();
        join_none
        while (done !== 1'b0 && cycles < 100) begin
            @(posedge xtal);
            cycles++;
            #1;
        end
    endtask

    // Wait for done to rise, false on time-out
    task automatic wait_done_high(output bit finished);
        finished = 1'b0;
        fork : wait_high
            begin
                wait (done === 1'b1);
                finished = 1'b1;
                disable wait_high;
            end
            begin
                wait_us(400.0);
                disable wait_high;
            end
        join
    endtask

    // Judge a search started by a cal around the release of en or rst_n
    task automatic check_release_search(input string how);
        bit finished;
        int best = best_code();
        wait_done_high(finished);
        check(finished && (int'(code) - best) <= 1 && (best - int'(code)) <= 1,
              $sformatf("%s: done rises with code %0d, best %0d", how, code, best));
        cal = 1'b0;
        wait_us(2.0);
    endtask

    // List the staircase cases as range, count, code and expected result
    bit  stair_ranges[11]  = '{0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1};
    int  stair_bases[11]   = '{511, 512, 511, 511, 510, 511, 511, 511, 511, 512, 511};
    int  stair_codes[11]   = '{37, 90, 64, 127, 0, 20, 27, 28, 64, 90, 20};
    int  stair_answers[11] = '{37, 91, 64, 127, 0, 20, 27, 28, 64, 91, 20};

    bit  finished;
    real duration;
    int  expected;
    int  cycles;
    logic [6:0] saved;
    real        stop_time;
    real        start_time;
    real        trial_frequency;
    int         code_1;
    int         code_2;
    real        restore_periods;

    initial begin
        $display("trim_ctrl testbench");

        // Reset and enable
        rst_n = 1'b0;
        en = 1'b0;
        wait_us(1.0);
        en = 1'b1;
        rst_n = 1'b1;
        wait_us(20.0);

        // Search with known counts on both sides of 511 and 512
        $display("staircase oscillator, counts around 511");
        staircase = 1'b1;
        foreach (stair_bases[case_index]) begin
            range_select = stair_ranges[case_index];
            stair_base = stair_bases[case_index];
            stair_code = stair_codes[case_index];
            search(finished, duration);
            check(finished && code === 7'(stair_answers[case_index]),
                  $sformatf("range %0d, count %0d at code %0d lands on code %0d", range_select + 1, stair_base,
                            stair_code, stair_answers[case_index]));
            check(duration > search_periods() * shortest_period() && duration < 220.0e3,
                  $sformatf("search took %0.1f us", duration / 1e3));
        end
        staircase = 1'b0;
        range_select = 1'b0;

        // Run two searches in a row
        $display("two searches in a row");
        f_mid = 0.95e6;
        expected = best_code();
        cal_to_done_low(cycles);
        check(cycles <= 4, $sformatf("done falls %0d xtal cycles after cal", cycles));
        fork : second_search
            begin
                wait (done === 1'b1);
                disable second_search;
            end
            begin
                wait_us(400.0);
                disable second_search;
            end
        join
        check(done === 1'b1 && (int'(code) - expected) <= 1 && (expected - int'(code)) <= 1,
              $sformatf("second search lands on code %0d, best %0d", code, expected));

        // Restart the search with a second cal
        $display("repeated cal");
        f_mid = 1.1e6;
        expected = best_code();
        fork
            raise_cal();
        join_none
        wait_us(40.0);
        check(done === 1'b0, "done low during the first attempt");
        search(finished, duration);
        check(finished && (int'(code) - expected) <= 1 && (expected - int'(code)) <= 1,
              $sformatf("restarted search lands on code %0d, best %0d", code, expected));
        check(duration > search_periods() * 1.0e9 / frequency(127),
              $sformatf("restarted search took %0.1f us from the second cal", duration / 1e3));

        // Stop the crystal during the bit-4 step
        $display("crystal stops mid-search");
        saved = code;
        f_mid = 0.88e6;
        fork
            raise_cal();
        join_none
        wait_us(60.0);
        check(code !== saved, $sformatf("trial code %0d differs from the held code %0d", code, saved));
        xtal_run = 1'b0;
        stop_time = $realtime;
        fork : wait_restore
            begin
                wait (code === saved);
                disable wait_restore;
            end
            begin
                wait_us(20.0);
                disable wait_restore;
            end
        join
        restore_periods = ($realtime - stop_time) * frequency(code) / 1.0e9;
        check(code === saved && done === 1'b0 && restore_periods <= 6.0,
              $sformatf("held code restored and done low %0.1f periods after the stop", restore_periods));
        wait_us(20.0);
        check(code === saved && done === 1'b0, "held code kept while the crystal is stopped");
        xtal_run = 1'b1;
        wait_us(20.0);
        check(code === saved && done === 1'b0, "held code kept after the crystal restarts");
        expected = best_code();
        search(finished, duration);
        check(finished && (int'(code) - expected) <= 1 && (expected - int'(code)) <= 1,
              $sformatf("search after the restart lands on code %0d, best %0d", code, expected));

        // Drop en during the bit-6 count
        $display("power-down during the bit-6 count");
        saved = code;
        f_mid = 1.12e6;
        fork
            raise_cal();
        join_none
        wait_us(14.0);
        check(code === 7'd64 && done === 1'b0, "bit-6 trial running");
        en = 1'b0;
        #5;
        check(code === saved && done === 1'b0, "en low restores the held code at once");
        idle_code = saved;
        watch_idle = 1'b1;
        wait_us(50.0);
        en = 1'b1;
        wait_us(250.0);
        watch_idle = 1'b0;
        check(idle_errors == 0, $sformatf("held code %0d and done low throughout, %0d errors", saved, idle_errors));
        expected = best_code();
        search(finished, duration);
        check(finished && (int'(code) - expected) <= 1 && (expected - int'(code)) <= 1,
              $sformatf("search after power-down lands on code %0d, best %0d", code, expected));

        // Reset during a search
        $display("reset during a search");
        fork
            raise_cal();
        join_none
        wait_us(50.0);
        rst_n = 1'b0;
        #5;
        check(code === 7'd64 && done === 1'b0, "reset mid-search drives code 64 and done low");
        wait_us(2.0);
        rst_n = 1'b1;
        wait_us(200.0);
        check(code === 7'd64 && done === 1'b0, "no search runs after reset without cal");

        // Raise cal 200 ns before en, with done high from the last search
        $display("cal before en");
        f_mid = 1.05e6;
        search(finished, duration);
        check(finished, "search before power-down ends with done high");
        en = 1'b0;
        wait_us(5.0);
        check(done === 1'b1, "done still high while disabled");
        cal = 1'b1;
        wait_us(4 * XTAL_PERIOD / 1.0e3);
        check(done === 1'b0, "done low four xtal cycles after cal, en still low");
        wait_us(0.2 - 4 * XTAL_PERIOD / 1.0e3);
        en = 1'b1;
        check_release_search("cal 200 ns before en");

        // Raise cal and en together
        $display("cal with en");
        f_mid = 0.91e6;
        en = 1'b0;
        wait_us(5.0);
        cal = 1'b1;
        en = 1'b1;
        wait_us(0.5);
        cal = 1'b0;
        check_release_search("cal with en");

        // Pulse cal while disabled and release en after it has fallen
        $display("cal pulse while disabled");
        f_mid = 1.0e6;
        en = 1'b0;
        wait_us(5.0);
        raise_cal();
        wait_us(2.0);
        check(done === 1'b0 && cal === 1'b0, "done low and cal low before en");
        en = 1'b1;
        check_release_search("cal pulse before en");

        // Hold cal high across the release of rst_n
        $display("cal across reset");
        f_mid = 0.97e6;
        rst_n = 1'b0;
        cal = 1'b1;
        wait_us(2.0);
        rst_n = 1'b1;
        check_release_search("cal high at the release of rst_n");

        // Keep cal high through a crystal stop, which must start no second search
        $display("cal held high through a watchdog abort");
        f_mid = 1.08e6;
        saved = code;
        cal = 1'b1;
        wait_us(40.0);
        check(done === 1'b0 && code !== saved, "search running with cal held high");
        xtal_run = 1'b0;
        wait_us(20.0);
        xtal_run = 1'b1;
        idle_code = saved;
        watch_idle = 1'b1;
        wait_us(250.0);
        watch_idle = 1'b0;
        check(idle_errors == 0, $sformatf("held code %0d and done low after the abort, %0d errors",
                                          saved, idle_errors));
        cal = 1'b0;
        wait_us(2.0);

        // Trim both ranges from reset
        $display("range 2 after reset");
        rst_n = 1'b0;
        wait_us(1.0);
        rst_n = 1'b1;
        wait_us(2.0);
        range_select = 1'b1;
        f_mid_2 = 0.27e6;
        expected = best_code();
        search(finished, duration);
        check(finished && (int'(code) - expected) <= 1 && (expected - int'(code)) <= 1,
              $sformatf("range 2 search lands on code %0d, best %0d", code, expected));
        check(duration > search_periods() * shortest_period() && duration < 200.0e3,
              $sformatf("range 2 search took %0.1f us", duration / 1e3));
        code_2 = int'(code);
        range_select = 1'b0;
        f_mid = 0.93e6;
        expected = best_code();
        search(finished, duration);
        check(finished && (int'(code) - expected) <= 1 && (expected - int'(code)) <= 1,
              $sformatf("range 1 search lands on code %0d, best %0d", code, expected));
        code_1 = int'(code);

        // Switch the range with the crystal stopped and then with en low
        $display("range switched without the crystal");
        xtal_run = 1'b0;
        wait_us(5.0);
        range_select = 1'b1;
        #1;
        check(code === 7'(code_2) && done === 1'b1, $sformatf("range 2 code %0d and done at once, crystal stopped", code_2));
        range_select = 1'b0;
        #1;
        check(code === 7'(code_1) && done === 1'b1, $sformatf("range 1 code %0d and done at once, crystal stopped", code_1));
        en = 1'b0;
        wait_us(5.0);
        range_select = 1'b1;
        #1;
        check(code === 7'(code_2) && done === 1'b1, "range 2 code and done at once, en low");
        range_select = 1'b0;
        en = 1'b1;
        xtal_run = 1'b1;
        wait_us(10.0);

        // Change the range in the settle wait, so that the search trims range 2
        $display("range changed in the settle wait");
        f_mid_2 = 0.23e6;
        start_time = $realtime;
        fork
            raise_cal();
        join_none
        wait_us(3.0);
        check(done === 1'b0, "range 1 done low 3 us after cal");
        range_select = 1'b1;
        expected = best_code();
        cycles = 0;
        while (done !== 1'b0 && cycles < 100) begin
            @(posedge xtal);
            cycles++;
            #1;
        end
        check(cycles <= 4, $sformatf("range 2 done, high from its last search, falls %0d xtal cycles after the change", cycles));
        wait_done_high(finished);
        duration = $realtime - start_time - 3.0e3;
        check(finished && (int'(code) - expected) <= 1 && (expected - int'(code)) <= 1,
              $sformatf("range 2 search lands on code %0d, best %0d", code, expected));
        check(duration > search_periods() * shortest_period(),
              $sformatf("range 2 search took %0.1f us from the range change", duration / 1e3));
        code_2 = int'(code);
        range_select = 1'b0;
        #1;
        check(code === 7'(code_1) && done === 1'b1, $sformatf("range 1 keeps code %0d and done", code_1));
        wait_us(2.0);

        // Stop the crystal during a range-2 search
        $display("crystal stops in a range-2 search");
        range_select = 1'b1;
        f_mid_2 = 0.28e6;
        fork
            raise_cal();
        join_none
        wait_us(40.0);
        check(code !== 7'(code_2) && done === 1'b0, $sformatf("range 2 trial code %0d running", code));
        trial_frequency = frequency(code);
        xtal_run = 1'b0;
        stop_time = $realtime;
        fork : wait_restore_2
            begin
                wait (code === 7'(code_2));
                disable wait_restore_2;
            end
            begin
                wait_us(40.0);
                disable wait_restore_2;
            end
        join
        restore_periods = ($realtime - stop_time) * trial_frequency / 1.0e9;
        check(code === 7'(code_2) && done === 1'b0 && restore_periods <= 6.0,
              $sformatf("range 2 code restored and done low %0.1f trial periods after the stop", restore_periods));
        range_select = 1'b0;
        #1;
        check(code === 7'(code_1) && done === 1'b1, "range 1 code and done kept through the abort");
        xtal_run = 1'b1;
        wait_us(10.0);

        // Change the range while en is low and a cal waits for the release
        $display("range changed before en");
        f_mid_2 = 0.25e6;
        en = 1'b0;
        wait_us(5.0);
        cal = 1'b1;
        wait_us(1.0);
        range_select = 1'b1;
        wait_us(1.0);
        en = 1'b1;
        expected = best_code();
        wait_done_high(finished);
        check(finished && (int'(code) - expected) <= 1 && (expected - int'(code)) <= 1,
              $sformatf("range 2 search after en lands on code %0d, best %0d", code, expected));
        cal = 1'b0;
        range_select = 1'b0;
        #1;
        check(code === 7'(code_1) && done === 1'b1, "range 1 code and done kept");
        wait_us(2.0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
