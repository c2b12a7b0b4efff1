// Delay line of the fairtap model: stage 0, loop stages 1 to 16 and the dummy stage 17.
// An edge takes D/16 through each stage, where D is the band's rise or fall delay at the
// line's effective control as the edge enters the stage, and the effective control
// follows vctrl through a first-order lag of bias_tau. With vctrl steady, tap k follows
// the edge of ref_sq by (k + 1)·D/16. An edge dies in a stage that it enters below
// vstop, and an edge that would reach a tap no later than the edge before it swallows
// both there, as a starved stage swallows a pulse narrower than its own delay.

`timescale 1s / 1fs

module fairtap_line
    import fairtap_model_pkg::*;
(
    input  logic        ref_sq,
    input  logic [1:0]  band,
    input  real         vctrl,
    input  real         vctrl_slope,
    input  int          vctrl_updates,

    output logic [17:0] tap,
    output int          tap0_cycle,
    output int          tap16_cycle
);

    localparam int TAPS  = 18;
    localparam int DEPTH = 1024;
    localparam int STACK = 16;

    // Effective control
    real lag_voltage = 0;
    real piece_voltage = 0;
    real piece_slope = 0;
    real piece_start = 0;

    // First-order lag driven by a straight piece, solved exactly over the piece
    function automatic real lagged(input real elapsed);
        real input_now = piece_voltage + piece_slope * elapsed;
        if (bias_tau == 0)
            return input_now;
        return input_now - piece_slope * bias_tau
               + (lag_voltage - piece_voltage + piece_slope * bias_tau) * $exp(-elapsed / bias_tau);
    endfunction

    always @(vctrl_updates) begin
        lag_voltage   = lagged($realtime - piece_start);
        piece_voltage = vctrl;
        piece_slope   = vctrl_slope;
        piece_start   = $realtime;
    end

    function automatic real effective_control();
        return lagged($realtime - piece_start);
    endfunction

    // Edges in flight
    int  next_edge = 0;
    int  epoch = 0;
    int  cycle = -1;
    int  edge_epoch [DEPTH];
    int  edge_cycle [DEPTH];
    bit  edge_level [DEPTH];
    bit  cancelled [TAPS][DEPTH];
    int  arrival [TAPS];

    // Latest edges scheduled at each tap, for the swallow rule
    real stack_time [TAPS][STACK];
    int  stack_edge [TAPS][STACK];
    bit  stack_level [TAPS][STACK];
    int  stack_top [TAPS];

    function automatic void clear_stacks();
        for (int k = 0; k < TAPS; k++) begin
            stack_top[k] = 0;
            for (int i = 0; i < STACK; i++)
                stack_time[k][i] = -1;
        end
    endfunction

    task automatic schedule(input int k, input int edge_number, input bit level, input real when);
        int slot = edge_number % DEPTH;
        int top = stack_top[k];

        cancelled[k][slot] = 0;
        if (when <= stack_time[k][top]) begin
            if (stack_level[k][top] != level) begin
                cancelled[k][stack_edge[k][top] % DEPTH] = 1;
                stack_top[k] = (top + STACK - 1) % STACK;
            end
            return;
        end

        top = (top + 1) % STACK;
        stack_time[k][top]  = when;
        stack_edge[k][top]  = edge_number;
        stack_level[k][top] = level;
        stack_top[k]        = top;
        arrival[k] <= #(when - $realtime) edge_number;
    endtask

    // Next stage
    // A correction from the detector reaches the edge already in the line, as in silicon,
    // because each stage reads the control as the edge enters it.
    task automatic enter_stage(input int k, input int edge_number);
        int  slot = edge_number % DEPTH;
        real v = effective_control();
        if (line_passes(v))
            schedule(k, edge_number, edge_level[slot], $realtime + line_delay(band, edge_level[slot], v) / 16);
    endtask

    // Launch
    bit started = 0;

    always @(ref_sq) begin
        int slot;

        // The first known level is the line's DC state, not an edge
        if (!started) begin
            if (!$isunknown(ref_sq)) begin
                tap     = {TAPS{ref_sq}};
                started = 1;
            end
        end else if (!$isunknown(ref_sq)) begin
            if (ref_sq)
                cycle++;
            slot = next_edge % DEPTH;
            edge_epoch[slot] = epoch;
            edge_cycle[slot] = cycle;
            edge_level[slot] = ref_sq;
            enter_stage(0, next_edge);
            next_edge++;
        end
    end

    // Arrival at each tap
    for (genvar k = 0; k < TAPS; k++) begin : taps
        always @(arrival[k]) begin
            int slot;
            slot = arrival[k] % DEPTH;
            if (edge_epoch[slot] == epoch && !cancelled[k][slot]) begin
                if (k == 0)
                    tap0_cycle = edge_cycle[slot];
                if (k == 16)
                    tap16_cycle = edge_cycle[slot];
                tap[k] = edge_level[slot];
                if (k < TAPS - 1)
                    enter_stage(k + 1, arrival[k]);
            end
        end
    end

    // Lag settled at v, as after a long time at a steady vctrl
    task automatic settle(input real v);
        lag_voltage   = v;
        piece_voltage = v;
        piece_slope   = 0;
        piece_start   = $realtime;
    endtask

    // Drops every edge in flight and sets the taps to the input level
    task automatic flush();
        epoch++;
        clear_stacks();
        tap0_cycle  = -1;
        tap16_cycle = -1;
        if (!$isunknown(ref_sq))
            tap = {TAPS{ref_sq}};
    endtask

    // Arrival holds the number of the edge that reaches the tap, so it starts below every edge
    initial begin
        tap0_cycle  = -1;
        tap16_cycle = -1;
        for (int k = 0; k < TAPS; k++)
            arrival[k] = -1;
        clear_stacks();
    end

endmodule
