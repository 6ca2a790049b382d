// derelax trim search

module trim_ctrl (
    input  logic       xtal,
    input  logic       clk_osc,
    input  logic       cal,
    input  logic       rst_n,
    input  logic       en,
    output logic [6:0] code,
    output logic       done
);

    localparam logic [6:0] RESET_CODE       = 7'd64;
    localparam int         SETTLE_PERIODS   = 8;
    localparam int         TRIAL_PERIODS    = 2;
    localparam int         WINDOW_PERIODS   = 16;
    localparam int         WATCHDOG_PERIODS = 2;

    // A higher code runs the oscillator faster. A window of 511 counts or more
    // means the oscillator is slower than 32 MHz x 16 / 511 = 1.002 MHz, so the
    // bit is kept. Deciding at 511 instead of 512 centres the result on 1 MHz
    // within half a step.
    localparam logic [9:0] KEEP_COUNT = 10'd511;

    typedef enum logic [1:0] {IDLE, SETTLE, TRIAL, COUNT} state_t;

    state_t     state;
    logic [6:0] held;
    logic [6:0] trial;
    logic [2:0] bit_index;
    logic [3:0] periods;
    logic [9:0] window_count;
    logic       searching;
    logic       trial_active;
    logic       timeout;
    logic       echo;

    // Hold the search in reset while disabled or after a watchdog abort.
    // Assertion is asynchronous because xtal may have stopped, release waits
    // for two xtal edges.
    logic       search_arm_n;
    logic [1:0] search_reset_sync;
    logic       search_rst_n;

    assign search_arm_n = rst_n & en & ~timeout;

    always_ff @(posedge xtal or negedge search_arm_n) begin
        if (!search_arm_n) search_reset_sync <= '0;
        else               search_reset_sync <= {search_reset_sync[0], 1'b1};
    end

    assign search_rst_n = search_reset_sync[1];

    // Mark the first release of the search after en or rst_n rises
    logic run_arm_n;
    logic released;

    assign run_arm_n = rst_n & en;

    always_ff @(posedge xtal or negedge run_arm_n) begin
        if (!run_arm_n) released <= 1'b0;
        else            released <= released | search_rst_n;
    end

    // Synchronise clk_osc and cal into the xtal domain.
    // cal_last stays low until the search is first released, so a cal that is
    // already high then counts as a rising edge and is not lost in the reset.
    // Through a watchdog abort cal_last keeps following cal, so a cal held high
    // starts no second search.
    logic [2:0] osc_sync;
    logic [1:0] cal_sync;
    logic       cal_last;
    logic       osc_rise;
    logic       cal_rise;

    always_ff @(posedge xtal or negedge rst_n) begin
        if (!rst_n) begin
            osc_sync <= '0;
            cal_sync <= '0;
            cal_last <= 1'b0;
        end else begin
            osc_sync <= {osc_sync[1:0], clk_osc};
            cal_sync <= {cal_sync[0], cal};
            cal_last <= cal_sync[1] & (search_rst_n | released);
        end
    end

    assign osc_rise = osc_sync[1] & ~osc_sync[2];
    assign cal_rise = cal_sync[1] & ~cal_last;

    // Keep a cal that rises while the search is held in reset until its release
    logic cal_pending;
    logic start;

    always_ff @(posedge xtal or negedge rst_n) begin
        if (!rst_n)            cal_pending <= 1'b0;
        else if (search_rst_n) cal_pending <= 1'b0;
        else if (cal_rise)     cal_pending <= 1'b1;
    end

    assign start = cal_rise | cal_pending;

    // Step through the search
    logic       window_end;
    logic       keep;
    logic [6:0] decided;

    assign window_end = (state == COUNT) && osc_rise && (periods == 4'(WINDOW_PERIODS - 1));
    assign keep       = (window_count >= KEEP_COUNT);
    assign decided    = keep ? trial : (trial & ~(7'd1 << bit_index));

    always_ff @(posedge xtal or negedge search_rst_n) begin
        if (!search_rst_n) begin
            state        <= IDLE;
            searching    <= 1'b0;
            trial_active <= 1'b0;
            trial        <= RESET_CODE;
            bit_index    <= 3'd6;
            periods      <= '0;
            window_count <= '0;
        end else if (start) begin
            state        <= SETTLE;
            searching    <= 1'b1;
            trial_active <= 1'b0;
            periods      <= '0;
        end else begin
            case (state)
                IDLE: ;

                SETTLE:
                    if (osc_rise) begin
                        if (periods == 4'(SETTLE_PERIODS - 1)) begin
                            state        <= TRIAL;
                            trial_active <= 1'b1;
                            trial        <= 7'b1000000;
                            bit_index    <= 3'd6;
                            periods      <= '0;
                        end else begin
                            periods <= periods + 4'd1;
                        end
                    end

                // The edge that ends the wait also opens the window
                TRIAL:
                    if (osc_rise) begin
                        if (periods == 4'(TRIAL_PERIODS - 1)) begin
                            state        <= COUNT;
                            periods      <= '0;
                            window_count <= 10'd1;
                        end else begin
                            periods <= periods + 4'd1;
                        end
                    end

                // Count from the opening edge to the 16th edge after it. The
                // count starts at one so that it holds the cycles up to and
                // including the current one.
                COUNT:
                    if (window_end) begin
                        if (bit_index == 3'd0) begin
                            state        <= IDLE;
                            searching    <= 1'b0;
                            trial_active <= 1'b0;
                            trial        <= decided;
                        end else begin
                            state     <= TRIAL;
                            trial     <= decided | (7'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                            periods   <= '0;
                        end
                    end else begin
                        if (window_count != '1) window_count <= window_count + 10'd1;
                        if (osc_rise)           periods <= periods + 4'd1;
                    end

                default: state <= IDLE;
            endcase
        end
    end

    // Keep the held code and done
    logic complete;

    assign complete = window_end && (bit_index == 3'd0);

    always_ff @(posedge xtal or negedge rst_n) begin
        if (!rst_n) begin
            held <= RESET_CODE;
            done <= 1'b0;
        end else if (start) begin
            done <= 1'b0;
        end else if (complete) begin
            held <= decided;
            done <= 1'b1;
        end
    end

    // Drive the trial code only while a trial runs
    assign code = trial_active ? trial : held;

    // Echo the watchdog probe back from the xtal domain
    logic [1:0] probe_sync;
    logic       probe;

    always_ff @(posedge xtal or negedge rst_n) begin
        if (!rst_n) probe_sync <= '0;
        else        probe_sync <= {probe_sync[0], probe};
    end

    assign echo = probe_sync[1];

    // Reset the clk_osc domain while disabled, because clk_osc stops then
    logic       osc_arm_n;
    logic [1:0] osc_reset_sync;
    logic       osc_rst_n;

    assign osc_arm_n = rst_n & en;

    always_ff @(posedge clk_osc or negedge osc_arm_n) begin
        if (!osc_arm_n) osc_reset_sync <= '0;
        else            osc_reset_sync <= {osc_reset_sync[0], 1'b1};
    end

    assign osc_rst_n = osc_reset_sync[1];

    // Watch xtal from the clk_osc domain. The probe toggles on every clk_osc
    // edge, and its echo changes once per period while xtal runs. Two periods
    // in a row without a change abort the search. With the synchroniser delay
    // the held code returns within five periods of xtal stopping.
    logic [1:0] searching_sync;
    logic [2:0] echo_sync;
    logic [1:0] missed;
    logic       armed;
    logic       alive;

    assign armed = searching_sync[1];
    assign alive = echo_sync[2] ^ echo_sync[1];

    always_ff @(posedge clk_osc or negedge osc_rst_n) begin
        if (!osc_rst_n) begin
            searching_sync <= '0;
            echo_sync      <= '0;
            probe          <= 1'b0;
            missed         <= '0;
            timeout        <= 1'b0;
        end else begin
            searching_sync <= {searching_sync[0], searching};
            echo_sync      <= {echo_sync[1:0], echo};
            probe          <= ~probe;

            if (!armed || alive)   missed <= '0;
            else if (missed != '1) missed <= missed + 2'd1;

            timeout <= armed && (timeout || (!alive && missed == 2'(WATCHDOG_PERIODS - 1)));
        end
    end

endmodule
