# Balun core: noise above budget

## Failure

A `.noise` run of the core at tt (27 C, source resistor at 300 K), on the differential output with the testbench loads, gives a noise factor of 5.0 (7.0 dB) at 1 GHz. This is before the followers and the mixer pair are added, so the specification's 7 dB can't be met by the core as sized.

## Cause

The excess noise factor splits roughly as follows.

| Source | Excess noise factor |
|---|---|
| CG device (channel and flicker) | 1.75 |
| RL | 0.77 |
| Sink device and its 75 ohm resistor | 0.59 |
| Balun device | 0.40 |
| RD and RS | 0.49 |

The CG device term is about twice the 0.9 in the budget. The flicker part of the model is still 0.19 at 1 GHz.

## Fix

No fix is in the first cut. The gain of the CG stage (RL), the sink degeneration and the CG device noise all have to be traded against headroom, so this is left to the integration stage.
