Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix that went in.

Amplifier and bias
------------------

Stability dip near 1.07 GHz
   mu went below zero near 1.07 GHz. The undamped 20 pF supply decoupling resonated in series with the board's
   1 nH supply lead and the 0.2 nH ground lead, which the input loop shares. A second 20 pF in series with
   4 ohm of poly now damps the resonance.

Stability dip from 3.5 to 6 GHz
   mu sat at 0.93 to 0.95 from 3.5 to 6 GHz. C2 and the 0.2 nH ground lead form a nearly lossless series
   resonance, so the output reflection approached 0.99 while the shared ground set S12 near -26 dB. A cascode
   gate resistor, moving the pad capacitance and a higher Q for Lg did not help. 4 ohm of poly in series with
   C2 (0.45 dB of gain) and Ld raised to 3 nH fixed it.

Power-down current of 0.93 uA
   The 0.15 um PMOS supply switch of the mirror leaked about 46 nA/um at ff_hot. Its length is now 0.5 um,
   and the analog part draws 0.13 nA in power-down.

Mirror broken at W1 = 130 um
   M1 drew 9 mA, and at ff_cold BSIM4 stopped with a fatal error. The kit bins multi-finger devices by their
   total width, so a 6.5 um two-finger diode fell in the 5 to 7 um bin and behaved wrongly. The mirror ratio is
   now 10 with four fingers, so the diode stays at 7 um or more over the sizing range.

S21 of 11.9 dB at ss_hot
   With the tank centred on 2.44 GHz the gain at ss_hot fell below 12 dB. The tank is now tuned about 5% high,
   which also leaves room for the capacitance that extraction will add.

Gain spread of the resistor-fed mirror
   S21 ran from 12.4 dB at ss_hot to 16.4 dB at ff_cold, because the mirror's current moved with supply,
   threshold and resistor (-32 to +58%). A beta multiplier with a PMOS mirror still gave -25 to +60% of gm:
   its wide device's drain moved by 0.45 to 1.0 V over corner and supply, and at 0.15 um that dominates. The
   bias is now a replica loop whose copies of M1 and M2 take vcas as M2 does, so they see M1's drain voltage.

Bias loop stuck at ss_cold
   From power-down the loop rested at vbias 0.66 V and 0.19 mA. The start-up released while the level-shift
   followers, whose sinks were gated by vbias, were still off, so the amplifier was dead. The sinks are now
   resistors, and the start-up senses vbias itself rather than the amplifier's current, which had stuck or
   oscillated in 8 of 14 cases.

Bias loop stuck under mismatch
   Followers of 0.15 um2 gave about 20 mV of offset sigma, and one mismatch seed rested at 8.5 mS. The
   followers are 4/0.5 um, the mirror 4/1 um and the pair 32/0.18 um. 200 start-up transients over the five
   corners, 40 seeds each, then all reached the operating point.

Gain at ff_cold raised by offset
   A bleed current into vbias, meant to help the start-up, had to be sunk by the amplifier, and its offset
   raised gm at ff_cold by 7%. It was removed.

Tank detuned by the detector
   The tank was centred with 0.25 pF standing in for the detector. The detector's 0.8 pF tap in series with
   its small source node loads the tank far less, so the resonance moved to 2.66 GHz and S21 at 2.44 GHz fell
   to 13.2 dB. Ld went from 3.0 to 3.3 nH, which puts the resonance about 5% above 2.44 GHz again.

Test path
---------

PMOS preamplifier at 0.5 V of common mode
   The plan's preamplifier put both PMOS pairs at about 0.5 V. The kit's pfet_01v8 has a threshold of about
   1.0 V at L of 0.5 um and more, 1.13 V at ss_cold, so the pairs' common source would need 1.86 V at a
   1.62 V supply. The comparator now samples vdet and vrep on two capacitors, auto-zeroes an NMOS
   preamplifier with poly loads, and moves the plates to vref and vref_cm at the strobe.

Gate-driven detector too flat
   With the tank on its gate the detector followed the peak with n*Ut and gave 55 mV at a 150 mV peak. The
   tank now drives the source through Ctap while the gate sits on a filtered bias, so the rectifying junction
   follows with Ut (76 mV at 150 mV).

