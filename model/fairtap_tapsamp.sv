// Taps 4, 5, 11, 15 and 17 sampled at the rising edge of tap 0

`timescale 1s / 1fs

module fairtap_tapsamp (
    input  logic [17:0] tap,
    output logic        s4,
    output logic        s5,
    output logic        s11,
    output logic        s15,
    output logic        s17
);

    always @(posedge tap[0])
        {s4, s5, s11, s15, s17} <= {tap[4], tap[5], tap[11], tap[15], tap[17]};

    initial
        {s4, s5, s11, s15, s17} = '0;

endmodule
