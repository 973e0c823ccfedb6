# Noise figure at 85 C

## Failure

The first integrated circuit gave a noise figure of 7.70 dB at tt and 8.77 dB at ss_hot, against the specification's 7 dB at every corner.

## Cause

A `.noise` run with a per-device summary at ss_hot put the CG device at an excess noise factor of 1.8 to 2.4, against 0.9 in the plan. The kit's channel noise at L = 0.25 um is about twice the long-channel value, and its flicker term is still 0.1 to 0.2 at 1 GHz. The sink with 75 ohm of degeneration added 0.6, RL 0.8 and the followers 0.75.

## Attempts

Each attempt was run with the noise and sparam benches at every corner.

| Attempt | Change | Worst noise figure | Worst S11 |
|---|---|---|---|
| 1 | first cut: CG W = 100 um L = 0.25 um, RL = 250 ohm, sink 75 ohm | 8.77 dB, ss_hot | -10.8 dB, ss_hot |
| 2 | RL = 300 ohm, CG W = 140 um, sink 120 ohm with IN at 0.55 V | 7.88 dB, ss_hot | -10.0 dB, ss_hot |
| 3 | CG L = 0.18 um, sink W = 120 um L = 0.25 um, followers at 2 mA, Cin 24 pF | 7.21 dB, ss_hot | -10.3 dB, ff_cold |

Wider CG devices (W = 170 and 200 um) brought ss_hot to 7.04 and 6.94 dB but took S11 at ff_cold to -9.6 and -9.1 dB, because the shunt capacitance on IN, about 0.9 pF, limits the match at 2.4 GHz. CG L = 0.15 um lowered the noise further but raised Rin to 59 ohm at ff_hot through the low ro. RL = 350 ohm gave 6.9 dB at ss_hot and -8.7 dB of S11 at ff_hot. More CG current at lower RL made it worse. Two smaller steps were tried on top of attempt 3 and not kept: the balun at 2.5 mA with RD = RS = 160 ohm gave 7.10 dB at ss_hot for 0.9 mW more, and a 150 ohm sink degeneration with IN at 0.6 V gave 7.12 dB.

## Status

Attempt 3 is in the design. The noise figure row is pending at 7.21 dB (ss_hot). With the pad and Cin plate estimates on RFIN and IN (275 fF) set to 1 fF, S11 at ff_cold improved by only 0.5 dB at 2.35 GHz, so most of the shunt load on IN comes from the CG device and its sink. A wider CG device fits under the S11 row only if that load is cut first.