Replica following the detector
   On a shared gate bias the replica rectified the ripple coupled through the detector's Cgs, and vrep rose
   about 3 mV with amplitude. Each gate has its own 5 kohm and 2 pF filter.

Uneven release of det_clear
   With only the detector's drain switched, the release kicked the slow shared bias and the two hold nodes
   settled apart. The replica is switched in the same way, so the kick is common to both.

Detector settling of 115 to 145 ns
   At 2 uA and with large hold capacitors the detector missed the 120 ns settling budget. It runs at 7 to 8 uA
   with 0.1 and 0.2 pF holds and 1.5 ns filter sections, and settles in 40 to 104 ns
   (bench/blocks/detector_tb.sp at tt, ss_cold, ss_hot and ff_hot).

Hysteresis from the set-reset latch
   A NAND set-reset latch on the StrongARM outputs loaded them by its stored state and gave about 2 mV of
   hysteresis. Inverters now buffer the latch outputs into a NOR set-reset latch (0.4 mV or less).

Charge on the floating gates
   With the switches in the wrong order, the sampling switches' charge landed on the preamplifier's floating
   gates. The auto-zero switches open first, then the detector side, and the reference side closes last.

Unequal reference paths
   vref passed through the mux and vref_cm did not, so the two plates settled at different rates and the
   preamplifier saw tens of mV of transient at ff_hot. A copy of one closed and one open mux gate sits on
   vref_cm.

Power-down leakage of the test path
   PMOS devices of 0.15 um that are off in power-down leaked 52 nA/um at ff_hot, about 1 uA in all. They are
   0.18 to 0.2 um long.

Latch offset and kickback
   1 um2 latch inputs gave 2.5 mV of offset sigma, which the auto-zero does not remove; 4 um2 inputs failed at
   ff_hot from kickback. The inputs are 2 um2.

Slow latch delay at ss_cold
   A chain of gates as the latch's firing delay stretched threefold at ss_cold and pushed cmp to 2.9 ns after
   the strobe. The delay is an RC of 10 kohm and 35 fF.

Sequencer
---------

Unknown outputs after reset
   The smoke test read X right after reset. rst_n held low from time zero gives no falling edge, so the
   asynchronous reset acts only at the first clock edge, and d_cosim's Icarus forces its inputs to 0 in the same
   way. The checks now wait for the first edge, and the test adds a reset pulse in mid-run.

Tie cell built from a poly resistor
   Yosys's hilomap chose conb_1, which the kit builds from res_generic_po. It is no longer used, and the netlist
   script ties constants to the rails.

Benches
-------

Co-simulated sequencer frozen after an earlier analysis
   The chip bench first searched its tester level with short transients. Any analysis run before the screen's
   transient (op, ac or tran, with or without reset) left the Icarus process of d_cosim at its old time, and
   the sequencer never left reset. The tester now levels itself inside the one transient (bench/chip.inc).

Drawn core
----------

Unless an entry names another run, its figures come from one bench at one corner on the extracted core as it
then stood, ``signoff sim signoff/bagwick.toml BENCH --corner CORNER``, with the bench and corner named.

Gain at ss_hot after extraction
   The extracted core gave 12.37 dB at ss_hot against 12.86 dB on the schematic (sparam, ss_hot). The rfin net
   took about 40 fF of wiring (15 fF of it to ls, beside Cex), which moved the input match from 2.44 to 2.37
   GHz, and the mid, ls and tank nets added 120, 115 and 195 fF (capacitances summed per net in the core's
   extracted netlist of the CI run of commit 45b90ed). Lg went from 7 to 6.6 nH to centre the match, and
   Rdegen from 231 to 189 ohm, which raised S21 to 13.35 dB at ss_hot and 15.28 dB at ff_cold (CI run of
   commit 45b90ed).

Screen at -27 dBm at ss_hot
   With the detector on the tank the amplifier's gain is 0.5 dB lower than in receive mode, so with 12.9 dB of
   S21 the output sat at -14.59 dBm and the low edge read it 2.6 mV low (chip, ss_hot, tester at -27 dBm). The
   lower Rdegen above brought the output to about -14.2 dBm and the margin to 3.1 mV (the same run after the
   change).

