`timescale 1ns / 1ps

// Smoke test of the sequencer RTL in Icarus
module sequencer_smoke_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic test_en = 1'b0;
    logic pdn = 1'b0;
    logic cmp = 1'b0;
    logic ref_sel, strobe, det_clear, done, pass;

    int failures = 0;
    int strobe_count = 0;
    logic [4:0] low_pattern;
    logic [4:0] high_pattern;

    sequencer dut (.*);

    always #5 clk = ~clk;

    // Comparator model
    // cmp follows the pattern bit of the current strobe 3 ns after it rises,
    // the slowest decision the comparator is allowed.
    always @(posedge strobe) begin
        #3;
        cmp = ref_sel ? high_pattern[strobe_count % 5] : low_pattern[strobe_count % 5];
        strobe_count = strobe_count + 1;
    end

    task automatic check(input string name, input logic actual, input logic expected);
        if (actual !== expected) begin
            failures++;
            $display("FAIL %s: %b, expected %b at %0t", name, actual, expected, $time);
        end
    endtask

    task automatic screen(input logic [4:0] low, input logic [4:0] high, input logic expected);
        realtime started;
        low_pattern = low;
        high_pattern = high;
        strobe_count = 0;
        @(negedge clk);
        #2 start = 1'b1;
        started = $realtime;
        #20 start = 1'b0;
        wait (done === 1'b0);
        wait (done === 1'b1);
        $display("screen %b/%b: pass %b, done %0.1f ns after start", low, high, pass,
                 $realtime - started);
        if ($realtime - started > 400.0) begin
            failures++;
            $display("FAIL screen longer than 400 ns");
        end
        check("pass", pass, expected);
        check("det_clear after screen", det_clear, 1'b1);
        check("strobes", strobe_count == 10, 1'b1);
        #30;
    endtask

    initial begin
        // Reset values
        // The flops see the reset level at the first clock edge, because no
        // edge of rst_n arrives at time zero.
        #8;
        check("done in reset", done, 1'b0);
        check("pass in reset", pass, 1'b0);
        check("det_clear in reset", det_clear, 1'b1);
        #32 rst_n = 1'b1;
        test_en = 1'b1;
        #50;

        // Screens
        screen(5'b11111, 5'b00000, 1'b1);
        screen(5'b10110, 5'b01001, 1'b1);
        screen(5'b00100, 5'b00000, 1'b0);
        screen(5'b11111, 5'b11100, 1'b0);

        // Start while running
        low_pattern = 5'b11111;
        high_pattern = 5'b00000;
        strobe_count = 0;
        #2 start = 1'b1;
        #20 start = 1'b0;
        #150 start = 1'b1;
        #20 start = 1'b0;
        wait (done === 1'b1);
        #400;
        check("second start ignored", strobe_count == 10, 1'b1);
        check("pass held", pass, 1'b1);

        // test_en falling
        test_en = 1'b0;
        #40;
        check("done after test_en", done, 1'b0);
        check("pass after test_en", pass, 1'b0);
        check("det_clear after test_en", det_clear, 1'b1);
        test_en = 1'b1;
        #40;
        start = 1'b1;
        #20 start = 1'b0;
        #100 test_en = 1'b0;
        #40;
        check("abort strobe", strobe, 1'b0);
        check("abort ref_sel", ref_sel, 1'b0);
        check("abort done", done, 1'b0);
        #400;
        check("no done after abort", done, 1'b0);

        // Asynchronous reset
        #3 rst_n = 1'b0;
        #1;
        check("done in reset", done, 1'b0);
        check("pass in reset", pass, 1'b0);
        #20 rst_n = 1'b1;
        #40;

        // Power-down
        test_en = 1'b1;
        pdn = 1'b1;
        #3;
        check("det_clear in power-down", det_clear, 1'b1);
        check("clock gated", dut.gated_clock, 1'b0);
        start = 1'b1;
        #20 start = 1'b0;
        #200;
        check("no screen in power-down", det_clear, 1'b1);
        pdn = 1'b0;
        #50;
        screen(5'b11111, 5'b00000, 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
