# Balun core: the switched Cc bank

## Design

Cc, the capacitance across RS from OUTS to VSS, is a five-bit bank of identical 2 x 2 um cap_mim_m3_1 units, 9.25 fF each at tt (11.24 fF at the high capacitor corner and 7.52 fF at the low one). Each group of units is switched at its bottom plate by an nfet_01v8 to VSS, and the group is in Cc only while its code bit is high. There is no fixed MIM, for the reason given under the range below.

| Bit | Units | Nominal at tt | Switch |
|---|---|---|---|
| CC0 (LSB) | 2 in series | 4.6 fF | W 1 um, nf 1 |
| CC1 | 1 | 9.2 fF | W 1.6 um, nf 2 |
| CC2 | 2 | 18.5 fF | W 3.2 um, nf 4 |
| CC3 | 4 | 37 fF | W 6.4 um, nf 8 |
| CC4 | 8 | 74 fF | W 12.8 um, nf 16 |

Every bottom plate, and the middle node of the LSB pair, rests at VSS through about 107 kohm of res_high_po (eight segments of W 0.35 um and L 12.5 um), so an off group sits at a defined level and draws no current. The ports of `balun_core` are `IN OUTD OUTS VBCS VBCG VBB VDD VSS CC0 CC1 CC2 CC3 CC4`, and `balun_top` brings the five code ports out after `VSS`.

Until the trim register exists, every bench holds the code through 10 kohm per bit from its own supply. The parameter `cc_code` sets it, in `benches/fixture/harness.spice` and in the decks that do not include the harness, and its reset value is 7.

## Sizing

The switches are sized so that omega Ron C stays under 0.1 at 2.4 GHz at tt, and each is as wide as its group in units, so the drain capacitance of an off switch, which is in series with its group, keeps CC1 to CC4 in a binary ratio. In 0.8 um fingers an nfet_01v8 of L 0.15 um has 641 ohm at W 1.6 um with its gate at VDD at tt. Against one unit this gives 2 pi x 2.4 GHz x 641 ohm x 9.25 fF = 0.089. The LSB switch (974 ohm at W 1 um) against its 4.6 fF gives 0.068. The rule holds at every corner but the slow ones, where Ron rises to 653 ohm at ss_cold and 917 ohm at ss_hot and the units grow to 11.24 fF, for 0.111 and 0.155. A switch wide enough for 0.1 at ss_hot (2.4 um per unit) would add about 9 fF of drain capacitance to the bank at code 0, which the range below can't afford.

The pulldowns are split in segments because a res_high_po of W 0.35 um carries about 3.5 fF of poly capacitance per 100 kohm, which the kit's model puts half at each end. One long resistor would put 1.8 fF on each bottom plate, and that alone makes the LSB step less than half of the CC1 step.

## Parasitics of the drawn bank

You should expect the drawn bank to act as more capacitance than its schematic. The kit's MIM generator gives each 2 x 2 um unit 0.76 fF from its metal 3 bottom plate to the substrate and 0.51 fF from its top plate to its bottom plate, both beside the 9.25 fF of the device (a single generated unit, extracted by Magic). In the array, with its routing, the extraction holds 2.7 to 10.7 fF from each bottom-plate node to VSS (2.7 fF for the LSB's lower node and 10.7 fF for CC4's) and about 0.8 fF per unit from OUTS to the bottom plates, and it adds 4.3 fF from OUTS to VSS over the core without the bank.

At code 0 the drawn bank therefore acts as about 45 fF at tt (the phase at 2.4 GHz on the bare die is -2.6 deg, against the 0.149 deg/fF slope and 62.7 fF balance of the fixed-Cc sweep). The smallest MIM of the generator would add 9.25 fF more. A scratch copy of the core with the unit parasitics and a 2 x 2 um fixed MIM left fewer than two codes spare below the best Cc in the package at ss_cold, even with every wiring parasitic taken out and switches 25 % narrower than the Ron rule allows, so the fixed MIM was left out. The reset code 7 gives 0.41 deg at 2.4 GHz at tt on the bare die, the figure of the former fixed 65 fF Cc, so it stands for 65 fF at tt.

## Range and step