Screen cut short
   The transient was shortened to 400 ns, but at ss_hot the start pulse is taken one clock later and done
   rises at 402.6 ns, so the pass bit was read before the screen ended and three mismatch samples looked like
   a comparator 28 mV off (chip, ss_hot, with its mismatch samples). The transient runs to 420 ns again and
   pass is read at 418 ns.

First step of mismatch samples
   With KLU and reltol=3e-3 three of ten mismatch samples stopped at the first time step on the digital
   supply's current (chip, ss_hot, with its mismatch samples). Either setting alone ran them. abstol=1e-11
   runs every sample.

Extracted chip runs too slow for CI
   One extracted screen took 2.6 minutes against about a minute on the schematic. Most of the time went to
   rejected Newton iterations at the default reltol and to steps that XSPICE's forced trtol of 1 kept under
   the maximum. KLU, reltol=3e-3, trtol=7 (set xtrtol) and a 35 ps step bring it to about a minute. A 40 ps
   step was faster again but moved vdet - vrep by 0.66 mV. The runs are those of the solver table in the test
   path's document (chip decks at tt, -14 dBm, run alone in ngspice).

Via cuts 5 nm too close
   Cut arrays were snapped cut by cut, so two via4 columns came out 0.795 um apart against 0.8 (drc of
   ``signoff run signoff/bagwick_core.toml``). The array's origin is snapped once and the cuts step from it by
   the exact pitch.

pdn shorted to vssa
   The via stack of the enable cell's vssa rail sat on the pdn input stub (lvs of ``signoff run
   signoff/bagwick_core.toml``). It moved to a tab below the rail.

Detector cut off from the tank
   Removing the estimated wire loads from bagwick_core also removed rw_tank, the only link between tank and
   the detector's input, and the references read about 0 mV (refs, tt). The detector now takes tank itself,
   and the refs bench refuses references that do not rise with the level.

Subcells left out of the GDS
   The first GDS of the core held the top cell alone, because the writer selected that cell without its
   children. It now writes the cell with its whole hierarchy.

Tie implants of neighbouring devices
   Body ties of devices placed side by side stood 0.34 um apart, so their implants were 0.04 um and their
   nwells 0.03 um apart (0.38 and 1.27 um needed; drc of ``signoff run signoff/bagwick_core.toml``). The
   implant and nwell are filled between facing ties, and ties of unequal height stand 0.74 um further apart.

Dummies and MIM spacing
   A one-finger PMOS dummy at L 0.18 has a 0.33 um contact bar that came 0.14 um from the next finger (poly.2,
   drc of ``signoff run signoff/bagwick_core.toml``), so dummies have two fingers. Magic needs capm 1.34 um
   from unrelated met3, and met3 near a capacitor breaks capm.2b, so stacks near capacitors moved out and the
   lanes there run on met2.

Comparator halves
   The first drawing of the comparator added about 1.5 mV of systematic offset: one fire lane on one side, a
   latch-output lane over one input unit, the latch_tail lane crossing one node track only, and unequal
   tracks. Mirrored fire lanes, lanes dropped between units and dummies, and a node_2 track lengthened to
   node_1's capacitance took it to under 0.8 mV. These offsets come from a ramp of vdet - vrep through the
   trip point at tt, ss and ff on the comparator drawn alone (``python3 layout/core.py --block comparator``)
   and extracted by ``signoff extract`` in a scratch configuration; that deck is not kept in the project. The
   hold line beside the output tracks coupled 0.45 fF to out_n and 0.16 fF to out_p, so it now comes in over
   the tail row on both sides.

Resistors in two pieces
   xrsink and xrref do not fit upright in one piece, and the kit's model adds its contact resistance to each
   piece, so the drawn pair read 0.4 to 0.5% high against the schematic's single resistor (read on the
   detector drawn alone and extracted in a scratch configuration; that run is not kept in the project). The
   schematic lists the two pieces as drawn.

