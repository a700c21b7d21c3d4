Sequencer flow
==============

The sequencer (rtl/sequencer.sv, top ``sequencer``) is taken from RTL to a routed layout by the kit's stock
OpenROAD flow (ORFS) on the sky130hd platform. ``python3 -m bagwick.flow`` runs the flow and prints the worst
setup and hold slack over the slow and fast corners and the count of violations left after detailed routing.
The signoff bench ``flow`` runs the same command in its own folder, and ``make flow`` runs it into
``build/flow/``. The flow itself lives in ``$FLOW_HOME`` and is never written to, because every output goes
under the work folder given as ``WORK_HOME``.

Setup
-----

The design configuration is ``flow/config.mk`` and the constraints are ``flow/sequencer.sdc``. Synthesis
reads the RTL through yosys' slang frontend, which defines ``SYNTHESIS``, so the clock gate comes in as the
kit's ``sky130_fd_sc_hd__and2b_1`` (``A_N`` = pdn, ``B`` = clk) and the rest is mapped by the flow. The
block is small, so the floorplan is fixed rather than sized from the netlist.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - die
     - 80 x 80 um
   * - core
     - 60 x 60 um, 10 um in from the die edge
   * - placement density
     - 0.4
   * - cells after routing
     - 24 registers, 82 logic cells, 20 repair buffers, 3 clock buffers
   * - utilisation
     - 1478 um2 of cells, 43% of the core
   * - threads
     - 2 (``NUM_CORES``), seed 7 for the detailed router

A run takes about 1.5 minutes on two threads.

Clock and ports
---------------

The tester clock runs at 10 to 100 MHz, so clk is constrained at its fastest, a 10 ns period, with 0.1 ns of
uncertainty. Every input except clk has an input delay of 2 ns (a fifth of the period) and every output an
output delay of 2 ns, both against clk. Inputs are driven by a ``buf_2`` and outputs carry 20 fF.

The registers are clocked from the gate's output (``gated_clock``), and STA carries clk through the gate's
``B`` to ``X`` arc. The clock tree is built on ``gated_clock`` (24 sinks, three buffers), and the report of
``flow/slack.tcl`` checks that every register sees clk and that ``clock_gate`` is still an and2b cell.

OpenSTA infers a clock gating check at ``clock_gate/A_N``. Its hold check asks pdn to hold still until the
falling edge of clk, which an input delay of 2 ns can never meet. pdn is a static control and clears every
register through the reset synchroniser whenever it changes, so the SDC drops that one hold check. The
gating setup check and the recovery and removal checks of the synchroniser are kept.

Corners and derate
------------------

The flow repairs timing at both corners of the kit's Liberty (``CORNERS = slow fast``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - ``sky130_fd_sc_hd__ss_100C_1v60``
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``

Timing is repaired once the clock tree is built (``SKIP_CTS_REPAIR_TIMING = 1``). ``flow/post_cts.tcl``
sets ``::clock_tree_built``, reads the SDC again so that clocks are propagated, repairs with a setup margin
of 0.2 ns and a hold margin of 0.2 ns, and legalises the placement again. The configuration passes the SDC's path
under ``SEQUENCER_SDC`` too, because the flow unsets ``SDC_FILE`` before that step.

Every timing run applies a derate of 0.95 on early and 1.05 on late paths, in the flow as in the figures.
The figures come from ``flow/slack.tcl``, an OpenROAD session of our own. It loads the final database
(``6_final.odb``) with the two Liberty corners, reads ``flow/sequencer.sdc`` with the clocks propagated, sets
the derate, reads the flow's extracted parasitics (``6_final.spef``) and writes the worst slack of each
corner to ``slack.rpt``. The route violation count is the last one that the detailed router reports in
``5_2_route.log``. A missing report, a count that does not parse or a figure without a constrained path
stops the script with an error, and it then prints no figure.

Results
-------

The figures below come from the flow bench of the CI run of commit ba04a72 (``signoff run
signoff/bagwick.toml``; the bench's slack.rpt and slack.log in its work folder, spec/flow/tt/).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst
     - Limit
   * - setup slack (ns)
     - 5.215
     - 6.965
     - 5.215
     - at least 0
   * - hold slack (ns)
     - 0.895
     - 0.202
     - 0.202
     - at least 0
   * - route violations
     -
     -
     - 0
     - at most 0

The worst setup path runs from the det_clear register to its output port at the slow corner. The worst hold
paths, at the fast corner, are registers that hold their own value (pass and done, 0.20 ns, then low_above).

Running it
----------

The script needs ``FLOW_HOME`` set to the flow's folder (``/opt/orfs/flow`` on our machines) and
``openroad``, ``yosys``, ``klayout`` and ``make`` on ``PATH``. The flow's helper scripts start ``python3``
from ``PATH`` and import yaml, which the project's virtual environment does not hold, so the script drops
that environment's ``bin`` folder from the flow's ``PATH``. Each run clears the flow's ``logs``, ``objects``,
``reports`` and ``results`` folders under the work folder first, so that no figure can come from an older
run. ``flow.log`` holds the flow's output and ``slack.log`` the worst paths of each corner.
