Test path
=========

The gain screen reads the load tank with a peak detector and its replica, and a comparator weighs the
difference of their hold nodes (vdet - vrep) against the bench reference (vref - vref_cm). The sequencer
strobes the comparator five times at each window edge and takes the majority. This note covers the parts of
the path that set how well those readings hold: the hold capacitors, the references, the enable in
power-down, the screen's accuracy as receive gain, and a screen started straight after wake-up. The figures
come from the schematic with its estimated wire loads unless a run is named as extracted. The sections on the
plate kick, settling and margins describe the detector before its accuracy work (7 to 8 uA, one replica sink
unit), and their runs of the first cut use its own references (vref_lo_mv 78.47, vref_hi_mv 149.94) and the
others the schematic's new ones (78.383 and 149.053). Screen accuracy gives the detector as it now is.

Hold capacitors and the plate kick
----------------------------------

While strobe is low the comparator's two 0.1 pF plates (7x7 um MIM) sit on vdet and vrep. When strobe rises
they move to vref and vref_cm, and when it falls they come back carrying the reference, so each strobe pulls
vdet - vrep towards vref - vref_cm by Cs/(Cs + Chold) of the distance. With the first cut's 0.2 pF holds
that was a third, and the tap restores only part of it before the next strobe.

Each hold is now ten units of the plate's own 7x7 um MIM, so the ratio holds over the capacitor corners and
in the layout. The larger hold slows the detector after det_clear, so the two filter resistors went from
about 16 and 8 kohm to 3 and 2.5 kohm and the middle node from one unit to six. The preamplifier pair went
from 8/0.5 um to 6.4/0.4 um (the same W/L), because the gate node loaded the plate with 0.33 of its
capacitance at tt and the plate step must reach the gate. On the extracted core that pair still loaded the
plate with 0.34 at ff_cold, so it is now 5.6/0.35 um and the gates sit on the plates' top plates, where the
bottom plate's capacitance to the substrate stays off them. A differential step of vref against vref_cm
through the extracted core then reaches the gates as 0.78 (ff_cold) to 0.84 (ss_hot) of itself, so the gate
node is 0.19 to 0.28 of the plate over the five corners. The comparator testbench made no wrong decision at
ss_cold and ff_hot with the new pair, and its slowest decision was 2.51 ns after the strobe (ss_cold).

.. list-table:: Plate kick at -14 dBm of output
   :header-rows: 1

   * - Corner
     - Design
     - Step per strobe, low edge (mV)
     - Step per strobe, high edge (mV)
     - Creep over the screen (mV)
     - margin_lo_mv
   * - tt
     - first cut
     - -1.64
     - +4.73
     - +3.34
     - 13.69
   * - tt
     - ten-unit holds
     - -0.41
     - +1.04
     - +1.35
     - 14.23
   * - ss_hot
     - first cut
     - -0.95
     - +3.15
     - +4.09
     - 6.84
   * - ss_hot
     - ten-unit holds
     - -0.21
     - +0.62
     - +2.51
     - 7.72
   * - ff_cold
     - first cut
     - -2.13
     - +5.15
     - +2.54
     - 15.90
   * - ff_cold
     - ten-unit holds
     - -0.55
     - +1.21
     - +0.98
     - 15.69

The step is the change of vdet - vrep from the nanosecond before the plates return to 1 to 2 ns after it,
averaged over strobes 1 to 4 (low edge) and 6 to 9 (high edge). The creep is vdet - vrep just before the
tenth strobe less the same just before the first. Both come from the waveforms of the chip bench
(`signoff sim signoff/bagwick.toml chip --corner tt,ss_hot,ff_cold --at out_dbm=-14 --samples 0`), each deck
run once more with vdet, vrep, strobe and the comparator's plate and gate nodes written out. The margins are
the chip bench's own margin_lo_mv, with each design's own references. At ss_hot most of the remaining creep is
the detector still rising after the first strobe, since the low-edge kicks there push the other way.

With the new pair the gate node moves by 0.81 of the plate step at tt, 0.85 at ss_hot and 0.79 at ff_cold
(the same runs, high-edge strobes), so its capacitance is 0.23, 0.17 and 0.27 of the plate's. The first
cut's pair gave 0.75, 0.80 and 0.72. The comparator block testbench (bench/blocks/comparator_tb.sp) with the
new pair made no wrong decision 1 mV either side of the threshold, with the slowest decision 2.54 ns after
the strobe at ss_cold and 1.16 ns at ff_hot.

Settling and ripple
~~~~~~~~~~~~~~~~~~~

