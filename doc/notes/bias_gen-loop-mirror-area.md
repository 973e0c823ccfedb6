# Bias generator: area of the CG loop mirror

## Design

The loop mirror (MP10, MP4 and MP3) copies one CG finger's current into the replica's diode branch and into the sink reference. It is pfet_01v8_lvt at W 1020 um and L 1.5 um, in 26 fingers of 39.2 um, so W/L stays at 680 and the mirror still runs at about half the current density of the core mirror. Fingers of about 40 um keep the device count of the extracted block low once it is drawn.

| Device | W (um) | L (um) | Fingers | Gate area (um2) |
|---|---|---|---|---|
| MP10 | 1020 | 1.5 | 26 | 1,530 |
| MP4 | 1020 | 1.5 | 26 | 1,530 |
| MP3 | 1020 | 1.5 | 26 | 1,530 |
| Total | | | | 4,590 |

The mirror was W 2040 um at L 3 um in 408 fingers, 18,360 um2 of gate and about 150 pF on VBQ, more than five times the drawn core (3,140 um2). The new mirror has a quarter of that area and gate capacitance. It was the first size tried, and it holds every row below.

MP10 and MP4 have since grown to W 4080 um in 104 fingers at the same density, because the replicas now carry four fingers' current (note on the area of the CG loop's replicas). MP3 is unchanged.

## Results

The figures at L 1.5 come from commit f11e786 (the circuit of commit 074103d), with the core extracted except in the headroom bench. The figures at L 3 are those of the notes on the CG loop and on the CG headroom (commit 6af1fe8), apart from S11, which was run on commit 3bbd319, and power, which is in the README's results (the sign-off run of commit a472194).

| Row | Command | Corner | L 3 | L 1.5 |
|---|---|---|---|---|
| cg_gm_min, cg_gm_max (mS) | `signoff sim signoff/balun.toml cg --corner C` | tt | 29.09 | 29.12 |
| | | ss_cold | 26.25 | 25.12 |
| | | ss_hot | 23.54 | 23.44 |
| | | ff_cold | 35.93 | 36.75 |
| | | ff_hot | 31.45 | 31.68 |
| p1db, mixer_p1db (dBm) | `signoff sim signoff/balun.toml p1db --corner C` | ss_hot | | -12.84, -14.35 |
| | | ss_cold | | -12.58, -15.21 |
| startup (us) | `signoff sim signoff/balun.toml startup --corner C` | tt | | 2.01 |
| | | ss_cold | | 2.66 |
| s11_esd_margin (dB) | `signoff sim signoff/balun.toml sparam --corner ss_hot` | ss_hot | -10.85 | -10.99 |
| power (mW) | `signoff sim signoff/balun.toml power --corner tt` | tt | 17.41 | 17.39 |

The crossing rows come from `signoff sim sweeps/balun_crossings.toml headroom --corner C --schematic`. MP4 must keep at least 10 mV and the sink 40 mV over the input peak at -16 dBm.

| Crossing | MP4 at L 3 (mV) | MP4 at L 1.5 (mV) | Sink less peak at L 3 (mV) | Sink less peak at L 1.5 (mV) |
|---|---|---|---|---|
| ff_hot_1v62 | 34.6 | 40.1 | 77.5 | 68.6 |
| ss_lowrc_hot_1v62 | 17.7 | 28.7 | 50.7 | 48.2 |
| ff_highrc_hot_1v62 | 96.1 | 101.0 | 98.5 | 86.3 |

MP4 gains margin because the loop settles at about 2 % less current, so RA holds the replica sources and NCG about 20 mV lower, which gives MP4 that much more VDS. IN falls with them, and the sink keeps 2 to 12 mV less. The replicas keep at least 125.8 mV (MR1) and 70.7 mV (MR2), as before.

## Cost

At L 1.5 the mirror follows VDS more. At tt, MP4's current over MP10's moves by 6 % between 1.62 and 1.98 V (4 % at L 3), and MP3's by 5 % (2.3 % at L 3). MP4's VDS is set by VDD less VBCG, while MP10's is its own VSG. The CG current rises by 18 % from 1.62 to 1.98 V at tt (11 % at L 3), and gm + gmb spreads by 1.568 between ss_hot and ff_cold, against 1.526 at L 3. These ratios come from operating points of the sparam deck that `signoff sim signoff/balun.toml sparam --corner tt --schematic` configured on commit f11e786. That deck was run by ngspice with `op` in place of its `ac` line, with signoff's `.spiceinit` settings, at each supply, and with the mirror at each size.

Commits 074103d, 3bbd319 and f11e786 were lost with a machine stop before they landed, so they are not in the history. The tree that the session ended on was recommitted as 7764823, and the trees of these runs are gone.
