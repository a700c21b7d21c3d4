# Crossings of process with the other ends of resistor and capacitor spread

Written by `make crossings` from `signoff sim bench/records.toml` of the benches sparam, noise, chip
(the inner test points, -14 and -12 dBm of output) and model (the screen's edges as receive gain, row
screen_edges) at the crossing corners of bench/records.toml, on the
extracted core. Each table is the sim's own spec/table.md, and every row of the sign-off is judged at
these corners too, so a row that fails here is listed as failed. Run on commit 8a3f916.

## sparam

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 12 | 13.327 | dB | ff_hot_passives_high | 13.327 | 14.87 | met |
| S11, worst over 2.40 to 2.48 GHz | at most -7 | -16.389 | dB | ff_hot_low_supply | -20.699 | -16.389 | met |
| least Edwards-Sinsky mu from 0.1 to 10 GHz (above 1: unconditionally stable) | at least 1 | 1.0017 |  | ff_hot_passives_high | 1.0017 | 1.0018 | met |

```
row,where,value,unit,netlist
s21,ss_hot_passives_low,14.6924,dB,configured
s21,ss_cold_passives_low,14.8697,dB,configured
s21,ff_hot_passives_high,13.3267,dB,configured
s21,ff_cold_passives_high,13.9795,dB,configured
s21,ff_hot_low_supply,14.4327,dB,configured
s11,ss_hot_passives_low,-19.4504,dB,configured
s11,ss_cold_passives_low,-20.6988,dB,configured
s11,ff_hot_passives_high,-17.6958,dB,configured
s11,ff_cold_passives_high,-19.7824,dB,configured
s11,ff_hot_low_supply,-16.3888,dB,configured
stability,ss_hot_passives_low,1.00179,,configured
stability,ss_cold_passives_low,1.00185,,configured
stability,ff_hot_passives_high,1.00166,,configured
stability,ff_cold_passives_high,1.00168,,configured
stability,ff_hot_low_supply,1.00171,,configured
```

## noise

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NF from .noise, worst over 2.40 to 2.48 GHz | at most 4.5 | 1.6766 | dB | ff_hot_passives_high | 1.1155 | 1.6766 | met |
| NF, stretch | at most 3 | 1.6766 | dB | ff_hot_passives_high | 1.1155 | 1.6766 | met (stretch) |

```
row,where,value,unit,netlist
nf,ss_hot_passives_low,1.65787,dB,configured
nf,ss_cold_passives_low,1.16923,dB,configured
nf,ff_hot_passives_high,1.67661,dB,configured
nf,ff_cold_passives_high,1.11545,dB,configured
nf,ff_hot_low_supply,1.52961,dB,configured
nf_stretch,ss_hot_passives_low,1.65787,dB,configured
nf_stretch,ss_cold_passives_low,1.16923,dB,configured
nf_stretch,ff_hot_passives_high,1.67661,dB,configured
nf_stretch,ff_cold_passives_high,1.11545,dB,configured
nf_stretch,ff_hot_low_supply,1.52961,dB,configured
```

## chip

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pass bit at the window centre, typical | at least 1 | 1 |  | ss_hot_passives_low out_dbm=-14.0 | 1 | 1 | met |
| pass bit at the window centre | at least 1 | 1 |  | ss_hot_passives_low out_dbm=-14.0 | 1 | 1 | met |
| wrong pass bits with the output 3 dB either side of each window edge | at most 0 | 0 |  | ss_hot_passives_low out_dbm=-14.0 | 0 | 0 | met |
| pass bit of a good part with the tester at -27 dBm, the screen's own setting | at least 1 | 1 |  | ss_hot_passives_low out_dbm=-14.0 tester_dbm=-27.0 | 1 | 1 | met |

