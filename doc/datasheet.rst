Bagwick datasheet
=================

Bagwick is a 2.44 GHz low-noise amplifier hard macro for SKY130, built on the kit's 1.8 V devices. It gives
at least 12 dB of gain from a 50 ohm source into a 50 ohm load with an NF under 2 dB, and it has a gain
screen for production test: with -27 dBm at rfin the macro itself says whether its gain lies inside 12 to
16 dB, so a tester needs only a CW source, three DC levels and a clock. The amplifier is an inductively
degenerated cascode whose bias holds the input device's gm at about 1/Rdegen, so the gain follows the poly
resistor rather than the supply, threshold or mobility. Ls and Ld are lumped parts beside the drawn core,
and Lg (Q of 30) and a 10 pF DC block are on the board.

Every figure in this document comes from the run named beside it. The per-corner table and the plots are
from `.ci/run`, which ran ``signoff run signoff/bagwick.toml`` with the drawn core extracted (devices and
wiring capacitance from Magic), M1's gate resistance computed from the drawing, and the sequencer's kit
cells extracted from the kit's layout.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rfin
     - RF in
     - gate of M1, after the board's DC block (10 pF, ESR 0.25 ohm) and the off-chip gate inductor
       (6.6 nH, Q 30)
   * - rfout
     - RF out
     - 50 ohm output from the capacitive tap of the load tank
   * - vdda, vssa
     - supply
     - amplifier and test path, 1.62 to 1.98 V; vssa is the RF ground
   * - vddd, vssd
     - supply
     - sequencer, same range as vdda
   * - pdn
     - in
     - 1 powers every block down, whatever test_en is, and gates the sequencer's clock
   * - test_en
     - in
     - 1 biases the detector, replica and comparator and lets the sequencer run, while pdn is 0
   * - vref_lo, vref_hi
     - in
     - DC references of the 12 dB and 16 dB edges
   * - vref_cm
     - in
     - DC level that vref_lo and vref_hi are measured from, 0.5 V
   * - clk
     - in
     - tester clock, 10 to 100 MHz; may keep running in power-down
   * - rst_n, start
     - in
     - sequencer reset (active low) and start of a screen (rising edge)
   * - done, pass
     - out
     - screen finished; gain inside the window, valid while done is high

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - pdn
     - test_en
     - What runs
   * - Receive
     - 0
     - 0
     - amplifier and bias loop; the test path and the sequencer are idle
   * - Screen
     - 0
     - 1
     - amplifier, detector and replica, comparator and sequencer
   * - Power-down
     - 1
     - either
     - nothing; the gates of M1 and M2 are pulled to vssa, clk is gated at the first cell, and the
       sequencer is held in reset

The active power at tt is under 10 mW, and the power-down current at ff_hot (1.98 V, 85 C) is about 0.03 uA
with clk running at 100 MHz and test_en high or low (table below).

Sequences
---------

Wake-up. After pdn falls, wait at least 10 us before the first screen or before relying on the gain. The gate
of M1 charges the board's DC block through the 43 kohm gate-bias resistor, and the bias loop starts from
zero. The 10 us wait holds for the board's 10 pF DC block. A larger block lengthens it about in proportion:
with 47 pF a good part screened 10 us after pdn falls fails at ss_cold (its output 2.1 dB low and pass 0, in
a wake_chip run with the tester at -27 dBm on commit 284cc7e with the block changed to 47 pF). The bias
settled within 0.5 mV in 4.7 us at the slowest corner (ss_cold) in the CI run of commit 9424e73, and a
screen started 10 us after pdn falls gave the right pass bit at every corner (doc/runs/wake_chip.md,
recorded by ``make wake`` on commit 8a3f916).

Screen. The tester:

1. holds vref_cm at 0.5 V, vref_lo at vref_cm + 112.26 mV and vref_hi at vref_cm + 177.82 mV (the committed
   references of bench/refs.inc, the same at every corner, each fed through 1 kohm in the testbench),
2. lowers pdn, raises test_en and waits 10 us (test_en may also rise before pdn falls, at no cost in
   power-down),
3. applies -27 dBm at 2.44 GHz at rfin, releases rst_n and runs clk,
4. raises start, and reads pass when done rises.

