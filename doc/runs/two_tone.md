# Two-tone IIP3

Written by `make two-tone` from `signoff sim bench/records.toml two_tone --corner tt,ff_cold --at tone_dbm=-35,-30,-25`
(two tones 10 MHz apart at 2.435 and 2.445 GHz, each at the level given, on the extracted core) and
`signoff sim bench/records.toml model --corner tt,ff_cold` for the cubic fit of
the single-tone sweep, run on commit 8a3f916.

The IM3 slope is the rise of the stronger third-order product's output power per dB of tone since the
previous row. A product of clean third order rises 3.0 dB a dB. The tones are fitted over 200 ns after
120 ns of settling. Short steps are the share of the solver's steps there that are
under 0.9 of the deck's cap. They must stay near zero, because steps that follow the tones' beat make
a false product.

## tt

| Tone level (dBm) | Output a tone (dBm) | IM3 (dBc) | IM3 slope (dB/dB) | IIP3, two tones (dBm) | IIP3, cubic fit (dBm) | Difference (dB) | Short steps (%) |
|---|---|---|---|---|---|---|---|
| -35.0 | -20.60 | -69.7 |  | -0.13 | 0.42 | -0.55 | 0.0 |
| -30.0 | -15.61 | -59.3 | 3.09 | -0.37 | 0.42 | -0.79 | 0.4 |
| -25.0 | -10.65 | -47.6 | 3.32 | -1.18 | 0.42 | -1.60 | 2.7 |

## ff_cold

| Tone level (dBm) | Output a tone (dBm) | IM3 (dBc) | IM3 slope (dB/dB) | IIP3, two tones (dBm) | IIP3, cubic fit (dBm) | Difference (dB) | Short steps (%) |
|---|---|---|---|---|---|---|---|
| -35.0 | -19.74 | -63.8 |  | -3.09 | -1.54 | -1.54 | 0.0 |
| -30.0 | -14.77 | -53.8 | 3.00 | -3.10 | -1.54 | -1.56 | 0.6 |
| -25.0 | -9.85 | -44.4 | 2.87 | -2.81 | -1.54 | -1.26 | 9.0 |
