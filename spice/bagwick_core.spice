* bagwick_core: amplifier, bias, detector, reference mux and comparator, as drawn

.subckt bagwick_core rfin rfout ls tank pdn test_en vref_lo vref_hi vref_cm ref_sel strobe det_clear cmp vdda vssa

* amplifier and bias
xlna rfin ls tank rfout vbias vcas vdda vssa lna
xbias vbias vcas pdn vdda vssa bias

* test path enable
* The test path runs on test_en and not pdn, so a tester that raises test_en before it lowers pdn
* draws nothing. The PMOS are off in power-down and take L=0.2, since L=0.15 leaks 50 nA/um at ff_hot.
xtestinvp test_en_b test_en vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtestinvn test_en_b test_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtestpa test_mid pdn vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtestpb test_on test_en_b test_mid vdda sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtestna test_on pdn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtestnb test_on test_en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gain screen
xdet tank vdet vrep det_clear test_on vdda vssa detector
xref vref_lo vref_hi ref_sel vref vdda vssa refmux
xcmp vdet vrep vref vref_cm strobe test_on det_clear cmp vdda vssa comparator

.ends bagwick_core
