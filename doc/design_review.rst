Design review
=============

The plan was reviewed before any circuit was drawn. Each case below was worked by hand from the kit's numbers and
the plan's budgets, and each serious one is covered by a row of ``signoff run`` or by a build step. A second
reading of the plan added the cases at the end of the table.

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
     - New pin vref_cm; both PMOS pairs near 0.5 V of common mode, loads near 0.45 V, PMOS-input StrongARM.
     - ``function`` and ``window`` at ss_cold
   * - Pairs with 0.1 V of overdrive steer fully at about 140 mV, and the high-edge decision sees up to 230 mV.
     - serious
     - Both pairs linear to 250 mV.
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
