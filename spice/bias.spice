* Bias: resistor-fed mirror for the LNA input device, with power-down

* The diode is a 1/10 copy of M1 (same length, four fingers of the same width), so its width
* follows lna_w1. The kit bins a multi-finger device by its total width, and below 7 um the diode
* would fall in a bin that models its fingers wrongly, so keep lna_w1 at 80 um or more.
.param bias_ratio=10

.subckt bias vbias vcas pdn vdda vssa

* supply switch, on when pdn is low
* Length 0.5 um because a 0.15 um switch leaks about 1 uA at ff_hot.
xpsw feed pdn vdda vdda sky130_fd_pr__pfet_01v8 l=0.5 w=80 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22

* mirror resistor, 2.4 kohm for 400 uA at tt
xrbias feed vbias vssa sky130_fd_pr__res_high_po w=2.85 l=19.5

* diode
xdiode vbias vbias vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w={lna_w1/bias_ratio} nf=4
+ ad={2*0.29*lna_w1/bias_ratio/4} as={3*0.29*lna_w1/bias_ratio/4}
+ pd={4*(lna_w1/bias_ratio/4+0.29)} ps={6*(lna_w1/bias_ratio/4+0.29)}

* vbias bypass, 2 pF
xcbias vbias vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* cascode gate to vdda, long and narrow since it carries no DC current
xpcas vcas pdn vdda vdda sky130_fd_pr__pfet_01v8 l=0.5 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps, minimum size
xnbias vbias pdn vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xncas vcas pdn vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
