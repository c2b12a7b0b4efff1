// Real-number model of the fairtap clock generator, with the pins of its top subcircuit.
// The spine is left out, so the four phases leave the combiner directly.

`timescale 1s / 1fs

module fairtap_model
    import fairtap_model_pkg::*;
(
    input  logic       ref_in,
    input  logic [1:0] band,
    input  logic       park,
    input  logic       arm,

    output logic       clk_half,
    output logic       vlow,
    output logic       vhigh,
    output logic       vguard,
    output logic       s4,
    output logic       s5,
    output logic       s11,
    output logic       s15,
    output logic       s17,
    output logic [3:0] phase,

    // Observation
    output real         vctrl,
    output logic [17:0] tap,
    output int          tap0_cycle,
    output int          tap16_cycle
);

    logic ref_sq;
    logic up;
    logic dn;
    real  vctrl_slope;
    int   vctrl_updates;

    // refbuf
    always @(ref_in)
        ref_sq <= #(ref_in ? refbuf_rise : refbuf_fall) ref_in;

    fairtap_line line (
        .ref_sq        (ref_sq),
        .band          (band),
        .vctrl         (vctrl),
        .vctrl_slope   (vctrl_slope),
        .vctrl_updates (vctrl_updates),
        .tap           (tap),
        .tap0_cycle    (tap0_cycle),
        .tap16_cycle   (tap16_cycle)
    );

    fairtap_detector detector (
        .tap0  (tap[0]),
        .tap8  (tap[8]),
        .tap16 (tap[16]),
        .arm   (arm),
        .up    (up),
        .dn    (dn)
    );

    fairtap_pump pump (
        .up            (up),
        .dn            (dn),
        .park          (park),
        .band          (band),
        .vctrl         (vctrl),
        .vctrl_slope   (vctrl_slope),
        .vctrl_updates (vctrl_updates)
    );

    fairtap_combiner combiner (
        .tap   (tap[15:0]),
        .phase (phase)
    );

    fairtap_clkdiv clkdiv (
        .ref_sq   (ref_sq),
        .clk_half (clk_half)
    );

    fairtap_tapsamp tapsamp (
        .tap (tap),
        .s4  (s4),
        .s5  (s5),
        .s11 (s11),
        .s15 (s15),
        .s17 (s17)
    );

    fairtap_vwin vwin (
        .vctrl         (vctrl),
        .vctrl_updates (vctrl_updates),
        .vlow          (vlow),
        .vhigh         (vhigh),
        .vguard        (vguard)
    );

    // Sets vctrl as an initial condition does in SPICE, with the bias settled
    task automatic preset(input real v);
        pump.preset(v);
        line.settle(v);
    endtask

    // Preset with no edge left in the line, for a start with the reference held
    task automatic restart(input real v);
        preset(v);
        line.flush();
    endtask

endmodule
