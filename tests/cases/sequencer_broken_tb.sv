`timescale 1ns / 1ps

// Bench that does not compile, for the runner's tests
module sequencer_tb;
    initial begin
        failures = ;
    end
endmodule
