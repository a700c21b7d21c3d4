# Bagwick

Bagwick is a 2.44 GHz low-noise amplifier hard macro on SKY130 for the receiver of a wearable health-patch radio.
It is an inductively degenerated common-source amplifier with a cascode, an LC load and a capacitive tap to
50 ohm, biased from a resistor-set replica of its input device (a constant-gm loop) with a power-down pin. A built-in gain screen lets a low-cost
production tester check the gain without an RF analyser: a peak detector and its matched replica sense the load
tank, a comparator weighs their difference against a bench reference, and a small sequencer turns five strobes
at each edge of the 12 to 16 dB window into one pass bit.

```
            board                      drawn core (bagwick_core)                      lumped
 50 ohm --DC block--Lg(Q30)--pad--> rfin ---+--[lna]-- tank --+--C1--+-- rfout --pad--> 50 ohm
                                            |      |    ls    |      C2
                                 vbias,vcas [bias] |    |     Ld(Q10) to vdda
                                     pdn ----'      |  Ls(Q10) to vssa
                                                    +--Ctap--[detector]--vdet,vrep--[comparator]--cmp--> [sequencer]
                          vref_lo, vref_hi --[refmux]-- vref --------------------'  ^ vref_cm     ref_sel, strobe, det_clear
                                                                                    clk rst_n start -> done pass
```

## Operation

In receive mode pdn and test_en are low. For a screen the tester applies -27 dBm at rfin, sets test_en, waits,
and pulses start. The wait must be at least 10 us after pdn falls, because the gate of M1 charges the board's 10 pF
DC block through the 43 kohm bias resistor and the bias loop starts from zero. done then rises on the 35th rising
clock edge after start rises (340 to 350 ns at 100 MHz), with pass set when the gain lies inside the 12 to 16 dB window.
The datasheet (doc/datasheet.rst) gives the sequences and every figure per corner.

| Pin | Direction | Function |
|---|---|---|
| rfin, rfout | RF | input after the board's DC block (10 pF, ESR 0.25 ohm) and gate inductor; 50 ohm output from the tap |
| vdda, vssa | supply | 1.62 to 1.98 V; vssa is the RF ground |
| vddd, vssd | supply | the sequencer's supply, same range |
| pdn | in | 1 powers every block down and gates the sequencer's clock |
| test_en | in | 1 biases the test path and lets the sequencer run |
| vref_lo, vref_hi, vref_cm | in | bench DC references of the 12 and 16 dB edges, and the level they are measured from (about 0.5 V) |
| clk, rst_n, start | in | tester clock (10 to 100 MHz), reset (active low) and start of a screen |
| done, pass | out | screen finished; gain inside the window |

The references are design values, committed in `bench/refs.inc`. `make refs` reads them on the chip bench at tt
with the drawn core extracted, as the first-strobe readings of parts whose receive gain is exactly 12.00 and
16.00 dB: the tester is set to -27 dBm plus each edge less the receive S21 at tt. They are then held at every
corner. The refs row of the sign-off reads them again and holds the committed values within 1 mV of it.

## Results

Figures from `.ci/run` in a fresh clone of commit 9424e73, which ran `signoff run signoff/bagwick_core.toml`
(SIGNOFF PASS) and `signoff run signoff/bagwick.toml` (SIGNOFF PASS) at the five corners of the specification
(tt; ss and ff at 1.62 and 1.98 V, -20 and 85 C). Every bench simulates the drawn core as Magic extracts it
from `build/layout/bagwick_core.gds` (devices and wiring capacitance), with M1's gate resistance computed from
the drawing, and the kit's standard cells of the sequencer extracted from the kit's layout. The whole CI run
took 22 min 41 s on 8 cores, of which the macro's spec check took 18 min 45 s and its faults 2 min 53 s. A
run of commit 4b7cba4, before the wake-up screen's row was moved ahead of the others, gave the same figures in
27 min 24 s. The datasheet (doc/datasheet.rst) holds every figure of the same run per corner.

