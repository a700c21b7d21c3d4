* comparator: auto-zeroed switched-capacitor preamplifier and StrongARM latch

* gates
* Every PMOS that is off in power-down has L=0.18, since L=0.15 leaks 50 nA/um at ff_hot.
* Widths are 1.2 times the usual minimum to keep the drive of an L=0.15 gate.
.subckt cmp_inv in out vdda vssa
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn out in vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cmp_inv

* phase chain stages, light enough to keep the chain near 0.5 ns at ss_cold
.subckt cmp_inv_small in out vdda vssa
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmp_inv_small

* drives the auto-zero and reference switches
.subckt cmp_inv_strong in out vdda vssa
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn out in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmp_inv_strong

* drives the latch tail and the four reset switches
.subckt cmp_inv_driver in out vdda vssa
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18
xn out in vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmp_inv_driver

.subckt cmp_nand2 a b out vdda vssa
xpa out a vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpb out b vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
xna out a mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmp_nand2

* wide series PMOS because the set path of cmp rises through them
.subckt cmp_nor2 a b out vdda vssa
xpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78
xpb out b mid vdda sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78
xna out a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb out b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmp_nor2

* set-reset latch gate with a reset input, wide series PMOS as in cmp_nor2
.subckt cmp_nor3 a b c out vdda vssa
xpa mid_a a vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78
xpb mid_b b mid_a vdda sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78
xpc out c mid_b vdda sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78
xna out a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb out b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc out c vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmp_nor3

.subckt comparator vdet vrep vref vref_cm strobe test_en det_clear cmp vdda vssa

* strobe gating
xgate strobe test_en strobe_b vdda vssa cmp_nand2
xhold strobe_b hold vdda vssa cmp_inv_strong

* switch phases
* hold opens the auto-zero switches first, early then releases vdet and vrep, and delayed
* closes the reference switches, so the stored charge is fixed before any plate moves.
xearly1 hold early_b vdda vssa cmp_inv_small
xearly2 early_b early vdda vssa cmp_inv_small
xlate1 early delayed_b vdda vssa cmp_inv_small
xlate2 delayed_b delayed vdda vssa cmp_inv_small
xrefg hold delayed ref_on_b vdda vssa cmp_nand2
xrefd ref_on_b ref_on vdda vssa cmp_inv_strong
xdetg early delayed det_on vdda vssa cmp_nor2

* latch clock
* The RC gives the plates about 0.4 ns after ref_on at ff_hot, which the reference path through
* 1 kohm and the mux needs with vref 250 mV above vref_cm. An RC stretches less than a gate
* chain at ss_cold, where cmp must still be out within 3 ns.
xfire1 delayed fire_a vdda vssa cmp_inv
* 10 kohm and 35 fF
xrfire fire_a fire_rc vssa sky130_fd_pr__res_high_po w=0.35 l=10
xcfire fire_rc vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xfire2 fire_rc fire_b vdda vssa cmp_inv
xfire3 fire_b fire_c vdda vssa cmp_inv
xfire4 fire_c fire vdda vssa cmp_inv_driver

