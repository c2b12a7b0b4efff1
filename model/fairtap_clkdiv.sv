// Divide-by-two of the squared reference, the controller's clock

`timescale 1s / 1fs

module fairtap_clkdiv
    import fairtap_model_pkg::*;
(
    input  logic ref_sq,
    output logic clk_half
);

    logic previous = 1'bx;

    // A rise out of the unknown level at time zero is not an edge
    always @(ref_sq) begin
        if (ref_sq === 1'b1 && previous === 1'b0)
            clk_half <= #(clkdiv_delay) !clk_half;
        previous = ref_sq;
    end

    initial
        clk_half = 0;

endmodule
