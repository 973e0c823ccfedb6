# Noise figure, attempt 3: a third more follower current

This is the third of three recorded attempts on the noise figure row (at most 7 dB at 1 GHz at every corner). The analysis that ties them together is in the note "Noise figure at 85 C".

## Change

On top of attempt 2, with balun_core extracted, both follower sinks were widened from W = 85 um to 113 um (nf 23), which raises each follower's current by a third. The followers and their sinks carried 0.44 of the noise factor at ss_hot in the model's budget, the largest share after the CG device, RL and the sink.

## Run

`signoff sim signoff/balun.toml noise --corner ss_hot` and `signoff sim signoff/balun.toml power --corner tt` on a copy of commit 32e89de with that change.

## Figures

| Figure | Attempt 2 (32e89de) | This attempt |
|---|---|---|
| Noise figure at ss_hot | 7.34 dB | 7.29 dB |
| Power at tt | 17.19 mW | 19.82 mW |

## Outcome

Not kept. The noise figure fell by 0.05 dB for 2.6 mW, which leaves 0.18 mW of the power row at tt, and the row stays 0.29 dB out. The followers' channel noise rises with their current while their resistor terms fall, so more current gives little.
