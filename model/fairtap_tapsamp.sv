// Taps 4, 6, 10, 15 and 17 sampled at the rising edge of tap 0

`timescale 1s / 1fs

module fairtap_tapsamp (
    input  logic [17:0] tap,
    output logic        s4,
    output logic        s6,
    output logic        s10,
    output logic        s15,
    output logic        s17
);

    always @(posedge tap[0])
        {s4, s6, s10, s15, s17} <= {tap[4], tap[6], tap[10], tap[15], tap[17]};

    initial
        {s4, s6, s10, s15, s17} = '0;

endmodule