* enable and bias
xenable test_en enable_b vdda vssa cmp_inv
* off in power-down, hence L=0.2
xbiasen bias_top enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 46 kohm sets 22 uA at tt
xrbias bias_top tail_gate vssa sky130_fd_pr__res_high_po w=0.35 l=46
* a quarter of the tail
xmbias tail_gate tail_gate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* minimum pull-down
xbiasoff tail_gate enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vref_cm path, a copy of the mux
* One closed and one open gate of the refmux size, so vref_cm reaches its plate through the same
* resistance and node capacitance as vref. Without it the plates settle at different rates after
* ref_on and the preamplifier sees a transient of tens of mV at ff_hot.
xcmon vref_cm vdda cm_int vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmop vref_cm vssa cm_int vdda sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmfn vref_cm vssa cm_int vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmfp vref_cm vdda cm_int vdda sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sampling switches and capacitors
* The plates sit on vdet and vrep while strobe is low and move to vref and vref_cm after it
* rises, so each gate moves by a difference and the pair needs no input common-mode range.
* W=1 on the detector side keeps the charge taken from the hold nodes small.
xswdet vdet det_on plate_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswrep vrep det_on plate_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=4 settles the plates within the latch delay
xswref vref ref_on plate_p vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswcm cm_int ref_on plate_n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.1 pF each, with the gates on the top plates, so the bottom plate's capacitance to the
* substrate loads the driven plate node rather than the floating gate. On the extracted core a
* differential plate step reaches the gates as 0.78 to 0.84 of itself over the corners, so the gate
* node is 0.19 (ss_hot) to 0.28 (ff_cold) of the plate.
xcsp gate_p plate_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn gate_n plate_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* auto-zero switches
* small for little charge injection, L=0.2 for little leakage off the floating gates
xazp gate_p hold out_p vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xazn gate_n hold out_n vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* preamplifier
* About 9 kohm drops 0.4 V at 45 uA, so the outputs and the stored gate level sit near
* vdda - 0.4 V and the latch takes them on NMOS inputs.
xloadp vdda out_p vssa sky130_fd_pr__res_high_po w=1 l=27
xloadn vdda out_n vssa sky130_fd_pr__res_high_po w=1 l=27
* W/L 16 for a gain near 4. The gate node must stay under 0.3 of the plate so that the plate step
* reaches it. At 8/0.5 um it was 0.33 at tt on the schematic, and at 6.4/0.4 um 0.34 at ff_cold on
* the extracted core, so the pair is 5.6/0.35 um, the same W/L with a smaller gate.
xinp out_p gate_p tail vssa sky130_fd_pr__nfet_01v8 w=5.6 l=0.35 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36
xinn out_n gate_n tail vssa sky130_fd_pr__nfet_01v8 w=5.6 l=0.35 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36
* four times the mirror, 90 uA at tt
xtail tail tail_gate vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=6.96 pd=34.32 ps=51.48

* StrongARM latch
* tail sized for a decision within 0.3 ns at ss_cold
xltail latch_tail fire vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 2 um2 inputs. The latch offset is not auto-zeroed and sets most of the comparator's spread;
* 4 um2 inputs kicked the 9 kohm loads hard enough to fail at ff_hot.
xlinp node_1 out_n latch_tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xlinn node_2 out_p latch_tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* minimum-length regeneration pair
xlcn1 latch_1 latch_2 node_1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcn2 latch_2 latch_1 node_2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=0.15 is safe here, their sources and drains sit at vdda in power-down
xlcp1 latch_1 latch_2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcp2 latch_2 latch_1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset within the 10 ns low phase
xlrs1 latch_1 fire vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrs2 latch_2 fire vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrs3 node_1 fire vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrs4 node_2 fire vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch
* The latch outputs see one inverter each. A NAND set-reset latch loaded them by its stored
* state and gave about 2 mV of hysteresis.
xbuf1 latch_1 clear_in vdda vssa cmp_inv_strong
xbuf2 latch_2 set_in vdda vssa cmp_inv_strong
xsr1 clear_in state_b reset state vdda vssa cmp_nor3
xsr2 set_in state state_b vdda vssa cmp_nor2

* latch reset
* Both inputs of the set-reset latch rest low between strobes, so with no reset it keeps whatever
* state it powered up in. The operating point then has no unique solution and ngspice fell back
* to a transient op. reset holds state low while det_clear is high or the test path is off.
xrun det_clear enable_b run vdda vssa cmp_nor2
xreset run reset vdda vssa cmp_inv

* output, held low without test_en
xout state test_en cmp_b vdda vssa cmp_nand2
xdrive cmp_b cmp vdda vssa cmp_inv_strong
.ends comparator