Tester leveling in the stale bench
   With the ten-unit holds the precharge of vdet spreads through the filter to the detector's source, whose
   gate capacitance loads the tank through the tap as it falls back. The gain drifted 0.1 dB while the tester
   leveled, and at ff_hot and ff_cold the level missed -18 dBm by more than 0.05 dB, so the bench gave no
   verdict (stale, ff_hot and ff_cold, in the CI run of commit d656c34). The stale bench now starts its tester
   100 ns after the precharge. Started 30 ns late, the RF's step-like start also stopped the solver at ff with
   trtol at 7, so the RF now ramps in over 100 ps.

Sequencer flow
--------------

Hold repair on pdn
   The first run of the OpenROAD flow (``python3 -m bagwick.flow``) reported a hold slack of -2.98 ns at
   ``clock_gate/A_N``. OpenSTA infers a
   gating check on the and2b clock gate, and its hold check wants pdn steady until the falling edge of clk,
   5 ns after the edge that its 2 ns input delay counts from. The flow's repair put eight delay cells in front
   of the gate and still left -0.92 ns. pdn is a static control that clears every register through the reset
   synchroniser as it changes, so the SDC now drops the gating hold check from pdn (``set_false_path -hold``
   through ``clock_gate/A_N``) and keeps the gating setup check.

Real-number model
-----------------

Output amplitude by interpolation
   The detector sweep's first fit took the output's fundamental from the samples interpolated onto a uniform
   grid. At the chip bench's 35 ps step (seven samples a period) linear interpolation loses 2.4% of a
   2.44 GHz tone, which a known sine in tests/test_model_fit.py showed. The fundamental is now a least-squares
   fit of the tone and its harmonics to the solver's own samples.

Model's edges against the references
   With the output taken while the detector was already released, the model read 3 mV under vref_lo at
   -15 dBm (model bench at tt on the extracted core), and a scratch run at -27 dBm read 8 mV under the chip
   bench's level at the same output (that run is not kept). The model's window sat 0.25 to 0.5 dB off the
   committed references. The chip bench's tester levels the output while
   det_clear is still high, before the detector loads the tank. The sweep now holds det_clear high for 30 ns,
   takes the output then, and reads the hold 120 ns after the release. In the CI run of commit ba04a72 the
   model at tt reads 76.5 and 148.0 mV at the two edges (its model_tones.txt, interpolated at the test-mode
   output of -15 and -11 dBm) against the references' 76.26 and 148.76 mV.

Hold time constant at ss_hot
   The first estimate of the hold's time constant took the reading at 120 ns as settled. At ss_hot the hold
   is 27 to 32 ns and is 2% short of its level then, so the model's reading at the first strobe was 5 mV high
   at -6 dBm of output (model, ss_hot). The time constant now comes from the ratio of the readings at 20 and 120 ns, and the
   fit is made to the settled levels.

Screen accuracy
---------------

The entries below were met while the screen's edges were brought to 12 and 16 dB of receive gain. Unless an
entry names another run, its figures come from one bench at one corner on the extracted core.

