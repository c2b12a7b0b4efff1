// Charge pump, loop filter and park switch of the fairtap model.
// vctrl rises at (Iup(v) + leak)/Cf while up alone is on and falls at (Idn(v) − leak)/Cf
// while dn alone is on, and park pulls it to VDD with park_tau. While both are on their
// charges cancel. The tables hold the charge that a longer pulse adds per second, and
// pfd_offset places the zero of the net charge, so the overlap of the two pulses carries
// none. We publish vctrl as straight pieces: a value, the slope that holds until the next
// publication, and a count that other blocks watch for a new piece.

`timescale 1s / 1fs

module fairtap_pump
    import fairtap_model_pkg::*;
(
    input  logic       up,
    input  logic       dn,
    input  logic       park,
    input  logic [1:0] band,

    output real        vctrl,
    output real        vctrl_slope,
    output int         vctrl_updates
);

    // Pulse edges always end a piece, so the pieces only have to follow the currents'
    // slow change with vctrl
    localparam real STEP = 10e-12;

    real voltage = 0;
    real slope = 0;
    real piece_start = 0;
    bit  tick = 0;
    bit  stepping = 0;
    bit  preset_request = 0;

    function automatic real rate(input real v);
        real current = leak;
        if (up === 1'b1 && dn !== 1'b1)
            current += pump_up(band, v);
        if (dn === 1'b1 && up !== 1'b1)
            current -= pump_down(band, v);
        return current / cf + (park === 1'b1 ? (vdd - v) / park_tau : 0);
    endfunction

    // Steps while current flows and vctrl still moves
    always begin
        wait (stepping);
        #(STEP) tick = !tick;
    end

    // New piece
    // Nothing moves before the parameters are read, since the rates need them
    always @(up, dn, park, band, tick, preset_request)
        if (loaded)
            publish();

    function automatic void publish();
        real first;
        real second;

        voltage += slope * ($realtime - piece_start);
        if (voltage > vdd)
            voltage = vdd;
        if (voltage < 0)
            voltage = 0;

        // Heun's step over the coming piece
        first  = rate(voltage);
        second = rate(voltage + STEP * first);
        slope  = (first + second) / 2;
        if ((voltage >= vdd && slope > 0) || (voltage <= 0 && slope < 0))
            slope = 0;

        // A parked vctrl within a microvolt of VDD, or one held at a rail, needs no more steps
        stepping = (up === 1'b1 || dn === 1'b1 || park === 1'b1) && slope != 0 &&
                   !(up !== 1'b1 && dn !== 1'b1 && vdd - voltage < 1e-6);

        piece_start   = $realtime;
        vctrl         = voltage;
        vctrl_slope   = slope;
        vctrl_updates = vctrl_updates + 1;
    endfunction

    // Starting voltage, as an initial condition on the filter
    task automatic preset(input real v);
        voltage        = v;
        slope          = 0;
        piece_start    = $realtime;
        preset_request = !preset_request;
    endtask

    initial
        vctrl_updates = 0;

endmodule
