# Crossings of process with the other ends of resistor and capacitor spread

Written by `make crossings` from `signoff sim bench/records.toml` of the benches sparam, noise and chip
(the inner test points, -14 and -12 dBm of output) at the crossing corners of bench/records.toml, on the
extracted core. Each table is the sim's own spec/table.md, and every row of the sign-off is judged at
these corners too, so a row that fails here is listed as failed. Run on commit ba04a72 with uncommitted changes to documents, the datasheet and record scripts only.

## sparam

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 12 | 13.324 | dB | ff_hot_passives_high | 13.324 | 14.87 | met |
| S11, worst over 2.40 to 2.48 GHz | at most -7 | -16.39 | dB | ff_hot_low_supply | -20.69 | -16.39 | met |
| least Edwards-Sinsky mu from 0.1 to 10 GHz (above 1: unconditionally stable) | at least 1 | 1.0017 |  | ff_hot_passives_high | 1.0017 | 1.0018 | met |

```
row,where,value,unit,netlist
s21,ss_hot_passives_low,14.6956,dB,configured
s21,ss_cold_passives_low,14.8702,dB,configured
s21,ff_hot_passives_high,13.3237,dB,configured
s21,ff_cold_passives_high,13.9787,dB,configured
s21,ff_hot_low_supply,14.4336,dB,configured
s11,ss_hot_passives_low,-19.4546,dB,configured
s11,ss_cold_passives_low,-20.6896,dB,configured
s11,ff_hot_passives_high,-17.7148,dB,configured
s11,ff_cold_passives_high,-19.7811,dB,configured
s11,ff_hot_low_supply,-16.3897,dB,configured
stability,ss_hot_passives_low,1.00179,,configured
stability,ss_cold_passives_low,1.00185,,configured
stability,ff_hot_passives_high,1.00166,,configured
stability,ff_cold_passives_high,1.00168,,configured
stability,ff_hot_low_supply,1.00171,,configured
```

## noise

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NF from .noise, worst over 2.40 to 2.48 GHz | at most 4.5 | 1.6768 | dB | ff_hot_passives_high | 1.1155 | 1.6768 | met |
| NF, stretch | at most 3 | 1.6768 | dB | ff_hot_passives_high | 1.1155 | 1.6768 | met (stretch) |

```
row,where,value,unit,netlist
nf,ss_hot_passives_low,1.65789,dB,configured
nf,ss_cold_passives_low,1.16924,dB,configured
nf,ff_hot_passives_high,1.67677,dB,configured
nf,ff_cold_passives_high,1.1155,dB,configured
nf,ff_hot_low_supply,1.52964,dB,configured
nf_stretch,ss_hot_passives_low,1.65789,dB,configured
nf_stretch,ss_cold_passives_low,1.16924,dB,configured
nf_stretch,ff_hot_passives_high,1.67677,dB,configured
nf_stretch,ff_cold_passives_high,1.1155,dB,configured
nf_stretch,ff_hot_low_supply,1.52964,dB,configured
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
