# Quad sizing: conversion gain at ff_hot and IF compression on 1.62 V

## Failure

With the quad at W 30 um in four 7.5 um fingers at L 0.15 um and IF loads of 804 ohm at tt, `conversion_gain` of `signoff/receiver.toml` was 13.10 dB at ff_hot against at least 14 dB, and `if_p1db` was -15.96 dBm at ss_cold on 1.62 V against at least -16 dBm. Both figures were taken with the drawn pair extracted (`signoff sim signoff/receiver.toml gain --corner ff_hot` and `p1db --corner ss_cold`).

## Cause

The gain was split into its stages with scratch copies of the gain bench that save the pair's gates and the quad's drain currents, each stage read as a DFT over the last IF period.

| Stage | tt | ff_hot |
|---|---|---|
| Pin to the pair's gates | 13.18 dB | 11.08 dB |
| Pair, differential current over gate voltage | 3.21 mS | 3.49 mS |
| Quad, IF current over RF current (2/pi when ideal) | 0.571 | 0.509 |
| IF load, differential voltage over current | 802 ohm | 709 ohm |

The quad lost about 2 dB against ideal commutation at ff_hot. A quad of W 45 or 60 um gained under 0.2 dB, and an LO of 0.4 V peak gained 0.5 dB. A longer quad gained 1.1 dB at L 0.18 um (with loads of L 7.2 um), which points to the quad's output resistance at L 0.15 um. While both devices of a switching pair conduct, they load the IF differentially.

At ss_cold on 1.62 V and -16 dBm, the gain to IF compressed by 1.22 dB. The balun core's output compressed by 0.62 dB, the pair's gates by 0.65 dB, the pair's current by a further 0.46 dB and the quad by 0.11 dB. The IF load did not compress. The pair's share is set by its tail, and 0.1 V more on the quad's VLO did not change it. A narrower quad compressed a little less (1.14 dB at W 15 um, 1.33 dB at W 60 um), and an LO of 0.4 V peak compressed more (1.34 dB), so the LO drive is left at 0.3 V peak on each pin.

The IF loads are limited by the IF swing on 1.62 V, where the on device of the quad enters triode at each LO peak. IF loads of L 7.2 um took `if_p1db` to -16.11 dBm at ss_hot and -15.28 dBm at ff_hot on 1.62 V. A lower VLO keeps the quad saturated there, but it costs the pair's compression in the balun benches, which hold the quad at the LO zero crossing. With the replica current at 40 uA, `mixer_p1db` of `signoff/balun.toml` fell to -16.05 dBm at ss_cold.

## Fix

| Part | Before | After |
|---|---|---|
| Quad Q1 to Q4, `nfet_01v8_lvt` | W 30, L 0.15, nf 4 | W 22.5, L 0.2, nf 3 |
| IF loads R1 and R2, `res_high_po` W 2.85 | L 5.8 (804 ohm at tt) | L 6.8 (918 ohm at tt) |
| VLO replica MLQ in `bias_gen`, W 7.5 | L 0.15 | L 0.2 |

The fingers stay at 7.5 um, in the LVT bin from 7 um, and the quad and its replica now sit in the same bin at L 0.18 to 0.25 um. The replica keeps its 75 uA, which is 3/4 of what a quad finger carries at the zero crossing (tail / 12), so VLO sits a little low. The IF filter and LO coupling capacitors and the rebias resistors are unchanged. The `if_load` row of `signoff/mixer_quad.toml` follows the new loads.

## Result

`signoff run signoff/receiver.toml -j 2`, with the core and the pair extracted, gives these figures.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `conversion_gain` (dB) | 17.71 | 17.96 | 16.23 | 18.34 | 14.24 |
| `if_p1db` on 1.62 V (dBm) | -13.40 | -15.89 | -15.63 | -12.61 | -14.97 |
| `pair_margin_lo_crossing` on 1.62 V (mV) | 131.0 | 137.0 | 113.3 | 162.0 | 120.6 |

Both rows are met with little margin, 0.24 dB at ff_hot and 0.11 dB at ss_cold. A larger margin on `if_p1db` at ss_cold must come from the balun core and the pair, which compress 1.1 dB of the 1.2 dB at -16 dBm. `mixer_p1db` of `signoff/balun.toml` reads -15.41 dBm at ss_cold, against -15.24 dBm with the quad of W 30 um at L 0.15 um.

## Drawn at four fingers

The layout pairs each device's fingers around shared drain stripes in one row per p-well, which an odd finger count cannot follow in common centroid. The quad was therefore drawn at W 30 um in four 7.5 um fingers at L 0.2 um, which also gives the VLO replica's 75 uA exactly a quad finger's current at the zero crossing (tail / 16). With both mixer leaves drawn, `signoff sim signoff/receiver.toml BENCH --corner C` gave `conversion_gain` 14.34 dB at ff_hot, `if_p1db` -15.96 dBm at ss_cold and -15.53 dBm at ss_hot on 1.62 V, and `signoff sim signoff/balun.toml p1db --corner ss_cold` gave `mixer_p1db` -15.30 dBm. The IF compression at ss_cold keeps only 0.05 dB to its row.
