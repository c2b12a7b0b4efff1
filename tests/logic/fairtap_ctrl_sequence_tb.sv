// Directed sequence test of fairtap_ctrl for Icarus

`timescale 1ns / 1ps

module fairtap_ctrl_sequence_tb;

    localparam logic [1:0] CTRL    = 2'd0;
    localparam logic [1:0] STATUS  = 2'd1;
    localparam logic [1:0] LOCKCFG = 2'd2;

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] PARK   = 3'd1;
    localparam logic [2:0] TRIAL  = 3'd2;
    localparam logic [2:0] MANUAL = 3'd3;
    localparam logic [2:0] LOCKED = 3'd4;
    localparam logic [2:0] HOLD   = 3'd5;
    localparam logic [2:0] FAIL   = 3'd6;

    logic       clk_half = 1'b0;
    logic       rst_n;
    logic [1:0] addr;
    logic [7:0] wdata;
    logic       we;
    logic       vlow;
    logic       vhigh;
    logic       vguard;
    logic       s4;
    logic       s5;
    logic       s11;
    logic       s15;
    logic       s17;

    logic [7:0] rdata;
    logic [1:0] band;
    logic       park;
    logic       arm;
    logic       lock;
    logic       cal_fail;

    int errors = 0;

    fairtap_ctrl dut (.*);

    always #8 clk_half = !clk_half;

    // Checks
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            errors++;
            $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    // Outputs and STATUS against one state, read 1 ns after an edge
    task automatic expect_state(input logic [2:0] state, input logic [1:0] band_expected,
                                input logic lock_expected, input logic lol_expected,
                                input string where);
        logic park_expected;
        logic arm_expected;
        logic fail_expected;
        logic [7:0] status_expected;

        park_expected   = state == IDLE || state == PARK || state == FAIL;
        arm_expected    = state == TRIAL || state == MANUAL || state == LOCKED || state == HOLD;
        fail_expected   = state == FAIL;
        status_expected = {state, band_expected, fail_expected, lol_expected, lock_expected};

        check({band, park, arm, lock, cal_fail} ===
              {band_expected, park_expected, arm_expected, lock_expected, fail_expected},
              $sformatf("%s: band %b park %b arm %b lock %b cal_fail %b, expected %b %b %b %b %b",
                        where, band, park, arm, lock, cal_fail, band_expected, park_expected,
                        arm_expected, lock_expected, fail_expected));
        check(addr !== STATUS || rdata === status_expected,
              $sformatf("%s: STATUS %h, expected %h", where, rdata, status_expected));
    endtask

    task automatic next_edge();
        @(posedge clk_half);
        #1;
    endtask

    task automatic expect_for(input int cycles, input logic [2:0] state,
                              input logic [1:0] band_expected, input logic lock_expected,
                              input logic lol_expected, input string where);
        for (int cycle = 1; cycle <= cycles; cycle++) begin
            next_edge();
            expect_state(state, band_expected, lock_expected, lol_expected,
                         $sformatf("%s, edge %0d", where, cycle));
        end
    endtask

    // Inputs
    // Every input changes 1 ns after an edge and is sampled by the next one. The
    // controller acts on a sample two edges after it is taken.
    task automatic set_pattern(input bit good);
        {s17, s15, s11, s5, s4} = good ? 5'b01100 : 5'b00100;
    endtask

    task automatic write_register(input logic [1:0] address, input logic [7:0] value);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        next_edge();
        we    = 1'b0;
        wdata = 8'h00;
        addr  = STATUS;
        #0.1;
    endtask

    task automatic expect_register(input logic [1:0] address, input logic [7:0] expected,
                                   input string name);
        addr = address;
        #0.1;
        check(rdata === expected, $sformatf("%s reads %h, expected %h", name, rdata, expected));
        addr = STATUS;
        #0.1;
    endtask

    // Parks for eight edges from the one just passed, then a trial
    task automatic expect_park_then_trial(input logic [1:0] band_expected, input logic lol_expected,
                                          input string where);
        expect_for(7, PARK, band_expected, 1'b0, lol_expected, {where, ", park"});
        expect_for(1, TRIAL, band_expected, 1'b0, lol_expected, {where, ", trial"});
    endtask

    initial begin
        {addr, wdata, we} = {STATUS, 8'h00, 1'b0};
        {vlow, vhigh, vguard} = '0;
        set_pattern(0);

        // Release and first trial
        // A CTRL write held from the release takes effect at the third edge.
        rst_n = 1'b0;
        repeat (3) next_edge();
        rst_n = 1'b1;
        addr  = CTRL;
        wdata = 8'h01;
        we    = 1'b1;
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            next_edge();
            check(rdata === (edge_count < 3 ? 8'h00 : 8'h01),
                  $sformatf("CTRL at release edge %0d reads %h", edge_count, rdata));
            check(park === 1'b1 && arm === 1'b0 && dut.state_q == IDLE,
                  $sformatf("release edge %0d: park %b arm %b", edge_count, park, arm));
        end
        expect_for(8, PARK, 2'd0, 1'b0, 1'b0, "release, park");
        {addr, wdata, we} = {STATUS, 8'h00, 1'b0};
        expect_for(1, TRIAL, 2'd0, 1'b0, 1'b0, "release, first trial at edge 12");

        // One vlow keeps the band
        expect_for(5, TRIAL, 2'd0, 1'b0, 1'b0, "band 0 trial");
        vlow = 1'b1;
        next_edge();
        vlow = 1'b0;
        expect_state(TRIAL, 2'd0, 1'b0, 1'b0, "one vlow sampled");
        expect_for(6, TRIAL, 2'd0, 1'b0, 1'b0, "after one vlow");

        // Two vlow move on to band 1
        vlow = 1'b1;
        expect_for(2, TRIAL, 2'd0, 1'b0, 1'b0, "two vlow sampled");
        vlow = 1'b0;
        expect_for(1, TRIAL, 2'd0, 1'b0, 1'b0, "first vlow acted on");
        expect_for(1, PARK, 2'd1, 1'b0, 1'b0, "band 0 rejected by vlow");
        expect_park_then_trial(2'd1, 1'b0, "band 1");

        // A lock with vguard high moves on to band 2
        set_pattern(1);
        vguard = 1'b1;
        expect_for(33, TRIAL, 2'd1, 1'b0, 1'b0, "band 1, good with vguard high");
        expect_for(1, PARK, 2'd2, 1'b0, 1'b0, "band 1 rejected by vguard");
        vguard = 1'b0;
        expect_park_then_trial(2'd2, 1'b0, "band 2");

        // Lock after 32 good samples
        expect_for(31, TRIAL, 2'd2, 1'b0, 1'b0, "band 2, good");
        expect_for(1, LOCKED, 2'd2, 1'b1, 1'b0, "band 2 locked");
        expect_for(10, LOCKED, 2'd2, 1'b1, 1'b0, "band 2 held");

        // Three bad samples keep lock, four lose it
        set_pattern(0);
        expect_for(3, LOCKED, 2'd2, 1'b1, 1'b0, "three bad sampled");
        set_pattern(1);
        expect_for(8, LOCKED, 2'd2, 1'b1, 1'b0, "after three bad");
        set_pattern(0);
        expect_for(4, LOCKED, 2'd2, 1'b1, 1'b0, "four bad sampled");
        set_pattern(1);
        expect_for(1, LOCKED, 2'd2, 1'b1, 1'b0, "fourth bad in the synchroniser");
        expect_for(1, HOLD, 2'd2, 1'b0, 1'b1, "lock lost without auto_relock");

        // Relock in its own band
        expect_for(31, HOLD, 2'd2, 1'b0, 1'b1, "hold, good");
        expect_for(1, LOCKED, 2'd2, 1'b1, 1'b1, "relocked in band 2");

        // A single vhigh loses lock and auto_relock searches from band 0
        write_register(CTRL, 8'h03);
        expect_state(LOCKED, 2'd2, 1'b1, 1'b1, "auto_relock written");
        vhigh = 1'b1;
        next_edge();
        vhigh = 1'b0;
        expect_state(LOCKED, 2'd2, 1'b1, 1'b1, "one vhigh sampled");
        expect_for(1, LOCKED, 2'd2, 1'b1, 1'b1, "one vhigh in the synchroniser");
        expect_for(1, PARK, 2'd0, 1'b0, 1'b1, "lock lost on vhigh");
        expect_park_then_trial(2'd0, 1'b1, "relock search");
        expect_for(31, TRIAL, 2'd0, 1'b0, 1'b1, "relock search, good");
        expect_for(1, LOCKED, 2'd0, 1'b1, 1'b1, "relocked in band 0");

        // Restart clears lol_sticky
        write_register(CTRL, 8'h23);
        expect_state(LOCKED, 2'd0, 1'b1, 1'b1, "restart written");
        expect_register(CTRL, 8'h23, "CTRL with restart pending");
        expect_for(1, PARK, 2'd0, 1'b0, 1'b0, "restart");
        expect_register(CTRL, 8'h03, "CTRL after restart");
        expect_park_then_trial(2'd0, 1'b0, "after restart");
        expect_for(31, TRIAL, 2'd0, 1'b0, 1'b0, "after restart, good");
        expect_for(1, LOCKED, 2'd0, 1'b1, 1'b0, "locked after restart");

        // Disable clears lol_sticky
        vlow = 1'b1;
        next_edge();
        vlow = 1'b0;
        expect_for(1, LOCKED, 2'd0, 1'b1, 1'b0, "one vlow in the synchroniser");
        expect_for(1, PARK, 2'd0, 1'b0, 1'b1, "lock lost on vlow");
        write_register(CTRL, 8'h00);
        expect_state(PARK, 2'd0, 1'b0, 1'b1, "disable written");
        expect_for(1, IDLE, 2'd0, 1'b0, 1'b0, "disabled");

        // A reference slower than any band: every band fails on vlow
        set_pattern(0);
        write_register(CTRL, 8'h01);
        vlow = 1'b1;
        expect_for(1, PARK, 2'd0, 1'b0, 1'b0, "slow reference");
        expect_park_then_trial(2'd0, 1'b0, "slow reference, band 0");
        for (int b = 1; b <= 3; b++) begin
            expect_for(1, TRIAL, 2'(b - 1), 1'b0, 1'b0, $sformatf("slow reference, band %0d vlow", b - 1));
            expect_for(1, PARK, 2'(b), 1'b0, 1'b0, $sformatf("slow reference, band %0d rejected", b - 1));
            expect_park_then_trial(2'(b), 1'b0, $sformatf("slow reference, band %0d", b));
        end
        expect_for(1, TRIAL, 2'd3, 1'b0, 1'b0, "slow reference, band 3 vlow");
        expect_for(1, FAIL, 2'd3, 1'b0, 1'b0, "slow reference, band 3 rejected");

        // cal_fail holds until restart
        vlow = 1'b0;
        set_pattern(1);
        expect_for(200, FAIL, 2'd3, 1'b0, 1'b0, "cal_fail held");
        write_register(CTRL, 8'h01);
        expect_for(3, FAIL, 2'd3, 1'b0, 1'b0, "cal_fail after enable rewritten");
        write_register(CTRL, 8'h15);
        expect_for(3, FAIL, 2'd3, 1'b0, 1'b0, "cal_fail after manual written");
        set_pattern(0);
        vhigh = 1'b1;
        write_register(CTRL, 8'h21);
        expect_for(1, PARK, 2'd0, 1'b0, 1'b0, "restart from cal_fail");

        // vhigh in band 0 fails at trial edge 96, and a gap before edge 33 is not counted
        expect_park_then_trial(2'd0, 1'b0, "vhigh");
        expect_for(29, TRIAL, 2'd0, 1'b0, 1'b0, "vhigh, early");
        vhigh = 1'b0;
        next_edge();
        vhigh = 1'b1;
        expect_state(TRIAL, 2'd0, 1'b0, 1'b0, "vhigh gap for trial edge 32");
        expect_for(65, TRIAL, 2'd0, 1'b0, 1'b0, "vhigh window");
        expect_for(1, FAIL, 2'd0, 1'b0, 1'b0, "vhigh persists in band 0");

        // A gap at trial edge 33 leaves the trial to time out at edge 128
        write_register(CTRL, 8'h21);
        expect_for(1, PARK, 2'd0, 1'b0, 1'b0, "restart for timeout");
        expect_park_then_trial(2'd0, 1'b0, "timeout");
        expect_for(30, TRIAL, 2'd0, 1'b0, 1'b0, "timeout, early");
        vhigh = 1'b0;
        next_edge();
        vhigh = 1'b1;
        expect_state(TRIAL, 2'd0, 1'b0, 1'b0, "vhigh gap for trial edge 33");
        expect_for(96, TRIAL, 2'd0, 1'b0, 1'b0, "timeout, late");
        expect_for(1, FAIL, 2'd0, 1'b0, 1'b0, "trial timed out");

        // vhigh in band 1 only times out
        write_register(CTRL, 8'h21);
        vhigh = 1'b0;
        vlow = 1'b1;
        expect_for(1, PARK, 2'd0, 1'b0, 1'b0, "restart for band 1");
        expect_park_then_trial(2'd0, 1'b0, "band 1 vhigh, band 0");
        vlow = 1'b0;
        vhigh = 1'b1;
        expect_for(1, TRIAL, 2'd0, 1'b0, 1'b0, "band 1 vhigh, band 0 vlow");
        expect_for(1, PARK, 2'd1, 1'b0, 1'b0, "band 1 vhigh, band 0 rejected");
        expect_park_then_trial(2'd1, 1'b0, "band 1 vhigh");
        expect_for(127, TRIAL, 2'd1, 1'b0, 1'b0, "band 1 vhigh, trial");
        expect_for(1, FAIL, 2'd1, 1'b0, 1'b0, "band 1 vhigh, timed out");

        // Manual mode arms at once and never fails
        write_register(CTRL, 8'h35);
        expect_state(FAIL, 2'd1, 1'b0, 1'b0, "manual restart written");
        expect_for(200, MANUAL, 2'd2, 1'b0, 1'b0, "manual band 2, vhigh");
        vhigh = 1'b0;
        set_pattern(1);
        expect_for(33, MANUAL, 2'd2, 1'b0, 1'b0, "manual, good");
        expect_for(1, MANUAL, 2'd2, 1'b1, 1'b0, "manual locked");

        // Manual loss of lock stays armed and relocks
        vlow = 1'b1;
        next_edge();
        vlow = 1'b0;
        expect_state(MANUAL, 2'd2, 1'b1, 1'b0, "manual, one vlow sampled");
        expect_for(1, MANUAL, 2'd2, 1'b1, 1'b0, "manual, vlow in the synchroniser");
        expect_for(1, MANUAL, 2'd2, 1'b0, 1'b1, "manual, lock lost");
        expect_for(31, MANUAL, 2'd2, 1'b0, 1'b1, "manual, good again");
        expect_for(1, MANUAL, 2'd2, 1'b1, 1'b1, "manual relocked");

        // Manual restart and band change both restart the count
        write_register(CTRL, 8'h35);
        expect_state(MANUAL, 2'd2, 1'b1, 1'b1, "manual restart written");
        expect_for(1, MANUAL, 2'd2, 1'b0, 1'b0, "manual restart");
        expect_for(31, MANUAL, 2'd2, 1'b0, 1'b0, "manual restart, good");
        expect_for(1, MANUAL, 2'd2, 1'b1, 1'b0, "locked after manual restart");
        write_register(CTRL, 8'h0D);
        expect_state(MANUAL, 2'd2, 1'b1, 1'b0, "band 1 written");
        expect_for(1, MANUAL, 2'd1, 1'b0, 1'b0, "manual band 1");
        expect_for(31, MANUAL, 2'd1, 1'b0, 1'b0, "manual band 1, good");
        expect_for(1, MANUAL, 2'd1, 1'b1, 1'b0, "manual band 1 locked");

        // LOCKCFG counts: lock after 4 good, loss on 1 bad
        write_register(LOCKCFG, 8'h03);
        expect_register(LOCKCFG, 8'h03, "LOCKCFG");
        set_pattern(0);
        next_edge();
        set_pattern(1);
        expect_state(MANUAL, 2'd1, 1'b1, 1'b0, "one bad sampled");
        expect_for(1, MANUAL, 2'd1, 1'b1, 1'b0, "one bad in the synchroniser");
        expect_for(1, MANUAL, 2'd1, 1'b0, 1'b1, "lock lost on one bad");
        expect_for(3, MANUAL, 2'd1, 1'b0, 1'b1, "short count, good");
        expect_for(1, MANUAL, 2'd1, 1'b1, 1'b1, "locked on the short count");
        write_register(LOCKCFG, 8'h7F);

        // Disable from manual lock
        write_register(CTRL, 8'h00);
        expect_for(1, IDLE, 2'd0, 1'b0, 1'b0, "disabled from manual");

        // Hold has no timeout and ignores vlow
        write_register(CTRL, 8'h01);
        expect_for(1, PARK, 2'd0, 1'b0, 1'b0, "enable for hold");
        expect_park_then_trial(2'd0, 1'b0, "hold");
        expect_for(31, TRIAL, 2'd0, 1'b0, 1'b0, "hold, good");
        expect_for(1, LOCKED, 2'd0, 1'b1, 1'b0, "hold, locked");
        vlow = 1'b1;
        expect_for(2, LOCKED, 2'd0, 1'b1, 1'b0, "hold, vlow sampled");
        expect_for(200, HOLD, 2'd0, 1'b0, 1'b1, "hold, vlow");
        vlow = 1'b0;
        expect_for(33, HOLD, 2'd0, 1'b0, 1'b1, "hold, good again");
        expect_for(1, LOCKED, 2'd0, 1'b1, 1'b1, "hold, relocked");

        $display("sequence_errors = %0d", errors);
        $finish;
    end

endmodule
