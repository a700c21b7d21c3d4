Real-number model
=================

model/bagwick_model.sv is a SystemVerilog model of the macro at one corner. It carries tone amplitudes rather
than waveforms, so a screen runs in Icarus in milliseconds, and it serves the sequencer's testbench and the
records that are too long for the transistors, such as the screen's transfer curve. The model bench of the
sign-off fits its parameters to the extracted core at every corner and compares its S21 with the
transistors'.

Equations
---------

The amplifier takes the open-circuit amplitude x of the tester's tone at port 1 and gives the amplitude at
rfout into 50 ohm. For y = a1 x + a3 x^3 the fundamental is

.. math::

   A_{out} = a_1 x + \tfrac{3}{4} a_3 x^3

so S21 is 20 log10(2 a1) and the input IP3 is the available power of a source of amplitude
sqrt(4/3 |a1/a3|). In test mode the gain is scaled by TEST_GAIN, the test mode's output at the smallest tone
over the receive mode's. The model also gives the amplifier's input-referred noise density from NF,
e_n = sqrt(4 k T0 Rs (F - 1)) in series with the 50 ohm source, and it adds the noise of the source and the
amplifier within the hold's noise bandwidth to the tone's amplitude (NOISE = 0 turns that off).

The detector's gate-source junction rectifies the tank, so its hold settles where the mean of an exponential
of the tone equals the sink current. That gives

.. math::

   v_{det} - v_{rep} = O + S \ln I_0\!\left(\frac{T A_{out}}{S}\right)

