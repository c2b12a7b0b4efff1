// The model and its controller, with a reference, register access and edge records, for the model's testbenches

`timescale 1s / 1fs

module fairtap_harness;

    import fairtap_model_pkg::*;

    localparam logic [1:0] ADDR_CTRL    = 2'd0;
    localparam logic [1:0] ADDR_STATUS  = 2'd1;
    localparam logic [1:0] ADDR_LOCKCFG = 2'd2;
    localparam logic [1:0] ADDR_ID      = 2'd3;

    localparam logic [7:0] ENABLE      = 8'h01;
    localparam logic [7:0] AUTO_RELOCK = 8'h02;
    localparam logic [7:0] MANUAL      = 8'h04;
    localparam logic [7:0] RESTART     = 8'h20;

    real fref = 125e6;
    real duty = 0.5;
    real period = 8e-9;

    task automatic configure(input real frequency, input real duty_share);
        fref   = frequency;
        duty   = duty_share;
        period = 1 / frequency;
    endtask

    // Nets
    logic       ref_in;
    logic [1:0] band;
    logic       park;
    logic       arm;
    logic       clk_half;
    logic       vlow;
    logic       vhigh;
    logic       vguard;
    logic       s4;
    logic       s5;
    logic       s11;
    logic       s15;
    logic       s17;
    logic [3:0] phase;
    real        vctrl;
    logic [17:0] tap;
    int         tap0_cycle;
    int         tap16_cycle;

    logic       rst_n = 0;
    logic [1:0] addr = 0;
    logic [7:0] wdata = 0;
    logic       we = 0;
    logic [7:0] rdata;
    logic [1:0] ctrl_band;
    logic       ctrl_park;
    logic       ctrl_arm;
    logic       lock;
    logic       cal_fail;

    // The testbench can drive the line controls itself, as the transistor loop's preset controller does
    bit         direct = 0;
    logic [1:0] direct_band = 0;
    logic       direct_park = 1;
    logic       direct_arm = 0;

    assign band = direct ? direct_band : ctrl_band;
    assign park = direct ? direct_park : ctrl_park;
    assign arm  = direct ? direct_arm  : ctrl_arm;

    fairtap_reference reference (.ref_in(ref_in));

    fairtap_model model (
        .ref_in      (ref_in),
        .band        (band),
        .park        (park),
        .arm         (arm),
        .clk_half    (clk_half),
        .vlow        (vlow),
        .vhigh       (vhigh),
        .vguard      (vguard),
        .s4          (s4),
        .s5          (s5),
        .s11         (s11),
        .s15         (s15),
        .s17         (s17),
        .phase       (phase),
        .vctrl       (vctrl),
        .tap         (tap),
        .tap0_cycle  (tap0_cycle),
        .tap16_cycle (tap16_cycle)
    );

    fairtap_ctrl controller (
        .clk_half (clk_half),
        .rst_n    (rst_n),
        .addr     (addr),
        .wdata    (wdata),
        .we       (we),
        .rdata    (rdata),
        .vlow     (vlow),
        .vhigh    (vhigh),
        .vguard   (vguard),
        .s4       (s4),
        .s5       (s5),
        .s11      (s11),
        .s15      (s15),
        .s17      (s17),
        .band     (ctrl_band),
        .park     (ctrl_park),
        .arm      (ctrl_arm),
        .lock     (lock),
        .cal_fail (cal_fail)
    );

    fairtap_monitor monitor (
        .ref_in      (ref_in),
        .tap0        (tap[0]),
        .tap16       (tap[16]),
        .tap0_cycle  (tap0_cycle),
        .tap16_cycle (tap16_cycle)
    );

    // Register port
    task automatic write_register(input logic [1:0] address, input logic [7:0] value);
        @(negedge clk_half);
        addr  = address;
        wdata = value;
        we    = 1;
        @(negedge clk_half);
        we    = 0;
    endtask

    task automatic read_register(input logic [1:0] address, output logic [7:0] value);
        @(negedge clk_half);
        addr = address;
        #(1e-9);
        value = rdata;
    endtask

    // Reset with the reference held, then released with the reference running
    task automatic reset_start(input real v);
        reference.hold(0);
        rst_n = 0;
        #(100e-9);
        model.restart(v);
        reference.start(fref, duty, $realtime + 10e-9);
        repeat (4) @(posedge clk_half);
        @(negedge clk_half);
        rst_n = 1;
        repeat (3) @(posedge clk_half);
    endtask

    // Manual mode armed with the line already at v, as the transistor loop bench starts.
    // The controller enters manual mode while the testbench holds arm low, and takes the
    // line over once four cycles have passed at v, so no edge from the park is paired.
    task automatic manual_start(input int manual_band, input real v);
        direct_band = manual_band;
        direct_park = 0;
        direct_arm  = 0;
        direct      = 1;
        write_register(ADDR_CTRL, ENABLE | MANUAL | 8'(manual_band << 3));
        model.preset(v);
        repeat (4) @(posedge ref_in);
        direct = 0;
    endtask

    // Waits for lock, cal_fail or the end of the count, and returns whether lock came
    task automatic wait_lock(input int cycles, output bit locked);
        int last = reference.cycles + cycles;
        while (lock !== 1 && cal_fail !== 1 && reference.cycles < last)
            @(posedge ref_in or posedge lock or posedge cal_fail);
        locked = lock === 1;
    endtask

    task automatic hold_cycles(input int cycles);
        int last = reference.cycles + cycles;
        wait (reference.cycles >= last);
    endtask

    // Band with a lock point for the delay, the highest that has one
    function automatic int band_for_delay(input real delay);
        for (int b = BANDS - 1; b >= 0; b--)
            if (control_for_delay(b, delay) > 0)
                return b;
        return -1;
    endfunction

endmodule
