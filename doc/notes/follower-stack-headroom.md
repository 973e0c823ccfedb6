# Follower, pair and tail stack headroom

## What failed

With the follower and the mixer pair both drawn as `nfet_01v8` at L = 0.15 um, the gate of the follower needs about 2.0 V at typical to keep 0.25 V across the tail. The kit's threshold at L = 0.15 um is about 0.73 V, well above the 0.45 V that the first budget assumed, so the stack of tail VDS, pair VGS and follower VGS cannot sit under VBF on a 1.8 V supply.

## Fix in the first cut

Both the follower (W = 90 um, nf = 18) and the pair (2 x W = 20 um) are now `nfet_01v8_lvt`. The follower is three times wider than planned, so its VGS at 1.5 mA falls to about 0.68 V. At typical the chain needs VBF = 1.72 V for a tail node of 0.257 V.

| Quantity at typical | `nfet_01v8` | `nfet_01v8_lvt` |
|---|---|---|
| Follower VGS, 1.5 mA, W = 90 um | 0.78 V | 0.68 V |
| Pair VGS, 0.5 mA, source at 0.25 V | 0.86 V | 0.75 V |
| VBF for 0.25 V on the tail | 1.89 V | 1.68 V |

## Still open

At ss and -40 C the same stack needs VBF near 1.83 V, which is above a 1.62 V supply. With VBF held at 1.4 V the tail node collapses to 1 mV and the pair carries 11 uA. No choice of width among `nfet_01v8` and its LVT variant closes this. A 3.3 V native follower (`nfet_03v3_nvt`, W = 45 um, L = 0.5 um) needs only 0.14 V of VGS at typical and 0.21 V at ss and -40 C, which would bring VBF to about 1.28 V there. Another option is a second coupling pair between the followers and the pair gates, so that the follower VGS leaves the stack.