Gain under-read at the chip bench's step
   With the trapezoidal rule at a 35 ps step (12 points a period) the transient loses gain against the
   S-parameters, and the loss falls as the step squared. The test-mode output of the smallest sweep tone came
   out 0.24 dB (tt), 0.46 dB (ss_hot and ss_cold) and 0.05 to 0.06 dB (ff) low against a 3.1 ps run, which
   itself moves by under 0.01 dB from 6.15 ps (the detector sweep's deck cut to its first 31 ns). With the
   tester at -27 dBm the chip run at ss_hot reached -14.42 dBm of output at 35 ps and -14.07 dBm at 17.5 ps,
   and at ff_cold -11.74 and -11.72 dBm. The reading against the output amplitude moves by under 0.03 dB, so
   the model bench takes its test-mode gain from a 3.1 ps run of the smallest tone and corrects the sweep's
   gain by it, and the references are read at 12.3 ps. The tester-level rows stay at 35 ps, where a good part
   reads low by most at ss_hot, next to the low edge.

A 12.5 ps step on the clock's breakpoints
   The first references at 12.5 ps stopped at 247 ns with a vanishing time step (tt and ff_hot, schematic).
   12.5 ps divides the clock's 0.2 and 4.8 ns between breakpoints, so a step landed a rounding error short
   of a falling edge. The references take 12.3 ps.

Test-mode loss from the cleared detector
   det_clear opened the detector's drain, and its channel, left in triode into a floating drain, loaded the
   tank while the tester leveled. Against the receive mode at the same step the cleared test mode lost 0.37
   (tt), 0.17 (ss_hot), 0.42 (ss_cold), 0.26 (ff_hot) and 0.30 dB (ff_cold), and the test mode after the
   release 0.00 to 0.14 dB, so the tester leveled a part that was not the one the comparator read. The
   drains now switch with the test path, the detector runs through the clear, and the clear opens the filter
   after its first section. Those figures come from scratch runs of the receive path at 35 ps, which are not
   kept in the project.

Clear switch on the peak node rectified
   A first try opened the filter with a switch at the peak node, where the whole tap swing sits across it,
   and the switch rectified that swing through its own resistance, so the readings compressed at the high
   edge (schematic, scratch runs not kept). The pass switches sit after the middle node, where the ripple is a
   few millivolts.

Hold still rising at the first strobe
   At 7 to 8 uA the detector's output resistance, about n Ut / I, gave the hold a time constant of 32 ns at
   ss_hot, and the reading was 0.95 mV (low edge) and 1.68 mV (high edge) short of its level at the first
   strobe (schematic, scratch runs not kept). The current is doubled to 14 uA at tt, 11 uA at ss_hot, and
   the fitted time constant there is 14.6 ns (model, ss_hot). The settled hold has a slower tail, and 120 ns
   after the release the reading is 0.19 mV short at 99 mV, 0.36 mV at 136 mV and 0.67 mV at 193 mV (detector
   sweep run to 400 ns at ss_hot, 35 ps), so SETTLE stays at 12 cycles.

Detector fit at its bound
   With three replica sink units the reading starts about 44 mV up at no signal, which the fit's
   slope ln I0 could not follow. The slope ran to its 1 mV bound and the fit missed by 8.5 mV (model, tt,
   schematic). The fit has an offset term now and misses by 0.14 mV.

Latch without a defined state
   The comparator's output latch is two cross-coupled NOR gates whose inputs both rest low between strobes,
   so at the operating point it can take either state. The six ff_hot chip runs without mismatch found their
   operating point only through ngspice's transient op. A third input on one gate resets the latch while
   det_clear is high or the test path is off.

Start on the clock edge
   The tester raised start with a rising edge of clk, and in two of ten mismatch samples at ss_hot (seeds 2
   and 6, scratch runs of the chip bench with the tester at -27 dBm) the sequencer took it an edge later. With
   the run cut to end 5 ns after done, done never came and the part failed. start now rises on a falling edge
   of clk.

Operating point of one mismatch sample
   With the latch reset in place, sample 4 at ss_cold still failed gmin and source stepping and found its
   operating point only through the transient op, in all four of its chip runs (a sign-off run of the macro
   on commit 929ff83, seed 4). A scratch run of that sample showed that a nodeset on the latch
   did not help, and that 1000 Newton iterations a gmin step (itl1) let true gmin stepping finish. The chip
   bench sets itl1=1000.

Sequencer bench against stale model defaults
   The new references with the first detector's model defaults gave 33 failed checks in the sequencer's bench
   (the same sign-off run), because that model's readings no longer matched the new references. The
   defaults are now the tt fit of the new detector, with its offset term, and the bench has no failure.

False third-order product from the solver
   The two-tone bench capped its step at 10 ps, and ngspice's error control chose shorter steps whose density
   followed the tones' 10 MHz beat. The integration error then landed on the third-order frequencies, about
   63 dB under the tones, and the -30 dBm point read 1.04 dBm of IIP3 with an IM3 slope of 3.9 dB a dB to
   -25 dBm. The bench caps the step at 5 ps, where nearly every step is the cap's, and settles 120 ns before
   its record (Real-number model, Two-tone check).

Long runs at the end of the sign-off
   The sign-off starts runs in the order of its rows, so the two wake-up screens, each about 6.5 minutes on
   a loaded machine, started after every other chip run and set the tail. CI took 27 min 24 s on commit
   4b7cba4. With that row first among the project's rows it took 22 min 41 s on commit 9424e73. The planted
   replica fault, whose model bench at five corners ran one corner after another with one core, took
   10 minutes until the bench ran its decks side by side, and 2 min 50 s after.
