`timescale 1ns / 1ps

// Model bench: the real-number model, tone by tone, in receive and test mode
module model_tb #(
    parameter real FIRST_DBM = -45.0,
    parameter int TONES = 36
);

    real tone_emf = 0.0;
    real rfout, vdiff, noise_density;
    logic pdn = 1'b0;
    logic test_en = 1'b0;
    logic det_clear = 1'b1;
    logic cmp;
    real rfout_receive;

    // The parameters come from the model bench's model_parameters.sv, as defparams on dut.
    bagwick_model dut (
        .tone_emf(tone_emf), .vref_lo(0.5), .vref_hi(0.5), .vref_cm(0.5),
        .pdn(pdn), .test_en(test_en), .ref_sel(1'b0), .strobe(1'b0), .det_clear(det_clear),
        .rfout(rfout), .vdiff(vdiff), .noise_density(noise_density), .cmp(cmp)
    );

    // one tone a dB, receive mode, then test mode read at the first strobe's time
    initial begin
        for (int index = 0; index < TONES; index++) begin
            tone_emf = $sqrt(8.0 * 50.0 * 1.0e-3 * 10.0 ** ((FIRST_DBM + index) / 10.0));
            test_en = 1'b0;
            det_clear = 1'b1;
            #10;
            rfout_receive = rfout;
            test_en = 1'b1;
            #10;
            det_clear = 1'b0;
            #120;
            $display("tone %.9e %.9e %.9e %.9e", tone_emf, rfout_receive, rfout, vdiff);
        end
        $display("done");
        $finish;
    end

endmodule
