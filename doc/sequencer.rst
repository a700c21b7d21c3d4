Sequencer
=========

The sequencer (rtl/sequencer.sv) runs the gain screen. It releases the detector's hold nodes, waits for
them to settle, strobes the comparator five times against the low reference and five times against the high
one, and sets pass when the low-edge majority reads above and the high-edge majority reads below. It is a
small state machine behind a clock gate, a reset synchroniser and two-flop synchronisers on start and
test_en, and it is placed in the macro next to the comparator.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - tester clock, 10 to 100 MHz
   * - rst_n
     - in
     - asynchronous reset, active low, released through two flip-flops
   * - start
     - in
     - a rising edge starts a screen, synchronised with two flip-flops
   * - test_en
     - in
     - 1 lets the sequencer run, 0 returns it to idle
   * - pdn
     - in
     - 1 gates clk and holds the sequencer in reset
   * - cmp
     - in
     - comparator decision, 1 when vdet - vrep is above vref - vref_cm
   * - ref_sel
     - out
     - 0 selects vref_lo, 1 selects vref_hi
   * - strobe
     - out
     - comparator strobe, one clock cycle high
   * - det_clear
     - out
     - 1 holds both hold nodes at the replica's rest level
   * - done
     - out
     - screen finished, held until the next start or until test_en falls
   * - pass
     - out
     - gain inside the window, valid while done is high

States
------

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Leaves
   * - IDLE
     - det_clear high, strobe and ref_sel low, done and pass as left by the last screen
     - on a start pulse, to SETTLING with det_clear, done and pass low
   * - SETTLING
     - det_clear low
     - after SETTLE (12) cycles, to STROBING with the first strobe
   * - STROBING
     - strobe high every other cycle, five times
     - after the fifth strobe of the low edge to SWITCHING with ref_sel high, after that of the high edge to
       IDLE with done high and pass set
   * - SWITCHING
     - ref_sel high, strobe low
     - after two cycles for the reference mux, to STROBING

The comparator decides on the rising edge of strobe, and cmp is taken on the clock edge that ends the strobe,
one period later. The votes of an edge are summed in a counter that is cleared after its fifth vote, and the
majority is three of five.

Timing
------

Counting rising edges of clk from the rising edge of start, the first edge samples start, det_clear falls at
edge 3, the low-edge strobes rise at edges 15, 17, 19, 21 and 23, ref_sel rises at edge 24, the high-edge
strobes rise at edges 26 to 34, and done rises with pass at edge 35. The screen takes 34 cycles from the
edge that first samples start (340 ns at 100 MHz), so done comes 340 to 350 ns after start rises, depending
on where start falls within the clock period. A start that arrives while a screen runs is ignored, because
only IDLE looks at the start pulse.

Reset and power-down
--------------------

rst_n low resets every flip-flop at once, and the reset is released two gated clock edges after rst_n rises.
The reset values are those of IDLE with done and pass low. test_en low holds the state machine in IDLE with
done and pass low, two to three cycles after it falls, so the tester can abort a screen that way.

pdn high gates clk at the first cell it reaches (an and2b kit cell, kept out of synthesis' choice so that no
inverted copy of clk can keep toggling) and resets the sequencer through the same path as rst_n. No node
of the sequencer toggles in power-down, even with clk running. After pdn falls the reset is released two
clock edges later.

Testbenches
-----------

Two Icarus benches (iverilog -g2012) run the RTL around the real-number model of the analog side
(model/bagwick_model.sv), wired as on the chip. The tester drives clk at 100 MHz, rst_n, start, test_en,
pdn, the tone's emf and the committed references (vref_cm 0.5 V, vref_lo and vref_hi at vref_cm plus
vref_lo_mv and vref_hi_mv of bench/refs.inc). ``python3 -m bagwick.sequencer_bench`` compiles and runs
both in the run folder and prints failures and unknown_outputs, the figures of the rows sequencer_bench and
sequencer_reset. ``make sequencer-bench`` does the same into build/sequencer_bench.