The first strobe comes 120 ns (SETTLE cycles) after det_clear falls. The block testbench
(bench/blocks/detector_tb.sp at ss_cold) settles to within 1 mV as below.

.. list-table:: Detector settling after det_clear, ss_cold
   :header-rows: 1

   * - Tank amplitude (mV)
     - First cut (ns)
     - Ten-unit holds (ns)
   * - 110
     - 65
     - 92
   * - 150 (low edge)
     - 72
     - 103
   * - 250 (high edge)
     - 85
     - 119
   * - 350 (-8 dBm)
     - 94
     - 129
   * - 110 after a 350 mV hold
     - 64
     - 95

The low edge is read at the first strobe and settles 17 ns ahead of it. The high edge is read 110 ns later,
so the 250 and 350 mV cases have time to spare there, but note that the 350 mV case no longer settles
inside the 120 ns window on its own. The 2.44 GHz ripple on vdet was measured with a copy of the same
testbench cut to three amplitudes (150, 250 and 350 mV), as the peak-to-peak of vdet over its last
nanosecond. At ff_hot, the worst corner for the ripple, it is 0.39, 0.66 and 0.93 mV, against 0.60, 1.02 and
1.44 mV in the first cut. At ss_cold it is 0.16, 0.27 and 0.38 mV.

Margins
~~~~~~~

The chip bench prints margin_lo_mv and margin_hi_mv, the signed (vdet - vrep) - (vref - vref_cm) just before
the third (deciding) strobe of each edge. A positive figure means the part reads above that edge's
reference. The table gives the deciding margins at the inner points from
`signoff sim signoff/bagwick.toml chip --samples 0` (every corner of the rows). These runs had M1's
estimated gate resistance (4.68 ohm) in the macro.

.. list-table:: Margins at the inner points
   :header-rows: 1

   * - Corner
     - margin_lo_mv at -14 dBm
     - margin_hi_mv at -12 dBm
   * - tt
     - 14.23
     - -20.84
   * - ss_hot
     - 7.72
     - -26.05
   * - ss_cold
     - 19.12
     - -13.30
   * - ff_hot
     - 8.19
     - -28.63
   * - ff_cold
     - 15.69
     - -21.68

With mismatch (10 samples each) at ss_hot and ff_hot no screen at -14 or -12 dBm gave a wrong bit, and
margin_lo_mv at -14 dBm ran from 5.8 to 9.4 mV at ss_hot and from 6.3 to 9.8 mV at ff_hot
(`signoff sim signoff/bagwick.toml chip --corner ss_hot,ff_hot --at out_dbm=-14,-12`, with the gate
resistance). The margin carries only the detector's mismatch, because the latch's offset acts after it.

References
----------

The references vref_lo and vref_hi are design values and live in bench/refs.inc, which is committed. The
refs bench of signoff (`python3 -m bagwick.refs`) runs the receive path's S-parameters on the netlist that
signoff simulates, then builds chip decks on the same netlist with the references replaced by placeholders.
Each reference is vdet - vrep at the first strobe of a part whose receive gain is exactly at its edge: the
tester is set to -27 dBm plus 12 or 16 dB less the receive S21 at 2.44 GHz, and those two runs take a 12.3 ps
step. The first strobe is the only one that comes before any plate has moved the hold nodes, and later
strobes would carry the kick of the placeholders. A run leveled to -8 dBm of output gives the hold level that
the stale bench starts from. The bench writes its own refs.inc, with the S21 and each run's tester level,
output and reading in its comments, and prints drift_mv, the larger distance of its two references from the
committed ones. The row refs_current holds that under 1 mV at tt. `make refs` runs the bench at tt and copies
its refs.inc over bench/refs.inc.

The first cut's references were read at -15.00 and -11.00 dBm of output, interpolated between runs 0.3 dB
either side: 76.261 and 148.755 mV on the extracted core. The committed values now come from the extracted
core of the screen as it stands (receive S21 14.411 dB at tt, the tester at -29.411 and -25.411 dBm):
vref_lo_mv = 112.264, vref_hi_mv = 177.819 and vdet_stale 0.6033 V, in 2 min 40 s for the three runs side by
side. The low part's output reached -15.153 dBm and the high part's -11.121 dBm.

Screen accuracy
---------------

