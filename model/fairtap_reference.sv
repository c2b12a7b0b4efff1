// Reference clock source for the model's testbenches

`timescale 1s / 1fs

module fairtap_reference (
    output logic ref_in
);

    real period = 8e-9;
    real duty = 0.5;
    real next_rise = 0;
    real shift_amount = 0;
    int  shift_cycle = -1;
    int  cycles = 0;
    bit  running = 0;
    bit  high_phase = 0;

    // A start or stop while we wait only moves the edge, so we look again after each wait
    always begin
        wait (running);
        if (next_rise - $realtime > 1e-15) begin
            #(next_rise - $realtime);
        end else begin
            ref_in = 1;
            high_phase = 1;
            cycles++;
            #(duty * period);
            ref_in = 0;
            high_phase = 0;
            next_rise += period;
            if (cycles == shift_cycle)
                next_rise += shift_amount;
        end
    end

    // Rising edges every period from first_rise on
    task automatic start(input real frequency, input real duty_share, input real first_rise);
        period    = 1 / frequency;
        duty      = duty_share;
        next_rise = first_rise;
        running   = 1;
    endtask

    // The reference stays low after the present cycle
    task automatic stop();
        running = 0;
    endtask

    // Rising edges from the given count of cycles on come later by amount
    task automatic shift_from(input int cycle, input real amount);
        shift_cycle  = cycle;
        shift_amount = amount;
    endtask

    // Holds a level once the present pulse has ended, so that no pulse is cut short
    task automatic hold(input logic level);
        running = 0;
        wait (!high_phase);
        ref_in = level;
    endtask

endmodule
