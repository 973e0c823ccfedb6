# Bias generator: area of the CG loop's replicas

## Failure

With `mixer_quad` in the harness, the 30 mismatch samples of `s11_mismatch` are a new draw (note on the mismatch samples drawn afresh by the quad). On the circuit of commit c522166 the row missed: S11 at ss_hot was -10.206 dB at sample 18, and 3 of the 30 samples lay above -10.5 dB. The standard deviation over the samples was 0.271 dB around a mean of -10.881 dB.

## Cause

The loop holds gm + gmb of MR1 at a constant over RR, so an offset between MR1 and MR2 adds directly to the voltage across RR and moves the CG current. MR1 was one 5 um finger at L 0.18 (0.9 um2 of gate) and MR2 four, which made the replica pair the largest term of the spread, ahead of RR and RA and of the sink reference MC1 and MC2 (design review, row 36).

## Fix

The loop now runs on four CG fingers in MR1 and 16 in MR2, at the CG finger's length and current density, so the CG device still sees the replica's inversion level and body effect. Every other device of the loop carries four times the current at its old density, and the sink reference is unchanged. MR1 and MR2 must be placed in common centroid when `bias_gen` is drawn.

| Device | Before | After |
|---|---|---|
| MR1 | W 5, L 0.18, 1 finger | W 20, L 0.18, 4 fingers |
| MR2 | W 20, L 0.18, 4 fingers | W 80, L 0.18, 16 fingers |
| MK1, MK2 | W 60, L 0.15, 12 fingers | W 240, L 0.15, 48 fingers |
| MP10, MP4 | W 1020, L 1.5, 26 fingers | W 4080, L 1.5, 104 fingers |
| MP3 | W 1020, L 1.5, 26 fingers | unchanged, now a quarter of MP10 |
| RR | 1.41 x 2.6 um, 862 ohm | 5.73 x 2.584 um, 216 ohm |
| RA | 1.41 x 11 um, 2.75 kohm | 5.73 x 11.122 um, 689 ohm |

The resistor lengths were chosen so that the kit's head and body resistance give a quarter of the old value at the wider width. A wider sink reference (MC1, MC2, RCS and MP3 at twice the current) was tried with the loop at twice its size, and it did not narrow the spread (0.182 dB against 0.181 dB).

## Results

S11 over the 30 samples comes from `signoff sim signoff/balun.toml sparam --corner ss_hot --samples 30 -j 2`. The rows with "before" are the circuit of commit c522166, and the loop sizes of 2 and 3 are the same script with its loop tunables set on the command line. The mirror's gate area counts MP10, MP4 and MP3.

| Loop size | Nominal (dB) | Mean (dB) | Standard deviation (dB) | Worst (dB) | Best (dB) | Mirror gate (um2) |
|---|---|---|---|---|---|---|
| 1 (before) | -10.993 | -10.881 | 0.271 | -10.206 | -11.281 | 4,590 |
| 2 | -11.037 | -10.968 | 0.181 | -10.566 | -11.244 | 7,650 |
| 3 | -11.049 | -10.995 | 0.149 | -10.691 | -11.217 | 10,710 |
| 4 (kept) | -11.057 | -11.012 | 0.131 | -10.762 | -11.200 | 13,770 |

The worst sample is sample 18 at every size. The spread falls close to the square root of the size, as expected of an offset term, and size 4 leaves 0.26 dB to the row.

The other rows, with `signoff sim signoff/balun.toml BENCH --corner C` on the kept circuit and on commit c522166:

| Row | Corner | Before | After |
|---|---|---|---|
| cg_gm_min, cg_gm_max (mS) | tt | 29.123 | 29.126 |
| | ss_cold | 25.124 | 24.735 |
| | ss_hot | 23.441 | 23.305 |
| | ff_cold | 36.747 | 37.175 |
| | ff_hot | 31.679 | 31.640 |
| s11, s11_esd_margin (dB) | ss_hot, the worst of five | -10.993 | -11.057 |
| p1db (dBm), at 1.62 V | ss_cold | -12.602 | -12.707 |
| | ss_hot | -12.856 | -12.662 |
| mixer_p1db (dBm), at 1.62 V | ss_cold | -15.239 | -15.268 |
| | ss_hot | -14.343 | -14.190 |
| power (mW) | tt | 17.600 | 18.572 |
| power_down_current (uA) | ff_hot | 5.837 | 7.476 |

Start-up and wake were run after the change only, at tt and ss_cold at -40 and 85 C: start-up settles within 1.965 to 2.655 us and wake within 2.069 to 2.637 us, against 10 us.

## Cost

The loop draws three more CG fingers' current in each of its two branches, which adds 0.97 mW at tt. The wider mirror leaks more in power-down, 1.64 uA more at ff_hot, which leaves 2.5 uA to the 10 uA row. The mirror holds 13,770 um2 of gate, three times the 4,590 um2 of the quarter-area mirror and 75 % of the W 2040, L 3 mirror that the review found too large (row 37). A mirror at L 1.0 with the same W/L (W 2720, and MP3 W 680) would hold 6,120 um2 and gave a worst sample of -10.910 dB, but it took the power-down current at ff_hot to 8.82 uA and gm + gmb at ff_cold to 37.86 mS, so it was not kept. At the crossing with the least headroom, `signoff sim sweeps/balun_crossings.toml headroom --corner ss_lowrc_hot_1v62 --schematic` gives MP4 33.8 mV (at least 10), MR1 124.3 mV, MR2 70.9 mV and the CG sink 50.0 mV over the input peak at -16 dBm (at least 40). The other crossings were not run.
