// Trim search around the oscillator model

`timescale 1ns/1fs

module tb_trim_search;

    localparam real XTAL_PERIOD   = 31.25;
    localparam real TARGET        = 1.0e6;
    localparam real TIMEOUT_US    = 500.0;
    localparam int  MISSING_ERROR = 128;
    localparam int  CORNERS       = 3;

    logic       xtal = 1'b0;
    logic       clk_osc;
    logic       cal = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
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

    derelax_model model_tt   (.en(corner_en[0]), .code, .clk(corner_clk[0]));
    derelax_model model_slow (.en(corner_en[1]), .code, .clk(corner_clk[1]));
    derelax_model model_fast (.en(corner_en[2]), .code, .clk(corner_clk[2]));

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
                                      input real vdda, input real spread);
        case (index)
            0:       return model_tt.frequency(code_value, celsius, vdda, spread);
            1:       return model_slow.frequency(code_value, celsius, vdda, spread);
            default: return model_fast.frequency(code_value, celsius, vdda, spread);
        endcase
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

    // Find the spread at which one code runs at the target
    function automatic real spread_at_target(input int index, input int code_value, input real celsius,
                                             input real vdda);
        real low = 0.25;
        real high = 4.0;
        real middle;
        repeat (50) begin
            middle = 0.5 * (low + high);
            if (frequency(index, code_value, celsius, vdda, middle) < TARGET) low = middle;
            else                                                            high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic int best_code(input int index, input real celsius, input real vdda, input real spread);
        int  best = 0;
        real error;
        real best_error = 1.0e30;
        for (int value = 0; value < 128; value++) begin
            error = frequency(index, value, celsius, vdda, spread) - TARGET;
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

    // Start one search and wait for done, false on time-out
    task automatic search(output bit finished);
        fork
            begin
                cal = 1'b1;
                wait_us(0.5);
                cal = 1'b0;
            end
        join_none
        finished = 1'b0;
        fork : wait_done
            begin
                wait (done === 1'b1);
                finished = 1'b1;
                disable wait_done;
            end
            begin
                wait_us(TIMEOUT_US);
                disable wait_done;
            end
        join
    endtask

    int    seed;
    int    case_count;
    int    file;
    real   celsius;
    real   vdda;
    real   spread;
    real   spread_low;
    real   spread_high;
    real   phase;
    int    best;
    int    final_code;
    int    error;
    int    error_max = 0;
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

        for (int case_index = 0; case_index < case_count; case_index++) begin

            // Draw the case
            corner      = case_index % CORNERS;
            celsius     = uniform(-40.0, 85.0);
            vdda        = uniform(3.0, 3.6);
            spread_low  = spread_at_target(corner, 127, celsius, vdda);
            spread_high = spread_at_target(corner, 0, celsius, vdda);
            spread      = uniform(spread_low, spread_high);
            phase       = uniform(0.0, 1.0);
            set_conditions(corner, celsius, vdda, spread);
            best = best_code(corner, celsius, vdda, spread);
            conditions = $sformatf("%s, %0.1f C, %0.3f V, spread %0.4f, f(64) %0.4f MHz, phase %0.3f",
                                   corner_names[corner], celsius, vdda, spread,
                                   frequency(corner, 64, celsius, vdda, spread) / 1.0e6, phase);

            // Reset, enable at the drawn crystal phase and search
            rst_n = 1'b0;
            en = 1'b0;
            wait_us(1.0);
            rst_n = 1'b1;
            @(posedge xtal);
            #(phase * XTAL_PERIOD);
            en = 1'b1;
            wait_us(2.0);
            search(finished);
            #1;

            // Judge the final code
            if (finished && $isunknown(code)) begin
                error = MISSING_ERROR;
                result = $sformatf("best %0d, final code unknown (%b)", best, code);
            end else if (finished) begin
                final_code = int'(code);
                error = (final_code > best) ? final_code - best : best - final_code;
                result = $sformatf("best %0d, final %0d", best, final_code);
            end else begin
                error = MISSING_ERROR;
                result = $sformatf("best %0d, no done within %0.0f us", best, TIMEOUT_US);
            end
            if (error > error_max) error_max = error;
            if (error > 1) begin
                misses.push_back($sformatf("case %0d (%s): %s", case_index, conditions, result));
                result = {result, ", MISS"};
            end
            $display("case %0d: %s: %s", case_index, conditions, result);
        end

        // Report
        $display("%0d of %0d cases within one code of the best", case_count - misses.size(), case_count);
        if (misses.size() == 0) $display("no misses");
        else foreach (misses[index]) $display("miss %s", misses[index]);
        $display("code_error_max = %0d", error_max);
        $display("cases = %0d", case_count);
        $finish;
    end

endmodule