```
row,where,value,unit,netlist
function_typical,ss_hot_passives_low out_dbm=-14.0,1.0,,configured
function_typical,ss_hot_passives_low out_dbm=-12.0,1.0,,configured
function_typical,ss_cold_passives_low out_dbm=-14.0,1.0,,configured
function_typical,ss_cold_passives_low out_dbm=-12.0,1.0,,configured
function_typical,ff_hot_passives_high out_dbm=-14.0,1.0,,configured
function_typical,ff_hot_passives_high out_dbm=-12.0,1.0,,configured
function_typical,ff_cold_passives_high out_dbm=-14.0,1.0,,configured
function_typical,ff_cold_passives_high out_dbm=-12.0,1.0,,configured
function_typical,ff_hot_low_supply out_dbm=-14.0,1.0,,configured
function_typical,ff_hot_low_supply out_dbm=-12.0,1.0,,configured
function,ss_hot_passives_low out_dbm=-14.0,1.0,,configured
function,ss_hot_passives_low out_dbm=-12.0,1.0,,configured
function,ss_cold_passives_low out_dbm=-14.0,1.0,,configured
function,ss_cold_passives_low out_dbm=-12.0,1.0,,configured
function,ff_hot_passives_high out_dbm=-14.0,1.0,,configured
function,ff_hot_passives_high out_dbm=-12.0,1.0,,configured
function,ff_cold_passives_high out_dbm=-14.0,1.0,,configured
function,ff_cold_passives_high out_dbm=-12.0,1.0,,configured
function,ff_hot_low_supply out_dbm=-14.0,1.0,,configured
function,ff_hot_low_supply out_dbm=-12.0,1.0,,configured
window,ss_hot_passives_low out_dbm=-14.0,0.0,,configured
window,ss_hot_passives_low out_dbm=-12.0,0.0,,configured
window,ss_cold_passives_low out_dbm=-14.0,0.0,,configured
window,ss_cold_passives_low out_dbm=-12.0,0.0,,configured
window,ff_hot_passives_high out_dbm=-14.0,0.0,,configured
window,ff_hot_passives_high out_dbm=-12.0,0.0,,configured
window,ff_cold_passives_high out_dbm=-14.0,0.0,,configured
window,ff_cold_passives_high out_dbm=-12.0,0.0,,configured
window,ff_hot_low_supply out_dbm=-14.0,0.0,,configured
window,ff_hot_low_supply out_dbm=-12.0,0.0,,configured
tester_level,ss_hot_passives_low out_dbm=-14.0 tester_dbm=-27.0,1.0,,configured
tester_level,ss_hot_passives_low out_dbm=-12.0 tester_dbm=-27.0,1.0,,configured
tester_level,ss_cold_passives_low out_dbm=-14.0 tester_dbm=-27.0,1.0,,configured
tester_level,ss_cold_passives_low out_dbm=-12.0 tester_dbm=-27.0,1.0,,configured
tester_level,ff_hot_passives_high out_dbm=-14.0 tester_dbm=-27.0,1.0,,configured
tester_level,ff_hot_passives_high out_dbm=-12.0 tester_dbm=-27.0,1.0,,configured
tester_level,ff_cold_passives_high out_dbm=-14.0 tester_dbm=-27.0,1.0,,configured
tester_level,ff_cold_passives_high out_dbm=-12.0 tester_dbm=-27.0,1.0,,configured
tester_level,ff_hot_low_supply out_dbm=-14.0 tester_dbm=-27.0,1.0,,configured
tester_level,ff_hot_low_supply out_dbm=-12.0 tester_dbm=-27.0,1.0,,configured
```

## model

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IIP3 at 2.44 GHz, model with its cubic term fitted to a single-tone sweep of the transistors | at least -12 | -1.1529 | dBm | ss_hot_passives_low | -1.1529 | 0.35501 | met |
| IIP3, stretch | at least -8 | -1.1529 | dBm | ss_hot_passives_low | -1.1529 | 0.35501 | met (stretch) |
| model S21 against the transistors, magnitude of the difference | at most 0.5 | 0.062939 | dB | ss_hot_passives_low | 0.015908 | 0.062939 | met |
| larger distance of the screen's edges, as receive gain with the tester at -27 dBm, from 12 and 16 dB | at most 0.75 | 0.24876 | dB | ff_hot_low_supply | 0.12557 | 0.24876 | met |
| the screen's edges as receive gain, stretch | at most 0.5 | 0.24876 | dB | ff_hot_low_supply | 0.12557 | 0.24876 | met (stretch) |

```
row,where,value,unit,netlist
iip3,ss_hot_passives_low,-1.15286,dBm,configured
iip3,ss_cold_passives_low,-0.55256,dBm,configured
iip3,ff_hot_passives_high,0.204549,dBm,configured
iip3,ff_cold_passives_high,0.355011,dBm,configured
iip3,ff_hot_low_supply,-0.370556,dBm,configured
iip3_stretch,ss_hot_passives_low,-1.15286,dBm,configured
iip3_stretch,ss_cold_passives_low,-0.55256,dBm,configured
iip3_stretch,ff_hot_passives_high,0.204549,dBm,configured
iip3_stretch,ff_cold_passives_high,0.355011,dBm,configured
iip3_stretch,ff_hot_low_supply,-0.370556,dBm,configured
model_s21,ss_hot_passives_low,0.0629393,dB,configured
model_s21,ss_cold_passives_low,0.0189303,dB,configured
model_s21,ff_hot_passives_high,0.0193804,dB,configured
model_s21,ff_cold_passives_high,0.0159075,dB,configured
model_s21,ff_hot_low_supply,0.022157,dB,configured
screen_edges,ss_hot_passives_low,0.202027,dB,configured
screen_edges,ss_cold_passives_low,0.125567,dB,configured
screen_edges,ff_hot_passives_high,0.141173,dB,configured
screen_edges,ff_cold_passives_high,0.203157,dB,configured
screen_edges,ff_hot_low_supply,0.248765,dB,configured
screen_edges_stretch,ss_hot_passives_low,0.202027,dB,configured
screen_edges_stretch,ss_cold_passives_low,0.125567,dB,configured
screen_edges_stretch,ff_hot_passives_high,0.141173,dB,configured
screen_edges_stretch,ff_cold_passives_high,0.203157,dB,configured
screen_edges_stretch,ff_hot_low_supply,0.248765,dB,configured
```

## Edges as receive gain

| Corner | S21 (dB) | Low edge (dB) | High edge (dB) | Larger distance from 12 and 16 dB |
|---|---|---|---|---|
| ff_cold_passives_high | 13.98 | 12.20 | 16.07 | 0.20 |
| ff_hot_low_supply | 14.43 | 11.75 | 15.89 | 0.25 |
| ff_hot_passives_high | 13.33 | 12.05 | 16.14 | 0.14 |
| ss_cold_passives_low | 14.87 | 11.94 | 15.87 | 0.13 |
| ss_hot_passives_low | 14.69 | 11.80 | 15.93 | 0.20 |