with the tap ratio T from rfout to the detector, the slope S, close to n kT/q, and the offset O, which is the
replica's extra n Ut ln 3 from its three sink units. The hold follows this level
with a first-order time constant DETECTOR_TAU_NS once det_clear falls, and det_clear holds it at zero (the
replica's rest level). The comparator decides on each rising strobe, DECISION_NS later, whether
vdet - vrep + OFFSET_V plus a seeded noise draw of COMPARATOR_NOISE_V rms lies above vref - vref_cm. When
strobe falls the plates pull the hold by KICK = Cs/(Cs + Chold) = 1/11 of the distance to the reference, as
in the circuit.

Fit
---

``python3 -m bagwick.model_bench`` is the command bench model. It simulates the extracted core at its own
corner through the netlist that signoff gives it, in eight decks run side by side with one ngspice thread
each (the receive deck, the fine-step gain run and one deck for each of the sweep's six levels):

- Receive mode: S-parameters and .noise at 2.43 to 2.45 GHz, and a single-tone sweep at 2.44 GHz from
  -40 to -15 dBm available in seven steps. a1 and a3 are the least-squares fit of the fundamental to
  a1 x + (3/4) a3 x^3 (bagwick/measure.py), and NF_DB is NF at 2.44 GHz.
- Test mode: six tones from -35 to -20 dBm at the chip bench's 35 ps step. det_clear is held high for
  30 ns while the tank settles, and the output's fundamental is taken over the 20 periods before it falls,
  which is how the chip bench's tester levels the output. The hold is then read 20 ns and 120 ns (the
  sequencer's twelve SETTLE cycles at 100 MHz) after the release. The ratio of the two readings gives the
  time constant, and T, S and O are the least-squares fit of the equation above to the settled levels.
  The smallest tone also runs on its own for 31 ns at 3.1 ps. Its output over a1 is TEST_GAIN, and its
  output over the sweep's own at that tone is step_correction_db, the gain that the 35 ps step loses
  (0.24 dB at tt and 0.46 dB at ss_hot on the extracted core, 0.05 dB at ff).

The bench writes model_parameters.sv (defparams on the testbench's model) into its run folder, compiles the
model and bench/model_tb.sv with those parameters in Icarus, and runs tones from -45 to -10 dBm in receive and test mode. It prints
s21_error_db, the model's S21 at -45 dBm against the transistors' S21 at 2.44 GHz (row model_s21, at most
0.5 dB at every corner), iip3_dbm from the fit (rows iip3 and iip3_stretch), and detector_error_mv, the
largest difference of the model's reading from the transistors' at the sweep's levels. It also prints the
screen's edges as receive gain, edge_lo_db and edge_hi_db, with edge_error_db, the larger distance of the
two from 12 and 16 dB (rows screen_edges and screen_edges_stretch). A part whose receive gain is r times the
simulated one reads at a reference when the sweep at r times the tester's EMF of -27 dBm reaches the output
at which the first-strobe reading meets it. So r comes from the sweep's two maps, EMF to output (corrected by
step_correction_db) and output to reading, each a monotone cubic through the six levels, and the edge is the
receive S21 plus 20 log10 r. The references come from bench/refs.inc, and a sweep whose readings do not rise
or do not span both references is refused. Nothing is kept
between runs. The fitting code is bagwick/model_fit.py, with its tests in tests/test_model_fit.py.

The parameters' defaults in the model are the fit at tt on the extracted core (``signoff sim
signoff/bagwick.toml model --corner tt``), and the sequencer's testbench uses them. In the CI run of commit
4b7cba4 the tt fit, the same as the defaults, reads 111.9 mV and 177.6 mV at -15.15 and -11.12 dBm of
output, the levels that parts of exactly 12 and 16 dB of receive gain reach at tt, against the committed
references of 112.26 and 177.82 mV. The model's edges therefore lie within 0.02 dB of the transistors'. The
fit at every corner of the sign-off run is in the datasheet.

The model follows its corner's transistors, so a slip in the circuit moves it too. With the planted fault
degeneration_in_picohenry (Ls written as 0.69 pH, leaving the board's 0.2 nH ground lead as the whole
degeneration) the model bench gave a1 of 3.88 against 2.63 and IIP3 of -4.37 dBm against -0.56 dBm at tt,
and -6.24 against -1.66 dBm at ff_cold (``signoff sim signoff/bagwick.toml model --corner tt,ss_hot,ff_cold`` in a
patched copy of commit ba04a72, before the screen's accuracy work). IIP3 keeps its specification there, and
the fault is caught by S11, which rises to between -5.5 and -2.6 dB at the five corners, with mu below zero
at every corner (the sparam bench at the five corners in the same copy). With the planted fault
replica_sink_one_unit (the replica's sink built as one unit, in the schematic and the drawing) the fit's
offset O falls from 44.5 to 0.4 mV and the edges move to 14.91 and 17.82 dB at tt (``signoff sim
signoff/bagwick.toml model --corner tt`` in a patched copy of commit e1eb907), and screen_edges catches it.

Two-tone check
--------------

The cubic fit sees one tone. ``make two-tone`` runs two tones 10 MHz apart (2.435 and 2.445 GHz) at -35, -30
and -25 dBm each on the extracted core at tt and ff_cold, and records the IIP3 from the stronger third-order
product against the weaker fundamental beside the model bench's cubic fit at the same corner, in
doc/runs/two_tone.md. It also gives the IM3 slope, the rise of the product per dB of tone from one level to
the next, which is 3.0 for a product of clean third order. The datasheet lists the figures. In the run of
commit 8a3f916 the slopes were 3.09 and 3.32 at tt and 3.00 and 2.87 at ff_cold, and the two-tone IIP3 lay
0.6 to 1.6 dB under the cubic fit at tt and 1.3 to 1.6 dB under it at ff_cold. On commit 7b5e71c, whose drawn
core still had the first detector, the target took 14 minutes with two cores, of which the six two-tone runs
took about 10.5.

The trials below ran on the drawn core of commit 7b5e71c, whose receive path differs from today's in one
respect. In receive mode the first detector's peak node was held at the hold's rest level through the filter,
so large tones swung it below vssa, while the pass switches now leave it to find its own level. We take that
as the reason the figures moved, though no run separated it. At tt the product at -30 dBm a tone fell from
-57.4 to -59.3 dBc, and the cubic fit's IIP3 rose from -0.56 to 0.42 dBm (-1.66 to -1.54 dBm at ff_cold).

Step and settle
~~~~~~~~~~~~~~~

The products lie 45 to 70 dB under the tones, so the solver's own error must stay well below that. The bench
used to cap the step at 10 ps, and ngspice's error control then chose most of the steps itself. Their
density rose and fell by about 11 % with the 10 MHz beat of the tones, so the trapezoidal rule's error was
modulated at the beat and landed on 2f1 - f2 and 2f2 - f1. At -30 dBm that false product was 63 dB under
the tones and nearly opposite the real one. The record of commit ba04a72 read -62.1 dBc and an IIP3 of
1.04 dBm there, and its IM3 slope to -25 dBm comes out at 3.9.

We ran the -30 dBm point at tt with one setting changed at a time, on the same extracted core, in copies of
the deck that are not kept. The products were fitted over the 100 ns after a 20 ns settle, except in the first
and last rows.

.. list-table:: Two tones at -30 dBm at tt, one setting changed at a time
   :header-rows: 1

   * - Run
     - Median step (ps)
     - IM3 (dBc)
     - IIP3 (dBm)
   * - 10 ps cap, reltol 1e-5 (the old bench, 200 ns fitted)
     - 6.8
     - -62.05
     - 1.03
   * - 10 ps cap, reltol 1e-6
     - 3.1
     - -58.39
     - -0.81
   * - 10 ps cap, trtol 1
     - 3.4
     - -58.64
     - -0.68
   * - 10 ps cap, Gear
     - 4.6
     - -65.03
     - 2.51
   * - 5 ps cap
     - 5.0
     - -57.45
     - -1.28
   * - 5 ps cap, reltol 1e-6
     - 3.1
     - -58.34
     - -0.83
   * - 3, 2 or 1 ps cap
     - 3.0, 2.0, 1.0
     - -57.38
     - -1.31
   * - 5 ps cap, 420 ns, 200 to 400 ns fitted
     - 5.0
     - -57.44
     - -1.28

Only a cap below the steps that the error control wants moved the product to its limit. A tighter reltol or
trtol shortens the steps but leaves them following the beat, and Gear's method was worse still. The bench
now caps the step at 5 ps. The record gives the share of steps under the cap, which is below 1 % at -35 and
-30 dBm and about 11 % at -25 dBm. At -25 dBm a 2 ps run agreed with the 5 ps one within 0.07 dB at both
corners, and at -35 dBm at tt within 0.01 dB.

The settle and the record length did not matter at -30 dBm. The first and last 100 ns of the record agreed
within 0.01 dB, and so did 200 to 400 ns of a longer run. At -25 dBm the products settle more slowly. In
820 ns runs, the IIP3 fitted over 200 ns starting at 20, 50, 80, 100 and 120 ns read -1.61, -1.82, -1.86,
-1.57 and -1.50 dBm at tt, and every later start gave -1.50 to -1.52 dBm. At ff_cold the same starts gave
-3.01 to -3.09 dBm up to 100 ns and -2.85 to -2.86 dBm from 120 ns on. The bench therefore settles for 120 ns
before its 200 ns record.

Two tones against the cubic fit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The iip3 row judges the cubic fit of one tone's compression. For a memoryless cubic, the compression of one
tone and the products of two come from the same a3 and give the same IIP3. The extracted core does not behave
like that, and the two-tone IIP3 is the lower at every level, by 0.3 to 0.9 dB at tt and 1.2 to 1.5 dB at
ff_cold on commit 7b5e71c, and by 0.6 to 1.6 dB and 1.3 to 1.6 dB on commit 8a3f916.

The main reason is that the products are stronger than one tone's compression implies. We ran one tone at
2.44 GHz through the same deck (the second tone off, 5 ps cap, at tt, not kept). It compressed by 0.0055 dB
at -30 dBm and 0.018 dB at -25 dBm, and a cubic fit of -50 to -25 dBm gives 1.82 dBm, while the products of
two tones at those levels give -1.28 and -1.50 dBm. Two tones make terms that one tone cannot, for example
second-order products at the 10 MHz difference and near 4.9 GHz that mix with the tones again, and one tone's
compression includes its shift of the operating point at DC. We have not split these terms apart. Moving
the tones to 4 MHz apart (2.438 and 2.442 GHz, -30 dBm, tt) changed the IIP3 only from -1.28 to -1.20 dBm, so
whatever acts at the difference frequency is much the same at 4 and 10 MHz. Tones closer than that, nearer
the bias loop's first pole, were not run.

The model bench's sweep hides part of the gap, because it reaches -15 dBm, where higher-order compression is
large, and the least-squares cubic follows that point. Refitting the same sweep without it gives 1.57 dBm
instead of -0.56 dBm at tt, and -1.04 instead of -1.66 dBm at ff_cold. That is why the fit lands within a dB
of the two-tone figure at tt. Higher orders also act on the products. At tt the slopes above 3 mean that the
two-tone IIP3 falls as the level rises, and at ff_cold it stays near -3 dBm. The specification defines IIP3 by
the cubic fit, so the iip3 row stands. For intermodulation the two-tone figure is the one to quote, and it
still leaves more than 8 dB to the specification's -12 dBm.

Limits
------

The model has no memory beyond the hold's time constant, no frequency dependence (it is the 2.44 GHz
figure), no supply or temperature inputs (each corner has its own fit), and no second harmonic. Its
comparator offset is a parameter, zero by default, and the mismatch runs of the chip bench are the
transistor-level record of the real spread.
