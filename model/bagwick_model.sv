`timescale 1ns / 1ps

// Real-number model of Bagwick at one corner, for the sequencer's bench and for records too long for the
// transistors. Signals are tone amplitudes rather than waveforms. The amplifier maps the tester's tone to
// the output amplitude with its gain and cubic term, the detector turns the output amplitude into
// vdet - vrep through a first-order hold, and the comparator weighs that against vref - vref_cm on each
// rising strobe. The model bench fits the parameters at each corner. The defaults are its fit at tt on the
// extracted core (signoff sim signoff/bagwick.toml model --corner tt).
module bagwick_model #(
    // amplifier, from the single-tone sweep: y = A1 x + A3 x^3 on the port's open-circuit voltage
    parameter real A1 = 2.6288,
    parameter real A3 = -7.956,
    parameter real NF_DB = 1.373,
    parameter bit NOISE = 1'b1,
    // test mode: the output with the detector cleared, over the receive mode's
    parameter real TEST_GAIN = 0.9737,
    // detector, vdet - vrep = OFFSET + SLOPE ln I0(TAP A / SLOPE) on that output amplitude A
    parameter real DETECTOR_TAP = 2.3758,
    parameter real DETECTOR_SLOPE = 0.04609,
    parameter real DETECTOR_OFFSET = 0.04447,
    parameter real DETECTOR_TAU_NS = 11.38,
    // comparator, referred to its input; a plate returning to the holds pulls them by KICK of the distance
    parameter real OFFSET_V = 0.0,
    parameter real COMPARATOR_NOISE_V = 0.0,
    parameter real KICK = 1.0 / 11.0,
    parameter real DECISION_NS = 1.0,
    parameter real STEP_NS = 0.5,
    parameter int SEED = 1
) (
    input real tone_emf,
    input real vref_lo,
    input real vref_hi,
    input real vref_cm,
    input logic pdn,
    input logic test_en,
    input logic ref_sel,
    input logic strobe,
    input logic det_clear,
    output real rfout,
    output real vdiff,
    output real noise_density,
    output logic cmp
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real R_SOURCE = 50.0;

    // amplifier
    // Output amplitude of a tone of amplitude x through y = A1 x + A3 x^3: A1 x + (3/4) A3 x^3.
    real gain;
    logic test_active;

    assign test_active = test_en & ~pdn;

    always @* begin
        gain = pdn ? 0.0 : (test_active ? A1 * TEST_GAIN : A1);
        rfout = gain * tone_emf + 0.75 * A3 * (gain / A1) * tone_emf ** 3;
        if (rfout < 0.0) rfout = 0.0;
    end

    // input-referred noise density of the amplifier alone, V/sqrt(Hz) in series with the source
    assign noise_density = $sqrt(4.0 * BOLTZMANN * T0 * R_SOURCE * (10.0 ** (NF_DB / 10.0) - 1.0));

    // detector
    function automatic real log_bessel_i0(input real x);
        real term, sum;
        if (x > 30.0) return x - 0.5 * $ln(2.0 * 3.141592653589793 * x) + $ln(1.0 + 1.0 / (8.0 * x));
        term = 1.0;
        sum = 1.0;
        for (int k = 1; k < 80; k++) begin
            term = term * (x / (2.0 * k)) ** 2;
            sum = sum + term;
        end
        return $ln(sum);
    endfunction

    function automatic real detector_level(input real amplitude);
        return DETECTOR_OFFSET + DETECTOR_SLOPE * log_bessel_i0(DETECTOR_TAP * amplitude / DETECTOR_SLOPE);
    endfunction

    // source and amplifier noise on the tone's amplitude
    int noise_seed = SEED;

    // The in-phase noise within the hold's noise bandwidth 1/(4 tau) moves the amplitude by
    // sqrt(2 B S) rms. Each step draws afresh, scaled so that the hold's output has that rms.
    localparam real SMOOTHING = 1.0 - $exp(-STEP_NS / DETECTOR_TAU_NS);
    localparam real HOLD_BANDWIDTH_HZ = 1.0e9 / (4.0 * DETECTOR_TAU_NS);

    function automatic real noisy(input real amplitude);
        real sigma;
        int draw;
        sigma = gain * $sqrt(2.0 * HOLD_BANDWIDTH_HZ * 4.0 * BOLTZMANN * T0 * R_SOURCE * 10.0 ** (NF_DB / 10.0))
            * $sqrt((2.0 - SMOOTHING) / SMOOTHING);
        draw = $dist_normal(noise_seed, 0, 1_000_000);
        return NOISE ? amplitude + sigma * draw / 1.0e6 : amplitude;
    endfunction

    real vref;
    real target;

    assign vref = ref_sel ? vref_hi : vref_lo;

    initial vdiff = 0.0;

    always #(STEP_NS) begin
        if (!test_active || det_clear) vdiff = 0.0;
        else begin
            target = detector_level(noisy(rfout));
            vdiff = vdiff + (target - vdiff) * SMOOTHING;
        end
    end

    // comparator
    int comparator_seed = SEED + 1;
    real comparator_noise;

    always @(posedge strobe or negedge test_active) begin
        if (!test_active) cmp <= 1'b0;
        else begin
            comparator_noise = COMPARATOR_NOISE_V * $dist_normal(comparator_seed, 0, 1_000_000) / 1.0e6;
            cmp <= #(DECISION_NS) (vdiff - (vref - vref_cm) + OFFSET_V + comparator_noise > 0.0);
        end
    end

    // plates returning to the hold nodes
    always @(negedge strobe) begin
        if (test_active && !det_clear) vdiff = vdiff + KICK * ((vref - vref_cm) - vdiff);
    end

    initial cmp = 1'b0;

endmodule
