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
corner through the netlist that signoff gives it, in two decks:

- Receive mode: S-parameters and .noise at 2.43 to 2.45 GHz, and a single-tone sweep at 2.44 GHz from
  -40 to -15 dBm available in seven steps. a1 and a3 are the least-squares fit of the fundamental to
  a1 x + (3/4) a3 x^3 (bagwick/measure.py), and NF_DB is NF at 2.44 GHz.
- Test mode: six tones from -35 to -20 dBm at the chip bench's 35 ps step. det_clear is held high for
  30 ns while the tank settles, and the output's fundamental is taken over the 20 periods before it falls,
  which is how the chip bench's tester levels the output. The hold is then read 20 ns and 120 ns (the
  sequencer's twelve SETTLE cycles at 100 MHz) after the release. The ratio of the two readings gives the
  time constant, and T, S and O are the least-squares fit of the equation above to the settled levels.
  Ahead of the sweep the smallest tone runs for 31 ns at 3.1 ps. Its output over a1 is TEST_GAIN, and its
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
ba04a72 the tt fit, the same as the defaults, reads 76.5 mV at -15 dBm of output and 148.0 mV at -11 dBm (its
model_tones.txt at the test-mode output), against the committed references of 76.26 and 148.76 mV, so the
model's window edges lie within 0.05 dB of the transistors'. The fit at every corner of
the sign-off run is in the datasheet.

The model follows its corner's transistors, so a slip in the circuit moves it too. With the planted fault
degeneration_in_picohenry (Ls written as 0.69 pH, leaving the board's 0.2 nH ground lead as the whole
degeneration) the model bench gave a1 of 3.88 against 2.63 and IIP3 of -4.37 dBm against -0.56 dBm at tt,
and -6.24 against -1.66 dBm at ff_cold (``signoff sim signoff/bagwick.toml model --corner tt,ss_hot,ff_cold`` in a
patched copy of the project). IIP3 keeps its specification there, and the fault is caught by S11, which
rises to between -5.5 and -2.6 dB at the five corners, with mu below zero at every corner (the sparam bench
at the five corners in the same copy).

Two-tone check
--------------

The cubic fit sees one tone. ``make two-tone`` runs two tones 10 MHz apart (2.435 and 2.445 GHz) at -30 and
-25 dBm each on the extracted core at tt, and records IIP3 from the third-order products beside the cubic
fit's, in doc/runs/two_tone.md. The single-tone sweep reaches -15 dBm, so the fit averages the compression
over a range that the two tones at -25 dBm enter only at their peaks, and the two differ by about a dB in
either direction.

Limits
------

The model has no memory beyond the hold's time constant, no frequency dependence (it is the 2.44 GHz
figure), no supply or temperature inputs (each corner has its own fit), and no second harmonic. Its
comparator offset is a parameter, zero by default, and the mismatch runs of the chip bench are the
transistor-level record of the real spread.
