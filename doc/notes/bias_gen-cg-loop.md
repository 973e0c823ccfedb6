# Bias generator: constant-gm loop on a CG finger

## Design

The CG device takes its gate from a beta multiplier whose devices are fingers of the CG device itself (nfet_01v8, W 5 um, L 0.18 um). MR1 is four fingers, MR2 16 fingers, and RR sits between their sources. Both sources are lifted by RA, which carries both branches, so the replicas work at about the source-to-bulk voltage of the CG device. Because the bulk stays at VSS, the loop holds gm + gmb of MR1, not gm alone, at a constant over RR. The sink reference (MP3, MC1, MC2, RCS) copies one finger's current, a quarter of MR1's, 24 times into the CG sink, so the CG device runs at the replica's current density and its gm + gmb is 24 times the replica's.

| Device | Size | Reason |
|---|---|---|
| MR1, MR2 | 4 and 16 fingers of 5 um at L 0.18 | exact CG fingers, so inversion level and body effect are those of the CG device, four times one finger's area against mismatch (note on the area of the CG loop's replicas) |
| MK1, MK2 | nfet_01v8_lvt, W 240 um at L 0.15 | cascodes with their gates on the loop node, so MR1 and MR2 see about 0.28 V of VDS, apart by only I RR |
| MP10, MP4 | pfet_01v8_lvt, W 4080 um at L 1.5, 104 fingers | loop mirror at half the density of the core mirror for a low VDSAT, in fingers of about 40 um |
| MP3 | pfet_01v8_lvt, W 1020 um at L 1.5, 26 fingers | loop mirror at half the density of the core mirror for a low VDSAT, in fingers of about 40 um |
| RR | res_high_po 5.73 x 2.584 um | sets gm + gmb |
| RA | res_high_po 5.73 x 11.122 um | sets the replica sources, and so IN, near 0.45 V at tt |
| RG | res_high_po 0.35 x 99.5 um | 100 kohm into the 3 pF of `cg_gate` |
| MS5 to MS8 | as MS1 to MS4 | start-up of the loop, off in PD |

The results below come from `signoff sim signoff/balun.toml cg --corner C` on commit 6af1fe8 (mirror at L 3) and f11e786 (mirror at L 1.5), core extracted. The cg bench takes gm + gmb from the core's Y parameters at 1 MHz, so it reads the terminal value, which is about 3 % under the intrinsic `@m[gm] + @m[gmbs]` because of the source and drain resistances. The figures with the four-finger replicas are in the note on the area of the CG loop's replicas.

| Corner | gm + gmb before (mS) | CG loop, mirror at L 3 (mS) | CG loop, mirror at L 1.5 (mS) |
|---|---|---|---|
| tt | 29.3 | 29.09 | 29.12 |
| ss_cold | 25.6 | 26.25 | 25.12 |
| ss_hot | 23.89 | 23.54 | 23.44 |
| ff_cold | 37.75 | 35.93 | 36.75 |
| ff_hot | 31.7 | 31.45 | 31.68 |
| spread, ff_cold over ss_hot | 1.58 | 1.526 | 1.568 |

The figures before are `@m` values from an operating point of commit 070930f on the schematic. On the crossings (`signoff sim sweeps/balun_crossings.toml cg --corner C`, same commit) gm + gmb stays between 24.41 mS (ff, high RC, 85 C, 1.62 V) and 34.78 mS (ss, low RC, -40 C, 1.98 V).

## Rows on gm + gmb

`cg_gm_min` is 20 mS and `cg_gm_max` is 40 mS. They were read off S11 with RR swept (`signoff sim signoff/balun.toml sparam` and the same operating points). At ff_cold, S11 reached -11.02 dB at 40.7 mS and -10.77 dB at 43.1 mS. At ss_hot the worst point is 2.4 GHz and S11 was -12.19 dB at 20.1 mS and -10.84 dB at 16.3 mS. The ESD diodes add about 100 fF at RFIN, which cost about 1.3 dB at ss_hot and 0.6 dB at ff_cold, so the window keeps S11 under -10.5 dB with the diodes at both ends.

## Failures met on the way

A plain replica pair with MR1 diode-connected gave a spread of 1.60, because MR2's VDS followed VDD. The cascodes MK1 and MK2 removed that part.

With the loop mirror at L 1, the branch currents of MP4 and MP10 moved by 6 % between 1.62 and 1.98 V (MP4's VDS follows VDD, MP10's is its own VGS). L 4 cut that to 2 %, and L 3 at twice the width keeps about the same while giving MP4 the headroom below. W 2040 at L 3 then held 18,360 um2 of gate, more than five times the drawn core, so the mirror now runs at W 1020 and L 1.5 with the same W/L. At tt, MP4's copy of MP10 then moves by 6 % between 1.62 and 1.98 V, against 4 % at L 3 on the same operating points, and every row still holds (note on the area of the CG loop mirror).

The loop node first drove the CG gate directly. The noise figure at ss_hot then rose by about 0.05 dB from the loop's own noise on VBCG, so RG now filters VBCG.

The spread does not reach the 1.39 of the resistor alone. At 1.98 V the loop holds 1.38 : 1 between ss_hot and ff_cold, but at 1.62 V MP4 is close to its VDSAT and the branch ratio falls by about 4 %, which lowers gm + gmb at ss_hot. A wider MP4 at the same length bought little, and a lower IN level would take the CG sink's margin (see the note on the CG headroom).

The noise figure at ss_hot is 7.37 dB (7.34 dB before), because gm + gmb at ss_hot is 0.35 mS lower. RR at 2.5 um gave 7.367 dB with a spread of 1.53, and the larger spread was not taken.

Commit f11e786 was lost with a machine stop before it landed, so it is not in the history. The tree that the session ended on was recommitted as 7764823, and the trees of these runs are gone.
