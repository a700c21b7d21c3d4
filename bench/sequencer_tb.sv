`timescale 1ns / 1ps

// Votes of one part as the sequencer takes them
module vote_monitor (
    input logic clk,
    input logic strobe,
    input logic ref_sel,
    input logic cmp
);

    int low_strobes, high_strobes;
    int low_votes, high_votes;
    int low_ones, high_ones;
    int unknown_votes;
    logic [4:0] low_pattern, high_pattern;

    task automatic clear();
        low_strobes = 0;
        high_strobes = 0;
        low_votes = 0;
        high_votes = 0;
        low_ones = 0;
        high_ones = 0;
        low_pattern = '0;
        high_pattern = '0;
        unknown_votes = 0;
    endtask

    initial clear();

    always @(posedge strobe)
        if (ref_sel === 1'b1) high_strobes++;
        else low_strobes++;

    // The sequencer takes cmp on the clock edge that ends each strobe. This
    // block runs before that edge's updates, so strobe and cmp read here are
    // the values the flops see. The patterns print the first vote leftmost.
    always @(posedge clk) begin
        if (strobe === 1'b1) begin
            if ($isunknown(cmp)) unknown_votes++;
            if (ref_sel === 1'b1) begin
                high_pattern = {high_pattern[3:0], cmp};
                high_votes++;
                high_ones += cmp === 1'b1;
            end else begin
                low_pattern = {low_pattern[3:0], cmp};
                low_votes++;
                low_ones += cmp === 1'b1;
            end
        end
    end

endmodule

module sequencer_tb;

    // references from bench/refs.inc, given by the runner
    parameter real VREF_LO_MV = 0.0;
    parameter real VREF_HI_MV = 0.0;
    // The second part's comparator is noisy enough to get single votes wrong
    // inside the window, which its majority must outvote.
    parameter real NOISY_COMPARATOR_V = 0.018;
    parameter int NOISY_SEED = 2;

    localparam real VREF_CM = 0.5;
    localparam int VOTES = 5;
    localparam int MAJORITY = 3;
    // clock edges from the start pulse's rising edge to the edge that raises done
    localparam int DONE_EDGES = 35;
    localparam int SCREEN_LIMIT = 100;
    localparam int CYCLE_LIMIT = 20000;

    // Tester
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic test_en = 1'b0;
    logic pdn = 1'b0;
    real tone_emf = 0.0;
    real vref_cm = VREF_CM;
    real vref_lo = VREF_CM + VREF_LO_MV * 1.0e-3;
    real vref_hi = VREF_CM + VREF_HI_MV * 1.0e-3;

    always #5 clk = ~clk;

    // Part with the model's own comparator
    logic cmp, ref_sel, strobe, det_clear, done, pass;
    real rfout, vdiff, noise_density;

    bagwick_model model (
        .tone_emf, .vref_lo, .vref_hi, .vref_cm, .pdn, .test_en, .ref_sel, .strobe, .det_clear,
        .rfout, .vdiff, .noise_density, .cmp
    );

    sequencer dut (.clk, .rst_n, .start, .test_en, .pdn, .cmp, .ref_sel, .strobe, .det_clear, .done, .pass);

    vote_monitor monitor (.clk, .strobe, .ref_sel, .cmp);

    // Part with the noisy comparator
    logic noisy_cmp, noisy_ref_sel, noisy_strobe, noisy_det_clear, noisy_done, noisy_pass;
    real noisy_rfout, noisy_vdiff, noisy_noise_density;

    bagwick_model #(
        .COMPARATOR_NOISE_V(NOISY_COMPARATOR_V),
        .SEED(NOISY_SEED)
    ) noisy_model (
        .tone_emf, .vref_lo, .vref_hi, .vref_cm, .pdn, .test_en,
        .ref_sel(noisy_ref_sel), .strobe(noisy_strobe), .det_clear(noisy_det_clear),
        .rfout(noisy_rfout), .vdiff(noisy_vdiff), .noise_density(noisy_noise_density), .cmp(noisy_cmp)
    );

    sequencer noisy_dut (
        .clk, .rst_n, .start, .test_en, .pdn, .cmp(noisy_cmp),
        .ref_sel(noisy_ref_sel), .strobe(noisy_strobe), .det_clear(noisy_det_clear),
        .done(noisy_done), .pass(noisy_pass)
    );

    vote_monitor noisy_monitor (.clk, .strobe(noisy_strobe), .ref_sel(noisy_ref_sel), .cmp(noisy_cmp));

    // Counts
    int failures = 0;
    int checks = 0;
    int cycle = 0;
    int done_rises = 0;
    int done_cycle = 0;
    int noisy_done_rises = 0;
    int wrong_votes = 0;
    int noisy_votes = 0;

    // The bench ends itself after a fixed number of cycles, without the
    // failure count, so that a hung screen reads as a broken run.
    always @(posedge clk) begin
        cycle++;
        if (cycle > CYCLE_LIMIT) begin
            $display("watchdog: no end after %0d cycles", CYCLE_LIMIT);
            $finish;
        end
    end

    always @(posedge done) begin
        done_rises++;
        done_cycle = cycle;
    end

    always @(posedge noisy_done) noisy_done_rises++;

    task automatic check(input string what, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s (at %0t)", what, $time);
        end
    endtask

    // Tone for an output level
    // The tester's emf that gives out_dbm at rfout through the model's own
    // gain in test mode, found by bisection below the cubic's peak.
    function automatic real output_amplitude(input real out_dbm);
        return $sqrt(2.0 * 50.0 * 1.0e-3 * 10.0 ** (out_dbm / 10.0));
    endfunction

    function automatic real emf_for_output(input real out_dbm);
        real gain, cubic, low, high, middle, target;
        gain = model.A1 * model.TEST_GAIN;
        cubic = 0.75 * model.A3 * model.TEST_GAIN;
        target = output_amplitude(out_dbm);
        low = 0.0;
        high = cubic < 0.0 ? $sqrt(-gain / (3.0 * cubic)) : 1.0;
        repeat (80) begin
            middle = 0.5 * (low + high);
            if (gain * middle + cubic * middle ** 3 < target) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real power_dbm(input real amplitude);
        return 10.0 * $log10(amplitude ** 2 / (2.0 * 50.0) / 1.0e-3);
    endfunction

    function automatic bit majority_of(input int ones);
        return ones >= MAJORITY;
    endfunction

    task automatic pulse_start(output int rose);
        @(negedge clk);
        start = 1'b1;
        rose = cycle;
        repeat (3) @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_for_done(input int rises_before, input int started);
        while (done_rises == rises_before && cycle - started < SCREEN_LIMIT) @(negedge clk);
    endtask

    // One part's screen against its votes
    task automatic check_part(input string part, input string where, input logic part_pass, input int expected,
                              input int low_strobes, input int high_strobes, input int low_votes,
                              input int high_votes, input int low_ones, input int high_ones,
                              input int unknown_votes);
        bit computed;
        computed = majority_of(low_ones) && !majority_of(high_ones);
        check($sformatf("%s %s: %0d low strobes, expected %0d", part, where, low_strobes, VOTES),
              low_strobes == VOTES);
        check($sformatf("%s %s: %0d high strobes, expected %0d", part, where, high_strobes, VOTES),
              high_strobes == VOTES);
        check($sformatf("%s %s: %0d low votes taken", part, where, low_votes), low_votes == VOTES);
        check($sformatf("%s %s: %0d high votes taken", part, where, high_votes), high_votes == VOTES);
        check($sformatf("%s %s: %0d unknown votes", part, where, unknown_votes), unknown_votes == 0);
        check($sformatf("%s %s: pass %b, its votes give %b", part, where, part_pass, computed), part_pass === computed);
        if (expected >= 0)
            check($sformatf("%s %s: pass %b, expected %0d", part, where, part_pass, expected),
                  part_pass === 1'(expected));
    endtask

    // Screen at an output level
    // expected is the pass bit of a level inside or outside the window, or -1
    // at an edge, where only the votes decide. The noisy part is held to it
    // only in its own case, because its single votes are meant to go wrong.
    task automatic screen(input real out_dbm, input int expected, input bit noisy_case = 1'b0);
        int started, rises_before, noisy_rises_before, edges;
        string where;
        real low_vdiff;
        where = $sformatf("at %.2f dBm", out_dbm);
        tone_emf = emf_for_output(out_dbm);
        #1;
        check($sformatf("tone %s: rfout reads %.3f dBm", where, power_dbm(rfout)),
              power_dbm(rfout) > out_dbm - 0.01 && power_dbm(rfout) < out_dbm + 0.01);
        monitor.clear();
        noisy_monitor.clear();
        rises_before = done_rises;
        noisy_rises_before = noisy_done_rises;

        pulse_start(started);
        @(posedge strobe);
        low_vdiff = vdiff;
        wait_for_done(rises_before, started);
        edges = done_cycle - started;
        check($sformatf("screen %s: done rose", where), done_rises == rises_before + 1);
        check($sformatf("screen %s: done %0d edges after start, expected %0d", where, edges, DONE_EDGES),
              edges == DONE_EDGES);
        @(negedge clk);
        check($sformatf("screen %s: noisy part's done with the other", where),
              noisy_done_rises == noisy_rises_before + 1 && noisy_done === 1'b1);
        check($sformatf("screen %s: idle outputs after done", where),
              det_clear === 1'b1 && strobe === 1'b0 && ref_sel === 1'b0);

        check_part("quiet part", where, pass, expected, monitor.low_strobes, monitor.high_strobes,
                   monitor.low_votes, monitor.high_votes, monitor.low_ones, monitor.high_ones,
                   monitor.unknown_votes);
        check_part("noisy part", where, noisy_pass, noisy_case ? expected : -1, noisy_monitor.low_strobes,
                   noisy_monitor.high_strobes, noisy_monitor.low_votes, noisy_monitor.high_votes,
                   noisy_monitor.low_ones, noisy_monitor.high_ones, noisy_monitor.unknown_votes);
        if (noisy_case && expected == 1) begin
            wrong_votes += (VOTES - noisy_monitor.low_ones) + noisy_monitor.high_ones;
            noisy_votes += 2 * VOTES;
        end

        $display("screen %s (tester %.2f dBm): vdiff %.2f mV at the first strobe, done after %0d edges",
                 where, power_dbm(tone_emf / 2.0), low_vdiff * 1.0e3, edges);
        $display("    quiet votes low %b high %b pass %b, noisy votes low %b high %b pass %b",
                 monitor.low_pattern, monitor.high_pattern, pass,
                 noisy_monitor.low_pattern, noisy_monitor.high_pattern, noisy_pass);
        repeat (5) @(negedge clk);
    endtask

    // Toggle counts in power-down
    int toggles = 0;
    int gated_toggles = 0;
    bit counting = 1'b0;

    always @(ref_sel, strobe, det_clear, done, pass, cmp, noisy_ref_sel, noisy_strobe, noisy_det_clear,
             noisy_done, noisy_pass, noisy_cmp)
        if (counting) toggles++;

    always @(dut.gated_clock, noisy_dut.gated_clock) if (counting) gated_toggles++;

    int started;
    int ignored;
    int rises_before;
    int strobes_before;

    initial begin
        if (!(VREF_LO_MV > 0.0 && VREF_HI_MV > VREF_LO_MV)) begin
            $display("FAIL references not given (vref_lo_mv %.4f, vref_hi_mv %.4f)", VREF_LO_MV, VREF_HI_MV);
            failures++;
        end
        $display("vref_lo %.4f V, vref_hi %.4f V, vref_cm %.4f V, noisy comparator %.1f mV rms, seed %0d",
                 vref_lo, vref_hi, vref_cm, NOISY_COMPARATOR_V * 1.0e3, NOISY_SEED);

        // Reset and test mode
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        test_en = 1'b1;
        repeat (10) @(negedge clk);
        check("det_clear high before start", det_clear === 1'b1 && noisy_det_clear === 1'b1);
        check("done low before start", done === 1'b0 && noisy_done === 1'b0);

        // Inside and outside the window
        screen(-13.0, 1);
        screen(-14.0, 1);
        screen(-12.0, 1);
        screen(-18.0, 0);
        screen(-8.0, 0);

        // Edges
        repeat (3) begin
            screen(-15.0, -1);
            screen(-11.0, -1);
        end

        // Noisy comparator inside the window
        repeat (16) screen(-13.0, 1, 1'b1);
        $display("noisy part: %0d of %0d votes wrong at -13 dBm", wrong_votes, noisy_votes);
        check("noisy part got some votes wrong", wrong_votes > 0);

        // Start while a screen runs
        tone_emf = emf_for_output(-13.0);
        monitor.clear();
        rises_before = done_rises;
        pulse_start(started);
        repeat (15) @(negedge clk);
        check("second start lands while strobing", strobe === 1'b1 || monitor.low_strobes > 0);
        pulse_start(ignored);
        wait_for_done(rises_before, started);
        check($sformatf("second start: done %0d edges after the first, expected %0d", done_cycle - started,
                        DONE_EDGES), done_cycle - started == DONE_EDGES);
        repeat (60) @(negedge clk);
        check($sformatf("second start: %0d done rises, expected 1", done_rises - rises_before),
              done_rises == rises_before + 1);
        check($sformatf("second start: %0d low and %0d high strobes", monitor.low_strobes, monitor.high_strobes),
              monitor.low_strobes == VOTES && monitor.high_strobes == VOTES);
        check("second start: pass held", pass === 1'b1 && done === 1'b1);

        // test_en falling
        test_en = 1'b0;
        repeat (4) @(negedge clk);
        check("test_en low after done: done and pass low", done === 1'b0 && pass === 1'b0);
        test_en = 1'b1;
        repeat (4) @(negedge clk);

        monitor.clear();
        rises_before = done_rises;
        pulse_start(ignored);
        repeat (17) @(negedge clk);
        check("test_en falls while strobing", strobe === 1'b1 || monitor.low_strobes > 0);
        test_en = 1'b0;
        repeat (4) @(negedge clk);
        check($sformatf("test_en low mid-screen: done %b det_clear %b strobe %b ref_sel %b", done, det_clear, strobe,
                        ref_sel), done === 1'b0 && det_clear === 1'b1 && strobe === 1'b0 && ref_sel === 1'b0);
        strobes_before = monitor.low_strobes + monitor.high_strobes;
        repeat (60) @(negedge clk);
        check("test_en low mid-screen: no done and no strobe after",
              done_rises == rises_before && monitor.low_strobes + monitor.high_strobes == strobes_before
              && done === 1'b0);
        test_en = 1'b1;
        repeat (4) @(negedge clk);
        screen(-13.0, 1);

        // Power-down with clk running
        pulse_start(ignored);
        repeat (20) @(negedge clk);
        #2 pdn = 1'b1;
        #1 counting = 1'b1;
        check($sformatf("pdn: reset outputs (det_clear %b done %b pass %b strobe %b ref_sel %b cmp %b)",
                        det_clear, done, pass, strobe, ref_sel, cmp),
              det_clear === 1'b1 && done === 1'b0 && pass === 1'b0 && strobe === 1'b0 && ref_sel === 1'b0
              && cmp === 1'b0);
        repeat (10) @(negedge clk);
        pulse_start(ignored);
        repeat (10) @(negedge clk);
        test_en = 1'b0;
        repeat (5) @(negedge clk);
        test_en = 1'b1;
        rst_n = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        pulse_start(ignored);
        repeat (40) @(negedge clk);
        counting = 1'b0;
        check($sformatf("pdn: %0d output toggles with clk running", toggles), toggles == 0);
        check($sformatf("pdn: %0d gated clock toggles with clk running", gated_toggles), gated_toggles == 0);
        check("pdn: outputs still at reset", det_clear === 1'b1 && done === 1'b0 && strobe === 1'b0);

        pdn = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        screen(-13.0, 1);
        screen(-18.0, 0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
