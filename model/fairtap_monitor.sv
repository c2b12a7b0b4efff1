// Edge times of each reference cycle, for the model's testbenches

`timescale 1s / 1fs

module fairtap_monitor (
    input logic ref_in,
    input logic tap0,
    input logic tap16,
    input int   tap0_cycle,
    input int   tap16_cycle
);

    localparam int DEPTH = 16384;

    real reference_time [DEPTH];
    real tap0_time [DEPTH];
    real tap16_time [DEPTH];
    int  reference_tag [DEPTH];
    int  tap0_tag [DEPTH];
    int  tap16_tag [DEPTH];
    int  cycles = 0;

    logic reference_before = 1'bx;

    // Cycle k starts at the k-th rising reference edge, counted from 0
    always @(ref_in) begin
        if (ref_in === 1'b1 && reference_before === 1'b0) begin
            reference_time[cycles % DEPTH] = $realtime;
            reference_tag[cycles % DEPTH]  = cycles;
            cycles++;
        end
        reference_before = ref_in;
    end

    always @(posedge tap0)
        if (tap0_cycle >= 0) begin
            tap0_time[tap0_cycle % DEPTH] = $realtime;
            tap0_tag[tap0_cycle % DEPTH]  = tap0_cycle;
        end

    always @(posedge tap16)
        if (tap16_cycle >= 0) begin
            tap16_time[tap16_cycle % DEPTH] = $realtime;
            tap16_tag[tap16_cycle % DEPTH]  = tap16_cycle;
        end

    function automatic bit has_tap0(input int k);
        return k >= 0 && tap0_tag[k % DEPTH] == k;
    endfunction

    function automatic bit has_tap16(input int k);
        return k >= 0 && tap16_tag[k % DEPTH] == k;
    endfunction

    // Phase error of cycle k: tap 16 of cycle k - 1 against tap 0 of cycle k, positive when late
    function automatic bit has_error(input int k);
        return has_tap16(k - 1) && has_tap0(k);
    endfunction

    function automatic real phase_error(input int k);
        return tap16_time[(k - 1) % DEPTH] - tap0_time[k % DEPTH];
    endfunction

    // Tap 0 to tap 16 delay of cycle k
    function automatic bit has_delay(input int k);
        return has_tap16(k) && has_tap0(k);
    endfunction

    function automatic real line_delay(input int k);
        return tap16_time[k % DEPTH] - tap0_time[k % DEPTH];
    endfunction

    initial
        for (int i = 0; i < DEPTH; i++) begin
            reference_tag[i] = -1;
            tap0_tag[i]      = -1;
            tap16_tag[i]     = -1;
        end

endmodule