The screen exists to pass every part whose receive gain lies in 12 to 16 dB with the tester at -27 dBm, so
its edges are judged as receive gain. The model bench prints edge_lo_db and edge_hi_db, the receive S21 at
which a part reads exactly at each committed reference, and edge_error_db, the larger distance of the two
from 12 and 16 dB (rows screen_edges, at most 0.75 dB at every corner, and screen_edges_stretch, 0.5 dB).
Its detector sweep maps the tester's EMF to the test-mode output and the output to the first-strobe reading.
A part whose receive gain is r times the simulated one reads at a reference when the sweep at r times the
tester's EMF reaches the output at which the reading meets it, so the edge is S21 + 20 log10 r. In the CI run
of commit 8628543 the edges lay at 11.93 to 13.18 dB (low) and 16.18 to 17.01 dB (high). Three causes added
up, and each has its fix below.

References at receive gain
~~~~~~~~~~~~~~~~~~~~~~~~~~

The references were read at the test-mode output of -15 and -11 dBm, so the test mode's loss at tt stayed
in both edges. The refs bench now runs the receive path's S-parameters on the same netlist and sets the
tester directly to -27 dBm plus each edge less the receive S21 at 2.44 GHz, so a part of exactly 12.00 and
16.00 dB is read at its first strobe. At tt the extracted core's S21 is 14.41 dB, so the tester sits at
-29.41 and -25.41 dBm, and the part's output reaches -15.15 and -11.12 dBm. The locked window rows still
judge output levels, and their inner points now lie 1.15 dB above the low edge and 0.88 dB below the high
one. The edges' runs take a 12.3 ps step, for the reason under Solver settings below.

Test-mode loss
~~~~~~~~~~~~~~

In the first cut det_clear opened the detector's drain, and its channel, in triode into a floating drain,
loaded the tank while the tester leveled, more than the running detector does. The drain switches now follow
the test path, the detector and the first RC section run through the clear, and the clear opens each filter
after its middle node (the pass switches xdetpass and xreppass), where only a few millivolts of ripple are
left. The tank sees the same load while the tester levels as while the comparator reads. What is left is
the running detector's own load, a conductance of about 2I/A at the tank together with the change of its
source capacitance, which detunes the tank the most where the process leaves it furthest from 2.44 GHz.
The tap and the detector device are as before and the pass switches sit after the first section, so nothing
is added at the peak node, and the ratio of Ctap (22 x 22 um of MIM, about 1 pF) to the detector's input
capacitance is the first cut's.

.. list-table:: Test mode's gain over the receive mode's, smallest sweep tone (-35 dBm), extracted
   :header-rows: 1

   * - Corner
     - At 3.1 ps (dB)
     - Against tt (dB)
     - At 6.15 ps (dB)
     - At 12.5 ps (dB)
   * - tt
     - -0.231
     - 0
     - -0.235
     - -0.252
   * - ss_hot
     - -0.423
     - -0.192
     - -0.432
     - -0.471
   * - ss_cold
     - -0.411
     - -0.180
     - -0.420
     - -0.459
   * - ff_hot
     - -0.094
     - +0.137
     - -0.094
     - -0.095
   * - ff_cold
     - -0.077
     - +0.154
     - -0.077
     - -0.076

Each figure is the sweep's output during the clear over the receive mode's a1 of the same corner's tone
sweep, from the model bench's deck cut to its smallest tone and its first 31 ns at each step (scratch runs
on the drawn core of commit 536a4ca, not kept). The loss stays within 0.2 dB of its tt value at every
corner, by 0.008 dB at ss_hot, so that corner has no room left. The model bench takes its test_gain_db from
the same run at 3.1 ps.

Temperature term
~~~~~~~~~~~~~~~~

