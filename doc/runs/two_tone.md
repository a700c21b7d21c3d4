# Two-tone IIP3

Written by `make two-tone` from `signoff sim bench/records.toml two_tone --corner tt,ff_cold --at tone_dbm=-35,-30,-25`
(two tones 10 MHz apart at 2.435 and 2.445 GHz, each at the level given, on the extracted core) and
`signoff sim bench/records.toml model --corner tt,ff_cold` for the cubic fit of
the single-tone sweep, run on commit 7b5e71c.

The IM3 slope is the rise of the stronger third-order product's output power per dB of tone since the
previous row. A product of clean third order rises 3.0 dB a dB. The tones are fitted over 200 ns after
120 ns of settling. Short steps are the share of the solver's steps there that are
under 0.9 of the deck's cap. They must stay near zero, because steps that follow the tones' beat make
a false product.

## tt

| Tone level (dBm) | Output a tone (dBm) | IM3 (dBc) | IM3 slope (dB/dB) | IIP3, two tones (dBm) | IIP3, cubic fit (dBm) | Difference (dB) | Short steps (%) |
|---|---|---|---|---|---|---|---|
| -35.0 | -20.60 | -68.3 |  | -0.83 | -0.56 (sweep only) | -0.27 | 0.0 |
| -30.0 | -15.61 | -57.4 | 3.18 | -1.28 | -0.56 (sweep only) | -0.71 | 0.4 |
| -25.0 | -10.65 | -47.0 | 3.08 | -1.50 | -0.56 (sweep only) | -0.94 | 11.2 |

The cubic fit at tt is that of the model bench's receive sweep alone, because
the bench gave no iip3 row: bagwick.model_bench: ngspice failed in build/signoff/records/model/spec/model/tt/detector: Error: RHS "v(xmacro.xcore.vdet) - v(xmacro.xcore.vrep)" invalid

## ff_cold

| Tone level (dBm) | Output a tone (dBm) | IM3 (dBc) | IM3 slope (dB/dB) | IIP3, two tones (dBm) | IIP3, cubic fit (dBm) | Difference (dB) | Short steps (%) |
|---|---|---|---|---|---|---|---|
| -35.0 | -19.74 | -63.7 |  | -3.13 | -1.66 (sweep only) | -1.47 | 0.0 |
| -30.0 | -14.77 | -53.6 | 3.02 | -3.18 | -1.66 (sweep only) | -1.52 | 0.6 |
| -25.0 | -9.84 | -44.3 | 2.86 | -2.86 | -1.66 (sweep only) | -1.20 | 10.6 |

The cubic fit at ff_cold is that of the model bench's receive sweep alone, because
the bench gave no iip3 row: bagwick.model_bench: ngspice failed in build/signoff/records/model/spec/model/ff_cold/detector: Error: RHS "v(xmacro.xcore.vdet) - v(xmacro.xcore.vrep)" invalid
