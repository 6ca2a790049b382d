// Trim search around the oscillator model

`timescale 1ns/1fs

module tb_trim_search;

    localparam real XTAL_PERIOD   = 31.25;
    localparam real TIMEOUT_US    = 500.0;
    localparam int  MISSING_ERROR = 128;
    localparam int  CORNERS       = 3;
    localparam int  KINDS         = 4;
    localparam int  RESET_CODE    = 64;

    // Kinds of case, each run in both ranges at every corner
    typedef enum int {PLAIN, RANGE_FIRST, CAL_FIRST, ABORT} kind_t;

    string kind_names[KINDS] = '{"plain", "range then cal", "cal then range", "range during search"};

    logic       xtal = 1'b0;
    logic       clk_osc;
    logic       cal = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       range_select = 1'b0;
    logic [6:0] code;
    logic       done;

    trim_ctrl dut (.*);

    // Enable the model of the case's corner alone
    string      corner_names[CORNERS] = '{"tt", "slow", "fast"};
    string      params[CORNERS];
    int         corner = 0;
    logic [2:0] corner_en;
    logic [2:0] corner_clk;

    assign corner_en = en ? 3'(1 << corner) : 3'b000;
    assign clk_osc   = |corner_clk;

    derelax_model model_tt   (.en(corner_en[0]), .range_select, .code, .clk(corner_clk[0]));
    derelax_model model_slow (.en(corner_en[1]), .range_select, .code, .clk(corner_clk[1]));
    derelax_model model_fast (.en(corner_en[2]), .range_select, .code, .clk(corner_clk[2]));

    task automatic load(input int index, input string path);
        case (index)
            0:       model_tt.load(path);
            1:       model_slow.load(path);
            default: model_fast.load(path);
        endcase
    endtask

    task automatic set_conditions(input int index, input real celsius, input real vdda, input real spread);
        case (index)
            0:       model_tt.set_conditions(celsius, vdda, spread);
            1:       model_slow.set_conditions(celsius, vdda, spread);
            default: model_fast.set_conditions(celsius, vdda, spread);
        endcase
    endtask

    function automatic real frequency(input int index, input int code_value, input real celsius,
                                      input real vdda, input real spread, input bit range_value);
        case (index)
            0:       return model_tt.frequency(code_value, celsius, vdda, spread, range_value);
            1:       return model_slow.frequency(code_value, celsius, vdda, spread, range_value);
            default: return model_fast.frequency(code_value, celsius, vdda, spread, range_value);
        endcase
    endfunction

    function automatic real target(input bit range_value);
        return range_value ? 250.0e3 : 1.0e6;
    endfunction

    // Run the crystal
    initial begin
        #7.0;
        forever begin
            xtal = 1'b1;
            #(XTAL_PERIOD / 2);
            xtal = 1'b0;
            #(XTAL_PERIOD / 2);
        end
    end

    // Draw from the seeded generator
    function automatic real uniform(input real low, input real high);
        int unsigned draw;
        draw = $urandom();
        return low + (high - low) * (real'(draw) / 4294967296.0);
    endfunction

    // Find the spread at which one code runs at the range's target
    function automatic real spread_at_target(input int index, input int code_value, input real celsius,
                                             input real vdda, input bit range_value);
        real low = 0.25;
        real high = 4.0;
        real middle;
        repeat (50) begin
            middle = 0.5 * (low + high);
            if (frequency(index, code_value, celsius, vdda, middle, range_value) < target(range_value))
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Take the code whose frequency lies nearest the range's target
    function automatic int best_code(input int index, input real celsius, input real vdda, input real spread,
                                     input bit range_value);
        int  best = 0;
        real error;
        real best_error = 1.0e30;
        for (int value = 0; value < 128; value++) begin
            error = frequency(index, value, celsius, vdda, spread, range_value) - target(range_value);
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = value;
            end
        end
        return best;
    endfunction

    task automatic wait_us(input real microseconds);
        #(microseconds * 1000.0);
    endtask

    task automatic pulse_cal();
        cal = 1'b1;
        wait_us(0.5);
        cal = 1'b0;
    endtask

    // Wait for done to rise, false on time-out
    task automatic wait_done(output bit finished);
        finished = 1'b0;
        fork : wait_high
            begin
                wait (done === 1'b1);
                finished = 1'b1;
                disable wait_high;
            end
            begin
                wait_us(TIMEOUT_US);
                disable wait_high;
            end
        join
    endtask

    // Start one search and wait for done, false on time-out
    // done may be high from an earlier search, so it must fall first.
    task automatic search(output bit finished);
        fork
            pulse_cal();
        join_none
        finished = 1'b0;
        fork : wait_search
            begin
                wait (done === 1'b0);
                wait (done === 1'b1);
                finished = 1'b1;
                disable wait_search;
            end
            begin
                wait_us(TIMEOUT_US);
                disable wait_search;
            end
        join
    endtask

    // Record a failed check of the range behaviour
    int    range_errors = 0;
    string range_failures[$];
    int    case_index;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            range_errors++;
            range_failures.push_back($sformatf("case %0d: %s (code %0d, done %b)", case_index, message, code, done));
            $display("  FAIL  %s (code %0d, done %b, %0.3f us)", message, code, done, $realtime / 1.0e3);
        end
    endtask

    // Switch the range and check the code and done shown 1 ns later
    task automatic select_range(input bit range_value, input int expected_code, input bit expected_done,
                                input string message);
        range_select = range_value;
        #1;
        check(code === 7'(expected_code) && done === expected_done,
              $sformatf("%s: range %0d shows code %0d and done %b at once", message, range_value + 1,
                        expected_code, expected_done));
    endtask

    // Watch code and done at every crystal edge while watch_on is set
    bit         watch_on = 1'b0;
    logic [6:0] watch_code;
    logic       watch_done;
    int         watch_errors = 0;

    always @(posedge xtal)
        if (watch_on && (code !== watch_code || done !== watch_done)) watch_errors++;

    task automatic watch(input int expected_code, input bit expected_done, input real microseconds,
                         input string message);
        watch_code = 7'(expected_code);
        watch_done = expected_done;
        watch_errors = 0;
        watch_on = 1'b1;
        wait_us(microseconds);
        watch_on = 1'b0;
        check(watch_errors == 0, $sformatf("%s: code %0d and done %b held for %0.0f us, %0d errors",
                                           message, expected_code, expected_done, microseconds, watch_errors));
    endtask

    // Search the other range first and return its code, -1 on a failure
    task automatic trim_other_range(input bit other, output int other_code);
        bit finished;
        search(finished);
        check(finished && !$isunknown(code), $sformatf("range %0d search ahead of the case ends", other + 1));
        other_code = (finished && !$isunknown(code)) ? int'(code) : -1;
    endtask

    int    seed;
    int    case_count;
    int    file;
    kind_t kind;
    bit    case_range;
    bit    other_range;
    real   celsius;
    real   vdda;
    real   spread;
    real   spread_low;
    real   spread_high;
    real   phase;
    real   write_phase;
    real   abort_us;
    int    best;
    int    final_code;
    int    other_code;
    int    error;
    int    error_max = 0;
    int    exact[2] = '{0, 0};
    int    above[2] = '{0, 0};
    int    below[2] = '{0, 0};
    int    range_cases[2] = '{0, 0};
    real   trimmed_error;
    real   error_sum[2] = '{0.0, 0.0};
    real   error_largest[2] = '{0.0, 0.0};
    bit    finished;
    string path;
    string conditions;
    string result;
    string misses[$];

    initial begin
        $display("trim search around the model");

        // Read the plusargs
        if (!$value$plusargs("seed=%d", seed))        seed = 1;
        if (!$value$plusargs("cases=%d", case_count)) case_count = 120;
        foreach (corner_names[index]) begin
            if (!$value$plusargs({"params_", corner_names[index], "=%s"}, path))
                path = {"model/params/", corner_names[index], ".params"};
            params[index] = path;
        end
        $display("seed %0d, %0d cases", seed, case_count);
        void'($urandom(seed));

        // Load the three corners
        foreach (params[index]) begin
            file = $fopen(params[index], "r");
            if (file == 0) $fatal(1, "cannot open parameter file %s", params[index]);
            $fclose(file);
            load(index, params[index]);
        end

        for (case_index = 0; case_index < case_count; case_index++) begin

            // Draw the case
            corner      = case_index % CORNERS;
            case_range  = (case_index / CORNERS) % 2;
            other_range = !case_range;
            kind        = kind_t'((case_index / (2 * CORNERS)) % KINDS);
            celsius     = uniform(-40.0, 85.0);
            vdda        = uniform(3.0, 3.6);
            spread_low  = spread_at_target(corner, 127, celsius, vdda, case_range);
            spread_high = spread_at_target(corner, 0, celsius, vdda, case_range);
            spread      = uniform(spread_low, spread_high);
            phase       = uniform(0.0, 1.0);
            write_phase = uniform(0.0, 1.0);
            abort_us    = uniform(12.0, 100.0);
            set_conditions(corner, celsius, vdda, spread);
            best = best_code(corner, celsius, vdda, spread, case_range);
            conditions = $sformatf("%s, range %0d, %s, %0.1f C, %0.3f V, spread %0.4f, f(64) %0.4f MHz, phase %0.3f",
                                   corner_names[corner], case_range + 1, kind_names[kind], celsius, vdda,
                                   spread, frequency(corner, 64, celsius, vdda, spread, case_range) / 1.0e6,
                                   phase);

            // Reset, enable at the drawn crystal phase
            rst_n = 1'b0;
            en = 1'b0;
            range_select = (kind == PLAIN) ? case_range : other_range;
            wait_us(1.0);
            rst_n = 1'b1;
            @(posedge xtal);
            #(phase * XTAL_PERIOD);
            en = 1'b1;
            wait_us(2.0);

            // Search the case's range, the other range first unless the case is plain
            other_code = RESET_CODE;
            finished = 1'b0;
            case (kind)
                PLAIN: search(finished);

                // Write RANGE and CAL one crystal cycle apart, in either order
                RANGE_FIRST, CAL_FIRST: begin
                    trim_other_range(other_range, other_code);
                    wait_us(2.0);
                    @(posedge xtal);
                    #(write_phase * XTAL_PERIOD);
                    if (kind == RANGE_FIRST) range_select = case_range;
                    else                     cal = 1'b1;
                    #(XTAL_PERIOD);
                    if (kind == RANGE_FIRST) cal = 1'b1;
                    else                     range_select = case_range;
                    fork
                        begin
                            wait_us(0.5);
                            cal = 1'b0;
                        end
                    join_none
                    wait_done(finished);
                end

                ABORT: begin
                    trim_other_range(other_range, other_code);
                    wait_us(2.0);
                    range_select = case_range;
                    wait_us(2.0);
                    search(finished);
                end
            endcase
            #1;

            // Judge the final code
            if (finished && $isunknown(code)) begin
                error = MISSING_ERROR;
                result = $sformatf("best %0d, final code unknown (%b)", best, code);
            end else if (finished) begin
                final_code = int'(code);
                error = (final_code > best) ? final_code - best : best - final_code;
                result = $sformatf("best %0d, final %0d", best, final_code);
                trimmed_error = 100.0 * (frequency(corner, final_code, celsius, vdda, spread, case_range)
                                         / target(case_range) - 1.0);
                error_sum[case_range] += trimmed_error;
                if (trimmed_error > error_largest[case_range])  error_largest[case_range] = trimmed_error;
                if (-trimmed_error > error_largest[case_range]) error_largest[case_range] = -trimmed_error;
                range_cases[case_range]++;
                if (final_code == best)          exact[case_range]++;
                else if (final_code == best + 1) above[case_range]++;
                else if (final_code == best - 1) below[case_range]++;
            end else begin
                error = MISSING_ERROR;
                result = $sformatf("best %0d, no done within %0.0f us", best, TIMEOUT_US);
            end
            if (error > error_max) error_max = error;
            if (error > 1) begin
                misses.push_back($sformatf("case %0d (%s): %s", case_index, conditions, result));
                result = {result, ", MISS"};
            end
            if (kind != PLAIN)
                result = {result, $sformatf(", range %0d code %0d", other_range + 1, other_code)};
            $display("case %0d: %s: %s", case_index, conditions, result);

            // Check the range behaviour
            if (finished && !$isunknown(code)) begin
                case (kind)

                    // Change RANGE after the search, then change it back
                    PLAIN: begin
                        select_range(other_range, RESET_CODE, 1'b0, "after the search");
                        watch(RESET_CODE, 1'b0, 20.0, "other range selected");
                        select_range(case_range, final_code, 1'b1, "back after the search");
                    end

                    // Check that the other range kept its code and done
                    RANGE_FIRST, CAL_FIRST: begin
                        select_range(other_range, other_code, 1'b1, "after the search");
                        select_range(case_range, final_code, 1'b1, "back after the search");
                    end

                    // Change RANGE during a second search, which must abort it
                    ABORT: begin
                        fork
                            pulse_cal();
                        join_none
                        wait_us(abort_us);
                        check(done === 1'b0, $sformatf("second search still running %0.1f us after cal", abort_us));
                        select_range(other_range, other_code, 1'b1, "during the second search");
                        watch(other_code, 1'b1, 1.0, "other range selected");
                        select_range(case_range, final_code, 1'b0, "back during the second search");
                        watch(final_code, 1'b0, 200.0, "aborted search");
                    end
                endcase
            end
        end

        // Report
        $display("%0d of %0d cases within one code of the best", case_count - misses.size(), case_count);
        foreach (range_cases[index])
            $display("range %0d: %0d finished, %0d on the best code, %0d one above, %0d one below, trimmed error %+0.3f%% on average and %0.3f%% at most",
                     index + 1, range_cases[index], exact[index], above[index], below[index],
                     error_sum[index] / ((range_cases[index] > 0) ? range_cases[index] : 1), error_largest[index]);
        if (misses.size() == 0) $display("no misses");
        else foreach (misses[index]) $display("miss %s", misses[index]);
        if (range_errors == 0) $display("range behaviour held in every case");
        else foreach (range_failures[index]) $display("range failure %s", range_failures[index]);
        $display("code_error_max = %0d", error_max);
        $display("cases = %0d", case_count);
        $display("code_above = %0d", above[0] + above[1]);
        $display("code_below = %0d", below[0] + below[1]);
        $display("range_errors = %0d", range_errors);
        $finish_and_return(range_errors != 0);
    end

endmodule