Counting rising clock edges from the rising edge of start, det_clear falls at edge 3, the five strobes against
vref_lo rise at edges 15 to 23, ref_sel rises at edge 24, the five strobes against vref_hi rise at edges 26
to 34, and done rises with pass at edge 35. At 100 MHz done comes 340 to 350 ns after start. The pass bit
is the majority of three of five votes at each edge: above the low edge and below the high edge. A start
while a screen runs is ignored, and test_en falling returns the sequencer to idle with done low.

The references stand for parts of exactly 12.00 and 16.00 dB of receive gain with the tester at -27 dBm:
they are the first-strobe readings of such parts at tt, whose output then reaches -15.15 and -11.12 dBm.
Taken as receive gain at each corner, the edges lie at 11.71 to 12.28 dB and 15.87 to 16.24 dB (the table of
edges under Electrical characteristics), at most 0.29 dB from 12 and 16 dB. A good part, whose S21 runs from
13.35 dB (ss_hot) to 15.28 dB (ff_cold), passed with the tester at -27 dBm at every corner and in every one
of ten mismatch samples at ss_hot and ff_cold. With the output 3 dB either side of each window edge (-18,
-14, -12 and -8 dBm at rfout), the pass bit was right at every corner, and at ss_cold, ff_hot and ss_hot with
ten mismatch samples each. All of these are from the CI run of commit 9424e73.

Electrical characteristics
--------------------------

.. include:: runs/datasheet_table.rst

.. figure:: img/corners_receive.png

   S21, S11 and NF from 2.3 to 2.6 GHz at the five corners, with the band shaded and the specification's
   limits in red.

.. figure:: img/corners_mu.png

   Edwards-Sinsky mu from 0.1 to 10 GHz at the five corners. It stays above 1 at every frequency, and its
   least value, 1.0017 at tt, lies at 0.1 GHz, where both ports reflect nearly all (at tt |S11| is 0.997 and
   |S22| 0.998 there, read from the sparam bench's Touchstone file), so mu tends to 1 from above.

.. figure:: img/screen_transfer.png

   The screen's transfer: vdet - vrep at the first strobe against the output level, from the model bench's
   detector sweep on the transistors (dots) and from the model at the same corner's fit (lines), with the
   two committed references (dashed) and the window edges at -15 and -11 dBm (dotted).

.. figure:: img/core.png

   The drawn core (bagwick_core, 1.21e5 um2 in the core sign-off of the CI run of commit 9424e73), from
   ``make layout-plot``.

Touchstone files of the receive path at every corner are written by ``make touchstone`` into
build/touchstone/ (bagwick_tt.s2p and so on, 0.1 to 10 GHz, 50 ohm). They are not committed.

Crossings of process and passives
---------------------------------

The corners of the sign-off pair slow devices with high resistors and capacitors and fast devices with low
ones. ``make crossings`` runs the S-parameter, noise, chip (the inner screen points, -14 and -12 dBm of output,
and the tester at -27 dBm) and model benches where each process meets the other end of the passives' spread,
and at ff_hot at the low supply, on the extracted core. Its record, failures included, is
doc/runs/crossings.md.

.. list-table:: Crossings, from doc/runs/crossings.md (``make crossings`` run on commit 8a3f916, extracted core)
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Resistors and capacitors
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - mu
     - Margin at -14 dBm (mV)
     - Margin at -12 dBm (mV)
     - Output with the tester at -27 dBm (dBm)
     - Margin with the tester at -27 dBm (mV)
     - Low edge (dB)
     - High edge (dB)
   * - ss_hot_passives_low
     - ss, 1.62 V, 85 C
     - low
     - 14.69
     - -19.45
     - 1.66
     - 1.0018
     - 14.6
     - -17.3
     - -12.27
     - 41.3
     - 11.80
     - 15.93
   * - ss_cold_passives_low
     - ss, 1.62 V, -20 C
     - low
     - 14.87
     - -20.70
     - 1.17
     - 1.0019
     - 13.5
     - -17.1
     - -12.08
     - 44.9
     - 11.94
     - 15.87
   * - ff_hot_passives_high
     - ff, 1.98 V, 85 C
     - high
     - 13.33
     - -17.70
     - 1.68
     - 1.0017
     - 14.7
     - -18.3
     - -14.38
     - 9.7
     - 12.05
     - 16.14
   * - ff_cold_passives_high
     - ff, 1.98 V, -20 C
     - high
     - 13.98
     - -19.78
     - 1.12
     - 1.0017
     - 13.3
     - -18.0
     - -13.69
     - 17.9
     - 12.20
     - 16.07
   * - ff_hot_low_supply
     - ff, 1.62 V, 85 C
     - low
     - 14.43
     - -16.39
     - 1.53
     - 1.0017
     - 14.9
     - -17.1
     - -12.60
     - 36.2
     - 11.75
     - 15.89

The margins are read at the third strobe of the edge that decides the point: above vref_lo at -14 dBm and
with the tester at -27 dBm, and below vref_hi at -12 dBm. Every pass bit was right and every row of the
specification held, with the screen's points run without mismatch. The thinnest case is still a good part at
ff_hot with high passives, where the poly resistors at their high end take the gain to 13.33 dB. Its screen
at -27 dBm sat 9.7 mV above vref_lo, about 0.5 dB at the edge's slope, and the low edge there lies at 12.05 dB
of receive gain. With ten mismatch samples there (seeds 1 to 10, scratch runs of the chip bench on the drawn
core of commit 8a3f916, not kept) every sample passed, with margin_lo_mv from 6.5 to 15.8 mV. The edges stay
within 0.25 dB of 12 and 16 dB at every crossing.

Linearity
---------

IIP3 is the model's figure, from the cubic term fitted to a single-tone sweep of the transistors (see
doc/model.rst). ``make two-tone`` checks it with two tones 10 MHz apart on the extracted core at tt and at
ff_cold, where the fit's IIP3 is least. The IM3 slope is the rise of the third-order product per dB of tone
from the previous level, 3.0 for a product of clean third order.

