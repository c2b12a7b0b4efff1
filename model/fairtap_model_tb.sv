// Runs of the fairtap model with its controller: bandwidth, cold start, phase step and lock assertions

`timescale 1s / 1fs

module fairtap_model_tb;

    import fairtap_model_pkg::*;

    // Cold start from reset release, and every wait for lock, ends after this many reference cycles
    localparam int LOCK_CYCLES = 4096;

    // Lock stays asserted for up to 2 synchroniser and 4 unlock cycles of clk_half after
    // the line goes wrong, so the assertions allow 16 reference cycles before they count.
    localparam int GRACE_CYCLES = 16;

    fairtap_harness harness ();

    string run_name;
    string params_path;
    real   period;

    // Bandwidth
    task automatic run_bandwidth();
        real frequencies [3] = '{110e6, 125e6, 140e6};
        real ends [2];
        real beta;
        real bandwidth;
        real lowest = 1e30;
        real highest = 0;
        real beta_lowest = 1e30;
        real beta_highest = 0;

        ends[0] = vlo;
        ends[1] = vhi;
        for (int b = 0; b < BANDS; b++)
            for (int e = 0; e < 2; e++) begin
                beta = loop_beta(b, ends[e]);
                if (!(beta > 0 && beta < 1))
                    $fatal(1, "band %0d at %.4f V: beta %g leaves no equivalent bandwidth", b, ends[e], beta);
                beta_lowest  = beta < beta_lowest ? beta : beta_lowest;
                beta_highest = beta > beta_highest ? beta : beta_highest;
                foreach (frequencies[f]) begin
                    bandwidth = loop_bandwidth(frequencies[f], beta);
                    lowest  = bandwidth < lowest ? bandwidth : lowest;
                    highest = bandwidth > highest ? bandwidth : highest;
                    $display("band %0d  %s %.4f V  f_ref %5.1f MHz  Kd %6.2f ns/V  Icp %6.2f uA  beta %.4f  f_bw %.3f MHz",
                             b, e == 0 ? "vlo" : "vhi", ends[e], frequencies[f] / 1e6, line_gain(b, ends[e]) * 1e9,
                             pump_current(b, ends[e]) * 1e6, beta, bandwidth / 1e6);
                end
            end
        $display("beta_min = %.4f", beta_lowest);
        $display("beta_max = %.4f", beta_highest);
        $display("bw_mhz = %.4f", lowest / 1e6);
        $display("bw_mhz = %.4f", highest / 1e6);
    endtask

    // Cold start
    // Power-up with Cf at 0 V and reset held for 32 reference cycles, then automatic mode
    task automatic run_coldstart();
        real release_time;
        bit  locked;
        int  first;

        harness.reference.hold(0);
        harness.model.restart(0);
        harness.reference.start(harness.fref, harness.duty, 10e-9);
        wait (harness.reference.cycles >= 32);
        @(negedge harness.clk_half);
        harness.rst_n = 1;
        release_time = $realtime;
        repeat (3) @(posedge harness.clk_half);
        harness.write_register(harness.ADDR_CTRL, harness.ENABLE | harness.AUTO_RELOCK);

        first = harness.reference.cycles;
        harness.wait_lock(LOCK_CYCLES, locked);

        // A start that fails reports the whole bound as its time, so the figure fails the
        // row rather than stopping the bench.
        if (!locked) begin
            if (harness.cal_fail === 1)
                $display("cold start at %.1f MHz: cal_fail after %.3f us in band %0d", harness.fref / 1e6,
                         ($realtime - release_time) * 1e6, harness.band);
            else
                $display("cold start at %.1f MHz: no lock within %0d reference cycles of reset release",
                         harness.fref / 1e6, LOCK_CYCLES);
            wait (harness.reference.cycles >= first + LOCK_CYCLES);
        end
        $display("coldstart_locked = %0d", locked);
        $display("coldstart_band = %0d", harness.band);
        $display("coldstart_vctrl_v = %.4f", harness.vctrl);
        $display("coldstart_us = %.4f", ($realtime - release_time) * 1e6);
    endtask

    // Phase step
    // The reference starts high and falls at 1 ns as in the transistor loop bench, and
    // vctrl starts P/Kd below the lock point so that tap 16 starts P late. The line is
    // armed at the first clk_half edge, as the loop bench's preset controller arms it.
    task automatic run_step();
        int  step_band = 0;
        real lock_point = 0;
        real preset = 100e-12;
        int  cycles = 72;
        int  step_cycle = 48;
        real step = 100e-12;
        real start;
        real errors [];
        real settled = 0;
        int  fitted = 0;
        real sum_x = 0;
        real sum_y = 0;
        real sum_xx = 0;
        real sum_xy = 0;
        real residual;
        real sign;
        real slope;

        if (!$value$plusargs("band=%d", step_band) || !$value$plusargs("vctrl=%g", lock_point))
            $fatal(1, "the step run needs +band=B and +vctrl=V");
        if ($value$plusargs("preset_ps=%g", preset))
            preset *= 1e-12;
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("step_cycle=%d", step_cycle));
        if ($value$plusargs("step_ps=%g", step))
            step *= 1e-12;
        if (step_band < 0 || step_band >= BANDS || step_cycle < 9 || cycles < step_cycle + 5)
            $fatal(1, "step run: band %0d, %0d cycles and a step at cycle %0d do not make a run",
                   step_band, cycles, step_cycle);

        start = lock_point - preset / line_gain(step_band, lock_point);
        $display("step_vctrl_start_v = %.5f", start);
        $display("step_beta_equation = %.4f", loop_beta(step_band, lock_point));

        harness.direct_band = step_band;
        harness.direct_park = 0;
        harness.direct_arm  = 0;
        harness.direct      = 1;
        harness.reference.hold(1);
        harness.model.restart(start);
        #(1e-9);
        harness.reference.hold(0);
        harness.reference.start(harness.fref, harness.duty, 1e-9 + (1 - harness.duty) * period);
        harness.reference.shift_from(step_cycle, step);
        @(posedge harness.clk_half);
        harness.direct_arm = 1;

        wait (harness.reference.cycles > cycles);
        #(period / 2);

        errors = new[cycles + 1];
        for (int k = 1; k <= cycles; k++) begin
            if (!harness.monitor.has_error(k))
                $fatal(1, "step run: no tap 16 and tap 0 pair for cycle %0d", k);
            errors[k] = harness.monitor.phase_error(k);
            $display("error_ps %0d %.3f", k, errors[k] * 1e12);
        end

        // Decay after the step, from the mean of the eight cycles before it. The cycle of
        // the step holds the step itself, because the line follows the later reference
        // edge at once, and the loop's own correction decays from the next cycle on.
        for (int k = step_cycle - 8; k < step_cycle; k++)
            settled += errors[k] / 8;
        sign = errors[step_cycle + 1] - settled < 0 ? -1 : 1;
        for (int k = step_cycle + 1; k <= cycles && k <= step_cycle + 12; k++) begin
            residual = (errors[k] - settled) * sign;
            if (residual < 1e-12)
                break;
            sum_x  += k;
            sum_y  += $ln(residual);
            sum_xx += k * k;
            sum_xy += k * $ln(residual);
            fitted++;
        end
        if (fitted < 4)
            $fatal(1, "step run: only %0d cycles after the step stay 1 ps or more from the settled error on one side",
                   fitted);
        slope = (fitted * sum_xy - sum_x * sum_y) / (fitted * sum_xx - sum_x * sum_x);
        $display("step_settled_ps = %.3f", settled * 1e12);
        $display("beta_fit = %.4f", 1 - $exp(slope));
    endtask

    // Lock assertions
    bit   checking = 0;
    int   assert_checks = 0;
    int   assert_failures = 0;
    int   assert_unreachable = 0;
    int   bad_run = 0;
    int   beyond_run = 0;
    logic lock_previous = 0;

    function automatic void assertion_failed(input string message);
        assert_failures++;
        $display("assertion failed at %.3f us: %s", $realtime * 1e6, message);
    endfunction

    // At each reference edge we judge the cycle before, whose tap 0 and the tap 16 before it have passed
    always @(posedge harness.ref_in)
        if (checking)
            check_cycle(harness.reference.cycles - 2);

    // A line of more than 1.5 periods shows as a tap 16 that has not come yet, or a late one
    function automatic void check_cycle(input int k);
        real error;
        bit  good;
        bit  beyond;

        good = 0;
        if (harness.monitor.has_error(k)) begin
            error = harness.monitor.phase_error(k);
            good  = error <= period / 16 && error >= -period / 16;
        end
        if (harness.monitor.has_delay(k - 1))
            beyond = harness.monitor.line_delay(k - 1) > 1.5 * period;
        else
            beyond = harness.monitor.has_tap0(k - 1);

        if (harness.lock === 1) begin
            assert_checks++;
            if (lock_previous !== 1) begin
                assert_checks++;
                if (!good)
                    assertion_failed($sformatf("lock asserted in cycle %0d with tap 16 beyond T/16 of the reference", k));
            end
            bad_run    = good ? 0 : bad_run + 1;
            beyond_run = beyond ? beyond_run + 1 : 0;
            if (bad_run == GRACE_CYCLES)
                assertion_failed($sformatf("lock held %0d cycles to cycle %0d with tap 16 beyond T/16", GRACE_CYCLES, k));
            if (beyond_run == GRACE_CYCLES)
                assertion_failed($sformatf("lock held %0d cycles to cycle %0d with the line beyond 1.5 periods",
                                           GRACE_CYCLES, k));
        end else begin
            bad_run    = 0;
            beyond_run = 0;
        end
        lock_previous = harness.lock;
    endfunction

    task automatic expect_lock(input string scenario);
        bit locked;
        assert_checks++;
        harness.wait_lock(LOCK_CYCLES, locked);
        if (!locked)
            assertion_failed($sformatf("%s: no lock within %0d reference cycles (cal_fail %b)", scenario,
                                       LOCK_CYCLES, harness.cal_fail));
    endtask

    // The line is dead when the reference returns, so lock must drop before the search starts again
    task automatic expect_unlock(input string scenario);
        int last = harness.reference.cycles + 4 * GRACE_CYCLES;
        assert_checks++;
        while (harness.lock === 1 && harness.reference.cycles < last)
            @(posedge harness.ref_in or negedge harness.lock);
        if (harness.lock === 1)
            assertion_failed($sformatf("%s: lock still asserted after %0d reference cycles", scenario,
                                       4 * GRACE_CYCLES));
    endtask

    // Manual mode in a band with vctrl set where the line is the given number of periods
    task automatic start_periods(input real periods, output bit started);
        int  b = harness.band_for_delay(periods * period);
        real v;
        started = 0;
        // A line that cannot reach the delay at all cannot lock there either, so the start is
        // counted apart and printed, never as a passed check.
        if (b < 0) begin
            assert_unreachable++;
            $display("no band reaches %.2f periods at %.1f MHz: band 3 reaches %.3f periods at vstop",
                     periods, harness.fref / 1e6, line_delay(BANDS - 1, 1, vstop) / period);
            return;
        end
        v = control_for_delay(b, periods * period);
        harness.reset_start(vdd);
        checking = 1;
        harness.manual_start(b, v);
        $display("scenario %.2f periods: manual band %0d from %.4f V", periods, b, v);
        started = 1;
    endtask

    // Tap 16 of a cycle six back has passed for any line shorter than five periods
    task automatic report_line(input real periods);
        int k = harness.reference.cycles - 6;
        if (harness.monitor.has_delay(k))
            $display("scenario %.2f periods: the line settles at %.3f periods in manual mode, lock %b",
                     periods, harness.monitor.line_delay(k) / period, harness.lock);
        else
            $display("scenario %.2f periods: the line passes no edge in manual mode, lock %b", periods, harness.lock);
    endtask

    task automatic report(input string scenario, input int checks_before, input int failures_before);
        $display("scenario %s: %0d checks, %0d failures", scenario, assert_checks - checks_before,
                 assert_failures - failures_before);
    endtask

    task automatic run_assertions();
        real starts [4] = '{1.9, 2.1, 2.9, 3.1};
        int  checks_before;
        int  failures_before;
        bit  started;

        // From park at power-up, locked, then the reference stops for 2 us and returns
        checks_before = assert_checks;
        failures_before = assert_failures;
        harness.reset_start(0);
        checking = 1;
        harness.write_register(harness.ADDR_CTRL, harness.ENABLE | harness.AUTO_RELOCK);
        expect_lock("from park");
        harness.hold_cycles(256);
        harness.reference.stop();
        #(2e-6);
        harness.reference.start(harness.fref, harness.duty, $realtime + 1e-9);
        expect_unlock("after the reference returns");
        expect_lock("after the reference returns");
        harness.hold_cycles(256);
        report("park and dropout", checks_before, failures_before);

        // Manual starts on both sides of two and three periods, then automatic mode from there.
        // Arming on tap 8 takes a start below two periods to one period, and a start
        // between two and four periods to three, where the line must then stay unlocked.
        foreach (starts[i]) begin
            checks_before = assert_checks;
            failures_before = assert_failures;
            start_periods(starts[i], started);
            if (started) begin
                harness.hold_cycles(1024);
                report_line(starts[i]);
                harness.write_register(harness.ADDR_CTRL, harness.ENABLE | harness.AUTO_RELOCK);
                expect_lock($sformatf("automatic after %.2f periods", starts[i]));
                harness.hold_cycles(256);
            end
            report($sformatf("%.2f periods", starts[i]), checks_before, failures_before);
        end

        checking = 0;
        $display("assert_checks = %0d", assert_checks);
        $display("assert_failures = %0d", assert_failures);
        $display("assert_unreachable = %0d", assert_unreachable);
    endtask

    initial begin
        real frequency;
        real duty;
        real number;

        frequency = 125e6;
        duty = 0.5;
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "+params=FILE is required");
        load(params_path);
        if ($value$plusargs("fref_mhz=%g", number))
            frequency = number * 1e6;
        if ($value$plusargs("duty_pct=%g", number))
            duty = number / 100;
        if (!(frequency > 0) || !(duty > 0 && duty < 1))
            $fatal(1, "reference of %g MHz at %g%% duty", frequency / 1e6, duty * 100);
        harness.configure(frequency, duty);
        period = harness.period;
        if (!$value$plusargs("run=%s", run_name))
            $fatal(1, "+run=bandwidth, coldstart, step or assertions is required");
        $display("model corner %s, reference %.3f MHz at %.1f%% duty", corner, frequency / 1e6, duty * 100);

        if (run_name == "bandwidth")
            run_bandwidth();
        else if (run_name == "coldstart")
            run_coldstart();
        else if (run_name == "step")
            run_step();
        else if (run_name == "assertions")
            run_assertions();
        else
            $fatal(1, "unknown run '%s'", run_name);
        $finish;
    end

endmodule
