`timescale 1ns / 1ps

// Bench that ends without its count, for the runner's tests
module sequencer_tb;
    parameter real VREF_LO_MV = 0.0;
    parameter real VREF_HI_MV = 0.0;
    initial begin
        $display("checks = 1");
        #10 $finish;
    end
endmodule
