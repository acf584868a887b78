// Start-up sequencer and lock detector

`timescale 1ns / 1ps

module ctrl_sequencer #(
    parameter int BIAS_SETTLE  = 1024,   // reference cycles with the tail switch closed before the first preset
    parameter int TAP_SETTLE   = 2048,   // reference cycles after a change of tap or code before a count
    parameter int FDIV_TIMEOUT = 64,     // reference cycles without an fdiv edge that mean fdiv has stopped
    parameter int LOCK_WINDOWS = 8,      // windows allowed to reach lock after the loop closes in the sequence
    parameter int HOLD_WINDOWS = 16,     // locked windows that clear the failed-lock count
    parameter int DRAIN_EDGES  = 8192    // fdiv edges given to the modulator to stop before the next count
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        spread_enable,
    input  logic        restart,
    input  logic        auto_restart,
    input  logic        clear_lock_lost,
    input  logic        force_band,
    input  logic [2:0]  forced_band,
    input  logic        force_icp,
    input  logic [13:0] fdiv_count,
    output logic [2:0]  band,
    output logic [4:0]  icp,
    output logic        preset,
    output logic [2:0]  tap,
    output logic        settle,
    output logic        spread_request,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        icp_clamped,
    output logic        lock_lost,
    output logic [7:0]  slip_count,
    output logic [3:0]  state_code
);

    localparam int WINDOW = 4096;

    // Count targets, in fdiv edges a window, some doubled to keep the half count
    localparam int SEARCH_TARGET  = 4086;    // N = 23.94, 4085.76 rounded up
    localparam int SPREAD_TOP_2X  = 8192;    // 3.000 GHz
    localparam int SPREAD_FOOT_2X = 8151;    // 2.985 GHz
    localparam int LOCK_COUNT     = 4096;
    localparam int LOCK_TOLERANCE = 2;

    // Refuse parameters that the counters can't hold: the 13-bit timer, the 7-bit stall count, the 4-bit window
    // count, the 5-bit hold count and the 14-bit drain count; lock needs two windows
    if (BIAS_SETTLE < 1 || BIAS_SETTLE > 8192 || TAP_SETTLE < 1 || TAP_SETTLE > 8192) begin : settle_out_of_range
        $error("BIAS_SETTLE and TAP_SETTLE must be 1 to 8192 reference cycles");
    end
    if (FDIV_TIMEOUT < 1 || FDIV_TIMEOUT > 127) begin : timeout_out_of_range
        $error("FDIV_TIMEOUT must be 1 to 127 reference cycles");
    end
    if (LOCK_WINDOWS < 2 || LOCK_WINDOWS > 16 || HOLD_WINDOWS < 1 || HOLD_WINDOWS > 31) begin : windows_out_of_range
        $error("LOCK_WINDOWS must be 2 to 16 and HOLD_WINDOWS 1 to 31");
    end
    if (DRAIN_EDGES < 0 || DRAIN_EDGES > 16383) begin : drain_out_of_range
        $error("DRAIN_EDGES must be 0 to 16383 fdiv edges");
    end

    // Tap codes rise with the tap's voltage, and the Kvco count climbs them one code at a time
    localparam logic [2:0] TAP_030 = 3'd0;
    localparam logic [2:0] TAP_045 = 3'd1;
    localparam logic [2:0] TAP_055 = 3'd2;
    localparam logic [2:0] TAP_080 = 3'd4;

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] PRESET    = 4'd2;
    localparam logic [3:0] SEARCH    = 4'd3;
    localparam logic [3:0] CHECK     = 4'd4;
    localparam logic [3:0] KVCO      = 4'd5;
    localparam logic [3:0] OPEN      = 4'd6;
    localparam logic [3:0] ACQUIRE   = 4'd7;
    localparam logic [3:0] LOCKED    = 4'd8;
    localparam logic [3:0] SPREADING = 4'd9;
    localparam logic [3:0] FAILED    = 4'd10;
    localparam logic [3:0] RELOCK    = 4'd11;

    logic [3:0]         state;
    logic [12:0]        timer;
    logic               counting;
    logic [13:0]        window_start;
    logic [1:0]         step;
    logic [2:0]         trial;
    logic [2:0]         chosen;
    logic [2:0]         neighbour;
    logic [2:0]         gain_tap;
    logic [13:0]        first_count;
    logic signed [16:0] first_margin;
    logic [4:0]         icp_code;
    logic               clamped;
    logic               calibrated;
    logic               previous_good;
    logic               clean;
    logic [3:0]         windows;
    logic [4:0]         held;
    logic [1:0]         failures;
    logic [2:0]         failed_band;
    logic [6:0]         stall;
    logic [13:0]        drain;
    logic [13:0]        last_count;

    // Edges since the last cycle and since the window began
    logic [13:0] delta;
    logic [13:0] window_count;
    assign delta = fdiv_count - last_count;
    assign window_count = fdiv_count - window_start;

    logic timer_done;
    logic window_done;
    assign timer_done = (timer == '0);
    assign window_done = counting && timer_done;

    // Watch for a stopped fdiv once the oscillator should be running
    logic watching;
    logic fdiv_stopped;
    assign watching = ((state >= PRESET) && (state <= SPREADING)) || (state == RELOCK);
    assign fdiv_stopped = (stall >= 7'(FDIV_TIMEOUT));

    // Judge a lock window
    logic window_good;
    assign window_good = (window_count >= 14'(LOCK_COUNT - LOCK_TOLERANCE))
                         && (window_count <= 14'(LOCK_COUNT + LOCK_TOLERANCE));

    // Flag a slip when the count sampled half a period from the locked edges does not advance by exactly one,
    // which means the phase between fdiv and the reference has passed half a reference period
    logic slip;
    assign slip = (delta != 14'd1);

    // A lock window qualifies when its count is good and no cycle of it slipped
    logic window_qualifies;
    assign window_qualifies = window_good && clean && !slip;

    // Slips while the clock is in service, saturating; a clear and a slip on the same edge leave one
    logic [7:0] slips_kept;
    logic [7:0] slips_next;
    assign slips_kept = clear_lock_lost ? 8'd0 : slip_count;
    assign slips_next = (slips_kept == 8'hFF) ? slips_kept : slips_kept + 8'd1;

    // Margin of a code against the spread, in half counts: the worse of the two ends
    logic signed [16:0] top_margin;
    logic signed [16:0] foot_margin;
    logic signed [16:0] margin;
    assign top_margin = 17'(2 * int'(first_count) - SPREAD_TOP_2X);
    assign foot_margin = 17'(SPREAD_FOOT_2X - 2 * int'(window_count));
    assign margin = (top_margin < foot_margin) ? top_margin : foot_margin;

    // Next trial of the binary search: drop the bit under test if the count fell short, then try the next bit
    logic [2:0] search_result;
    logic [2:0] search_next;
    always_comb begin
        search_result = trial;
        if (window_count < 14'(SEARCH_TARGET))
            search_result[step] = 1'b0;
        search_next = search_result;
        if (step != 2'd0)
            search_next[step - 2'd1] = 1'b1;
    end

    // Pump code from the count difference between the two taps that bracket the lock point: the count at the
    // lower tap minus the count at the upper one. Only the step down from 0.45 V counts the lower tap last.
    logic               gain_down;
    logic               gain_wide;
    logic               gain_bracketed;
    logic signed [14:0] kvco_difference;
    logic [4:0]         gain_code;
    logic               gain_clamped;
    assign gain_down = (gain_tap == TAP_030);
    assign gain_wide = (gain_tap == TAP_030) || (gain_tap == TAP_080);
    assign gain_bracketed = gain_down || (gain_tap == TAP_080) || (window_count < 14'(LOCK_COUNT));
    assign kvco_difference = gain_down ? $signed({1'b0, window_count}) - $signed({1'b0, first_count})
                                       : $signed({1'b0, first_count}) - $signed({1'b0, window_count});

    ctrl_gain_code gain (
        .difference(kvco_difference),
        .wide(gain_wide),
        .code(gain_code),
        .clamped(gain_clamped)
    );

    // Failed locks on the same code
    logic [1:0] failures_next;
    assign failures_next = (failures != 2'd0 && failed_band == chosen) ? failures + 2'd1 : 2'd1;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            counting <= 1'b0;
            window_start <= '0;
            step <= '0;
            trial <= 3'd4;
            chosen <= 3'd4;
            neighbour <= 3'd5;
            gain_tap <= TAP_045;
            first_count <= '0;
            first_margin <= '0;
            icp_code <= 5'd16;
            clamped <= 1'b0;
            calibrated <= 1'b0;
            previous_good <= 1'b0;
            clean <= 1'b0;
            windows <= '0;
            held <= '0;
            lock_lost <= 1'b0;
            slip_count <= '0;
            failures <= '0;
            failed_band <= '0;
            stall <= '0;
            drain <= '0;
            last_count <= '0;
        end else begin
            last_count <= fdiv_count;

            if (delta != '0)
                stall <= '0;
            else if (!fdiv_stopped)
                stall <= stall + 7'd1;

            // Give the modulator time to stop at a top before anything is counted
            if (spread_request && state != SPREADING)
                drain <= 14'(DRAIN_EDGES);
            else if (drain > delta)
                drain <= drain - delta;
            else
                drain <= '0;

            if (!timer_done)
                timer <= timer - 13'd1;

            if (clear_lock_lost) begin
                lock_lost <= 1'b0;
                slip_count <= '0;
            end

            if (!enable) begin
                state <= IDLE;
                counting <= 1'b0;
                calibrated <= 1'b0;
                failures <= '0;
            end else if (restart || state == IDLE) begin
                state <= BIAS;
                timer <= 13'(BIAS_SETTLE - 1);
                counting <= 1'b0;
                calibrated <= 1'b0;
                clamped <= 1'b0;
                trial <= 3'd4;
                if (restart)
                    failures <= '0;
            end else if (watching && fdiv_stopped) begin
                state <= FAILED;
                counting <= 1'b0;
                calibrated <= 1'b0;
                if (state == LOCKED || state == SPREADING)
                    lock_lost <= 1'b1;
            end else begin
                case (state)
                    BIAS:
                        if (timer_done) begin
                            state <= PRESET;
                            timer <= 13'(TAP_SETTLE - 1);
                        end

                    // Hold the 0.55 V tap until it has settled and the modulator has stopped
                    PRESET:
                        if (timer_done && drain == '0) begin
                            timer <= 13'(TAP_SETTLE - 1);
                            counting <= 1'b0;
                            if (force_band) begin
                                chosen <= forced_band;
                                state <= force_icp ? OPEN : KVCO;
                                step <= 2'd0;
                                gain_tap <= TAP_045;
                                if (force_icp)
                                    timer <= 13'(WINDOW - 1);
                            end else begin
                                state <= SEARCH;
                                trial <= 3'd4;
                                step <= 2'd2;
                            end
                        end

                    SEARCH, CHECK, KVCO:
                        if (!counting && timer_done) begin
                            counting <= 1'b1;
                            timer <= 13'(WINDOW - 1);
                            window_start <= fdiv_count;
                        end else if (window_done) begin
                            counting <= 1'b0;
                            timer <= 13'(TAP_SETTLE - 1);

                            case (state)
                                // Binary search at 0.55 V toward the spread's centre
                                SEARCH:
                                    if (step != 2'd0) begin
                                        trial <= search_next;
                                        step <= step - 2'd1;
                                    end else begin
                                        chosen <= search_result;
                                        neighbour <= (search_result == 3'd7) ? 3'd6 : search_result + 3'd1;
                                        state <= CHECK;
                                    end

                                // Each code at 0.3 V then 0.8 V; keep the larger margin, or fail if neither holds
                                CHECK: begin
                                    step <= step + 2'd1;
                                    if (!step[0])
                                        first_count <= window_count;
                                    else if (!step[1])
                                        first_margin <= margin;
                                    else if (first_margin < 0 && margin < 0) begin
                                        state <= FAILED;
                                    end else begin
                                        if (margin > first_margin)
                                            chosen <= neighbour;
                                        step <= 2'd0;
                                        gain_tap <= TAP_045;
                                        if (force_icp) begin
                                            state <= OPEN;
                                            timer <= 13'(WINDOW - 1);
                                        end else begin
                                            state <= KVCO;
                                        end
                                    end
                                end

                                // Kvco from 0.45 V: down to 0.3 V when the lock lies below it, else up a tap
                                // at a time until the lock lies below the tap just counted
                                default:
                                    if (step == 2'd0) begin
                                        first_count <= window_count;
                                        step <= 2'd1;
                                        gain_tap <= (window_count < 14'(LOCK_COUNT)) ? TAP_030 : TAP_055;
                                    end else if (!gain_bracketed) begin
                                        first_count <= window_count;
                                        gain_tap <= gain_tap + 3'd1;
                                    end else begin
                                        icp_code <= gain_code;
                                        clamped <= gain_clamped;
                                        state <= OPEN;
                                        timer <= 13'(WINDOW - 1);
                                    end
                            endcase
                        end

                    // Tail switch open for one window, then release the preset
                    OPEN: begin
                        calibrated <= 1'b1;
                        if (timer_done) begin
                            state <= ACQUIRE;
                            counting <= 1'b1;
                            timer <= 13'(WINDOW - 1);
                            window_start <= fdiv_count;
                            previous_good <= 1'b0;
                            windows <= '0;
                            clean <= 1'b1;
                        end
                    end

                    // Lock after two windows in a row with a good count and no slip; after a loss the loop stays
                    // closed and lock is judged again in place, with no limit on the windows
                    ACQUIRE, RELOCK: begin
                        if (slip) begin
                            clean <= 1'b0;
                            if (state == RELOCK)
                                slip_count <= slips_next;
                        end
                        if (window_done) begin
                            timer <= 13'(WINDOW - 1);
                            window_start <= fdiv_count;
                            clean <= 1'b1;
                            if (state == ACQUIRE)
                                windows <= windows + 4'd1;
                            if (window_qualifies && previous_good) begin
                                state <= spread_enable ? SPREADING : LOCKED;
                                held <= '0;
                            end else if (state == ACQUIRE && windows >= 4'(LOCK_WINDOWS - 1)) begin
                                failures <= failures_next;
                                failed_band <= chosen;
                                state <= (failures_next == 2'd3) ? FAILED : BIAS;
                                timer <= 13'(BIAS_SETTLE - 1);
                                counting <= 1'b0;
                                calibrated <= 1'b0;
                                clamped <= 1'b0;
                            end else begin
                                previous_good <= window_qualifies;
                            end
                        end
                    end

                    // Lose lock on a slip or a window outside the count range. The loop stays closed on its band
                    // and code unless auto_restart is set, which restarts the sequence as a failed lock.
                    LOCKED, SPREADING:
                        if (slip || (window_done && !window_good)) begin
                            lock_lost <= 1'b1;
                            if (slip)
                                slip_count <= slips_next;
                            if (auto_restart) begin
                                failures <= failures_next;
                                failed_band <= chosen;
                                state <= (failures_next == 2'd3) ? FAILED : BIAS;
                                timer <= 13'(BIAS_SETTLE - 1);
                                counting <= 1'b0;
                                calibrated <= 1'b0;
                                clamped <= 1'b0;
                            end else begin
                                state <= RELOCK;
                                timer <= 13'(WINDOW - 1);
                                window_start <= fdiv_count;
                                previous_good <= 1'b0;
                                clean <= 1'b1;
                            end
                        end else begin
                            state <= spread_enable ? SPREADING : LOCKED;
                            if (window_done) begin
                                timer <= 13'(WINDOW - 1);
                                window_start <= fdiv_count;
                                if (held != 5'(HOLD_WINDOWS))
                                    held <= held + 5'd1;
                                else
                                    failures <= '0;
                            end
                        end

                    // Stay preset until restarted
                    FAILED:
                        calibrated <= 1'b0;

                    default:
                        state <= IDLE;
                endcase
            end
        end

    // Register the controls from the state, so the analog inputs see no decoding glitch
    logic [2:0] band_next;
    logic [2:0] tap_next;
    assign band_next = (state == SEARCH) ? trial
                     : (state == CHECK) ? (step >= 2'd2 ? neighbour : chosen)
                     : (state == PRESET) ? 3'd4
                     : chosen;
    assign tap_next = (state == CHECK) ? (step == 2'd1 || step == 2'd3 ? TAP_080 : TAP_030)
                    : (state == KVCO) ? gain_tap
                    : TAP_055;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            band <= 3'd4;
            icp <= 5'd16;
            preset <= 1'b1;
            tap <= TAP_055;
            settle <= 1'b1;
            spread_request <= 1'b0;
            locked <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            icp_clamped <= 1'b0;
        end else begin
            band <= band_next;
            icp <= icp_code;
            preset <= !(state == ACQUIRE || state == LOCKED || state == SPREADING || state == RELOCK);
            tap <= tap_next;
            settle <= (state <= KVCO) || (state == FAILED);
            spread_request <= (state == SPREADING);
            locked <= (state == LOCKED || state == SPREADING);
            cal_done <= calibrated;
            cal_fail <= (state == FAILED);
            icp_clamped <= clamped;
        end

    assign state_code = state;

endmodule
