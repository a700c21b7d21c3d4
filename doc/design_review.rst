Design review
=============

The cases below were found in the plan before any circuit was drawn, each worked by hand from the kit's numbers and
the plan's budgets. Each serious one is covered by a row of ``signoff run`` or by a build step. A second reading
of the plan added the last case of the first table, and the second table holds the cases of the two changes that
the first cut made to the plan.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The window is 4 dB wide, so the inner test points (-14 and -12 dBm) lie 1 dB from the far edge, where
       the tank moves only 16 to 23 mV per dB. Tap, temperature and level errors together read -14 dBm low by
       up to 2 dB at ff_hot.
     - serious
     - Budget the test path at 1 dB. Tap of 300 to 400 ohm, Ctap at least ten times the detector's input
       capacitance, detector in weak inversion near peak detection, tester level set within 0.05 dB,
       references interpolated to exactly -15.00 and -11.00 dBm.
     - ``window`` at every corner
   * - Small detector and preamplifier devices give an offset sigma near 7.5 mV against about 5 mV of margin.
     - serious
     - Offset sigma of at most 2 mV: 22 um2 for the detector and replica, 70 um2 for each preamplifier
       device, 13 um2 for the latch pair.
     - ``window_mismatch`` at ss_cold and ff_hot
   * - With one reference gate at vssa the loads had to sit below a PMOS threshold, no NMOS latch could fire on
       them, and the preamplifier gain was about 2.
     - serious
     - New pin vref_cm. The plan's PMOS pairs near 0.5 V were then replaced by a sampled, auto-zeroed
       preamplifier (see the changes below), which keeps vref_cm.
     - ``function`` and ``window`` at ss_cold
   * - Pairs with 0.1 V of overdrive steer fully at about 140 mV, and the high-edge decision sees up to 230 mV.
     - serious
     - Both pairs linear to 250 mV in the plan; the sampled preamplifier sees only the difference of the two
       differences, so its range no longer binds.
     - ``window`` at -8 and -12 dBm
   * - A running clock in power-down toggles about 15 flip-flops, 2.5 uA at 10 MHz and 25 uA at 100 MHz.
     - serious
     - clk is gated by pdn at the first cell it meets, and the sequencer is held in reset.
     - ``powerdown`` with clk at 100 MHz and the sequencer as kit cells
   * - A hold node left high by an earlier large signal falls only at I/C, so a -18 dBm part can pass.
     - serious
     - det_clear holds both hold nodes at the replica level until start; SETTLE is sized at ss_cold.
     - project row ``stale_hold``
   * - The RF return through the 1 nH supply model adds about 80 ohm to the input loop and raises S12.
     - serious
     - vssa is the RF ground with 0.2 nH counted in Ls; 1 nH only in vdda, with the core's decoupling.
     - ``stability``; the sizing sweep uses the same board
   * - References taken from another netlist than the one the chip bench simulates move the edges by up to
       0.9 dB.
     - serious
     - ``make refs`` writes the references from the chip bench's own netlist, and the build remakes them.
     - build step ``make refs`` in CI
   * - An optimiser that sits on its S21 and S11 limits at tt misses them at ss_hot, and a fitted a3 near zero
       sends IIP3 off to infinity.
     - serious
     - Optimiser limits with corner margin (S21 14.0 to 14.6 dB, S11 at most -13 dB, NF at most 2.8 dB), IIP3
       capped at 0 dBm, the chosen point simulated again at all five corners.
     - ``make sizing`` record in the sizing notes
   * - The mirror gives about 40% more current at ff_cold, which takes a good part to the screen's high edge at
       -27 dBm.
     - serious
     - S21 kept between 12.5 and 15.5 dB at every corner.
     - project row ``tester_level``
   * - A 10 kohm gate-bias resistor adds about twice its share of the noise budget.
     - minor
     - At least 22 kohm.
     - ``nf``
   * - No wait is defined between wake-up and start. After pdn falls the gate of M1 charges the board's DC block
       through the gate-bias resistor (43 kohm and 10 pF, 0.43 us), while a whole screen at 100 MHz ends within
       400 ns, so a screen started at once judges an amplifier still below its bias.
     - serious
     - The datasheet gives a wait of 10 us from pdn low to start, with test_en already high.
     - project row ``wake_time`` (bias within 0.5 mV); a chip run that wakes from power-down is still to come

Changes to the plan
-------------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The resistor-fed mirror of the plan moves M1's current by -32 to +58% over the corners, so S21 ran from
       12.4 dB at ss_hot to 16.4 dB at ff_cold and a good part at ff_cold read above the screen's high edge with
       the tester at -27 dBm.
     - serious
     - A constant-gm replica loop: a tenth-size copy of M1 and M2 is held at a transconductance of about
       1/Rdegen by an amplifier whose output is vbias, so the gain follows the poly resistor alone (S21 13.4
       to 14.9 dB in the sparam bench of the CI run of commit 76a9182).
     - ``s21`` and ``tester_level`` at every corner
   * - The loop is a feedback amplifier with a state of zero current.
     - serious
     - The 2 pF on vbias is its dominant pole, and a start-up injector pulls vbias up while it is below about
       0.65 V.
     - project rows ``bias_loop`` (step response), ``bias_loop_margin`` (phase margin of the loop broken at the
       amplifier's output) and ``wake_time`` (start from power-down) at every corner
   * - The plan's PMOS preamplifier cannot work: the kit's pfet_01v8 has a threshold of about 1.0 V (1.13 V at
       ss_cold), so pairs at 0.5 V of common mode need their common source at 1.86 V with a 1.62 V supply.
     - serious
     - The comparator samples vdet and vrep on two capacitors while strobe is low and moves the plates to vref
       and vref_cm when it rises, with the preamplifier auto-zeroed, so its gates move by the difference alone
       and its own offset is stored.
     - ``window`` at every corner and ``window_mismatch`` at ss_cold and ff_hot

The drawn core
--------------

A second reading of the first cut against the plan for the drawn core found the cases below. Each one is
covered by a row of ``signoff run`` on the extracted core, a test or a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The kit's MOS cards have no gate resistance and the extraction is capacitance only, so M1's gate
       resistance appears nowhere. At tt on the schematic 5 ohm costs 0.2 dB of S21 and 0.17 dB of NF, and
       19 ohm (40 fingers of 7 um contacted at one end) 0.74 and 0.62 dB.
     - serious
     - M1 is drawn with its gates contacted at both ends, and its gate resistance sits in series with the
       gate at the macro level.
     - ``s21``, ``nf`` and ``s11`` with the resistor in
   * - The references were built from the schematic at tt, so an extracted core would be judged against a
       schematic's edges, and benches would share a result.
     - serious
     - bench/refs.inc is committed and made by ``make refs`` on the netlist that signoff simulates. The refs
       bench searches them again and prints the drift.
     - ``refs_current``
   * - The sampling plates kick the hold nodes at every strobe. vdet - vrep crept about 4 mV over the
       high-edge votes at ss_hot, -14 dBm.
     - serious
     - Each hold is ten units of the plate's 7x7 um MIM, and the margin is read at the third strobe.
     - plate-kick figures at tt, ss_hot and ff_cold in the test-path notes; ``margin_lo_mv`` and
       ``margin_hi_mv`` of the chip bench
   * - A screen right after power-down was never simulated. The wake bench shows the bias alone.
     - serious
     - A chip bench that starts in power-down with test_en high and screens after the datasheet's wait.
     - ``wake_screen`` at ss_cold; every corner by ``make wake``
   * - The low edge moves furthest at ss_hot, where no mismatch run was made. The margin at -14 dBm there is
       about 7.6 mV.
     - serious
     - A mismatch run at ss_hot too.
     - ``window_mismatch_hot``
   * - The cubic fit gives an IIP3 about 1 dB above a two-tone transient at tt. The specification defines
       IIP3 by the cubic fit, and the margin is wide either way.
     - minor
     - A two-tone check at tt and ff_cold as a recorded make target.
     - ``make two-tone`` (doc/runs/two_tone.md, commit 8a3f916): at -35 to -25 dBm a tone the two-tone IIP3
       lies 0.6 to 1.6 dB under the fit's 0.42 dBm at tt and 1.3 to 1.6 dB under its -1.54 dBm at ff_cold
   * - References read at a later strobe carry the kick of the placeholder references used while searching,
       about 0.45 dB at the high edge.
     - serious
     - Each edge is read at its first strobe.
     - ``refs_current``; ``tester_level`` at ff_cold
   * - In power-down with test_en high, as a tester that sets test_en first leaves it, the test path drew
       165 uA at ff_hot against 1 uA.
     - serious
     - The core enables its test path with test_en and not pdn.
     - ``powerdown``, which reports the larger current of test_en low and high
   * - The extraction keeps every finger as a device, and wake_chip at a fixed 25 ps step would be 400,000
       steps.
     - serious
     - One extracted chip run was timed before CI was budgeted (2.6 minutes at the default settings, about a
       minute with the solver settings of the chip bench). wake_chip lets the step grow during the wait and
       runs at ss_cold in CI.
     - the measured CI time in the README
   * - The offset budget asked for 70 um2 preamplifier devices and a 13 um2 latch pair. The preamplifier is
       auto-zeroed, its gate at that size would take only 0.2 of the plate step, and a 4 um2 latch already
       kicked back at ff_hot.
     - serious
     - The budget comes from the built sizes, with the margin at least 3.5 sigma and the preamplifier's gate
       under 0.3 of the plate.
     - ``window_mismatch`` and ``window_mismatch_hot``
   * - The gate resistance was a typed value, so a drawing with gates contacted at one end (19 ohm) would sign
       off with the figures of 5 ohm.
     - serious
     - layout/core.py computes it from the fingers that layout/lna.py draws and writes the include that the
       macro reads.
     - tests/test_gate_resistance.py (18.7 ohm and 4.7 ohm); ``s21`` and ``nf``

The screen as receive gain
--------------------------

The signed-off macro was read once more for the screen's margins, with its edges turned into receive gain and
a good part at ss_hot screened with mismatch. That reading also covered the plan for the low-gain step. The
first four cases and the last three are covered now, and the low-gain cases wait for that step's circuit.
The last case was found later, in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Taken as receive gain with the tester at -27 dBm, the edges lay at 11.93 to 13.18 dB (low) and 16.18
       to 17.01 dB (high) over the corners. At ss_hot a good part (S21 13.35 dB) sat 0.21 mV above vref_lo at
       the third strobe, and two of ten mismatch samples failed it. tester_level has no mismatch, so it
       passed.
     - serious
     - The references are levelled at tt to receive gains of exactly 12 and 16 dB. The test-mode loss's
       spread and the reading's temperature term are cancelled in the detector.
     - ``screen_edges`` (0.75 dB, 0.5 dB as a stretch row) and ``tester_level_mismatch`` (ten samples at
       ss_hot and ff_cold)
   * - The test-mode loss (0.20 to 0.73 dB) is the detector's channel, biased and held in clear, loading the
       tank through the 1 pF tap while the tester levels. A smaller tap cuts it only as
       (Ctap/(Ctap + 95 fF))^2, and a 3.7 times smaller bias would stretch the hold's time constant from 27 to
       about 100 ns. The hold was still on its tail at the first strobe at ss_hot.
     - serious
     - The detector now runs through the clear, which opens the filter after its first section. Its bias
       current is doubled, so a good part's hold settles within 0.5 mV at ss_hot by the first strobe and
       SETTLE stays at 12.
     - model bench's ``test_gain_db`` and ``detector_tau_ns`` at every corner; the settling runs in the test
       path notes; one timed extracted chip run
   * - The comparator's output latch had no defined state while the test path was idle, and the six ff_hot
       chip runs without mismatch found their operating point only through ngspice's transient op.
     - serious
     - The latch is reset while det_clear is high or the test path is off, and the chip bench gives the
       operating point 1000 Newton iterations a step.
     - the sign-off's notes, which name a bench whose operating point needed the transient op
   * - The two-tone record's IM3 rose 3.9 dB per dB from -30 to -25 dBm a tone, so its -30 dBm point was not
       clean third order.
     - minor
     - A third tone level, the IM3 slope between levels, and the settle and record length checked.
     - ``make two-tone`` (doc/runs/two_tone.md)
   * - In the low-gain step the dump group would return three quarters of its signal current through vdda,
       Ld's AC end, which makes the step about 13.8 dB rather than 12 and lets 0.3 nH of unextracted wiring
       move it by a further 2 dB.
     - serious
     - The dump group's drains on their own net with a local bypass and a few tens of ohms to vdda, the
       groups common-centroid on one mid strap, the split chosen by simulation, and an estimated vdda wiring
       inductance at the macro level.
     - its test comes with the low-gain step
   * - NF in low gain at most 6 dB cannot be reached, because the steered pair's partition noise and the
       unchanged load noise against a quarter of the signal give about 6.2 dB at ss_hot.
     - serious
     - Target at most 8 dB.
     - its test comes with the low-gain step
   * - The low-gain screen at -15 dBm finds the amplifier 0.23 to 0.41 dB into compression, which
       references taken at -27 dBm would read as lost gain.
     - serious
     - A second pair of references, levelled in low gain.
     - its test comes with the low-gain step
   * - With the steered gates at vssa and their drains on the tank, gate to drain reaches about 2.3 V at the
       -8 dBm test tone on 1.8 V oxide, and no check of signoff looks at device voltages.
     - minor
     - An off level of about 0.4 V on the switched gates, with pdn still pulling them to vssa.
     - its test comes with the low-gain step
   * - A good part at ff_cold (S21 15.28 dB) passing every mismatch sample needs the high edge at 15.6 dB or
       more there, which a 0.5 dB target around 16 dB does not guarantee.
     - minor
     - Edge targets from the good parts plus 3.5 sigma of offset, with 0.75 dB binding and 0.5 dB as the aim.
     - ``tester_level_mismatch`` and ``screen_edges``
   * - The new rows add extracted chip runs to a CI run of 24 minutes.
     - minor
     - One run is timed before each change that lengthens it, and transients are shortened before coverage
       is cut.
     - the measured CI time in the README
   * - At ff_cold a two-tone transient gave IIP3 more than 1 dB below the cubic fit's -1.66 dBm, and the
       record ran at tt only.
     - minor
     - The record runs at ff_cold too, and the datasheet gives both figures with the cause of their
       difference.
     - ``make two-tone`` at tt and ff_cold
   * - The DC block's value was not given, and the 10 us wait holds for 10 pF. With 47 pF a good part
       fails at ss_cold.
     - serious
     - The datasheet and README give 10 pF.
     - wake_chip with 47 pF, commit 284cc7e
