Loop gain of the bias loop
==========================

The bias is a constant-gm replica loop. The error amplifier (PMOS pair xpa/xpb on its own well at tail,
NMOS mirror xna/xnb) compares the two replica branches and drives vbias, which sets the replicas xma and xmb
and, through the core, the gate of M1. The 2 pF MIM capacitor on vbias is the dominant pole. The bias_loop
bench shows the loop's stability as the overshoot of a current step, and the bias_margin bench measures the
loop gain itself and its phase margin, which must be 45 deg or more at every corner.

Breaking the loop
-----------------

The loop is broken at the amplifier's output. In the core netlist that signoff simulates (the extracted
bagwick_core), the drains of xpb and xnb move off vbias onto a new node vbias_amp, and a double-injection
probe is placed between the two nodes:

.. code-block:: spice

   vprobe vbias vbias_amp dc 0 ac 0
   iprobe 0 vbias dc 0 ac 0

Both sources are zero at DC, so the loop stays closed for the operating point, and the AC runs start from
exactly the closed loop's bias. The wire capacitance of vbias stays on the load side, and the drains'
junctions go with the devices to the driver side.

The extracted netlist has every finger as a device of its own, with new names and drain and source in
either order, so the bench finds the devices by topology and checks them against the schematic:

- xpb is every pair device with a diffusion on vbias. They must share one gate and one tail net, which is
  also their well, and add up to the schematic's fingers, total width and length (8 fingers, 32/0.18 um).
- The pair's other half shares the tail and must drive exactly one mirror net, with a diode-connected
  NMOS from it to vssa.
- xnb is the NMOS between vbias and vssa whose gate is the mirror net (one device, 4/1 um).

Dummies (drain and source on one net) are ignored. The start-up injector and the power-down clamp also have a
diffusion on vbias but fail these tests, so they stay on vbias. Anything else stops the bench with a message
that names what was not found, for example a pair finger missing or on another gate.

Loop gain and margins
---------------------

Run 1 drives vprobe with 1 V and records v(vbias). Run 2 drives iprobe with 1 A and records the current of
vprobe from vbias to vbias_amp. With Tv = (1 - v) / v and Ti = i / (1 - i), Middlebrook's double injection
gives the loop gain as

.. math::

   T = \frac{T_v T_i - 1}{T_v + T_i + 2} = \frac{i - v}{1 + v - i}

which is exact for a loop with reverse transmission too (1 + T is zero at the closed loop's poles). Tian's
method with the same two sources gives the same T. The sweep runs from 1 kHz to 10 GHz at 50 points a decade.

``bagwick/loop.py`` computes the figures from the complex T. The low-frequency loop gain is |T| at 1 kHz,
where T is flat to within 0.05 dB. The phase is unwrapped from 1 kHz, and a phase beyond 90 deg there
(positive feedback) is refused, as is a sweep without a unity crossing. Every unity crossing is
interpolated in log frequency, and the one with the least margin gives phase_margin_deg and crossover_mhz.

Results
-------

The figures below are those of the bias_margin bench in the CI run of commit ba04a72 (``signoff run
signoff/bagwick.toml``, extracted core), the same to the digits shown as an earlier ``signoff sim
signoff/bagwick.toml bias_margin`` at the five corners.

.. list-table:: Bias loop gain, extracted core
   :header-rows: 1

   * - Corner
     - Loop gain at 1 kHz (dB)
     - Crossover (MHz)
     - Phase margin (deg)
   * - tt
     - 29.6
     - 24.3
     - 90.6
   * - ss_hot
     - 28.2
     - 16.3
     - 92.3
   * - ss_cold
     - 30.9
     - 15.2
     - 92.4
   * - ff_hot
     - 27.3
     - 30.1
     - 91.2
   * - ff_cold
     - 31.2
     - 37.8
     - 88.5

The loop gain has a first pole near 50 kHz, levels off between about 0.3 and 1 MHz, and then falls at
20 dB a decade through crossover, so the phase there stays near -90 deg and the margin is about 90 deg at
every corner. The phase reaches -180 deg only at 330 to 600 MHz, where the loop gain is about -30 dB.

Two checks on a tt run of this bench, made while it was built and not kept in the project, agree with T. At 1 kHz, where the amplifier's output resistance is low next to
the load on vbias, Tv equals T to 0.01 dB. Near crossover, where the 2 pF dominates the load, Ti is within
0.4 dB of T. The bias_loop bench of the same CI run (extracted core) shows no overshoot after its 5 uA step
at any of the five corners, as a 90 deg margin implies.
