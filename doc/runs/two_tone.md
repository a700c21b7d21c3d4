# Two-tone IIP3 at tt

Written by `make two-tone` from `signoff sim bench/records.toml two_tone --corner tt --at tone_dbm=-30,-25`
(two tones 10 MHz apart at 2.435 and 2.445 GHz, each at the level given, on the extracted core) and
`signoff sim bench/records.toml model --corner tt` for the cubic fit of the single-tone sweep,
run on commit ba04a72 with uncommitted changes to documents, the datasheet and record scripts only.

| Tone level (dBm) | Output a tone (dBm) | IM3 (dBc) | IIP3, two tones (dBm) | IIP3, cubic fit (dBm) | Difference (dB) |
|---|---|---|---|---|---|
| -30.0 | -15.61 | -62.1 | 1.04 | -0.56 | +1.60 |
| -25.0 | -10.65 | -47.5 | -1.27 | -0.56 | -0.71 |
