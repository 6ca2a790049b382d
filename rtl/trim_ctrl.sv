// derelax trim search

module trim_ctrl (
    input  logic       xtal,
    input  logic       clk_osc,
    input  logic       cal,
    input  logic       rst_n,
    input  logic       en,
    input  logic       range_select,
    output logic [6:0] code,
    output logic       done
);

    localparam logic [6:0] RESET_CODE       = 7'd64;
    localparam int         WATCHDOG_PERIODS = 2;

    // A higher code runs the oscillator faster, and a count of 511 or more keeps
    // the bit. To centre the result the threshold sits half a step above the
    // target, and half a step is 1.46 counts at code 0 and 0.85 at code 127,
    // because the DAC adds steps of I0/240 to a fixed 0.733 I0.
    localparam logic [9:0] KEEP_COUNT = 10'd511;

    // Count from the early copy of the opening edge below this trial code
    localparam logic [6:0] WIDE_STEP_CODES = 7'd28;

    typedef enum logic [1:0] {IDLE, SETTLE, TRIAL, COUNT} state_t;

    state_t          state;
    logic [1:0][6:0] held;
    logic [1:0]      done_bits;
    logic [6:0]      trial;
    logic [2:0]      bit_index;
    logic [3:0]      periods;
    logic [9:0]      window_count;
    logic            search_range;
    logic            searching;
    logic            trial_active;
    logic            timeout;
    logic            echo;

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

    // Synchronise clk_osc, cal and range_select into the xtal domain.
    // cal_last stays low until the search is first released, so a cal that is
    // already high then counts as a rising edge and is not lost in the reset.
    // Through a watchdog abort cal_last keeps following cal, so a cal held high
    // starts no second search.
    logic [2:0] osc_sync;
    logic [1:0] cal_sync;
    logic [1:0] range_sync;
    logic       cal_last;
    logic       osc_rise;
    logic       cal_rise;
    logic       synced_range;

    always_ff @(posedge xtal or negedge rst_n) begin
        if (!rst_n) begin
            osc_sync   <= '0;
            cal_sync   <= '0;
            range_sync <= '0;
            cal_last   <= 1'b0;
        end else begin
            osc_sync   <= {osc_sync[1:0], clk_osc};
            cal_sync   <= {cal_sync[0], cal};
            range_sync <= {range_sync[0], range_select};
            cal_last   <= cal_sync[1] & (search_rst_n | released);
        end
    end

    assign osc_rise     = osc_sync[1] & ~osc_sync[2];
    assign cal_rise     = cal_sync[1] & ~cal_last;
    assign synced_range = range_sync[1];

    // Take clk_osc through a second synchroniser on the falling xtal edge.
    // Its rise comes in the same xtal cycle as osc_rise or one cycle later,
    // half a cycle later on average.
    logic [1:0] osc_fall_sync;
    logic [1:0] osc_late;
    logic       osc_late_rise;

    always_ff @(negedge xtal or negedge rst_n) begin
        if (!rst_n) osc_fall_sync <= '0;
        else        osc_fall_sync <= {osc_fall_sync[0], clk_osc};
    end

    always_ff @(posedge xtal or negedge rst_n) begin
        if (!rst_n) osc_late <= '0;
        else        osc_late <= {osc_late[0], osc_fall_sync[1]};
    end

    assign osc_late_rise = osc_late[0] & ~osc_late[1];

    // Keep a cal that rises while the search is held in reset until its release
    logic cal_pending;
    logic start;

    always_ff @(posedge xtal or negedge rst_n) begin
        if (!rst_n)            cal_pending <= 1'b0;
        else if (search_rst_n) cal_pending <= 1'b0;
        else if (cal_rise)     cal_pending <= 1'b1;
    end

    assign start = cal_rise | cal_pending;

    // Choose the wait and window lengths of the searched range
    // Range 2 runs at a quarter of range 1, so both windows last 16 us, 512 counts at target.
    logic [4:0] settle_periods;
    logic [4:0] trial_periods;
    logic [4:0] window_periods;

    assign settle_periods = search_range ? 5'd2 : 5'd8;
    assign trial_periods  = search_range ? 5'd1 : 5'd2;
    assign window_periods = search_range ? 5'd4 : 5'd16;

    // Step through the search
    logic       window_end;
    logic       keep;
    logic       range_changed;
    logic [6:0] decided;

    assign window_end    = (state == COUNT) && osc_rise
                           && (periods == 4'(window_periods - 5'd1));
    assign keep          = (window_count >= KEEP_COUNT);
    assign range_changed = trial_active && (synced_range != search_range);
    assign decided       = keep ? trial : (trial & ~(7'd1 << bit_index));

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
        end else if (range_changed) begin
            state        <= IDLE;
            searching    <= 1'b0;
            trial_active <= 1'b0;
        end else begin
            case (state)
                IDLE: ;

                // Wait again from the start when the range changes, because
                // the search trims the range selected at the end of the wait
                SETTLE:
                    if (synced_range != search_range) begin
                        periods <= '0;
                    end else if (osc_rise) begin
                        if (periods == 4'(settle_periods - 5'd1)) begin
                            state        <= TRIAL;
                            trial_active <= 1'b1;
                            trial        <= 7'b1000000;
                            bit_index    <= 3'd6;
                            periods      <= '0;
                        end else begin
                            periods <= periods + 4'd1;
                        end
                    end

                // The edge that ends the wait also opens the window. Counting
                // from its late copy gives half a count less on average, so a
                // bit is kept from 511 counts of window (1.0020 MHz) instead of
                // 510.5 (1.0029 MHz), at which the search landed one code high
                // in about a sixth of the cases. Below code 28 half a step is
                // more than 1.25 counts, so those trials count from the early
                // copy.
                TRIAL:
                    if (osc_rise) begin
                        if (periods == 4'(trial_periods - 5'd1)) begin
                            state        <= COUNT;
                            periods      <= '0;
                            window_count <= (osc_late_rise || trial < WIDE_STEP_CODES) ? 10'd1 : 10'd0;
                        end else begin
                            periods <= periods + 4'd1;
                        end
                    end

                // Count up to the last window edge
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

    // Keep the held codes and done bits
    // From cal until the settle wait ends, the done bit being cleared follows
    // the synchronised range, and a range left behind gets its bit back. RANGE
    // and CAL written together then give the same result in either order.
    logic complete;
    logic claim;
    logic claimed;
    logic done_saved;

    assign complete = window_end && (bit_index == 3'd0);
    assign claim    = start || (state == SETTLE);

    always_ff @(posedge xtal or negedge rst_n) begin
        if (!rst_n) begin
            held         <= {RESET_CODE, RESET_CODE};
            done_bits    <= '0;
            done_saved   <= 1'b0;
            search_range <= 1'b0;
            claimed      <= 1'b0;
        end else begin
            claimed <= claim;
            if (claim && (!claimed || synced_range != search_range)) begin
                if (claimed) done_bits[search_range] <= done_saved;
                done_saved              <= done_bits[synced_range];
                done_bits[synced_range] <= 1'b0;
                search_range            <= synced_range;
            end else if (complete) begin
                held[search_range]      <= decided;
                done_bits[search_range] <= 1'b1;
            end
        end
    end

    // Select the range's code and done bit without synchronising, because
    // RANGE changes while the crystal is off. The trial code drives the
    // searched range only while a trial runs.
    assign code = (trial_active && range_select == search_range) ? trial : held[range_select];
    assign done = done_bits[range_select];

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
