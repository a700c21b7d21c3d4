* Excerpt in the form of an extracted bagwick_core: the bias amplifier's devices around vbias, for tests/test_loop.py
.subckt bagwick_core rfin pdn vdda vssa
X1 vbias yb tail tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.18
X2 tail yb vbias tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.18
X3 vbias yb tail tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.18
X4 tail yb vbias tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.18
X5 vbias yb tail tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.18
X6 tail yb vbias tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.18
X7 vbias yb tail tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.18
X8 tail yb vbias tail
+ sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.18
X9 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=0.18
X10 mirror ya tail tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.18
X11 tail ya mirror tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.18
X12 vssa mirror mirror vssa sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X13 vbias mirror vssa vssa sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X14 vbias pdn vssa vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X15 feed kick vbias vssa sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X16 sa vbias vssa vssa sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.15
X17 vbias vssa sky130_fd_pr__cap_mim_m3_1 l=31.5 w=31.5
X18 vbias rfin vssa sky130_fd_pr__res_high_po_0p35 l=42
Cw1 vbias tail 6.99e-15
.ends bagwick_core
