`timescale 1ns / 1ps

// Bench that never ends, for the runner's time-out
module sequencer_tb;
    parameter real VREF_LO_MV = 0.0;
    parameter real VREF_HI_MV = 0.0;
    logic clk = 1'b0;
    always #5 clk = ~clk;
endmodule
