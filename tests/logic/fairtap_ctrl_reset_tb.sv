// Reset and register test of fairtap_ctrl for Icarus

`timescale 1ns / 1ps

module fairtap_ctrl_reset_tb;

    localparam real HALF_PERIOD = 8.0;

    localparam logic [7:0] ID_VALUE     = 8'hD1;
    localparam logic [7:0] LOCKCFG_INIT = 8'h7F;

    localparam logic [2:0] STATE_IDLE   = 3'd0;
    localparam logic [2:0] STATE_PARK   = 3'd1;
    localparam logic [2:0] STATE_TRIAL  = 3'd2;
    localparam logic [2:0] STATE_MANUAL = 3'd3;

    logic       clk_half;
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

    int reset_unknowns = 0;
    int failures = 0;
    bit clock_running = 0;
    bit analog_toggling = 0;

    fairtap_ctrl dut (.*);

    // Clock and analog inputs
    always begin
        #(HALF_PERIOD);
        if (clock_running)
            clk_half = !clk_half;
    end

    always begin
        #3.1;
        if (analog_toggling)
            {vguard, s17, s15, s11, s5, s4, vhigh, vlow} = 8'($urandom);
    end

    // Checks
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    task automatic count_unknowns(input string where);
        logic [5:0] line_outputs;
        line_outputs = {band, park, arm, lock, cal_fail};
        for (int i = 0; i < 6; i++) begin
            if ($isunknown(line_outputs[i])) begin
                reset_unknowns++;
                $display("UNKNOWN at %0t ns: %s, line output bit %0d", $time, where, i);
            end
        end
        for (int a = 0; a < 4; a++) begin
            addr = 2'(a);
            #0.1;
            for (int i = 0; i < 8; i++) begin
                if ($isunknown(rdata[i])) begin
                    reset_unknowns++;
                    $display("UNKNOWN at %0t ns: %s, rdata[%0d] at address %0d", $time, where, i, a);
                end
            end
        end
        addr = 'x;
    endtask

    task automatic check_parked(input string where);
        check(park === 1'b1, $sformatf("%s: park is %b, expected 1", where, park));
        check(arm === 1'b0, $sformatf("%s: arm is %b, expected 0", where, arm));
    endtask

    task automatic check_line(input logic [1:0] band_expected, input logic park_expected,
                              input logic arm_expected, input string where);
        check(band === band_expected && park === park_expected && arm === arm_expected,
              $sformatf("%s: band %b park %b arm %b, expected %b %b %b", where,
                        band, park, arm, band_expected, park_expected, arm_expected));
        check(lock === 1'b0 && cal_fail === 1'b0,
              $sformatf("%s: lock %b cal_fail %b, expected 0 0", where, lock, cal_fail));
    endtask

    // Register port
    task automatic write_register(input logic [1:0] address, input logic [7:0] value);
        @(negedge clk_half);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(posedge clk_half);
        #1;
        we    = 1'b0;
        wdata = 8'h00;
    endtask

    task automatic read_register(input logic [1:0] address, output logic [7:0] value);
        @(negedge clk_half);
        addr = address;
        #1;
        value = rdata;
    endtask

    task automatic expect_register(input logic [1:0] address, input logic [7:0] expected,
                                   input string name);
        logic [7:0] value;
        read_register(address, value);
        check(value === expected, $sformatf("%s reads %h, expected %h", name, value, expected));
    endtask

    // Reads without waiting for a clock edge
    task automatic peek_register(input logic [1:0] address, input logic [7:0] expected,
                                 input string name);
        addr = address;
        #0.1;
        check(rdata === expected, $sformatf("%s reads %h, expected %h", name, rdata, expected));
    endtask

    task automatic next_edge();
        @(posedge clk_half);
        #1;
    endtask

    // Automatic start
    // The write lands on one edge, the sequencer parks on the next, and arm
    // must rise exactly eight edges after that.
    task automatic check_start_sequence(input string where);
        next_edge();
        check_line(2'd0, 1'b1, 1'b0, {where, ", entering park"});
        for (int cycle = 1; cycle < 8; cycle++) begin
            next_edge();
            check_line(2'd0, 1'b1, 1'b0, $sformatf("%s, park cycle %0d", where, cycle));
        end
        next_edge();
        check_line(2'd0, 1'b0, 1'b1, {where, ", trial armed"});
    endtask

    initial begin
        logic [7:0] value;

        {clk_half, rst_n, addr, wdata, we} = 'x;
        {vlow, vhigh, vguard, s4, s5, s11, s15, s17} = 'x;

        // Reset with no clock and unknown inputs
        #20;
        rst_n = 1'b0;
        #1;
        check_parked("reset with no clock edge");
        count_unknowns("reset with no clock edge");

        // Reset with a running clock and toggling inputs
        clk_half = 1'b0;
        clock_running = 1;
        analog_toggling = 1;
        repeat (40) begin
            #2.3;
            we = 1'($urandom);
            wdata = 8'($urandom);
        end
        check_parked("reset with a running clock");
        count_unknowns("reset with a running clock");
        {we, wdata} = 'x;
        repeat (4) @(posedge clk_half);
        check_parked("reset with unknown register inputs");
        count_unknowns("reset with unknown register inputs");

        // Release
        analog_toggling = 0;
        {vlow, vhigh, vguard, s4, s5, s11, s15, s17} = '0;
        {addr, wdata, we} = '0;
        @(negedge clk_half);
        rst_n = 1'b1;
        repeat (3) next_edge();
        check_line(2'd0, 1'b1, 1'b0, "disabled after reset");

        // Register port
        expect_register(2'd0, 8'h00, "CTRL after reset");
        expect_register(2'd1, {STATE_IDLE, 5'b0}, "STATUS after reset");
        expect_register(2'd2, LOCKCFG_INIT, "LOCKCFG after reset");
        expect_register(2'd3, ID_VALUE, "ID");

        write_register(2'd2, 8'hA5);
        expect_register(2'd2, 8'hA5, "LOCKCFG after write");
        write_register(2'd2, 8'h5A);
        expect_register(2'd2, 8'h5A, "LOCKCFG after second write");
        write_register(2'd3, 8'h00);
        expect_register(2'd3, ID_VALUE, "ID after write");
        write_register(2'd1, 8'hFF);
        expect_register(2'd1, {STATE_IDLE, 5'b0}, "STATUS after write");
        write_register(2'd0, 8'h1A);
        expect_register(2'd0, 8'h1A, "CTRL with enable low");
        check_line(2'd0, 1'b1, 1'b0, "disabled with manual bits set");

        // Restart bit clears itself
        write_register(2'd0, 8'h20);
        peek_register(2'd0, 8'h20, "CTRL just after restart write");
        next_edge();
        expect_register(2'd0, 8'h00, "CTRL after restart cleared");

        // Manual mode
        write_register(2'd0, 8'h15);
        next_edge();
        check_line(2'd2, 1'b0, 1'b1, "manual band 2");
        expect_register(2'd1, {STATE_MANUAL, 2'd2, 3'b000}, "STATUS in manual band 2");
        write_register(2'd0, 8'h1D);
        next_edge();
        check_line(2'd3, 1'b0, 1'b1, "manual band 3");
        expect_register(2'd0, 8'h1D, "CTRL in manual band 3");

        // Manual to automatic
        write_register(2'd0, 8'h01);
        check_start_sequence("manual to automatic");
        expect_register(2'd1, {STATE_TRIAL, 5'b0}, "STATUS in trial");
        repeat (20) next_edge();
        check_line(2'd0, 1'b0, 1'b1, "trial held");

        // Restart from the trial
        write_register(2'd0, 8'h21);
        check_start_sequence("restart");

        // Disable
        write_register(2'd0, 8'h00);
        next_edge();
        check_line(2'd0, 1'b1, 1'b0, "disabled");
        expect_register(2'd1, {STATE_IDLE, 5'b0}, "STATUS disabled");

        // Enable from idle
        write_register(2'd0, 8'h03);
        check_start_sequence("enable from idle");

        // Reset out of cal_fail
        // A vlow that never clears rejects all four bands, two edges into each trial.
        vlow = 1'b1;
        repeat (40) next_edge();
        check(park === 1'b1 && arm === 1'b0 && cal_fail === 1'b1 && band === 2'd3,
              $sformatf("band search with vlow held: band %b park %b arm %b cal_fail %b, expected 11 1 0 1",
                        band, park, arm, cal_fail));
        @(negedge clk_half);
        rst_n = 1'b0;
        #0.5;
        check_parked("reset in cal_fail");
        check(cal_fail === 1'b0 && band === 2'd0 && lock === 1'b0,
              $sformatf("reset in cal_fail: band %b lock %b cal_fail %b, expected 00 0 0", band, lock, cal_fail));
        peek_register(2'd1, {STATE_IDLE, 5'b0}, "STATUS after reset in cal_fail");
        count_unknowns("reset in cal_fail");
        vlow = 1'b0;
        repeat (2) @(negedge clk_half);
        rst_n = 1'b1;
        repeat (3) next_edge();
        check_line(2'd0, 1'b1, 1'b0, "disabled after reset in cal_fail");

        // Reset while armed with the clock stopped
        write_register(2'd0, 8'h0D);
        next_edge();
        check_line(2'd1, 1'b0, 1'b1, "manual band 1 before reset");
        @(negedge clk_half);
        clock_running = 0;
        #3;
        rst_n = 1'b0;
        #0.5;
        check_parked("reset with the clock stopped");
        check(band === 2'd0, "band not cleared by reset with the clock stopped");
        peek_register(2'd0, 8'h00, "CTRL after reset with the clock stopped");
        peek_register(2'd2, LOCKCFG_INIT, "LOCKCFG after reset with the clock stopped");

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