The table gives, for the drawn core, the code at which the phase error at 2.4 GHz crosses zero, the codes spare below and above it after the mismatch spread, and the smallest and largest step from one code to the next. The mismatch spread is 6.7 fF at tt, scaled by the capacitor corner and turned into codes by the mean phase step of that run. The range needs two codes spare at each end.

| Condition | Crossing | Spare below | Spare above | Step, deg |
|---|---|---|---|---|
| Bare die, tt | 5.67 | 3.39 | 23.05 | 0.17 to 1.16 |
| Bare die, ss_cold | 3.44 | 1.16 | 25.29 | 0.20 to 1.22 |
| Bare die, ss at 27 C | 3.61 | 1.25 | 25.04 | 0.20 to 1.19 |
| Bare die, ss_hot | 3.92 | 1.50 | 24.65 | 0.19 to 1.18 |
| Bare die, ff_cold | 7.28 | 4.82 | 21.27 | 0.13 to 1.01 |
| Bare die, ff_hot | 11.61 | 9.17 | 16.95 | 0.13 to 1.02 |
| Bare die, ff at 27 C | 7.97 | 5.52 | 20.57 | 0.13 to 1.01 |
| Package, tt | 2.73 | 0.63 | 26.16 | 0.18 to 1.26 |
| Package, ss_cold | 1.39 | -0.73 | 27.49 | 0.22 to 1.31 |
| Package, ss at 27 C | 1.58 | -0.62 | 27.23 | 0.21 to 1.28 |
| Package, ss_hot | 1.95 | -0.32 | 26.78 | 0.20 to 1.25 |
| Package, ff_cold | 1.06 | -1.18 | 27.70 | 0.14 to 1.12 |
| Package, ff_hot | 7.51 | 5.29 | 21.27 | 0.14 to 1.13 |
| Package, ff at 27 C | 3.40 | 1.17 | 25.36 | 0.14 to 1.12 |

The top of the range has 17 codes or more to spare everywhere, but the bottom misses its two codes in the package at every corner but ff_hot and on the bare die at the slow corners. The largest step exceeds 1 deg at every corner. It comes at the carries, where a group turns on as the groups below it turn off, because each small group keeps a fixed share of wiring and pulldown capacitance on its node that the large groups spread over more units. The LSB steps alone are 0.13 to 0.35 deg.

Note that the floor of the range is set by the 15.5 unit equivalents that are off at code 0, each in series with its switch's drain, its bottom plate and its wiring. In the scratch copy, the package at ss_cold gets its two spare codes only with the node wiring cut to about 1 fF a node, OUTS to VSS cut to about 2 fF and switches 25 % narrower than the Ron rule allows. A lower floor needs fewer units that stay in series with a parasitic when off, and this is left open.

## Untrimmed figures at the reset code

These are the sign-off benches on the extracted core at code 7, run one at a time with `signoff sim signoff/balun.toml BENCH --corner CORNER`.

| Figure | tt | ss_cold | ff_hot | Fixed 65 fF before |
|---|---|---|---|---|
| phase_balance, deg | 0.787 | 2.238 | 2.015 | 0.545 at tt, 2.449 at ff_hot |
| amplitude_balance, dB | 0.481 | 0.799 | 0.220 | |
| gain, dB | 16.71 | 16.66 | 14.75 | |
| package_phase_balance, deg | 2.139 | | | 1.00 to 3.72 over the corners |

At tt, `sparam` gives -12.03 dB of S11, `package` gives 0.38 dB of amplitude balance and -16.5 dB of S11 from the board, and `power` gives 17.39 mW and 0.018 uA in power-down. `core_balance` of `signoff/balun_core.toml` gives 0.25 to 2.25 deg over its five corners.

## How the range was run

The range comes from a scratch deck that is not kept in the project. It includes `cells/balun_top.spice` and the harness (and `benches/fixture/package.spice` for the package), steps `cc_code` from 0 to 31 with `alterparam` and `reset`, and prints the phase error of the pair gates at 2.4 GHz with `ac lin 1 2.4e9 2.4e9`. It ran through `signoff sim` on a scratch configuration that lists `balun_core` with its layout as `signoff/balun.toml` does, so it saw the extracted core, at each corner and with `--at temp=27` for the slow and fast corners at 27 C.
