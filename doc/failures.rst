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