The tone is set by its output level. The bench inverts the model's own test-mode gain and cubic term to
find the emf that gives the level at rfout, and checks rfout against it within 0.01 dB. For example
-13 dBm of output takes a tester level of -26.95 dBm available from 50 ohm with the model's defaults (run
below).

Self-checking bench
~~~~~~~~~~~~~~~~~~~

bench/sequencer_tb.sv holds two parts on the same tester lines: one with the model's comparator as it is,
and one whose comparator has 18 mV rms of noise (seed 2). A monitor on each part takes cmp on every clock
edge that ends a strobe and counts the votes of each edge. Every screen checks both parts for exactly five
strobes and five votes per edge, no unknown vote, pass equal to the majority of three of the monitor's
votes, done 35 edges after start, and det_clear high with strobe and ref_sel low after done.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
   * - Inside the window
     - pass 1 at -13, -14 and -12 dBm of output
   * - Outside the window
     - pass 0 at -18 and -8 dBm
   * - Edges
     - three screens each at -15 and -11 dBm, where only the votes decide pass
   * - Noisy comparator
     - sixteen screens at -13 dBm, where the noisy part must still pass while at least one single vote
       goes wrong
   * - Second start
     - a start pulse while strobing changes nothing: done rises once, 35 edges after the first start, after
       five strobes per edge
   * - test_en falling
     - after done, done and pass fall; mid-screen, the outputs return to idle within four cycles and no
       strobe or done follows
   * - Power-down
     - with clk running, start, test_en and rst_n pulsed, no output of either part and neither gated clock
       toggles, and after pdn falls and a reset the screens at -13 and -18 dBm read right

The bench ends itself with $finish and prints checks and failures, with one line for each failed check. A
watchdog ends it after 20000 cycles without the count, so that a hung screen reads as a broken run.

With the model's defaults, the fit at tt on the extracted core, the detector reads 113.8 mV at -15 dBm and
180.2 mV at -11 dBm at the first strobe, against vref_lo of 112.26 mV and vref_hi of 177.82 mV (run below).
The references stand for receive gains of 12 and 16 dB, which reach -15.15 and -11.12 dBm of output at tt, so
in the model -15 dBm lies just inside the window and -11 dBm just outside it. The quiet part passes at
-15 dBm with all five low votes above, and fails at -11 dBm with all five high votes above. The noisy part
gives mixed votes at both edges (low votes 00101, 10101 and 01001 at -15 dBm, high votes 10001, 01110 and
00001 at -11 dBm), and those screens are the ones that test the majority.

Reset test
~~~~~~~~~~

bench/sequencer_reset_tb.sv holds two parts whose inputs start unknown with clk running. One powers on into
rst_n low, the other into pdn high with rst_n, start and test_en still unknown. Both then go through rst_n
low mid-screen with clk running, rst_n low with clk stopped, pdn high mid-screen (with a start in
power-down) and a wake with test_en raised as pdn falls. After each event it looks at ref_sel, strobe,
det_clear, done, pass and the model's cmp of both parts 1, 15, 45 and 105 ns later, and at every cycle of
the screen that follows. It prints unknown_outputs, the number of unknown or high-impedance bits seen, with a
line for each.

Results
~~~~~~~

From ``signoff sim signoff/bagwick.toml sequencer --corner tt`` on the tree of commit 289623e, its logs
sequencer_tb.log and sequencer_reset_tb.log:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0 of 566 checks
   * - unknown_outputs
     - 0 in 252 looks
   * - done after start
     - 35 rising edges in every screen
   * - wrong single votes of the noisy part at -13 dBm
     - 8 of 160, every pass bit right

The planted fault tests/faults/sequencer_votes_not_cleared.patch leaves the vote counter uncleared after the
low edge, so the high edge counts on from the low edge's votes. In the faults check of the CI run of commit
ba04a72 the same bench reported 89 failures.
