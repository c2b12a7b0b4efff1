// The fairtap controller starts the delay line, searches its bands and watches for
// lock, all from clk_half. In automatic mode it parks the line in band 0 for eight
// cycles and then arms a trial, and a trial that sees vlow twice in a row, or that
// locks with vguard high, moves on to the next band through another park. Once locked,
// a run of bad tap patterns or a vlow or vhigh drops lock and sets lol_sticky, which
// stays set until a CTRL write with restart or a disable.
//
// STATUS state: 0 idle, 1 park, 2 trial, 3 manual, 4 locked, 5 hold (armed in its
// band after a loss of lock with auto_relock low), 6 fail (cal_fail).

module fairtap_ctrl (
    input  logic       clk_half,
    input  logic       rst_n,

    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    input  logic       vlow,
    input  logic       vhigh,
    input  logic       vguard,
    input  logic       s4,
    input  logic       s5,
    input  logic       s11,
    input  logic       s15,
    input  logic       s17,

    output logic [1:0] band,
    output logic       park,
    output logic       arm,
    output logic       lock,
    output logic       cal_fail
);

    localparam logic [1:0] ADDR_CTRL    = 2'd0;
    localparam logic [1:0] ADDR_STATUS  = 2'd1;
    localparam logic [1:0] ADDR_LOCKCFG = 2'd2;

    localparam logic [7:0] ID_VALUE          = 8'hD1;
    localparam logic [4:0] LOCK_COUNT_INIT   = 5'd31;
    localparam logic [2:0] UNLOCK_COUNT_INIT = 3'd3;
    localparam logic [1:0] LAST_BAND         = 2'd3;

    localparam int PARK_CYCLES  = 8;
    localparam int TRIAL_CYCLES = 128;

    // A trial starts from park at VDD. Taken as a first-order loop at half the lowest
    // beta allowed, the slow corner at 140 MHz brings vctrl down through Vhi in about
    // 12 clk_half cycles, so we look for a stuck vhigh only from trial cycle 32 on. It
    // must then hold on every one of the next 64 cycles, which ends the check well
    // before the trial timeout.
    localparam int VHIGH_START  = 32;
    localparam int VHIGH_CYCLES = 64;

    typedef enum logic [2:0] {
        STATE_IDLE   = 3'd0,
        STATE_PARK   = 3'd1,
        STATE_TRIAL  = 3'd2,
        STATE_MANUAL = 3'd3,
        STATE_LOCKED = 3'd4,
        STATE_HOLD   = 3'd5,
        STATE_FAIL   = 3'd6
    } state_t;

    // Reset synchroniser
    // Assertion stays asynchronous so that park rises with no clk_half edge,
    // as when the reference is absent. Only the release waits for the clock.
    logic [1:0] reset_sync_q;
    logic       reset_n;

    always_ff @(posedge clk_half or negedge rst_n) begin
        if (!rst_n)
            reset_sync_q <= 2'b00;
        else
            reset_sync_q <= {reset_sync_q[0], 1'b1};
    end

    assign reset_n = reset_sync_q[1];

    // Analog input synchronisers
    logic [7:0] async_in;
    logic [7:0] sync_meta_q;
    logic [7:0] sync_q;

    assign async_in = {vguard, s17, s15, s11, s5, s4, vhigh, vlow};

    always_ff @(posedge clk_half or negedge reset_n) begin
        if (!reset_n) begin
            sync_meta_q <= '0;
            sync_q      <= '0;
        end else begin
            sync_meta_q <= async_in;
            sync_q      <= sync_meta_q;
        end
    end

    logic vlow_s;
    logic vhigh_s;
    logic vguard_s;
    logic pattern_s;

    assign vlow_s    = sync_q[0];
    assign vhigh_s   = sync_q[1];
    assign pattern_s = sync_q[6:2] == 5'b01100;
    assign vguard_s  = sync_q[7];

    // Register block
    logic       enable_q;
    logic       auto_relock_q;
    logic       manual_q;
    logic [1:0] manual_band_q;
    logic       restart_q;
    logic [4:0] lock_count_q;
    logic [2:0] unlock_count_q;

    logic ctrl_write;
    logic lockcfg_write;

    assign ctrl_write    = we && addr == ADDR_CTRL;
    assign lockcfg_write = we && addr == ADDR_LOCKCFG;

    always_ff @(posedge clk_half or negedge reset_n) begin
        if (!reset_n) begin
            enable_q       <= 1'b0;
            auto_relock_q  <= 1'b0;
            manual_q       <= 1'b0;
            manual_band_q  <= 2'd0;
            restart_q      <= 1'b0;
            lock_count_q   <= LOCK_COUNT_INIT;
            unlock_count_q <= UNLOCK_COUNT_INIT;
        end else begin
            restart_q <= ctrl_write && wdata[5];
            if (ctrl_write) begin
                enable_q      <= wdata[0];
                auto_relock_q <= wdata[1];
                manual_q      <= wdata[2];
                manual_band_q <= wdata[4:3];
            end
            if (lockcfg_write) begin
                lock_count_q   <= wdata[4:0];
                unlock_count_q <= wdata[7:5];
            end
        end
    end

    // Lock detection
    state_t     state_q;
    state_t     state_next;
    logic [1:0] band_q;
    logic [1:0] band_next;
    logic       lock_q;
    logic       lock_next;
    logic [4:0] good_count_q;
    logic [2:0] bad_count_q;
    logic       detector_clear;

    logic armed;
    logic good;
    logic lock_found;
    logic lock_lost;

    assign armed = state_q == STATE_TRIAL || state_q == STATE_MANUAL ||
                   state_q == STATE_LOCKED || state_q == STATE_HOLD;
    assign good  = pattern_s && !vlow_s && !vhigh_s;

    assign lock_found = armed && !lock_q && good && good_count_q >= lock_count_q;
    assign lock_lost  = lock_q && (vlow_s || vhigh_s || (!good && bad_count_q >= unlock_count_q));

    // A new state, a new band or a restart starts the count of good cycles afresh
    assign detector_clear = state_next != state_q || band_next != band_q || restart_q;

    always_ff @(posedge clk_half or negedge reset_n) begin
        if (!reset_n) begin
            good_count_q <= '0;
            bad_count_q  <= '0;
        end else if (detector_clear || !armed || lock_found || lock_lost) begin
            good_count_q <= '0;
            bad_count_q  <= '0;
        end else if (lock_q) begin
            good_count_q <= '0;
            bad_count_q  <= good ? 3'd0 : bad_count_q + 3'd1;
        end else begin
            good_count_q <= good ? good_count_q + 5'd1 : 5'd0;
            bad_count_q  <= '0;
        end
    end

    // Trial checks
    logic [6:0] trial_count_q;
    logic [2:0] park_count_q;
    logic       vlow_before_q;
    logic       vhigh_gap_q;

    logic park_done;
    logic in_trial;
    logic vlow_twice;
    logic vhigh_window;
    logic vhigh_stuck;
    logic trial_timeout;

    assign park_done     = park_count_q == 3'(PARK_CYCLES - 1);
    assign in_trial      = state_q == STATE_TRIAL;
    assign vlow_twice    = in_trial && vlow_s && vlow_before_q;
    assign vhigh_window  = trial_count_q >= 7'(VHIGH_START);
    assign vhigh_stuck   = in_trial && band_q == 2'd0 && vhigh_s && !vhigh_gap_q &&
                           trial_count_q == 7'(VHIGH_START + VHIGH_CYCLES - 1);
    assign trial_timeout = in_trial && trial_count_q == 7'(TRIAL_CYCLES - 1);

    // Sequencer
    // A lock with vguard high sits too close to Vlo to ride out supply and
    // temperature drift, so the trial rejects its band as it would on vlow.
    logic reject;

    assign reject = vlow_twice || (in_trial && lock_found && vguard_s);

    always_comb begin
        state_next = state_q;
        band_next  = band_q;

        if (!enable_q) begin
            state_next = STATE_IDLE;
            band_next  = 2'd0;
        end else if (restart_q && manual_q) begin
            state_next = STATE_MANUAL;
            band_next  = manual_band_q;
        end else if (restart_q) begin
            state_next = STATE_PARK;
            band_next  = 2'd0;
        end else if (state_q == STATE_FAIL) begin
            // held through a switch to manual as well
            state_next = STATE_FAIL;
        end else if (manual_q) begin
            state_next = STATE_MANUAL;
            band_next  = manual_band_q;
        end else begin
            case (state_q)
                STATE_IDLE, STATE_MANUAL: begin
                    state_next = STATE_PARK;
                    band_next  = 2'd0;
                end
                STATE_PARK:
                    if (park_done)
                        state_next = STATE_TRIAL;
                STATE_TRIAL:
                    if (reject) begin
                        if (band_q == LAST_BAND) begin
                            state_next = STATE_FAIL;
                        end else begin
                            state_next = STATE_PARK;
                            band_next  = band_q + 2'd1;
                        end
                    end else if (lock_found) begin
                        state_next = STATE_LOCKED;
                    end else if (vhigh_stuck || trial_timeout) begin
                        state_next = STATE_FAIL;
                    end
                STATE_LOCKED:
                    if (lock_lost && auto_relock_q) begin
                        state_next = STATE_PARK;
                        band_next  = 2'd0;
                    end else if (lock_lost) begin
                        state_next = STATE_HOLD;
                    end
                STATE_HOLD:
                    if (lock_found)
                        state_next = STATE_LOCKED;
                default: begin
                    state_next = STATE_IDLE;
                    band_next  = 2'd0;
                end
            endcase
        end
    end

    // Lock holds in the locked state, and in manual mode it follows the detector alone
    always_comb begin
        if (state_next == STATE_LOCKED)
            lock_next = 1'b1;
        else if (state_next == STATE_MANUAL && state_q == STATE_MANUAL && !detector_clear)
            lock_next = lock_q ? !lock_lost : lock_found;
        else
            lock_next = 1'b0;
    end

    always_ff @(posedge clk_half or negedge reset_n) begin
        if (!reset_n) begin
            state_q       <= STATE_IDLE;
            park_count_q  <= '0;
            trial_count_q <= '0;
            vlow_before_q <= 1'b0;
            vhigh_gap_q   <= 1'b0;
        end else begin
            state_q <= state_next;

            if (state_q == STATE_PARK && state_next == STATE_PARK && !restart_q)
                park_count_q <= park_count_q + 3'd1;
            else
                park_count_q <= '0;

            if (in_trial && state_next == STATE_TRIAL) begin
                trial_count_q <= trial_count_q + 7'd1;
                vlow_before_q <= vlow_s;
                vhigh_gap_q   <= vhigh_gap_q || (vhigh_window && !vhigh_s);
            end else begin
                trial_count_q <= '0;
                vlow_before_q <= 1'b0;
                vhigh_gap_q   <= 1'b0;
            end
        end
    end

    // Line controls and flags
    logic park_q;
    logic arm_q;
    logic cal_fail_q;
    logic lol_sticky_q;

    always_ff @(posedge clk_half or negedge reset_n) begin
        if (!reset_n) begin
            band_q       <= 2'd0;
            park_q       <= 1'b1;
            arm_q        <= 1'b0;
            lock_q       <= 1'b0;
            cal_fail_q   <= 1'b0;
            lol_sticky_q <= 1'b0;
        end else begin
            band_q     <= band_next;
            park_q     <= state_next == STATE_IDLE || state_next == STATE_PARK ||
                          state_next == STATE_FAIL;
            arm_q      <= state_next == STATE_TRIAL || state_next == STATE_MANUAL ||
                          state_next == STATE_LOCKED || state_next == STATE_HOLD;
            lock_q     <= lock_next;
            cal_fail_q <= state_next == STATE_FAIL;

            if (!enable_q || restart_q)
                lol_sticky_q <= 1'b0;
            else if (lock_lost)
                lol_sticky_q <= 1'b1;
        end
    end

    assign band     = band_q;
    assign park     = park_q;
    assign arm      = arm_q;
    assign lock     = lock_q;
    assign cal_fail = cal_fail_q;

    // Read mux
    logic [7:0] ctrl_value;
    logic [7:0] status_value;
    logic [7:0] lockcfg_value;

    assign ctrl_value    = {2'b00, restart_q, manual_band_q, manual_q, auto_relock_q, enable_q};
    assign status_value  = {state_q, band_q, cal_fail_q, lol_sticky_q, lock_q};
    assign lockcfg_value = {unlock_count_q, lock_count_q};

    assign rdata = addr == ADDR_CTRL    ? ctrl_value    :
                   addr == ADDR_STATUS  ? status_value  :
                   addr == ADDR_LOCKCFG ? lockcfg_value : ID_VALUE;

endmodule
