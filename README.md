# Bagwick

Bagwick is a 2.44 GHz low-noise amplifier hard macro on SKY130 for the receiver of a wearable health-patch radio.
It is an inductively degenerated common-source amplifier with a cascode, an LC load and a capacitive tap to
50 ohm, biased by a resistor-fed current mirror with a power-down pin. A built-in gain screen lets a low-cost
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

## Results

RESULTS_TABLE

## Set-up

Two commands do everything:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the sequencer's views and the tester references, and runs the whole macro at tt |
| `make test` | runs the Python tests, then `signoff run signoff/bagwick.toml` |

`make sizing` runs the kriging sweep of the amplifier (about five minutes on eight cores) and `make refs`
remakes the tester references alone. The machine needs ngspice 45, Icarus Verilog, Yosys and the SKY130 kit
under `$PDK_ROOT`; `.ci/run` shows the whole installation.

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. Rows that are not met yet are listed, with their reason, in
`signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block: lna, bias, detector, refmux, comparator, inductor, the core and the macro |
| rtl/ | the sequencer in SystemVerilog and its build rules |
| bench/ | the board, the benches that signoff runs, and block testbenches in bench/blocks/ |
| bagwick/ | Python: kriging, particle swarm, the sizing sweep, the tester references and the benches' measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet notes, the design review, the sizing record and the design failures |
| tests/ | Python tests; tests/cases/ holds inputs that the project wrote |
