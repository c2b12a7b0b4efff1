// fairtap_ctrl with one input and one output vector for d_cosim

module fairtap_ctrl_cosim #(
    parameter int unsigned PRESET      = 0,
    parameter int unsigned PRESET_CTRL = 0
) (
    input  logic [20:0] inputs,
    output logic [13:0] outputs
);

    localparam bit [7:0] CTRL_VALUE = 8'(PRESET_CTRL);

    // Bit map
    // The d_cosim shim hands out each vector MSB first, so a deck lists vguard
    // first and clk_half last on the input side, and rdata[7] first and
    // band[0] last on the output side.

    fairtap_ctrl controller (
        .clk_half (inputs[0]),
        .rst_n    (inputs[1]),
        .addr     (inputs[3:2]),
        .wdata    (inputs[11:4]),
        .we       (inputs[12]),
        .vlow     (inputs[13]),
        .vhigh    (inputs[14]),
        .s4       (inputs[15]),
        .s5       (inputs[16]),
        .s11      (inputs[17]),
        .s15      (inputs[18]),
        .s17      (inputs[19]),
        .vguard   (inputs[20]),
        .band     (outputs[1:0]),
        .park     (outputs[2]),
        .arm      (outputs[3]),
        .lock     (outputs[4]),
        .cal_fail (outputs[5]),
        .rdata    (outputs[13:6])
    );

    // Start state
    // The Verilated model has no unknown state and sees no edge at time zero,
    // so we load every flip-flop here. Without PRESET they take their reset
    // values, as a power-on reset held from time zero would leave them.
    //
    // With PRESET the loop bench starts near lock and must not see a reset,
    // because park would pull vctrl to VDD. CTRL is loaded instead with park
    // and arm low, so the first clk_half edge arms in manual mode. The band
    // flip-flop also takes the manual band so that the line keeps its preset
    // load from time zero.
    localparam bit PRESET_ON = PRESET != 0;

    initial begin
        controller.reset_sync_q = PRESET_ON ? 2'b11 : 2'b00;
        controller.sync_meta_q  = '0;
        controller.sync_q       = '0;

        controller.enable_q       = PRESET_ON && CTRL_VALUE[0];
        controller.auto_relock_q  = PRESET_ON && CTRL_VALUE[1];
        controller.manual_q       = PRESET_ON && CTRL_VALUE[2];
        controller.manual_band_q  = PRESET_ON ? CTRL_VALUE[4:3] : 2'd0;
        controller.restart_q      = PRESET_ON && CTRL_VALUE[5];
        controller.lock_count_q   = 5'd31;
        controller.unlock_count_q = 3'd3;

        controller.good_count_q = '0;
        controller.bad_count_q  = '0;

        controller.state_q       = controller.STATE_IDLE;
        controller.park_count_q  = '0;
        controller.trial_count_q = '0;
        controller.vlow_before_q = 1'b0;
        controller.vhigh_gap_q   = 1'b0;

        controller.band_q       = PRESET_ON && CTRL_VALUE[2] ? CTRL_VALUE[4:3] : 2'd0;
        controller.park_q       = !PRESET_ON;
        controller.arm_q        = 1'b0;
        controller.lock_q       = 1'b0;
        controller.cal_fail_q   = 1'b0;
        controller.lol_sticky_q = 1'b0;
    end

endmodule
