// Self-checking bench of the fairtap controller, with its loops closed around the real-number model

`timescale 1s / 1fs

module fairtap_logic_tb;

    import fairtap_model_pkg::*;

    // Every wait for lock or cal_fail ends after this many reference cycles
    localparam int WAIT_CYCLES = 4096;

    // After the reference returns, lock must drop within the controller's loss-of-lock latency and some margin
    localparam int UNLOCK_CYCLES = 64;

    localparam logic [2:0] STATE_MANUAL = 3'd3;

    fairtap_harness harness ();

    string params_path;
    int    failures = 0;
    int    cases = 0;
    int    listed_misses = 0;
    int    case_failures;
    string case_name;

    // Flags that a case clears at its start
    bit lock_seen = 0;
    bit cal_fail_seen = 0;

    always @(posedge harness.lock)
        lock_seen = 1;

    always @(posedge harness.cal_fail)
        cal_fail_seen = 1;

    // Case framework
    function automatic void begin_case(input string name);
        case_name = name;
        case_failures = 0;
        cases++;
    endfunction

    function automatic void check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            case_failures++;
            $display("  %s: %s", case_name, message);
        end
    endfunction

    // Known misses on the present design, each listed in signoff/pending. A listed case that
    // fails is counted apart from the failures; one that passes again is a failure until it
    // leaves the list.
    function automatic bit listed_miss(input string name);
        return name == "three_periods_manual";
    endfunction

    function automatic void end_case(input string detail);
        if (listed_miss(case_name) && case_failures != 0) begin
            failures -= case_failures;
            listed_misses++;
            $display("case %s: listed miss, %0d failed checks (%s)", case_name, case_failures, detail);
        end else if (listed_miss(case_name)) begin
            failures++;
            $display("case %s: passes but is still listed as a miss (%s)", case_name, detail);
        end else if (case_failures == 0)
            $display("case %s: pass (%s)", case_name, detail);
        else
            $display("case %s: FAIL, %0d failed checks (%s)", case_name, case_failures, detail);
    endfunction

    function automatic void clear_flags();
        lock_seen = 0;
        cal_fail_seen = 0;
    endfunction

    // Expectations from the parameters
    // The search accepts the first band whose lock point lies between the guard and Vhi
    function automatic int expected_band(input real frequency);
        real v;
        for (int b = 0; b < BANDS; b++) begin
            v = control_for_delay(b, 1 / frequency + pfd_offset);
            if (v > vguard && v < vhi)
                return b;
        end
        return -1;
    endfunction

    task automatic wait_cal_fail(input int cycles);
        int last = harness.reference.cycles + cycles;
        while (harness.cal_fail !== 1 && harness.reference.cycles < last)
            @(posedge harness.ref_in or posedge harness.cal_fail);
    endtask

    task automatic read_status(output logic [7:0] status);
        harness.read_register(harness.ADDR_STATUS, status);
    endtask

    // Automatic start from a parked line
    task automatic cold_start(input real frequency);
        int         band_wanted = expected_band(frequency);
        real        enable_time;
        real        lock_time;
        bit         locked;
        logic [7:0] status;

        begin_case($sformatf("cold_start_%0.0f_mhz", frequency / 1e6));
        harness.configure(frequency, 0.5);
        harness.reset_start(vdd);
        clear_flags();
        enable_time = $realtime;
        harness.write_register(harness.ADDR_CTRL, harness.ENABLE | harness.AUTO_RELOCK);
        harness.wait_lock(WAIT_CYCLES, locked);
        lock_time = $realtime - enable_time;
        check(band_wanted >= 0, "no band has its lock point between the guard and Vhi");
        check(locked, $sformatf("no lock within %0d reference cycles", WAIT_CYCLES));
        check(!cal_fail_seen, "cal_fail rose");
        check(harness.band == band_wanted, $sformatf("locked in band %0d, expected %0d", harness.band, band_wanted));
        harness.hold_cycles(256);
        check(harness.lock === 1, "lock dropped within 256 cycles");
        read_status(status);
        check(status[0] === 1 && status[1] === 0 && status[2] === 0 && status[4:3] === 2'(band_wanted),
              $sformatf("STATUS reads %h", status));
        if (locked)
            end_case($sformatf("band %0d, lock %.3f us after enable", harness.band, lock_time * 1e6));
        else
            end_case($sformatf("band %0d, no lock", harness.band));
    endtask

    // A reference that no band can reach must end in cal_fail with the line parked
    task automatic no_band(input string name, input real frequency, input bit premise, input int band_wanted);
        logic [7:0] status;

        begin_case(name);
        check(premise, "the case's reference is inside the bands' reach with these parameters");
        harness.configure(frequency, 0.5);
        harness.reset_start(vdd);
        clear_flags();
        harness.write_register(harness.ADDR_CTRL, harness.ENABLE | harness.AUTO_RELOCK);
        wait_cal_fail(WAIT_CYCLES);
        check(harness.cal_fail === 1, $sformatf("no cal_fail within %0d reference cycles", WAIT_CYCLES));
        harness.hold_cycles(256);
        check(!lock_seen, "lock was asserted");
        check(harness.cal_fail === 1, "cal_fail did not stay set");
        check(harness.park === 1 && harness.arm === 0, "the line is not parked after cal_fail");
        check(harness.band == band_wanted, $sformatf("cal_fail in band %0d, expected %0d", harness.band, band_wanted));
        read_status(status);
        check(status[0] === 0 && status[2] === 1, $sformatf("STATUS reads %h", status));
        end_case($sformatf("%.1f MHz", frequency / 1e6));
    endtask

    // Locked, then the reference stops for 2 us and returns
    task automatic dropout();
        int         band_wanted = expected_band(125e6);
        bit         locked;
        int         returned;
        logic [7:0] status;

        begin_case("reference_dropout");
        harness.configure(125e6, 0.5);
        harness.reset_start(vdd);
        clear_flags();
        harness.write_register(harness.ADDR_CTRL, harness.ENABLE | harness.AUTO_RELOCK);
        harness.wait_lock(WAIT_CYCLES, locked);
        check(locked, "no lock before the dropout");
        harness.hold_cycles(256);

        harness.reference.stop();
        #(2e-6);
        check(harness.vlow === 1, $sformatf("vctrl at %.3f V, above Vlo, after 2 us without reference", harness.vctrl));
        harness.reference.start(125e6, 0.5, $realtime + 1e-9);
        returned = harness.reference.cycles;
        while (harness.lock === 1 && harness.reference.cycles < returned + UNLOCK_CYCLES)
            @(posedge harness.ref_in or negedge harness.lock);
        check(harness.lock === 0, $sformatf("lock still asserted %0d cycles after the reference returned",
                                            UNLOCK_CYCLES));
        read_status(status);
        check(status[1] === 1, $sformatf("lol_sticky clear after the loss of lock, STATUS %h", status));

        harness.wait_lock(WAIT_CYCLES, locked);
        check(locked, "no relock with auto_relock set");
        check(!cal_fail_seen, "cal_fail rose");
        check(harness.band == band_wanted, $sformatf("relocked in band %0d, expected %0d", harness.band, band_wanted));
        read_status(status);
        check(status[1] === 1, $sformatf("lol_sticky cleared by the relock, STATUS %h", status));

        harness.write_register(harness.ADDR_CTRL, harness.ENABLE | harness.AUTO_RELOCK | harness.RESTART);
        read_status(status);
        check(status[1] === 0, $sformatf("lol_sticky still set after a restart, STATUS %h", status));
        harness.wait_lock(WAIT_CYCLES, locked);
        check(locked, "no lock after the restart");
        end_case("2 us without reference at 125 MHz");
    endtask

    // Manual mode with the line started between two and three periods, which settles at three
    task automatic three_periods();
        real        target;
        int         b;
        real        delay;
        int         k;
        logic [7:0] status;

        begin_case("three_periods_manual");
        harness.configure(125e6, 0.5);
        target = 2.5 * harness.period;
        b = harness.band_for_delay(target);
        check(b >= 0, "no band reaches 2.5 periods");
        if (b >= 0) begin
            harness.reset_start(vdd);
            clear_flags();
            harness.manual_start(b, control_for_delay(b, target));
            harness.hold_cycles(1024);
            k = harness.reference.cycles - 6;
            delay = harness.monitor.has_delay(k) ? harness.monitor.line_delay(k) : 0;
            check(delay > (3 - 1.0 / 16) * harness.period && delay < (3 + 1.0 / 16) * harness.period,
                  $sformatf("the line sits at %.3f periods, not three", delay / harness.period));
            check(!lock_seen, "lock was asserted with the line at three periods");
            read_status(status);
            check(status[0] === 0, $sformatf("STATUS reads %h", status));
        end
        end_case($sformatf("band %0d, line at %.3f periods", b, delay / harness.period));
    endtask

    // Power-up with Cf at 0 V and no reference: park must rise with no clock
    task automatic power_up();
        int  band_wanted = expected_band(125e6);
        bit  locked;
        real highest;

        begin_case("power_up_0v");
        harness.configure(125e6, 0.5);
        harness.reference.hold(0);
        harness.model.restart(0);
        clear_flags();
        harness.rst_n = 0;
        #(1e-9);
        check(harness.park === 1 && harness.arm === 0, "park low or arm high in reset with no clock");
        #(300e-9);
        highest = harness.vctrl;
        check(highest > vhi, $sformatf("park left vctrl at %.3f V after 300 ns", highest));
        harness.reference.start(125e6, 0.5, $realtime + 1e-9);
        repeat (4) @(posedge harness.clk_half);
        @(negedge harness.clk_half);
        harness.rst_n = 1;
        repeat (3) @(posedge harness.clk_half);
        harness.write_register(harness.ADDR_CTRL, harness.ENABLE | harness.AUTO_RELOCK);
        harness.wait_lock(WAIT_CYCLES, locked);
        check(locked, "no lock after power-up");
        check(!cal_fail_seen, "cal_fail rose");
        check(harness.band == band_wanted, $sformatf("locked in band %0d, expected %0d", harness.band, band_wanted));
        end_case($sformatf("vctrl parked at %.3f V", highest));
    endtask

    // Manual band, armed at once with no park, lock detection still running
    task automatic manual_mode();
        int         band_wanted = expected_band(125e6);
        int         b;
        bit         locked;
        logic [7:0] status;

        begin_case("manual_mode");
        b = band_wanted < 0 ? 0 : band_wanted;
        harness.configure(125e6, 0.5);
        harness.reset_start(vdd);
        clear_flags();
        harness.write_register(harness.ADDR_CTRL, harness.ENABLE | harness.MANUAL | 8'(b << 3));
        @(posedge harness.clk_half);
        #(1e-9);
        check(harness.band == b && harness.park === 0 && harness.arm === 1,
              $sformatf("band %0d park %b arm %b after the manual write", harness.band, harness.park, harness.arm));
        read_status(status);
        check(status[7:5] === STATE_MANUAL && status[4:3] === 2'(b), $sformatf("STATUS reads %h", status));
        harness.wait_lock(WAIT_CYCLES, locked);
        check(locked, "no lock in manual mode");
        check(!cal_fail_seen, "cal_fail rose");
        check(harness.band == b, $sformatf("band moved to %0d", harness.band));
        end_case($sformatf("band %0d", b));
    endtask

    // Register read and write
    task automatic registers();
        logic [7:0] value;

        begin_case("registers");
        harness.configure(125e6, 0.5);
        harness.reset_start(vdd);
        harness.read_register(harness.ADDR_ID, value);
        check(value === 8'hD1, $sformatf("ID reads %h", value));
        harness.read_register(harness.ADDR_LOCKCFG, value);
        check(value === 8'h7F, $sformatf("LOCKCFG reads %h after reset", value));
        harness.read_register(harness.ADDR_CTRL, value);
        check(value === 8'h00, $sformatf("CTRL reads %h after reset", value));

        harness.write_register(harness.ADDR_LOCKCFG, 8'hA5);
        harness.read_register(harness.ADDR_LOCKCFG, value);
        check(value === 8'hA5, $sformatf("LOCKCFG reads %h after writing a5", value));
        harness.write_register(harness.ADDR_LOCKCFG, 8'h7F);
        harness.write_register(harness.ADDR_ID, 8'h00);
        harness.read_register(harness.ADDR_ID, value);
        check(value === 8'hD1, $sformatf("ID reads %h after a write", value));

        harness.write_register(harness.ADDR_CTRL, 8'h1A);
        harness.read_register(harness.ADDR_CTRL, value);
        check(value === 8'h1A, $sformatf("CTRL reads %h after writing 1a", value));
        check(harness.park === 1 && harness.arm === 0, "the line is not parked with enable low");

        harness.write_register(harness.ADDR_CTRL, harness.ENABLE | harness.RESTART);
        harness.read_register(harness.ADDR_CTRL, value);
        check(value === harness.ENABLE, $sformatf("CTRL reads %h after a restart, restart not cleared", value));
        end_case("CTRL, LOCKCFG, ID and restart");
    endtask

    initial begin
        real fastest;
        real slowest;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "+params=FILE is required");
        load(params_path);
        $display("logic bench on model parameters of corner %s", corner);

        cold_start(110e6);
        cold_start(125e6);
        cold_start(140e6);

        // Band 0 locks between Vlo and the guard here, so the search must pass it over
        cold_start(1 / line_delay(0, 1, (vlo + vguard) / 2));

        // Below band 3's reach at Vlo, and above band 0's reach at Vhi
        slowest = 1 / line_delay(3, 1, vlo);
        fastest = 1 / line_delay(0, 1, vhi);
        no_band("reference_below_bands", 0.85 * slowest, 1, 3);
        no_band("reference_10_mhz", 10e6, 10e6 < slowest, 3);
        no_band("reference_above_band_0", 1.15 * fastest, 1, 0);

        dropout();
        three_periods();
        power_up();
        manual_mode();
        registers();

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("listed_misses = %0d", listed_misses);
        $finish;
    end

endmodule
