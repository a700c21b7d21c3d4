`timescale 1ns / 1ps

// Gain-screen sequencer for the test mode. A start pulse releases the detector
// clear, and after SETTLE cycles the comparator is strobed VOTES times against
// the low reference and, two cycles after the reference switch, VOTES times
// against the high one. The pass bit is set when the low-edge majority reads
// above and the high-edge majority below, and it holds with done until the
// next start or until test_en falls.
module sequencer #(
    parameter int SETTLE = 12,
    parameter int VOTES = 5
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic test_en,
    input  logic pdn,
    input  logic cmp,
    output logic ref_sel,
    output logic strobe,
    output logic det_clear,
    output logic done,
    output logic pass
);

    localparam int MUX_CYCLES = 2;
    localparam int MAJORITY = VOTES / 2 + 1;
    localparam int COUNT_WIDTH = $clog2(SETTLE > VOTES ? SETTLE : VOTES);
    localparam int VOTE_WIDTH = $clog2(VOTES + 1);

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        STROBING,
        SWITCHING
    } state_t;

    // Clock gate
    logic gated_clock;
`ifdef SYNTHESIS
    // The gate is a fixed kit cell rather than inferred logic. Synthesis could
    // otherwise map it to a cell that inverts clk internally, and that node
    // would keep toggling in power-down.
    sky130_fd_sc_hd__and2b_1 clock_gate (
        .A_N(pdn),
        .B  (clk),
        .X  (gated_clock)
    );
`else
    assign gated_clock = clk & ~pdn;
`endif

    // Reset synchroniser
    logic reset_request_n;
    logic [1:0] reset_sync;
    logic reset_n;

    assign reset_request_n = rst_n & ~pdn;

    always_ff @(posedge gated_clock or negedge reset_request_n) begin
        if (!reset_request_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Tester inputs
    logic [1:0] start_sync;
    logic [1:0] test_sync;
    logic start_previous;
    logic start_pulse;
    logic test_enabled;

    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= '0;
            test_sync <= '0;
            start_previous <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            test_sync <= {test_sync[0], test_en};
            start_previous <= start_sync[1];
        end
    end

    assign start_pulse = start_sync[1] & ~start_previous;
    assign test_enabled = test_sync[1];

    // Screen
    state_t state;
    logic [COUNT_WIDTH-1:0] count;
    logic [VOTE_WIDTH-1:0] votes;
    logic [VOTE_WIDTH-1:0] vote_total;
    logic low_above;
    logic majority;

    assign vote_total = votes + VOTE_WIDTH'(cmp);
    assign majority = vote_total >= VOTE_WIDTH'(MAJORITY);

    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            count <= '0;
            votes <= '0;
            low_above <= 1'b0;
            ref_sel <= 1'b0;
            strobe <= 1'b0;
            det_clear <= 1'b1;
            done <= 1'b0;
            pass <= 1'b0;
        end else if (!test_enabled) begin
            state <= IDLE;
            count <= '0;
            votes <= '0;
            low_above <= 1'b0;
            ref_sel <= 1'b0;
            strobe <= 1'b0;
            det_clear <= 1'b1;
            done <= 1'b0;
            pass <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_pulse) begin
                        state <= SETTLING;
                        count <= '0;
                        det_clear <= 1'b0;
                        done <= 1'b0;
                        pass <= 1'b0;
                    end
                end

                SETTLING: begin
                    if (count == COUNT_WIDTH'(SETTLE - 1)) begin
                        state <= STROBING;
                        count <= '0;
                        strobe <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // cmp is sampled on the edge that ends each strobe, one period
                // after the comparator decided on the rising edge.
                STROBING: begin
                    if (!strobe) begin
                        strobe <= 1'b1;
                    end else if (count != COUNT_WIDTH'(VOTES - 1)) begin
                        strobe <= 1'b0;
                        count <= count + 1'b1;
                        votes <= vote_total;
                    end else begin
                        strobe <= 1'b0;
                        count <= '0;
                        votes <= '0;
                        if (!ref_sel) begin
                            state <= SWITCHING;
                            low_above <= majority;
                            ref_sel <= 1'b1;
                        end else begin
                            state <= IDLE;
                            ref_sel <= 1'b0;
                            det_clear <= 1'b1;
                            done <= 1'b1;
                            pass <= low_above & ~majority;
                        end
                    end
                end

                SWITCHING: begin
                    if (count == COUNT_WIDTH'(MUX_CYCLES - 1)) begin
                        state <= STROBING;
                        count <= '0;
                        strobe <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
