* bagwick: the macro, with the lumped inductors outside the drawn core and the sequencer

* core with Ls and Ld
* macro_ls as chosen by the sizing sweep, which sets it by a later .param; macro_ld tunes the tank
* about 5% high with the detector's tap on it.
.param macro_ls=0.69n macro_ld=3.3n
.subckt bagwick_analog rfin rfout vdda vssa pdn test_en vref_lo vref_hi vref_cm ref_sel strobe det_clear cmp
* M1's gate resistance
* The kit's transistor cards carry none and the extraction is capacitance only, so it is added here in series
* with the gate. m1_gate_res comes from the drawn fingers (build/layout/gate_resistance.inc, made by make layout).
rgate_m1 rfin gate {m1_gate_res}
xcore gate rfout ls tank pdn test_en vref_lo vref_hi vref_cm ref_sel strobe det_clear cmp vdda vssa bagwick_core
xls ls vssa inductor l={macro_ls} q=10
xld tank vdda inductor l={macro_ld} q=10
.ends bagwick_analog

* whole macro
.subckt bagwick rfin rfout vdda vssa vddd vssd pdn test_en vref_lo vref_hi vref_cm clk rst_n start done pass
xanalog rfin rfout vdda vssa pdn test_en vref_lo vref_hi vref_cm ref_sel strobe det_clear cmp bagwick_analog
xseq clk rst_n start test_en pdn cmp ref_sel strobe det_clear done pass vddd vssd sequencer
.ends bagwick