.. list-table:: Two tones, from doc/runs/two_tone.md (``make two-tone`` run on commit 8a3f916, extracted core)
   :header-rows: 1

   * - Corner
     - Level a tone (dBm)
     - Output a tone (dBm)
     - IM3 (dBc)
     - IM3 slope (dB/dB)
     - IIP3, two tones (dBm)
     - IIP3, cubic fit (dBm)
   * - tt
     - -35
     - -20.60
     - -69.7
     -
     - -0.13
     - 0.42
   * - tt
     - -30
     - -15.61
     - -59.3
     - 3.09
     - -0.37
     - 0.42
   * - tt
     - -25
     - -10.65
     - -47.6
     - 3.32
     - -1.18
     - 0.42
   * - ff_cold
     - -35
     - -19.74
     - -63.8
     -
     - -3.09
     - -1.54
   * - ff_cold
     - -30
     - -14.77
     - -53.8
     - 3.00
     - -3.10
     - -1.54
   * - ff_cold
     - -25
     - -9.85
     - -44.4
     - 2.87
     - -2.81
     - -1.54

The two-tone IIP3 lies 0.6 to 1.6 dB under the fit at tt and 1.3 to 1.6 dB under it at ff_cold, because the
products of two tones are stronger than the compression of one implies (doc/model.rst). The iip3 row judges
the cubic fit, as the specification defines it. For intermodulation the two-tone figure is the one to use,
and against the specification's -12 dBm every figure leaves more than 8 dB.

Notes on the figures
--------------------

- ngspice has no periodic noise analysis, so NF is the small-signal .noise of the amplifier in receive mode.
  The test path's noise was not simulated on the transistors. The model carries the comparator's noise as a
  parameter (COMPARATOR_NOISE_V, zero by default); the sequencer's bench runs one part with 18 mV rms of it
  to show that the five-vote majority outvotes it (doc/sequencer.rst).
- The extraction holds devices and wiring capacitance, not wiring resistance. M1's gate resistance is the one
  resistance added, computed from the drawn fingers. Ls, Ld and Lg are lumped models with their Q at
  2.44 GHz, and the board has 150 fF at each pad, 1 nH in vdda and 0.2 nH in the RF ground.
- Mismatch runs hold ten fixed seeds at three corners. The sign-off holds every figure at the five corners of
  the specification. The crossings above are records and gate nothing.
- The core's DRC ran the kit's rules without the antenna rules and without metal density, which signoff runs
  only on finished tiles. The chip that places the macro must check both with its own fill and pad diodes
  (doc/layout.rst).
