# Noise figure, attempt 2: shorter CG device, wider sink, stronger followers

This is the second of three recorded attempts on the noise figure row (at most 7 dB at 1 GHz at every corner). The analysis that ties them together is in the note "Noise figure at 85 C".

## Change

On top of attempt 1 (RL = 300 ohm, CG W = 140 um, sink degeneration 120 ohm, IN at 0.55 V):

- CG device at L = 0.18 um instead of 0.25 um, for more transconductance per unit of gate capacitance on IN.
- Sink at W = 120 um, L = 0.25 um, for a lower channel-noise share at the same degeneration.
- Followers at 2 mA each instead of 1.5 mA.
- Cin at 24 pF, so the input capacitor's reactance at 0.4 GHz leaves the match to the CG stage.

## Run

The noise and sparam benches at every corner on the schematic, then the sign-off run of `bash .ci/run` in a clean clone on commit b9aa2fc, which holds this sizing (commit b6f8e02 brought it in).

## Figures

| Figure | Attempt 1 | This attempt (b9aa2fc, schematic) |
|---|---|---|
| Worst noise figure | 7.88 dB, ss_hot | 7.21 dB, ss_hot |
| Noise figure at tt | | 6.15 dB |
| Worst S11 | -10.0 dB, ss_hot | -10.26 dB, ff_cold |

## Outcome

Kept. The S11 repairs that followed (the note "S11 margin for the layout") narrowed the CG device to W = 120 um and the sink to W = 100 um at L = 0.18 um, which cost about 0.1 dB at ss_hot. With those sizes and balun_core extracted, the row's best figure is 7.34 dB at ss_hot (`signoff sim signoff/balun.toml noise --corner ss_hot` on commit dc2ecec). The side trials on this base, which took S11 or P1dB out of their rows or cost power for a few hundredths of a dB, are listed in the note "Noise figure at 85 C".
