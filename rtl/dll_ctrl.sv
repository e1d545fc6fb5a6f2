`timescale 1ns/1ps

module dll_ctrl #(
    parameter int WATCHDOG_CYCLES = 4,
    parameter int TRIAL_CYCLES = 2,
    parameter int BAND_TRIAL_CODE = 20,
    parameter int PRESET_CYCLES = 2,
    parameter int TREE_WAIT_CYCLES = 2,
    parameter int HOLDOFF_CYCLES = 8,
    parameter int LOCK_SAMPLES = 8,
    parameter int UNLOCK_SAMPLES = 4
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       hit_s,
    input  logic       max_s,
    input  logic       min_s,
    input  logic       miss_s,
    input  logic       early,
    input  logic       late,
    input  logic [2:0] duty_reg,
    input  logic [1:0] mode_reg,
    input  logic       sel_value_reg,
    input  logic [5:0] slope_reg,
    output logic [4:0] code,
    output logic       band,
    output logic       sel,
    output logic       pd_en,
    output logic       preset,
    output logic       code_chg,
    output logic [2:0] duty,
    output logic [5:0] status
);

    typedef enum logic [2:0] {
        BAND_TRIAL,
        SEARCH,
        DROP,
        SETTLE,
        RUN
    } state_t;

    localparam int COUNT_BITS = 5;
    localparam logic [COUNT_BITS-1:0] TRIAL_LAST = COUNT_BITS'(TRIAL_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] PRESET_LAST = COUNT_BITS'(PRESET_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] TREE_WAIT_LAST = COUNT_BITS'(TREE_WAIT_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] HOLDOFF = COUNT_BITS'(HOLDOFF_CYCLES);
    localparam logic [COUNT_BITS-1:0] LOCK_LAST = COUNT_BITS'(LOCK_SAMPLES - 1);
    localparam logic [COUNT_BITS-1:0] UNLOCK_LAST = COUNT_BITS'(UNLOCK_SAMPLES - 1);
    localparam logic [COUNT_BITS-1:0] WATCHDOG_LAST = COUNT_BITS'(WATCHDOG_CYCLES - 1);
    localparam logic [4:0] TRIAL_CODE = 5'(BAND_TRIAL_CODE);

    // reset release, synchronised
    logic [1:0] reset_pipe;
    logic reset;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) reset_pipe <= 2'b11;
        else reset_pipe <= {reset_pipe[0], 1'b0};
    end

    assign reset = reset_pipe[1];

    // configuration synchronisers
    // a multi-bit word is taken only once two synchronised samples agree, so that bits caught
    // on different edges never show a mode or slope code that was not written
    logic [11:0] config_meta, config_sync, config_prev, config_held;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            config_meta <= '0;
            config_sync <= '0;
            config_prev <= '0;
            config_held <= '0;
        end else begin
            config_meta <= {duty_reg, mode_reg, sel_value_reg, slope_reg};
            config_sync <= config_meta;
            config_prev <= config_sync;
            if (config_sync == config_prev) config_held <= config_sync;
        end
    end

    logic [1:0] mode;
    logic       sel_value;
    logic [4:0] slope_code;
    logic       slope_band;
    logic       sel_held;
    logic       slope_override;

    assign duty = config_held[11:9];
    assign mode = config_held[8:7];
    assign sel_value = config_held[6];
    assign slope_band = config_held[5];
    assign slope_code = config_held[4:0];

    // mode 3 is not defined and behaves as automatic
    assign sel_held = (mode == 2'd1) || (mode == 2'd2);
    assign slope_override = (mode == 2'd2);

    // state
    state_t state, state_next;
    logic [COUNT_BITS-1:0] timer, timer_next;
    logic [COUNT_BITS-1:0] holdoff, holdoff_next;
    logic [COUNT_BITS-1:0] in_window_count, in_window_next;
    logic [COUNT_BITS-1:0] out_window_count, out_window_next;
    logic [COUNT_BITS-1:0] miss_count, miss_count_next;
    logic [COUNT_BITS-1:0] flag_count, flag_count_next;
    logic [2:0] search_bit, search_bit_next;
    logic [4:0] below, below_next;
    logic [4:0] searched_code, searched_code_next;
    logic       searched_band, searched_band_next;
    logic [4:0] code_next;
    logic       band_next, sel_next, pd_en_next, preset_next;
    logic       toggle, toggle_next;
    logic       lock, lock_next;
    logic       loss_of_lock, loss_next;
    logic       error, error_next;
    logic       watchdog, watchdog_next;
    logic       miss_before;

    // delay-line setting and Select while running
    logic [4:0] target_code;
    logic       target_band;
    logic       holdoff_over;
    logic       window_request;
    logic       miss_request;
    logic       flip_request;
    logic       stuck_request;
    logic       change_request;
    logic       in_window;
    logic [4:0] trial_below;

    assign target_code = slope_override ? slope_code : searched_code;
    assign target_band = slope_override ? slope_band : searched_band;

    // requests are taken only once the hold-off from pd_en rising has run out
    assign holdoff_over = (state == RUN) && (holdoff >= HOLDOFF);

    // in automatic mode max or min requests a flip, and so does a miss in two samples running:
    // a lone miss, such as a ramp cut short by an early ck_ref edge, recovers through dn alone
    assign window_request = !sel_held && (max_s || min_s);
    assign miss_request = !sel_held && miss_s && miss_before;
    assign flip_request = holdoff_over && (window_request || miss_request);

    // watchdog: a loop that has lost its edges sits at a window edge, where with Select held
    // nothing else restarts it; in automatic mode the flip request comes first
    assign stuck_request = holdoff_over
                        && ((miss_s && (miss_count == WATCHDOG_LAST))
                            || (sel_held && (max_s || min_s) && (flag_count == WATCHDOG_LAST)));
    assign change_request = (sel_held && (sel_value != sel))
                         || (target_code != code) || (target_band != band);

    // a sample with a missing dll_out edge is never in the window: with ck_fb stopped the
    // lock detector's late flop gets no clock and keeps its last value
    assign in_window = !early && !late && !miss_s;
    assign trial_below = hit_s ? below : code;

    always_comb begin
        state_next = state;
        timer_next = timer + 1'b1;
        holdoff_next = holdoff;
        in_window_next = '0;
        out_window_next = '0;
        miss_count_next = '0;
        flag_count_next = '0;
        search_bit_next = search_bit;
        below_next = below;
        searched_code_next = searched_code;
        searched_band_next = searched_band;
        code_next = code;
        band_next = band;
        sel_next = sel;
        pd_en_next = pd_en;
        preset_next = preset;
        toggle_next = toggle;
        lock_next = lock;
        loss_next = loss_of_lock;
        error_next = error;
        watchdog_next = watchdog;

        case (state)
            // high band at the trial code; a hit there means the low band
            BAND_TRIAL: begin
                if (timer == TRIAL_LAST) begin
                    band_next = hit_s;
                    below_next = '0;
                    search_bit_next = 3'd4;
                    code_next = 5'b10000;
                    timer_next = '0;
                    state_next = SEARCH;
                end
            end

            // successive approximation of the largest code whose ramp misses vref_amp
            SEARCH: begin
                if (timer == TRIAL_LAST) begin
                    timer_next = '0;
                    below_next = trial_below;
                    if (search_bit == 3'd0) begin
                        if (trial_below == 5'd31) begin
                            searched_code_next = 5'd31;
                            error_next = 1'b1;
                        end else begin
                            searched_code_next = trial_below + 1'b1;
                        end
                        searched_band_next = band;
                        code_next = slope_override ? slope_code : searched_code_next;
                        band_next = slope_override ? slope_band : band;
                        if (sel_held) sel_next = sel_value;
                        state_next = SETTLE;
                    end else begin
                        search_bit_next = search_bit - 1'b1;
                        code_next = trial_below | (5'b00001 << (search_bit - 1'b1));
                    end
                end
            end

            // detector off and vctrl at vinit before anything moves
            DROP: begin
                if (timer == PRESET_LAST) begin
                    timer_next = '0;
                    code_next = target_code;
                    band_next = target_band;
                    if (sel_held) sel_next = sel_value;
                    else if (toggle) sel_next = !sel;
                    toggle_next = 1'b0;
                    state_next = SETTLE;
                end
            end

            // new edges through the tree replica to ck_fb before the detector is armed
            SETTLE: begin
                if (timer == TREE_WAIT_LAST) begin
                    timer_next = '0;
                    holdoff_next = COUNT_BITS'(1);
                    pd_en_next = 1'b1;
                    preset_next = 1'b0;
                    state_next = RUN;
                end
            end

            RUN: begin
                timer_next = '0;
                if (holdoff < HOLDOFF) holdoff_next = holdoff + 1'b1;

                // lock after consecutive in-window samples, lost after consecutive misses
                if (in_window) begin
                    in_window_next = (in_window_count == LOCK_LAST) ? in_window_count
                                                                    : in_window_count + 1'b1;
                    if (in_window_count == LOCK_LAST) lock_next = 1'b1;
                end else begin
                    out_window_next = (out_window_count == UNLOCK_LAST) ? out_window_count
                                                                        : out_window_count + 1'b1;
                    if (lock && (out_window_count == UNLOCK_LAST)) begin
                        lock_next = 1'b0;
                        loss_next = 1'b1;
                    end
                end

                if (holdoff_over && miss_s) miss_count_next = miss_count + 1'b1;
                if (holdoff_over && sel_held && (max_s || min_s))
                    flag_count_next = flag_count + 1'b1;

                if (stuck_request && !flip_request) watchdog_next = 1'b1;

                if (flip_request || stuck_request || change_request) begin
                    toggle_next = flip_request;
                    pd_en_next = 1'b0;
                    preset_next = 1'b1;
                    in_window_next = '0;
                    out_window_next = '0;
                    if (lock) loss_next = 1'b1;
                    lock_next = 1'b0;
                    state_next = DROP;
                end
            end

            default: state_next = BAND_TRIAL;
        endcase
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state <= BAND_TRIAL;
            timer <= '0;
            holdoff <= '0;
            in_window_count <= '0;
            out_window_count <= '0;
            miss_count <= '0;
            flag_count <= '0;
            search_bit <= 3'd4;
            below <= '0;
            searched_code <= TRIAL_CODE;
            searched_band <= 1'b0;
            code <= TRIAL_CODE;
            band <= 1'b0;
            sel <= 1'b1;
            pd_en <= 1'b0;
            preset <= 1'b1;
            code_chg <= 1'b1;
            toggle <= 1'b0;
            lock <= 1'b0;
            loss_of_lock <= 1'b0;
            error <= 1'b0;
            watchdog <= 1'b0;
            miss_before <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            holdoff <= holdoff_next;
            in_window_count <= in_window_next;
            out_window_count <= out_window_next;
            miss_count <= miss_count_next;
            flag_count <= flag_count_next;
            search_bit <= search_bit_next;
            below <= below_next;
            searched_code <= searched_code_next;
            searched_band <= searched_band_next;
            code <= code_next;
            band <= band_next;
            sel <= sel_next;
            pd_en <= pd_en_next;
            preset <= preset_next;
            code_chg <= (code_next != code) || (band_next != band);
            toggle <= toggle_next;
            lock <= lock_next;
            loss_of_lock <= loss_next;
            error <= error_next;
            watchdog <= watchdog_next;
            miss_before <= miss_s;
        end
    end

    assign status = {watchdog, band, sel, error, loss_of_lock, lock};

endmodule
