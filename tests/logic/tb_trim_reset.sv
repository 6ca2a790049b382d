// trim_ctrl reset test

`timescale 1ns/1fs

module tb_trim_reset;

    localparam real XTAL_PERIOD     = 31.25;
    localparam real FIRST_XTAL_EDGE = 10.0;
    localparam real FIRST_OSC_EDGE  = 23.0;
    localparam real F_MID           = 0.93e6;
    localparam real RESET_US        = 5.0;
    localparam real TIMEOUT_US      = 400.0;
    localparam real IDLE_US         = 250.0;

    logic       xtal = 1'b0;
    logic       clk_osc = 1'b0;
    logic       cal = 1'b0;
    logic       en = 1'b1;
    logic       range_select = 1'b0;
    logic       rst_n;
    logic [6:0] code;
    logic       done;

    trim_ctrl dut (.*);

    // Run the crystal
    initial begin
        #(FIRST_XTAL_EDGE);
        forever begin
            xtal = 1'b1;
            #(XTAL_PERIOD / 2);
            xtal = 1'b0;
            #(XTAL_PERIOD / 2);
        end
    end

    // Model the oscillator as f_mid (0.733 + code/240) / (0.733 + 64/240),
    // a quarter of that in range 2.
    // An unknown code drives clk_osc unknown, so that a clean clock cannot
    // hide it from the logic.
    function automatic real half_period(input logic [6:0] value);
        return 0.5e9 * (0.733 + 64 / 240.0) / (F_MID * (0.733 + value / 240.0)) * (range_select ? 4.0 : 1.0);
    endfunction

    initial begin
        #(FIRST_OSC_EDGE);
        forever begin
            if ($isunknown(code)) begin
                clk_osc = 1'bx;
                #(half_period(7'd64));
            end else begin
                clk_osc = ~clk_osc;
                #(half_period(code));
            end
        end
    end

    // List the registers whose value is unknown.
    // Icarus sends case (x) to its default branch, so an unreset state register
    // can leave the outputs clean. Each register is tested alone because
    // $isunknown on a concatenation is unreliable in Icarus 13.
    function automatic string unknown_registers();
        string names = "";
        if ($isunknown(dut.state))             names = {names, " state"};
        if ($isunknown(dut.held))              names = {names, " held"};
        if ($isunknown(dut.done_bits))         names = {names, " done_bits"};
        if ($isunknown(dut.done_saved))        names = {names, " done_saved"};
        if ($isunknown(dut.search_range))      names = {names, " search_range"};
        if ($isunknown(dut.claimed))           names = {names, " claimed"};
        if ($isunknown(dut.trial))             names = {names, " trial"};
        if ($isunknown(dut.bit_index))         names = {names, " bit_index"};
        if ($isunknown(dut.periods))           names = {names, " periods"};
        if ($isunknown(dut.window_count))      names = {names, " window_count"};
        if ($isunknown(dut.searching))         names = {names, " searching"};
        if ($isunknown(dut.trial_active))      names = {names, " trial_active"};
        if ($isunknown(dut.osc_sync))          names = {names, " osc_sync"};
        if ($isunknown(dut.osc_fall_sync))     names = {names, " osc_fall_sync"};
        if ($isunknown(dut.osc_late))          names = {names, " osc_late"};
        if ($isunknown(dut.range_sync))        names = {names, " range_sync"};
        if ($isunknown(dut.cal_sync))          names = {names, " cal_sync"};
        if ($isunknown(dut.cal_last))          names = {names, " cal_last"};
        if ($isunknown(dut.cal_pending))       names = {names, " cal_pending"};
        if ($isunknown(dut.released))          names = {names, " released"};
        if ($isunknown(dut.search_reset_sync)) names = {names, " search_reset_sync"};
        if ($isunknown(dut.probe_sync))        names = {names, " probe_sync"};
        if ($isunknown(dut.osc_reset_sync))    names = {names, " osc_reset_sync"};
        if ($isunknown(dut.searching_sync))    names = {names, " searching_sync"};
        if ($isunknown(dut.echo_sync))         names = {names, " echo_sync"};
        if ($isunknown(dut.probe))             names = {names, " probe"};
        if ($isunknown(dut.missed))            names = {names, " missed"};
        if ($isunknown(dut.timeout))           names = {names, " timeout"};
        return names;
    endfunction

    // Count unknown outputs and registers at every clock edge once reset is asserted
    bit    watch = 1'b0;
    int    unknown_outputs = 0;
    int    unknown_state = 0;
    string first_unknown = "";

    always @(posedge xtal or negedge xtal or posedge clk_osc or negedge clk_osc) begin
        if (watch && ($isunknown(code) || $isunknown(done))) unknown_outputs++;
        if (watch && unknown_registers() != "") begin
            if (unknown_state == 0)
                first_unknown = $sformatf("%0.3f us:%s", $realtime / 1.0e3, unknown_registers());
            unknown_state++;
        end
    end

    // Hold code 64 and done low at every crystal edge while watch_idle is set
    bit watch_idle = 1'b0;
    int idle_errors = 0;

    always @(posedge xtal)
        if (watch_idle && (code !== 7'd64 || done !== 1'b0)) idle_errors++;

    int failures = 0;

    task automatic expect_known_state(input string when);
        string names = unknown_registers();
        if (names != "") begin
            failures++;
            $display("  FAIL  %s: unknown registers:%s", when, names);
        end else begin
            $display("  pass  %s: every register known", when);
        end
    endtask

    // Check both ranges, returning to the range selected before
    task automatic expect_reset_values(input string when);
        logic selected = range_select;
        for (int range_value = 0; range_value < 2; range_value++) begin
            range_select = range_value[0];
            #1;
            if ($isunknown(code) || $isunknown(done)) begin
                unknown_outputs++;
                $display("  FAIL  %s, range %0d: code %b, done %b", when, range_value + 1, code, done);
            end else if (code !== 7'd64 || done !== 1'b0) begin
                failures++;
                $display("  FAIL  %s, range %0d: code %0d, done %b, expected code 64 and done low", when,
                         range_value + 1, code, done);
            end else begin
                $display("  pass  %s, range %0d: code 64, done low", when, range_value + 1);
            end
        end
        range_select = selected;
        #1;
    endtask

    task automatic wait_us(input real microseconds);
        #(microseconds * 1000.0);
    endtask

    bit  finished = 1'b0;
    real start;

    initial begin
        $display("trim_ctrl reset test");

        // Assert reset at time zero, before any clock edge
        rst_n <= 1'b0;
        #1;
        watch = 1'b1;
        #(FIRST_XTAL_EDGE / 2);
        expect_reset_values("reset with no clock edge yet");

        expect_known_state("reset with no clock edge yet");

        // Hold reset with both clocks running
        wait_us(RESET_US);
        expect_reset_values("reset held with both clocks running");
        expect_known_state("reset held with both clocks running");

        // Release between crystal edges, and stay idle for longer than a whole search
        #(XTAL_PERIOD * 0.37);
        rst_n = 1'b1;
        #1;
        expect_known_state("at the release");
        watch_idle = 1'b1;
        wait_us(IDLE_US / 2);
        range_select = 1'b1;
        wait_us(IDLE_US / 2);
        range_select = 1'b0;
        watch_idle = 1'b0;
        expect_reset_values($sformatf("idle %0.0f us after release", IDLE_US));
        if (idle_errors != 0) begin
            failures++;
            $display("  FAIL  code 64 and done low at every crystal edge in either range while idle, %0d errors",
                     idle_errors);
        end else begin
            $display("  pass  code 64 and done low at every crystal edge in either range while idle");
        end

        // Run the first search of each range to done
        for (int range_value = 0; range_value < 2; range_value++) begin
            $display("first search in range %0d", range_value + 1);
            range_select = range_value[0];
            start = $realtime;
            finished = 1'b0;
            cal = 1'b1;
            fork : wait_done
                begin
                    wait_us(0.5);
                    cal = 1'b0;
                    wait (done === 1'b1);
                    finished = 1'b1;
                    disable wait_done;
                end
                begin
                    wait_us(TIMEOUT_US);
                    disable wait_done;
                end
            join
            if (finished) begin
                $display("  pass  done after %0.1f us with code %0d", ($realtime - start) / 1.0e3, code);
            end else begin
                failures++;
                $display("  FAIL  no done within %0.0f us of cal", TIMEOUT_US);
            end
            wait_us(2.0);
        end
        range_select = 1'b0;
        wait_us(2.0);
        watch = 1'b0;

        if (unknown_state != 0) begin
            failures++;
            $display("  FAIL  unknown registers at %0d clock edges, first at %s", unknown_state, first_unknown);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("unknown_state = %0d", unknown_state);
        if (failures != 0) $display("%0d reset checks failed", failures);
        $finish_and_return(failures != 0);
    end

endmodule
