`timescale 1ns / 1ps

// Unknown outputs of the sequencer and the model's comparator after each way of reset
module sequencer_reset_tb;

    parameter real VREF_LO_MV = 0.0;
    parameter real VREF_HI_MV = 0.0;

    localparam real VREF_CM = 0.5;
    // Site 0 powers on into rst_n low, site 1 into pdn high with rst_n still
    // unknown. Later resets drive both sites alike.
    localparam int SITES = 2;

    logic clk = 1'b0;
    bit clock_running = 1'b1;
    real tone_emf = 0.0;
    real vref_cm = VREF_CM;
    real vref_lo = VREF_CM + VREF_LO_MV * 1.0e-3;
    real vref_hi = VREF_CM + VREF_HI_MV * 1.0e-3;

    // x from power-on until the tester drives them
    logic [SITES-1:0] rst_n;
    logic [SITES-1:0] start;
    logic [SITES-1:0] test_en;
    logic [SITES-1:0] pdn;

    logic [SITES-1:0] ref_sel, strobe, det_clear, done, pass, cmp;

    always #5 clk = clock_running ? ~clk : 1'b0;

    for (genvar site = 0; site < SITES; site++) begin : sites
        real rfout, vdiff, noise_density;

        bagwick_model model (
            .tone_emf, .vref_lo, .vref_hi, .vref_cm, .pdn(pdn[site]), .test_en(test_en[site]),
            .ref_sel(ref_sel[site]), .strobe(strobe[site]), .det_clear(det_clear[site]),
            .rfout, .vdiff, .noise_density, .cmp(cmp[site])
        );

        sequencer dut (
            .clk, .rst_n(rst_n[site]), .start(start[site]), .test_en(test_en[site]), .pdn(pdn[site]),
            .cmp(cmp[site]), .ref_sel(ref_sel[site]), .strobe(strobe[site]), .det_clear(det_clear[site]),
            .done(done[site]), .pass(pass[site])
        );
    end

    int unknown_outputs = 0;
    int samples = 0;

    task automatic look(input string after);
        logic [5:0] outputs;
        string names[6] = '{"cmp", "pass", "done", "det_clear", "strobe", "ref_sel"};
        samples++;
        for (int site = 0; site < SITES; site++) begin
            outputs = {ref_sel[site], strobe[site], det_clear[site], done[site], pass[site], cmp[site]};
            for (int bit_index = 0; bit_index < 6; bit_index++)
                if ($isunknown(outputs[bit_index])) begin
                    unknown_outputs++;
                    $display("UNKNOWN site %0d %s = %b, %s (at %0t)", site, names[bit_index], outputs[bit_index],
                             after, $time);
                end
        end
    endtask

    function automatic int unknown_bits();
        logic [6*SITES-1:0] outputs;
        int count = 0;
        outputs = {ref_sel, strobe, det_clear, done, pass, cmp};
        for (int bit_index = 0; bit_index < 6 * SITES; bit_index++) count += $isunknown(outputs[bit_index]);
        return count;
    endfunction

    // Looks at several times after an event
    task automatic look_after(input string event_name);
        #1 look({event_name, ", 1 ns after"});
        #14 look({event_name, ", 15 ns after"});
        #30 look({event_name, ", 45 ns after"});
        #60 look({event_name, ", 105 ns after"});
    endtask

    // A screen with looks at every clock cycle
    task automatic screen_looking(input string name);
        @(negedge clk);
        start = '1;
        repeat (3) @(negedge clk);
        start = '0;
        repeat (40) begin
            @(negedge clk);
            look({name, " screen"});
        end
    endtask

    task automatic start_screen();
        @(negedge clk);
        start = '1;
        repeat (3) @(negedge clk);
        start = '0;
    endtask

    initial begin
        if (!(VREF_LO_MV > 0.0 && VREF_HI_MV > VREF_LO_MV)) begin
            $display("UNKNOWN references not given (vref_lo_mv %.4f, vref_hi_mv %.4f)", VREF_LO_MV, VREF_HI_MV);
            unknown_outputs++;
        end
        tone_emf = 0.0299;

        // Power-on with the inputs unknown and clk running
        repeat (5) @(negedge clk);
        $display("unknown output bits before reset (not counted): %0d of %0d", unknown_bits(), 6 * SITES);
        rst_n[0] = 1'b0;
        pdn[0] = 1'b0;
        test_en[0] = 1'b0;
        start[0] = 1'b0;
        pdn[1] = 1'b1;
        look_after("power-on reset (site 0 rst_n low, site 1 pdn high with the rest unknown)");
        rst_n[1] = 1'b0;
        test_en[1] = 1'b0;
        start[1] = 1'b0;
        pdn[1] = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = '1;
        look_after("power-on reset released");
        test_en = '1;
        look_after("test_en raised");
        screen_looking("first");

        // rst_n low mid-screen with clk running
        start_screen();
        repeat (15) @(negedge clk);
        #2 rst_n = '0;
        look_after("rst_n low mid-screen");
        rst_n = '1;
        look_after("rst_n released");
        screen_looking("after rst_n");

        // rst_n low with clk stopped
        start_screen();
        repeat (25) @(negedge clk);
        clock_running = 1'b0;
        #20 rst_n = '0;
        look_after("rst_n low with clk stopped");
        rst_n = '1;
        look_after("rst_n released with clk stopped");
        clock_running = 1'b1;
        look_after("clk restarted");
        screen_looking("after the stopped clock");

        // pdn high mid-screen
        start_screen();
        repeat (20) @(negedge clk);
        #3 pdn = '1;
        look_after("pdn high mid-screen");
        start_screen();
        look_after("start in power-down");
        pdn = '0;
        look_after("pdn low");
        screen_looking("after pdn");

        // test_en low in power-down, then both raised together
        pdn = '1;
        test_en = '0;
        look_after("pdn high with test_en low");
        pdn = '0;
        test_en = '1;
        look_after("pdn low with test_en raised");
        screen_looking("after the wake");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