| Row | Specification | Worst | Where |
|---|---|---|---|
| S21 at 2.44 GHz | at least 12 dB | 13.35 dB (up to 15.28) | ss_hot |
| NF, 2.40 to 2.48 GHz | at most 4.5 dB | 1.94 dB | ss_hot |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -16.91 dB | ff_hot |
| IIP3, model with its cubic term fitted to a single-tone sweep | at least -12 dBm | -1.54 dBm | ff_cold |
| mu, 0.1 to 10 GHz | above 1 | 1.0017 | at 0.1 GHz, every corner |
| active power | at most 12 mW at tt | 9.68 mW | tt |
| power-down current, clk at 100 MHz, test_en low and high | at most 1 uA at ff_hot | 0.032 uA | ff_hot |
| model's S21 against the transistors' | at most 0.5 dB | 0.021 dB | ss_hot |
| pass bit at -13 dBm of output | 1 | 1 | every corner |
| wrong pass bits at -18, -14, -12 and -8 dBm | 0 | 0 | every corner |
| the same with mismatch, 10 samples | 0 | 0 | ss_cold and ff_hot |
| wrong pass bits at the inner test points with mismatch, 10 samples | 0 | 0 | ss_hot |
| pass bit with the tester at -27 dBm | 1 | 1 | every corner |
| the same with mismatch, 10 samples | 1 | 1 in every sample | ss_hot and ff_cold |
| the screen's edges as receive gain, larger distance from 12 and 16 dB | at most 0.75 dB | 0.29 dB | ff_hot |
| wrong pass bits at -18 dBm with the hold node left at its -8 dBm level | 0 | 0 | every corner |
| wrong pass bits of a screen started 10 us after pdn falls | 0 | 0 | ss_cold (every corner in doc/runs/wake_chip.md) |
| drift of the committed tester references from a fresh reading | at most 1 mV | 0.0001 mV | tt |
| sequencer's self-checking bench around the model, failed checks | 0 | 0 | run once in Icarus |
| sequencer's outputs unknown after reset | 0 | 0 | run once in Icarus |
| sequencer's setup and hold slack, 5% derate | at least 0 ns | 5.215 and 0.202 ns | the flow's slow and fast corners |
| sequencer's violations after detailed routing | 0 | 0 | the flow |
| vbias overshoot after a current step | at most 10% | 0% | every corner |
| bias loop's phase margin | at least 45 deg | 88.5 deg | ff_cold |
| bias settled after pdn falls | at most 10 us | 4.72 us | ss_cold |
| NF, stretch | at most 3 dB at tt | 1.39 dB | tt |
| IIP3, stretch | at least -8 dBm at tt | 0.42 dBm | tt |
| the screen's edges, stretch | at most 0.5 dB | 0.29 dB | ff_hot |
| S21 of the core's own sign-off | at least 12 dB | 13.35 dB | ss_hot |

The screen's edges as receive gain, from the model bench of the same run (S21 at which a part reads exactly at
each reference with the tester at -27 dBm):

| Corner | S21 (dB) | Low edge (dB) | High edge (dB) |
|---|---|---|---|
| tt | 14.41 | 12.01 | 15.99 |
| ss_hot | 13.35 | 12.19 | 16.24 |
| ss_cold | 13.49 | 12.28 | 16.12 |
| ff_hot | 14.65 | 11.71 | 15.88 |
| ff_cold | 15.28 | 11.91 | 15.87 |

The same at the crossings of process and passives is in doc/runs/crossings.md. No chip run of the CI run needed
ngspice's transient fallback for its operating point.

The core's own sign-off found zero DRC errors in KLayout's and Magic's decks, an LVS match (218 devices and 15
ports) and its planted layout fault. signoff notes that it ran no antenna rules and ran density rules only on
cells marked for them, which the core is not, so neither is checked. The macro's five planted faults were
caught: the inductor's loss and the degeneration inductor in pH by the S21 and S11 rows, the sequencer's swapped
pins by the power-down current, the votes left uncleared by the sequencer's bench (88 failed checks), and the
replica's sink drawn as one unit by the screen's edges (2.65 to 3.38 dB from 12 and 16 dB). The drawn core is
1.21e5 um2 (figure of the same run). `signoff/pending` holds no row.

