// Phase-frequency detector of the fairtap model, armed on tap 8.
// Tap 0 sets up and tap 16 sets dn, and once both are set they clear together
// pfd_reset later. A flip-flop clocked by tap 8 samples arm and releases both, so the
// first two edges after the release are tap 16 and the next tap 0, in either order.
// We delay one of the compared edges by the characterised offset of detector and pump
// together, so the two pulses start together, and the net charge is zero, when tap 16
// is pfd_offset late.

`timescale 1s / 1fs

module fairtap_detector
    import fairtap_model_pkg::*;
(
    input  logic       tap0,
    input  logic       tap8,
    input  logic       tap16,
    input  logic       arm,

    output logic       up,
    output logic       dn
);

    logic armed = 0;
    logic reference_edge = 0;
    logic feedback_edge = 0;
    logic clearing = 0;

    // Arming
    always @(posedge tap8 or negedge arm)
        if (!arm)
            armed <= 0;
        else
            armed <= 1;

    // Offset
    always @(tap0)
        reference_edge <= #(pfd_offset > 0 ? pfd_offset : 0) tap0;

    always @(tap16)
        feedback_edge <= #(pfd_offset < 0 ? -pfd_offset : 0) tap16;

    // Flip-flops and reset
    always @(posedge reference_edge)
        if (armed && !clearing)
            up = 1;

    always @(posedge feedback_edge)
        if (armed && !clearing)
            dn = 1;

    always @(posedge up, posedge dn)
        if (up && dn && !clearing) begin
            clearing = 1;
            #(pfd_reset);
            up = 0;
            dn = 0;
            clearing = 0;
        end

    always @(armed)
        if (!armed) begin
            up = 0;
            dn = 0;
        end

    initial begin
        up = 0;
        dn = 0;
    end

endmodule
