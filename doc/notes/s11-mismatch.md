# S11 over mismatch at ss_hot

## Failure

The row `s11_mismatch` holds the worst S11 from 0.4 to 2.4 GHz to -10.5 dB over the 30 fixed-seed mismatch samples at ss_hot, the margin that `s11_esd_margin` keeps at nominal for the pad route. The worst point is 2.4 GHz, where S11 is limited by the shunt capacitance on IN, and ss_hot is the corner with the least margin. On commit 3bbd319, with the loop mirror at W 2040 and L 3, two samples were at or above -10.5 dB.

## Fix

The loop mirror at W 1020 and L 1.5 (see the note on the area of the CG loop mirror) brings every sample inside the row, with 0.18 dB to spare. No change to the replicas was needed. Both runs are `signoff sim signoff/balun.toml sparam --corner ss_hot --samples 30`.

| Commit | Mirror | Nominal (dB) | Worst (dB) | Best (dB) | Mean (dB) | Standard deviation (dB) |
|---|---|---|---|---|---|---|
| 3bbd319 | W 2040, L 3 | -10.848 | -10.477 | -11.270 | -10.897 | 0.262 |
| f11e786 | W 1020, L 1.5 | -10.991 | -10.678 | -11.307 | -11.019 | 0.208 |

## Why the smaller mirror moves S11

The worst sample gains 0.20 dB. The mean accounts for 0.12 dB of that, and a smaller spread for the rest. Every sample keeps its rank (correlation 0.997), and the new samples equal 0.79 times the old ones less 2.38 dB, within 0.016 dB rms. The same offsets of the replicas therefore move S11 by 0.79 times as much, and the mirror's own mismatch, now on a quarter of the area, adds no spread that can be seen. The best sample moves by only 0.04 dB, so S11 at ss_hot flattens near -11.3 dB, and the new operating point sits closer to that flat part.

The mean moves because the operating point moves. At L 1.5, MP4 runs at 0.16 to 0.18 V of VDS against MP10's 0.46 V and copies 1.5 % less of MP10's current than at L 3. The loop then settles at 2.2 % less current, RA holds IN 16 mV and VBCG 21 mV lower, and the CG device carries 1.94 mA instead of 1.98 mA with 29 mV more VDS, which lowers its output conductance from 1.13 to 1.05 mS. These are operating points at ss_hot of the sparam deck that `signoff sim signoff/balun.toml sparam --corner ss_hot --schematic` configured on commit f11e786, run by ngspice with `op` in place of its `ac` line and with signoff's `.spiceinit` settings, once as configured and once with the mirror at W 2040 and L 3. The same decks give S11 of -10.98 and -10.84 dB on the schematic.

Commits 3bbd319 and f11e786 were lost with a machine stop before they landed, so they are not in the history. The tree that the session ended on was recommitted as 7764823, and the trees of these runs are gone.

The quad drew a new set of samples, and the row missed again on it. The replicas now carry four fingers, and the fix and its figures are in the note on the area of the CG loop's replicas.
