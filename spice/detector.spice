* detector: tank peak detector with matched replica

.subckt detector tank vdet vrep det_clear test_en vdda vssa

* control inverters
* minimum NMOS, PMOS at L=0.2 because L=0.15 leaks 50 nA/um at ff_hot
xenp enable_b test_en vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xenn enable_b test_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclp clear_b det_clear vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcln clear_b det_clear vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rest level and gate bias
* A copy of the detector device carries 14 uA at tt between 48 kohm and 25 kohm. Its source (rest)
* is the level the hold nodes are cleared to, about 0.38 V at tt, and its gate is the shared bias.
* The current is twice the first cut's because the detector's output resistance Ut/I is highest at
* ss_hot and set a 32 ns time constant on the hold there. At 11 uA a good part's reading at -27 dBm is
* within 0.4 mV of its level by the first strobe, 120 ns after the release.
* enable switch, a few mV of drop
xrefen ref_top enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 48 kohm, folded into two equal pieces in series to fit the block's height. The model adds its
* head resistance and end correction to every piece, so both pieces are listed.
xrref1 ref_top ref_mid vssa sky130_fd_pr__res_high_po w=0.35 l=24.25
xrref2 ref_mid bias vssa sky130_fd_pr__res_high_po w=0.35 l=24.25
* same size and current density as the detector
xcopy bias bias rest vssa sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=4 ad=12.76 as=6.38 pd=90.32 ps=45.16
xrrest rest vssa vssa sky130_fd_pr__res_high_po w=0.35 l=25
* 0.8 pF decoupling
xcbias bias vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* minimum pull-down
xbiasoff bias enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate filters
* Each gate gets its own 5 kohm and 2 pF. The detector source swings with the tank and couples
* through Cgs, and on a shared gate the replica would rectify that ripple and follow the
* detector. 2 pF holds the ripple on the detector gate to about 3% of the source swing.
xrgdet bias gate_det vssa sky130_fd_pr__res_high_po w=0.35 l=4.3
xcgdet gate_det vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrgrep bias gate_rep vssa sky130_fd_pr__res_high_po w=0.35 l=4.3
xcgrep gate_rep vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* sink mirror
xsinken sink_top enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 70 kohm sets 14 uA at tt, in two pieces as drawn
xrsink1 sink_top sink_mid vssa sky130_fd_pr__res_high_po w=0.35 l=34.75
xrsink2 sink_mid sink_gate vssa sky130_fd_pr__res_high_po w=0.35 l=34.75
* 40 um2 units, about 0.3 mV of detector offset from their current mismatch
xsinkref sink_gate sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.5 pF against the sinks' drain coupling
xcsink sink_gate vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xsinkoff sink_gate enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* detector
* The tank drives the source through Ctap while the gate stays at its filtered bias, so the
* gate-source junction is the rectifying diode. The rectified level follows the tank peak with
* Ut rather than n*Ut, which gives 13 mV per dB at the low edge. 1 pF is ten times the 95 fF
* at the source, 90% of the tank at the low-cap corner. The tank is on the top plate (c0), so the
* bottom plate's capacitance to the substrate loads the peak node rather than the tank, and the
* replica's tap puts the same on peak_rep.
xctap tank peak sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* enable switch in the drain, a few mV of drop at the conduction peaks
xdetdrain det_drain enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 22 um2 for matching, W/L 88 so that the conduction peaks stay near weak inversion at 14 uA
xdet det_drain gate_det peak vssa sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=4 ad=12.76 as=6.38 pd=90.32 ps=45.16
* sink switch on the drain side, where its charge stays off the sink gate
xdetsw peak test_en det_sink vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetsink det_sink sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Two RC sections leave under 1 mV of 2.44 GHz ripple, which matters because the comparator
* samples vdet. The hold on vdet is ten units of the comparator's 7x7 um plate, so each strobe moves
* it by a tenth of the plate's step over every capacitor corner. A hold this large slows the
* settling after det_clear, so the resistors are short (about 3 and 2.5 kohm) and the middle node
* takes six units to keep the ripple down.
xrdet1 peak det_mid vssa sky130_fd_pr__res_high_po w=0.35 l=2.0
xcdet1_1 det_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet1_2 det_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet1_3 det_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet1_4 det_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet1_5 det_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet1_6 det_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* The clear opens the filter here, after the middle node, where the ripple is a few mV. The detector
* and its first section keep running while the hold is cleared, so the tank carries the same load
* while the tester levels as during the reading. A switch on the peak node would see the full tank
* swing and rectify it through its own resistance.
xdetpass det_mid clear_b det_pass vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdet2 det_pass vdet vssa sky130_fd_pr__res_high_po w=0.35 l=1.6
xcdet2_1 vdet vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet2_2 vdet vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet2_3 vdet vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet2_4 vdet vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet2_5 vdet vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet2_6 vdet vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet2_7 vdet vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet2_8 vdet vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet2_9 vdet vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdet2_10 vdet vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* replica
* every device and capacitor as in the detector, with its tap capacitor on vdda, but three sink units
* The detector's rectified level at a fixed tank amplitude falls with temperature, because its log term
* grows with Ut. Three times the detector's current puts Ut ln 3 (28 mV at tt) more of vgs on the replica,
* which rises with temperature and cancels that fall at both window edges. The ratio was chosen by
* simulation over the corners, as the test path notes give under Screen accuracy.
xctaprep vdda peak_rep sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrepdrain rep_drain enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep rep_drain gate_rep peak_rep vssa sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=4 ad=12.76 as=6.38 pd=90.32 ps=45.16
* sink switch three times the detector's, for the same drop
xrepsw peak_rep test_en rep_sink vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrepsink1 rep_sink sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepsink2 rep_sink sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepsink3 rep_sink sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrrep1 peak_rep rep_mid vssa sky130_fd_pr__res_high_po w=0.35 l=2.0
xcrep1_1 rep_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep1_2 rep_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep1_3 rep_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep1_4 rep_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep1_5 rep_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep1_6 rep_mid vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xreppass rep_mid clear_b rep_pass vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrep2 rep_pass vrep vssa sky130_fd_pr__res_high_po w=0.35 l=1.6
xcrep2_1 vrep vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep2_2 vrep vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep2_3 vrep vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep2_4 vrep vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep2_5 vrep vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep2_6 vrep vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep2_7 vrep vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep2_8 vrep vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep2_9 vrep vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrep2_10 vrep vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* clear
* det_clear opens both filters after their middle nodes and ties both hold nodes to rest. Switching
* the replica with the detector makes the release kick common to vdet and vrep.
* minimum switches, no current flows through them
xtiedet vdet det_clear rest vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtierep vrep det_clear rest vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector
