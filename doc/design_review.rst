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
     - project rows ``bias_loop`` (step response) and ``wake_time`` (start from power-down) at every corner
   * - The plan's PMOS preamplifier cannot work: the kit's pfet_01v8 has a threshold of about 1.0 V (1.13 V at
       ss_cold), so pairs at 0.5 V of common mode need their common source at 1.86 V with a 1.62 V supply.
     - serious
     - The comparator samples vdet and vrep on two capacitors while strobe is low and moves the plates to vref
       and vref_cm when it rises, with the preamplifier auto-zeroed, so its gates move by the difference alone
       and its own offset is stored.
     - ``window`` at every corner and ``window_mismatch`` at ss_cold and ff_hot
