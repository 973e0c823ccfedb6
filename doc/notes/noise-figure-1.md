# Noise figure, attempt 1: more CG gain and a degenerated sink

This is the first of three recorded attempts on the noise figure row (at most 7 dB at 1 GHz at every corner). The analysis that ties them together is in the note "Noise figure at 85 C".

## Starting point

The first cut had the CG device at W = 100 um, L = 0.25 um, RL = 250 ohm and a sink with 75 ohm of degeneration. It gave 7.70 dB at tt and 8.77 dB at ss_hot, with S11 at -10.8 dB (ss_hot). A `.noise` run with a per-device summary at ss_hot put the CG device's excess noise factor at 1.8 to 2.4, the sink at 0.6, RL at 0.8 and the followers at 0.75.

## Change

- RL from 250 to 300 ohm, so that the later stages are referred back through more CG gain.
- CG device from W = 100 to 140 um at L = 0.25 um, for more transconductance at the same current density.
- Sink degeneration from 75 to 120 ohm, with IN raised to 0.55 V to keep the sink saturated.

## Run

The noise and sparam benches at every corner (`signoff sim signoff/balun.toml noise --corner C` and `sparam --corner C`), on the schematic, on a working copy before commit b6f8e02. No commit holds this sizing on its own, because the next attempt was made on top of it before the front end was committed.

## Figures

| Figure | Before | After |
|---|---|---|
| Worst noise figure | 8.77 dB, ss_hot | 7.88 dB, ss_hot |
| Worst S11 | -10.8 dB, ss_hot | -10.0 dB, ss_hot |

## Outcome

The noise figure fell by 0.9 dB but stayed 0.88 dB over the row, and S11 lost its margin at ss_hot. Kept, as the base of attempt 2.