Records made by make targets on commit 8a3f916, not by CI: the two-tone IIP3 at tt and ff_cold
(doc/runs/two_tone.md, -0.13 to -1.18 dBm at tt and -2.81 to -3.10 dBm at ff_cold at -35 to -25 dBm a tone,
beside the fit's 0.42 and -1.54 dBm, with IM3 slopes of 2.87 to 3.32), the crossings of process and passives
(doc/runs/crossings.md, every row met, the edges within 0.25 dB of 12 and 16 dB, and the least screen margin
with the tester at -27 dBm 9.7 mV at ff_hot with high passives) and the wake-up screen at every corner
(doc/runs/wake_chip.md, no wrong bit).
The plots are from the same CI run (made by `make datasheet`) and the drawn core (made by `make layout-plot`).

![S21, S11 and NF over the corners](doc/img/corners_receive.png)

![the screen's transfer](doc/img/screen_transfer.png)

![the drawn core](doc/img/core.png)

## Set-up

Two commands do everything:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the sequencer's views, draws the core and runs the whole macro at tt |
| `make test` | runs the Python tests, then `signoff run` on signoff/bagwick_core.toml and on signoff/bagwick.toml |

Other targets:

| Target | What it does |
|---|---|
| `make layout`, `make layout-plot` | draws the core into build/layout/ (seconds); remakes doc/img/core.png |
| `make refs` | reads the tester references again on the extracted core at tt into bench/refs.inc |
| `make wake` | the wake-up screen at every corner, into doc/runs/wake_chip.md |
| `make crossings` | sparam, noise, the inner screen points and the screen's edges as receive gain where process meets the other end of the passives' spread, into doc/runs/crossings.md |
| `make two-tone` | a two-tone IIP3 at tt and ff_cold beside the model's cubic fit, into doc/runs/two_tone.md (about 15 minutes on two cores) |
| `make touchstone` | Touchstone files of the receive path at every corner, into build/touchstone/ |
| `make datasheet RUN="..."` | the datasheet's plots and table from the run folder of a finished `signoff run` |
| `make flow` | the sequencer through the kit's OpenROAD flow into build/flow/ (doc/flow.rst) |
| `make sequencer-bench` | the sequencer's Icarus testbenches into build/sequencer_bench/ (doc/sequencer.rst) |
| `make sizing` | the kriging sweep of the amplifier (seven minutes on six cores here, doc/sizing.rst) |

The machine needs ngspice 45, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, KLayout,
Magic, Netgen and the SKY130 kit under `$PDK_ROOT`; `.ci/run` shows the whole installation.

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. Rows that are not met yet are listed, with their reason, in
`signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block: lna, bias, detector, refmux, comparator, inductor, the core and the macro |
| layout/ | the klayout.db scripts that draw the core, one per block, the top level and the plot (see doc/layout.rst) |
| rtl/ | the sequencer in SystemVerilog and its build rules |
| model/ | the real-number model of the macro in SystemVerilog (doc/model.rst) |
| flow/ | the sequencer's configuration and constraints for the kit's OpenROAD flow |
| bench/ | the board, the benches that signoff runs, the Icarus testbenches, the records' configuration (records.toml) and block testbenches in bench/blocks/ |
| bagwick/ | Python: kriging, particle swarm, the sizing sweep, the tester references, the model's fit, the flow script, the datasheet's plots and the benches' measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the sizing record, the test path, the drawn core, the model, the sequencer and its flow, the bias loop, runs recorded by make targets and the design failures |
| tests/ | Python tests; tests/cases/ holds inputs that the project wrote, tests/faults/ the planted faults' patches |
