# Noise figure at 85 C

## Failure

The first integrated circuit gave a noise figure of 7.70 dB at tt and 8.77 dB at ss_hot, against the specification's 7 dB at every corner.

## Cause

A `.noise` run with a per-device summary at ss_hot put the CG device at an excess noise factor of 1.8 to 2.4, against 0.9 in the plan. The kit's channel noise at L = 0.25 um is about twice the long-channel value, and its flicker term is still 0.1 to 0.2 at 1 GHz. The sink with 75 ohm of degeneration added 0.6, RL 0.8 and the followers 0.75.

## Attempts

Three attempts are recorded one to a note, each with its change, run and figures: "Noise figure, attempt 1: more CG gain and a degenerated sink", "Noise figure, attempt 2: shorter CG device, wider sink, stronger followers" and "Noise figure, attempt 3: a third more follower current". The locked noise figure row names those three records as out of reach. Attempt 2 is in the design.

Side trials on the base of attempt 2, each with the noise and sparam benches at every corner on the schematic, were not kept:

| Change | Noise figure at ss_hot | What failed |
|---|---|---|
| CG device W = 170 um | 7.04 dB | S11 -9.6 dB at ff_cold |
| CG device W = 200 um | 6.94 dB | S11 -9.1 dB at ff_cold |
| CG device L = 0.15 um | lower | Rin 59 ohm at ff_hot through the low ro |
| RL = 350 ohm | 6.9 dB | S11 -8.7 dB at ff_hot |
| more CG current at lower RL | higher | |
| balun at 2.5 mA, RD = RS = 160 ohm | 7.10 dB | 0.9 mW more |
| sink degeneration 150 ohm, IN at 0.6 V | 7.12 dB | |

The wider CG devices fail S11 because the shunt capacitance on IN, about 0.9 pF, limits the match at 2.4 GHz.

## Budget at the hot corners

The model's noise budget (`python3 -m model.bench`, run by `signoff sim CONFIG model --corner CORNER` on commit 32e89de, one corner at a time) gives each term's share of the noise factor at 1 GHz against a 290 K source. The last columns compare the model's total with the noise analysis of the whole circuit in the same run, which also counts the CG gate resistance, the second coupling pair and the pair's gate network.

| Term | tt | ss_hot | ff_hot | ss, low R and C, 85 C, 1.62 V |
|---|---|---|---|---|
| CG device | 1.17 | 1.77 | 1.27 | 1.55 |
| RL | 0.49 | 0.60 | 0.62 | 0.70 |
| CG sink and its resistor | 0.44 | 0.46 | 0.60 | 0.58 |
| balun device | 0.24 | 0.37 | 0.34 | 0.45 |
| RD and RS | 0.30 | 0.43 | 0.37 | 0.49 |
| followers and their sinks | 0.29 | 0.44 | 0.45 | 0.57 |
| Rbb and rebias resistors | 0.01 | 0.02 | 0.02 | 0.02 |
| model, noise figure | 5.96 dB | 7.06 dB | 6.69 dB | 7.29 dB |
| noise analysis, noise figure | 6.26 dB | 7.34 dB | 7.05 dB | 7.64 dB |

The CG device's channel noise, read from its held ports, is 1.9 to 2.0 times 4kT gm at every corner, so its share grows as the temperature and falls only as the product of its transconductance and the source resistance rises.

## Analysis

To reach 7 dB the noise factor must fall to 5.01: from 5.42 at ss_hot (by 0.41), from 5.08 at ff_hot (by 0.07) and from 5.80 at the worst crossing (by 0.79).

- The CG device is the largest term. With the input matched, its share is about gamma T/T0 over (gm + gmb) times the source resistance, with gamma near 2 in this kit at L = 0.18 um. Cutting it by 0.4 at ss_hot needs a CG transconductance about a third higher, which puts the input resistance near 30 ohm and the shunt capacitance on IN up by the same third. Attempts 1 and 2 and the wider devices beside them show S11 failing at ff_cold from W = 170 um, well short of that.
- RL's share falls as RL rises, but the CG gain rises with it. At 350 ohm S11 failed at ff_hot, and the CG drop and the signal at the CG drain already set the P1dB margin at 1.62 V.
- The sink's share falls with more degeneration, which costs headroom on IN. 150 ohm with IN at 0.6 V gained 0.09 dB.
- The balun, RD, RS and the followers are referred back through the CG gain, so they fall only as that gain rises, which is RL's limit again. More current in them cuts their resistor terms but raises their channel terms, and the power row leaves less than 3 mW at tt. The balun at 2.5 mA gained 0.11 dB and the followers at a third more current 0.05 dB.

Taken together, the steps that fit the other rows gain about 0.25 dB, which would leave ss_hot near 7.1 dB and the worst crossing near 7.4 dB. No sizing within this architecture reaches 7 dB at every corner with margin. A circuit that removes the CG device's channel noise from the output, such as a noise-cancelling common-source path beside the CG stage, would change the architecture and needs its own design review.

## Status

Attempt 2 is in the design. The noise figure row is pending, at 7.34 dB at ss_hot with balun_core extracted, and up to 7.64 dB at the crossings (`doc/runs/crossings.txt`). With the pad and Cin plate estimates on RFIN and IN (275 fF) set to 1 fF, S11 at ff_cold improved by only 0.5 dB at 2.35 GHz, so most of the shunt load on IN comes from the CG device and its sink. A wider CG device fits under the S11 row only if that load is cut first.
