// The fairtap controller sequences the delay line from clk_half and holds the
// register block. Disabled, it parks the line at minimum delay. In automatic mode
// it parks in band 0 for eight clk_half cycles, then releases park and arms the
// detector, and in manual mode it takes the band from CTRL and arms at once.
// The band search and the lock and loss-of-lock detection are not in this
// version, so it stays in the first trial and lock and cal_fail stay low.

module fairtap_ctrl (
    input  logic       clk_half,
    input  logic       rst_n,

    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    input  logic       vlow,
    input  logic       vhigh,
    input  logic       s4,
    input  logic       s6,
    input  logic       s10,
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
    localparam int         PARK_CYCLES       = 8;

    typedef enum logic [2:0] {
        STATE_IDLE   = 3'd0,
        STATE_PARK   = 3'd1,
        STATE_TRIAL  = 3'd2,
        STATE_MANUAL = 3'd3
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
    // The band search and lock detection of the next version read these.
    logic [6:0] async_in;
    logic [6:0] sync_meta_q;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0] sync_q;
    /* verilator lint_on UNUSEDSIGNAL */

    assign async_in = {s17, s15, s10, s6, s4, vhigh, vlow};

    always_ff @(posedge clk_half or negedge reset_n) begin
        if (!reset_n) begin
            sync_meta_q <= '0;
            sync_q      <= '0;
        end else begin
            sync_meta_q <= async_in;
            sync_q      <= sync_meta_q;
        end
    end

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

    // Sequencer
    state_t     state_q;
    state_t     state_next;
    logic [2:0] park_count_q;
    logic       park_done;

    assign park_done = park_count_q == 3'(PARK_CYCLES - 1);

    always_comb begin
        state_next = state_q;
        if (!enable_q)
            state_next = STATE_IDLE;
        else if (manual_q)
            state_next = STATE_MANUAL;
        else if (state_q == STATE_IDLE || state_q == STATE_MANUAL || restart_q)
            state_next = STATE_PARK;
        else if (state_q == STATE_PARK && park_done)
            state_next = STATE_TRIAL;
    end

    always_ff @(posedge clk_half or negedge reset_n) begin
        if (!reset_n) begin
            state_q      <= STATE_IDLE;
            park_count_q <= '0;
        end else begin
            state_q <= state_next;
            if (state_next == STATE_PARK && state_q == STATE_PARK && !restart_q)
                park_count_q <= park_count_q + 3'd1;
            else
                park_count_q <= '0;
        end
    end

    // Line controls
    logic [1:0] band_q;
    logic       park_q;
    logic       arm_q;
    logic       lock_q;
    logic       cal_fail_q;
    logic       lol_sticky_q;

    always_ff @(posedge clk_half or negedge reset_n) begin
        if (!reset_n) begin
            band_q       <= 2'd0;
            park_q       <= 1'b1;
            arm_q        <= 1'b0;
            lock_q       <= 1'b0;
            cal_fail_q   <= 1'b0;
            lol_sticky_q <= 1'b0;
        end else begin
            band_q <= state_next == STATE_MANUAL ? manual_band_q : 2'd0;
            park_q <= state_next == STATE_IDLE || state_next == STATE_PARK;
            arm_q  <= state_next == STATE_TRIAL || state_next == STATE_MANUAL;

            // No lock detection yet
            lock_q       <= 1'b0;
            cal_fail_q   <= 1'b0;
            lol_sticky_q <= 1'b0;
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
