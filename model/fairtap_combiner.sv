// Edge combiner of the fairtap model: four pulse-set, pulse-reset latches

`timescale 1s / 1fs

module fairtap_combiner
    import fairtap_model_pkg::*;
(
    input  logic [15:0] tap,
    output logic [3:0]  phase
);

    // Taps p, p+4, p+8 and p+12 set phase p, and taps p+2, p+6, p+10 and p+14 reset it
    for (genvar p = 0; p < 4; p++) begin : latches
        always @(posedge tap[p], posedge tap[p + 4], posedge tap[p + 8], posedge tap[p + 12])
            phase[p] <= #(comb_set) 1'b1;

        always @(posedge tap[(p + 2) % 16], posedge tap[(p + 6) % 16],
                 posedge tap[(p + 10) % 16], posedge tap[(p + 14) % 16])
            phase[p] <= #(comb_reset) 1'b0;
    end

    initial
        phase = '0;

endmodule
