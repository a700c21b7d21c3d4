* refmux: bench reference select for the gain screen

.subckt refmux vref_lo vref_hi ref_sel vref vdda vssa

* select complement
* minimum NMOS, PMOS at L=0.2 because L=0.15 leaks 50 nA/um at ff_hot
xselp sel_b ref_sel vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xseln sel_b ref_sel vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gates
* W=8 keeps each gate near 1 kohm at 0.66 V, 1.62 V and -20 C, where only the NMOS half
* conducts. The comparator copies one closed and one open gate onto vref_cm, so its copy must
* keep these sizes.
xlon vref_lo sel_b vref vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlop vref_lo ref_sel vref vdda sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhin vref_hi ref_sel vref vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhip vref_hi sel_b vref vdda sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends refmux
