Sizing of the amplifier
=======================

The input and cascode widths, the gate and degeneration inductors and the input capacitor were chosen by the
kriging method of "Metamodelling Techniques for the Optimal Design of Low-Noise Amplifiers" (Sections 2 to 4).
The load tank and tap were tuned by hand for 2.44 GHz before the sweep, and stay fixed in it.

Method
------

``make sizing`` runs three steps of ``python3 -m bagwick.sizing``:

``sweep``
   A Latin hypercube of 200 points (seed 2440) and another of 40 held-out points (seed 2441) over the ranges
   below, each simulated at tt by ``bench/sizing.sp`` on the test board: S-parameters from 0.1 to 10 GHz, noise
   from 2.40 to 2.48 GHz, and a single tone at 2.44 GHz swept from -40 to -15 dBm in seven steps. Each sample
   runs in a folder of its own with one ngspice thread. A sample that fails is kept in ``samples.csv`` as a row
   with its reason.
``fit``
   Ordinary kriging with a Gaussian correlation, fitted to S21, S11, NF and the cubic coefficient a3, and judged
   on the held-out points. A particle swarm (200 particles, 100 generations, seed 2442) then maximises IIP3,
   capped at 0 dBm, with S21 from 14.0 to 14.6 dB, S11 at most -13 dB and NF at most 2.8 dB. IIP3 comes from
   the two surrogates: a1 is half of the linear S21, so A_IP3 squared is 4/3 of a1/a3 and the IIP3 is its
   available power behind 50 ohm.
``check``
   The chosen point simulated again at all five corners.

.. list-table:: Ranges
   :header-rows: 1

   * - Variable
     - Deck parameter
     - Range
   * - W1
     - lna_w1
     - 120 to 320 um
   * - W2
     - lna_w2
     - 80 to 240 um
   * - Lg
     - board_lg
     - 5 to 10 nH
   * - Ls on the die
     - macro_ls
     - 0.3 to 1.3 nH, with 0.2 nH more from the board's ground
   * - Cex
     - lna_cex
     - 50 to 400 fF

Record
------

The figures below come from one run of the three steps of ``make sizing`` on this machine, on the tree of the
commit that first carried the chosen sizes (its sweep overrides the sizes by parameter, so the defaults did not
enter it). The detector's tap grew by 20% in area after that commit; the five-corner S-parameters were run
again with it and moved by less than 0.01 dB, so the sweep was not repeated. The sweep took 423 s on six workers, and none of its 240 samples failed.

.. list-table:: Surrogates on the 40 held-out points
   :header-rows: 1

   * - Figure
     - Range over the 200 samples
     - RMSE
     - Maximum error
   * - S21
     - 7.5 to 17.6 dB
     - 0.031 dB
     - 0.11 dB
   * - S11
     - -26.6 to -2.1 dB
     - 1.09 dB
     - 3.11 dB
   * - NF
     - 1.03 to 3.86 dB
     - 0.010 dB
     - 0.032 dB
   * - a3
     - -41.9 to 0.7 V^-2
     - 0.37 V^-2
     - 1.42 V^-2

S11 is the weakest surrogate, because it is in decibels and the deep notch of a good match is sharp. Its
maximum error is well inside the 6 dB between the optimiser's limit and the specification's.

The swarm ended on a feasible point at W1 282.5 um, W2 181.2 um, Lg 7.00 nH, Ls 0.689 nH on the die and Cex
99.4 fF, where the surrogates predicted S21 14.18 dB, S11 -13.67 dB, NF 1.20 dB and IIP3 0.02 dBm. IIP3 sits
at its cap, so several points were equally good, and the swarm's seed picked this one. The circuit takes it
rounded to W1 280 um (40 fingers of 7 um), W2 180 um, Lg 7 nH, Ls 0.69 nH and Cex 100 fF.

.. list-table:: The chosen point simulated again at every corner
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - IIP3 (dBm)
     - mu
   * - tt
     - 14.17
     - -13.73
     - 1.20
     - -0.07
     - 1.0017
   * - ss_hot
     - 13.41
     - -13.96
     - 1.74
     - 0.24
     - 1.0017
   * - ss_cold
     - 13.56
     - -14.20
     - 1.21
     - 3.99
     - 1.0017
   * - ff_hot
     - 14.27
     - -12.88
     - 1.26
     - -1.75
     - 1.0017
   * - ff_cold
     - 14.84
     - -14.33
     - 0.82
     - -0.79
     - 1.0017

Every corner meets the specification's rows with margin. S11 at ff_hot is 0.1 dB short of the optimiser's own
-13 dB target, which only had to hold at tt. The least mu is set at 0.1 GHz, where both ports look into their DC
blocks and the amplifier is almost lossless, so mu cannot rise much above 1 there whatever the sizes.

After layout
------------

The extracted core moved the sized point. At ss_hot S21 fell from 12.86 dB (schematic, with M1's gate
resistance) to 12.37 dB and the input match from 2.44 to 2.37 GHz (``signoff sim signoff/bagwick.toml sparam
--corner ss_hot`` on each), because the wiring adds about 40 fF on rfin, 15 fF of it to ls beside Cex, and 115
to 195 fF on ls, mid and tank (capacitances summed per net in the core's extracted netlist of the CI run of
commit 45b90ed). Two values were retuned on the extracted
core, with the sizes of the sweep kept: Lg from 7 to 6.6 nH, which brings the match back to the band, and
Rdegen from 231 to 189 ohm, which raises gm by about 20%. The second also covers the screen, which sees the
gain 0.5 dB lower than the receive path because the detector loads the tank in test mode. The higher gm
costs supply power: 9.68 mW at tt in the CI run of commit 45b90ed, against 7.42 mW on the schematic in the
CI run of commit 76a9182, under the specification's 12 mW. The resulting
figures are in the README, from the CI run that made them. The sweep itself still runs on the schematic; the
kriging surrogates were not refitted on extracted samples.