At a fixed tank amplitude the detector's rectified level falls as temperature rises, because its log term
grows with n Ut. The replica's sink is three units of the detector's, so vrep sits n Ut ln 3 lower, about
44 mV at tt, and that rises with temperature too. On the schematic a ratio of 3 left the edges within 0.30 dB
of 12 and 16 dB and a ratio of 2.5 within 0.28 dB, and 3 is kept because it is three whole units of the
detector's own sink, which the layout can match. On the extracted core
the reading at the output amplitude that gives each reference at tt moves from cold to hot as below (model
bench's sweeps at 12.5 ps on the drawn core of commit 536a4ca).

.. list-table:: First-strobe reading at a fixed output amplitude
   :header-rows: 1

   * - Edge
     - ss_cold (mV)
     - ss_hot (mV)
     - ff_cold (mV)
     - ff_hot (mV)
   * - low, 55.2 mV of output
     - 111.03
     - 112.77
     - 111.81
     - 114.35
   * - high, 87.9 mV of output
     - 178.34
     - 176.94
     - 178.16
     - 178.11

The hot-cold difference is +1.7 and -1.4 mV at ss and +2.5 and 0.0 mV at ff, against a slope of about
20 mV per dB at the edges, so the term is down to 0.13 dB or less. One ratio cannot null both edges, since
the low edge is slightly over-compensated and the high edge slightly under.

Hold settling
~~~~~~~~~~~~~

The detector's output resistance is about n Ut / I, so at 7 to 8 uA the hold took 32 ns at ss_hot and was
still rising at the first strobe. The bias resistors are halved, which doubles the current to about 14 uA
(tt), 11 uA (ss_hot) and 18.5 uA (ff). The fitted time constant at ss_hot is now 14.6 ns, but the settled
hold has a slower tail. The sweep run on to 400 ns at ss_hot (35 ps, extracted, scratch run not kept) puts
the shortfall 120 ns after the release at 0.05 mV for a 63 mV reading, 0.19 mV at 99 mV, 0.36 mV at
136 mV, 0.67 mV at 193 mV and 1.23 mV at 279 mV. A good part at -27 dBm reads 120 to 130 mV at ss_hot and
the high reference is 177.8 mV, so SETTLE stays at 12 cycles. At 100 ns the shortfall would be about
0.8 mV at a good part and 1.5 mV near the high edge. The first strobe reads the references, so the references carry their own
shortfall at tt.

One extracted chip run at tt, -14 dBm of output, 35 ps, took 59 s before the change and 61 s after it,
four runs side by side on eight cores.

Good parts with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The binding aim is that a good part passes in every mismatch sample at the corners nearest the edges, the
least gain at ss_hot (13.35 dB) and the largest at ff_cold (15.28 dB). The row tester_level_mismatch runs
ten samples at each. In scratch runs of the chip bench (seeds 1 to 10, the tester at -27 dBm, extracted)
margin_lo_mv at ss_hot ran from 5.0 to 15.4 mV and margin_hi_mv at ff_cold from -4.3 to -17.8 mV. Every
sample passed, seeds 2 and 6 at ss_hot once start had been moved off the clock edge (Design failures, Screen
accuracy), and the rest with start on the edge. These spreads carry the gain's own spread with mismatch as
well as the detector's offset. In the CI run of commit 4b7cba4 the same spread was 5.0 to 15.4 mV at ss_hot
(sigma 3.3 mV) and -4.3 to -17.8 mV at ff_cold (sigma 4.5 mV), while at a leveled output the window rows'
margins had a sigma of only 0.6 to 1.0 mV, which is the detector's offset alone.

The edges themselves move little with mismatch. The model bench with five mismatch samples (``signoff sim
signoff/bagwick.toml model --corner ff_hot,ss_cold --samples 5`` on commit 8a3f916) put the low edge at 11.59
to 11.74 dB and the high edge at 15.81 to 15.90 dB at ff_hot, and 12.17 to 12.31 and 16.06 to 16.13 dB at
ss_cold, so edge_error_db reached 0.41 dB at ff_hot against 0.29 dB without mismatch.

Enable in power-down
--------------------

The core runs the test path on test_en and not pdn, from an inverter and a NOR gate in bagwick_core, so a
tester that raises test_en before it lowers pdn draws nothing. Without the gate the detector, its bias, the
preamplifier tail and the comparator bias drew 164.9 uA at ff_hot with test_en high. The powerdown bench now
runs test_en low and high in one deck and reports the larger. With the gate it reads 0.0333 uA with test_en
low and 0.0335 uA with test_en high (`signoff sim signoff/bagwick.toml powerdown --corner ff_hot`), and
0.0334 uA with test_en high on the extracted core.

Solver settings
---------------

On the extracted core one screen took 2 min 38 s at ngspice's defaults (tt, -14 dBm, alone on the machine),
against about a minute on the schematic, and the extraction keeps every finger as a device (about 440
against 200). Most of the time went to Newton iterations rejected at the default reltol and to steps held
short by trtol, which XSPICE forces to 1 in any deck with a code model. The chip bench now runs with KLU,
reltol=3e-3, abstol=1e-11 and trtol=7 (``set xtrtol``), with the step bounded at 35 ps. The table compares
the bound on one mismatch sample (ss_hot, -14 dBm of output, seed 5), each run with one other beside it.

.. list-table:: Largest step, with the other settings as in the chip bench
   :header-rows: 1

   * - Largest step
     - trtol
     - ngspice time (s)
     - vdiff_mv
   * - 25 ps
     - 1
     - 85
     - 81.960
   * - 25 ps
     - 7
     - 84
     - 81.981
   * - 30 ps
     - 7
     - 64
     - 81.801
   * - 35 ps
     - 7
     - 59
     - 81.632
   * - 40 ps
     - 7
     - 52
     - 81.318
   * - 50 ps
     - 7
     - 51
     - 80.710

The 35 ps bound reads 0.35 mV (0.03 dB) low against 25 ps, and the references are searched with the same
settings, so the edges carry the same offset. KLU with reltol=3e-3 and the default abstol stopped three of ten
mismatch samples at ss_hot at their first step, on the digital supply's current, while either setting alone
ran them; abstol=1e-11 runs all of them. The wake-up screen keeps trtol at 1, because after its 10 us wait
the solver alone sets its step.

In the CI runs of commits 45b90ed and ba04a72 the operating point of the six ff_hot chip runs without mismatch
failed gmin and source stepping and was found by ngspice's transient op, which signoff notes. In both runs the
initial solution of the -13 dBm run (its run.log) has the comparator's output latch, two cross-coupled NOR gates, resolved with state
at 1.976 V and state_b at 0 V, and no node near a metastable level. Such a latch has two stable points and, with
no mismatch, no reason to take either, which is the likely cause; the samples with mismatch converged by gmin
stepping. The first strobe overwrites that state, and every row of those runs was met. The latch now has a
reset, a third input on one of its gates, held while det_clear is high or the test path is off, so its state
is defined at the operating point.

The 35 ps bound under-reads the amplifier's gain, because the trapezoidal rule's error on a 2.44 GHz tone
at 12 points a period falls only as the step squared. It hardly moves a reading at a leveled output (the
table above), but it moves the output that a fixed tester level reaches. With the tester at -27 dBm on the
extracted core the output was -12.92 dBm at 35 ps and -12.72 dBm at 12.3 ps at tt, -14.42 and -14.07 dBm at
35 and 17.5 ps at ss_hot, and -11.74 and -11.72 dBm at ff_cold (scratch runs of the chip bench, not kept).
The references are therefore read at 12.3 ps, where the remaining error at tt is a few hundredths of a dB.
12.5 ps would divide the clock's 0.2 and 4.8 ns between breakpoints, and a run stopped on a vanishing step at
one of them. The tester-level rows stay at 35 ps, where a good part at ss_hot, the corner nearest the low
edge, reads 0.4 dB low and is judged more strictly, and where the error at ff_cold, nearest the high edge, is
0.02 dB. The model bench's sweep stays at 35 ps too and is corrected by a 3.1 ps run of its smallest tone
(Screen accuracy above).

Screen after wake-up
--------------------

The wake_chip bench is the chip bench started in power-down with test_en high. pdn falls at 0, and the RF,
clk, reset and start all come 10 us later, the datasheet's wait. At the chip bench's 25 ps step the wait
alone would be 400,000 steps, so the bench lets the step grow to 10 ns while nothing moves and relies on the
solver to shorten it once the tester starts. The RF carrier starts behind a PWL gate and the clock is a pulse
source, so both put breakpoints at their start, and from there the truncation error of the 2.44 GHz signal
keeps the step near 19 ps. The run's time points show this, and the table compares the same free step with the
fixed one on an ordinary screen.

.. list-table:: Step control at tt, -14 dBm of output
   :header-rows: 1

   * - Run
     - Time points
     - Median and largest step (ps)
     - ngspice time (s)
     - vdiff_mv
     - margin_lo_mv
     - margin_hi_mv
   * - chip, largest step 25 ps
     - 22,453
     - 18.7, 25.0
     - 39
     - 92.782
     - 14.236
     - -55.368
   * - chip, largest step 1 ns
     - 22,442
     - 18.6, 29.6
     - 40
     - 92.796
     - 14.241
     - -55.300
   * - wake_chip, largest step 10 ns
     - 1,361 in the wait, 22,412 after it
     - 18.6, 29.6 after the wait
     - 40
     - 92.991
     - 14.525
     - -55.884

The free step moves vdiff_mv by 0.014 mV and the margins by 0.005 and 0.068 mV, well inside the 0.05 dB
that the tester levels to. The woken part reads 0.21 mV higher than the one started from its operating
point. The ngspice times are for one run alone on the machine, with a waveform written out to count the
steps. A largest step of 1 ns in the wait gave the same figures in 49 s. On the schematic with the gate
resistance the wake_screen row met at every corner at -14 and -12 dBm, and one run at ss_cold, the slowest
wake, took 49 s through signoff. On the extracted core the same run took 3 min 20 s, with margin_lo_mv
18.58 and no wrong bit.
