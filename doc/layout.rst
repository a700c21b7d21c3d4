Drawn core
==========

bagwick_core is drawn by ``layout/core.py`` with klayout.db on the kit's own layer numbers, because the kit's
KLayout PCells need gdsfactory, which is not installed here. ``make layout`` writes
``build/layout/bagwick_core.gds`` and ``build/layout/gate_resistance.inc``, and neither is committed. Each
block has a file of its own (``layout/lna.py``, ``bias.py``, ``detector.py``, ``refmux.py``,
``comparator.py``) that places kit devices from ``layout/devices.py`` and joins them with straight wires
between named points. The top level places the five blocks and the test-path enable, and draws the wires
between their pins and the supply straps. There is no router.

.. image:: img/core.png
   :alt: the drawn core

Floorplan
---------

The bias block sits under the amplifier, so vbias and vcas run straight up into it. The detector stands to
the right of the amplifier with its tap pin at the height of the tank pin, and the comparator to the right of
the detector with its vdet pin at the height of the detector's. The reference mux sits under the
comparator's vref pin. The enable gate (test_en and not pdn) is a small cell under the amplifier, beside the
bias block. A 12 um channel along the bottom carries pdn to the enable gate, test_on from it to the
detector and the comparator, and det_clear from the detector's pin on to the comparator's latch reset.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Metal
     - Edge
   * - rfin
     - met5
     - left
   * - ls, tank
     - met5
     - bottom
   * - rfout, vdda
     - met5
     - top
   * - vssa
     - met5
     - bottom
   * - pdn, test_en, det_clear, strobe, vref_cm, vref_lo, vref_hi, ref_sel
     - met3
     - bottom
   * - cmp
     - met2
     - right

Every block brings vdda to a met4 bar along its top edge and vssa to one along its bottom edge. A met5 bus
along the top edge and another along the bottom edge reach the bars through risers, and each bus is split
where an RF line passes, with met4 bridges under the split. The bias block's vdda rises on met5 over the
amplifier, between the cascode bypass and C1, to the amplifier's own bar.

Matching
--------

M1 is 40 fingers of 7 um with its gates contacted at both ends and its sources strapped straight down to the
ls pin. The macro adds its gate resistance in series with the gate, computed by ``layout/core.py`` from the
fingers that ``layout/lna.py`` draws: the poly sheet (48.2 ohm per square) times the finger width over three
times the length, over the finger count, and a quarter of that with both ends contacted, 4.69 ohm as drawn.

.. list-table:: Matched groups
   :header-rows: 1

   * - Group
     - Drawing
   * - replica of M1 and M2 in the bias loop
     - xmb's four units around xma's one (b b a b b) in two rows, dummies at both ends; finger width that of
       M1 and M2
   * - error amplifier pair
     - one diffusion in its own well, a b b a a b b a, two-finger dummies at both ends
   * - detector, replica and bias copy
     - one row, dummy det rep copy copy rep det dummy, two 11 um fingers a unit
   * - detector and replica halves
     - the replica's tap, gate filter, sink switch, filter, pass switch and holds mirrored about one axis, the
       replica's sink switch three times as wide
   * - detector and replica sinks and their reference
     - one row at the axis, rep ref det rep rep, 10 um by 4 um units on one gate strap, the replica's centroid
       a third of a pitch (1.8 um) from the detector's
   * - holds and plates
     - 7x7 um MIM units, ten on vdet and on vrep, six on each middle node, two plates, dummy rows at the ends
   * - preamplifier pair and latch input pair
     - common-centroid with a dummy at each end, the two halves mirrored

The extraction keeps every finger as a device of its own, so the extracted core holds about 450 devices
against 218 in the schematic, and LVS merges them for the match.

Sign-off notes
--------------

The core's sign-off (``signoff run signoff/bagwick_core.toml``) prints the note "decks with kit devices that
are in no layout: sparam (3)", which gates nothing and does not name the devices. In the deck that the sparam
bench ran (its run.sp in the run folder), every kit device lies inside the extracted core; the elements
outside it are ideal ones: the board, M1's series gate resistor from ``build/layout/gate_resistance.inc`` and
the inductor models Ls and Ld, which the plan keeps off the core. Dropping the block subcircuits that
``bench/cells.inc`` defines beside the core left the count at three. What the three are was not found.

The same run also notes that its DRC ran no antenna rules and ran the density rules only on cells marked for
them, and bagwick_core is not marked, being a macro and not a finished tile. So neither the antenna ratios nor
the metal density of the core are checked, by signoff or by any check of the project's: the chip that places
the macro must run both with its own fill and pad diodes. In the CI run of commit ba04a72 both notes were
printed and DRC found no violation of the rules it ran.
