# Wideband active balun on SKY130: datasheet

The balun takes the single-ended signal of a 50 ohm antenna pin and drives the input pair of a double-balanced Gilbert mixer with a balanced pair, from 0.4 to 2.4 GHz. A common-gate stage matches the pin. One transistor then splits the signal, with its drain as the inverting output and its source as the non-inverting one, and equal loads on both. A MIM capacitor Cc across the source load offsets the Miller split of the device's gate-drain capacitance, which holds the phase balance at the top of the band. Source followers buffer both outputs into the mixer's input pair, which is part of this IP, so you connect its drains MIXP and MIXN to your switching quad.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | antenna pin, 50 ohm, AC coupled on chip |
| PD | input | power-down, active high, 1.8 V CMOS |
| MIXP, MIXN | output | drains of the mixer input pair; connect them to the switching quad |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Junction temperature | -40 to 85 C |
| Signal band | 0.4 to 2.4 GHz |
| Source impedance at RFIN | 50 ohm |
| Level on MIXP and MIXN | at least 0.63 V, held by the switching quad |

The mixer pair's tail current flows in through MIXP and MIXN from the quad, so it is not drawn from VDD and is not counted in the power row. The quad must keep both drains at 0.63 V or more, because the pair's rows were measured with the quad's gates at VDD - 0.04 V, which leaves the drains at 0.632 V at the lowest crossing corner (headroom bench in `doc/runs/crossings.txt`, see the README's ports section).

## Power-down

PD is a static pin. Transistor switches in the bias generator pull every bias line to its off rail while PD is high, and a clamp in each follower holds its output low, so the supply current falls to the `power_down_current` row below and the pair's tail to `power_down_tail`. There is no logic, clock or register in the IP. With PD low, the bias starts by itself when the supply ramps up from zero, within the `startup` row's time, and the `function` rows are measured from the release of PD with the supply up.

## Package assumed

The package rows are measured with the die behind a named package model, `benches/fixture/package.spice`. It has a bond wire of 1.0 nH on RFIN and on VDD, and an exposed pad with downbonds of 0.3 nH on VSS, each with 0.1 ohm in series. The 50 ohm source, the supply and the bench's switching quad with its load supply sit on the board's ground, so the die's VSS moves against them.

The die's VSS is its only ground. The CG gate bypass, the CG sink, the VSS-side ESD diode, RS and the mixer pair's tail all return through the exposed pad. The balance rows with the package read the pair's gates against the die's VSS, which is the reference of the mixer pair, and S11 with the package is seen from the board. The die's VSS bounce per volt of board ripple and the rejection of board ripple are printed by the `package` bench as figures of this package, with no row. If your package has more inductance on VSS than 0.3 nH, simulate it again with your own values.

## ESD protection

RFIN carries one stripe of kit diodes to each rail, each 50 x 1 um as in the PDK's minimum-ESD analog pad: `diode_pd2nw_05v5` from RFIN to VDD and `diode_pw2nd_05v5_nvt` from VSS to RFIN. A `res_high_po` of about 18 kohm holds RFIN at VSS when your board blocks DC. The table gives the load on RFIN at rest (`signoff sim sweeps/balun_sweeps.toml esd_load --corner CORNER` on commit 48521d8).

| Load on RFIN at rest | tt | ss_hot | ff_cold |
|---|---|---|---|
| `diode_pw2nd_05v5_nvt` at 0 V | 50 fF | 60 fF | 40 fF |
| `diode_pd2nw_05v5` at VDD reverse | 30 fF | 34 fF | 27 fF |
| pad and route estimate | 35 fF | 35 fF | 35 fF |

The diodes only steer a discharge into a rail. The IP contains no clamp between VDD and VSS, so your pad ring must place one between the IP's VDD and VSS (the rail clamp of the PDK's power pad cell, for example). No ESD simulation is run here and the PDK gives no ESD rating for its diodes, so the HBM level is an estimate. The HBM source drives 0.67 A per kV. At an assumed failure current of 10 mA per um of junction perimeter, a stripe of 102 um carries about 1.0 A, or 1.5 kV, and about 1 kV (class 1C) is claimed with margin. The estimate counts the diodes alone. During a positive zap the CG device's gate follows RFIN through Cin, so its oxide sees the pad voltage that the diode and your clamp leave.

The row `s11_esd_margin` holds S11 to -10.5 dB at every corner and at the crossings, so the diodes cannot grow without giving up that margin.

## Decoupling

The IP has no decoupling capacitor of its own, because every row, supply rejection on the bare die and the package rows included, is met without one. A decap behind the shared VSS bond would lift the die's VSS further and lower the rejection of board ripple. A separate RF ground return for the CG gate bypass, the sink and the VSS-side diode would be the stronger lever, and it is not built. Supply rejection is measured between the die's VDD and VSS with the source referred to the die's VSS (row `supply_rejection`).

## Results

Each figure below comes from a sign-off run and says where it came from:

- **extraction** means a run of the whole circuit with `balun_core` drawn and extracted (capacitance only) and every other leaf from its schematic,
- **schematic** means the schematics alone,
- **model** means the Python model in `model/`, with its parameters taken from block simulations at the same corner.

Min and max are over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), or over the mismatch samples where a row has them. Typ is the tt figure where the row has a single one. A row that is missed is in `signoff/pending` with its reason, and the README's results say which rows are met.

<!-- datasheet results: written by doc/datasheet.py, do not edit -->

### balun

From `signoff run signoff/balun.toml`, make check run by .ci/run in a clean clone with an empty HOME on 2026-12-24, on commit a472194.

| Row | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| `s11` | at most -10 dB | -12.03 | -12.03 | -10.85 | dB | extraction |
| `phase_balance` | at most 8 deg | 0.5452 | 0.5452 | 2.449 | deg | extraction |
| `phase_balance_mismatch`, 30 mismatch samples | at most 8 deg | 0.2391 |  | 1.101 | deg | extraction |
| `amplitude_balance` | at most 1.5 dB | 0.1048 | 0.3445 | 0.6572 | dB | extraction |
| `gain` | at least 8 dB | 14.87 | 16.66 | 17.24 | dB | extraction |
| `noise_figure` | at most 7 dB | 5.199 | 6.306 | 7.412 | dB | extraction |
| `p1db` | at least -16 dBm | -13.29 | -11.25 | -10.3 | dBm | extraction |
| `power` | at most 20 mW | 17.41 | 17.41 | 17.41 | mW | extraction |
| `phase_balance_stretch` | at most 5 deg (stretch) | 0.5452 | 0.5452 | 2.449 | deg | extraction |
| `noise_figure_stretch` | at most 5.5 dB (stretch) | 5.199 | 6.306 | 7.412 | dB | extraction |
| `function_tt` | at least 8 dB | 16.64 | 16.64 | 16.64 | dB | extraction |
| `function` | at most 8 deg | 0.1593 | 0.446 | 1.61 | deg | extraction |
| `startup` | at most 10 us | 1.495 |  | 2.695 | us | extraction |
| `model_agreement` | at most 2 deg | 0.006222 | 0.03085 | 0.05349 | deg | model and extraction |
| `power_down_current` | at most 10 uA | 0.0001985 | 0.01833 | 4.839 | uA | extraction |
| `tail_current_min` | at least 0.5 mA | 0.8199 | 1.304 | 1.922 | mA | extraction |
| `tail_current_max` | at most 2 mA | 0.8199 | 1.304 | 1.922 | mA | extraction |
| `mixer_current` | at least 100 uA | 123.7 | 146.3 | 164.3 | uA | extraction |
| `mixer_polarity` | at least 0.5 | 0.9306 | 0.9606 | 0.9862 |  | extraction |
| `amplitude_balance_mismatch`, 30 mismatch samples | at most 1.5 dB | 0.2136 |  | 0.5553 | dB | extraction |
| `gain_mismatch`, 30 mismatch samples | at least 8 dB | 16.2 |  | 16.79 | dB | extraction |
| `power_down_tail` | at most 1 uA | 0.0002305 | 0.000306 | 0.0003834 | uA | extraction |
| `source_temperature` | at least 289 K, at most 291 K | 290 | 290 | 290 | K | extraction |
| `mixer_p1db` | at least -16 dBm | -15.14 | -12.98 | -12.46 | dBm | extraction |
| `s11_esd_margin` | at most -10.5 dB | -12.03 | -12.03 | -10.85 | dB | extraction |
| `package_s11` | at most -10 dB | -17.86 | -16.53 | -12.74 | dB | extraction |
| `package_phase_balance` | at most 8 deg | 0.9382 | 2.107 | 3.833 | deg | extraction |
| `package_amplitude_balance` | at most 1.5 dB | 0.04072 | 0.2365 | 0.5516 | dB | extraction |
| `supply_rejection` | at least 25 dB | 26.9 | 27.24 | 27.29 | dB | extraction |
| `cg_gm_min` | at least 20 mS | 23.54 | 29.09 | 35.92 | mS | extraction |
| `cg_gm_max` | at most 40 mS | 23.54 | 29.09 | 35.92 | mS | extraction |

The model bench at each corner, with the model's figure first and the transistors' second:

| Figure | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Phase error at 2 GHz | deg | 0.4643 / 0.4951 | 2.283 / 2.337 | 2.052 / 2.105 | -0.4524 / -0.4422 | -2.009 / -2.002 |
| Amplitude error at 2 GHz | dB | 0.2436 / 0.2511 | 0.4564 / 0.4766 | 0.4675 / 0.4895 | 0.09627 / 0.09772 | 0.07456 / 0.07486 |
| Cc that balances the phase at 2.4 GHz | fF | 62.86 / 62.66 | 59.44 / 59.32 | 61.81 / 61.79 | 60.87 / 60.77 | 74.99 / 74.77 |
| Noise figure at 1 GHz | dB | 5.941 / 6.306 | 5.212 / 5.524 | 7.055 / 7.412 | 4.845 / 5.199 | 6.664 / 7.086 |

The model's noise budget at 1 GHz, each term's share of the noise factor against a 290 K source:

| Term | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| CG device | 1.174 | 0.971 | 1.778 | 0.714 | 1.281 |
| RL | 0.488 | 0.372 | 0.597 | 0.384 | 0.617 |
| CG sink and its resistor | 0.436 | 0.301 | 0.454 | 0.395 | 0.592 |
| balun device | 0.241 | 0.207 | 0.367 | 0.178 | 0.328 |
| RD | 0.207 | 0.174 | 0.302 | 0.134 | 0.263 |
| RS | 0.084 | 0.069 | 0.121 | 0.064 | 0.099 |
| followers and their sinks | 0.283 | 0.218 | 0.441 | 0.172 | 0.442 |
| Rbb | 0.009 | 0.007 | 0.011 | 0.007 | 0.011 |
| rebias resistors | 0.004 | 0.003 | 0.005 | 0.003 | 0.006 |

### balun_core

From `signoff run signoff/balun_core.toml`, make check run by .ci/run in a clean clone with an empty HOME on 2026-12-24, on commit a472194.

| Row | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| `core_phase_balance` | at most 5 deg | 0.5475 | 0.5475 | 2.471 | deg | extraction |
| `balun_core.area_um2`, drawn core area | reported | | 3139.8 | | um2 | layout |

<!-- end of datasheet results -->

## Plots

The plots are drawn by `doc/datasheet.py` from the tables of the same sign-off run of `signoff/balun.toml`.

| Plot | Contents |
|---|---|
| ![S11](plots/s11.png) | S11 over the band at the five corners |
| ![Balance](plots/balance.png) | phase and amplitude error of the pair gates over the band at the five corners |
| ![Cc sweep](plots/cc_sweep.png) | phase error at 2.4 GHz against Cc at tt, from the model and from the transistors |
| ![Compression](plots/compression.png) | gain change of the gate voltage and of the pair's differential drain current against input power at 1 GHz and 1.62 V |
| ![Layout](balun_core_layout.png) | layout of `balun_core` |

## Input S-parameters for board design

`make datasheet` writes the input's reflection as a Touchstone v1 file for each corner of the results table, `doc/touchstone/balun_CORNER.s1p` (for example `balun_ss_hot.s1p`). Each file holds S11 at 101 points from 0.4 to 2.4 GHz, every 20 MHz, as real and imaginary parts against 50 ohm (`# HZ S RI R 50`). The reference plane is the RFIN pad of the bare die: everything on the die behind the pad is included, and the bond wire, the package and the board are not, so you add your own package model between the file and your board.

The files are written by `measure/touchstone.py` from the `sparam` bench tables of the same sign-off run as the results above, with S11 = 2 v(RFIN) - 1 for a 1 V source through 50 ohm. Each point is a point of the bench's 401-point sweep, so nothing is interpolated, and a table that lacks one of them stops `make datasheet`. The comment lines at the top of each file name the run, the table, and the corner's process, resistor and capacitor corners, supply and temperature.

## Noise figure over temperature

The five sign-off corners give the noise figure at 27 C for typical transistors and at -40 and 85 C for slow and fast ones. `make noise-temperature` runs the noise bench at 1 GHz at -40, 0, 27, 60 and 85 C for typical and slow transistors (slow with resistors and capacitors high, as at the slow sign-off corners) on 1.62 and 1.8 V, with `balun_core` extracted as in sign-off. Its configuration is `sweeps/balun_noise_temperature.toml`, and it writes every command, its output and the table to `doc/runs/noise_temperature.txt`. The plot below is from `make noise-temperature` on commit a8f9d7c.

![Noise figure over temperature](plots/noise_temperature.png)

The noise figure rises almost linearly with temperature on every set. It is over the 7 dB limit at 85 C on all four sets, including typical transistors on 1.8 V, which the five sign-off corners do not show, and slow transistors on 1.62 V pass it just below 60 C. At -40 C it is at least 1.4 dB below the limit.

## The model

`model/` computes the balun's two outputs from the nodal equations of its drain and source, with the device's gm, gmb, gds and capacitances, RD, RS, Cc, the junction and wiring capacitance of each output, and the load of the coupling capacitor, rebias resistor and follower. At low frequency the drain gain reduces to K = -gm RD / (1 + (gm + gmb) RS) and the source gain to gm RS / (1 + (gm + gmb) RS). The model prints the Miller split of Cgd at the gate and drain and of Cgs at the gate and source, sweeps Cc from 0 to 400 fF, finds the Cc that balances the phase at 2.4 GHz, and adds a noise-figure budget at 1 GHz.

The `model` bench simulates the blocks at their operating point in the whole circuit: the core with every port held (the balun gate, the CG drain and the bulk included), the coupling pair and the follower, and Cc alone as the netlist holds it. It takes the parameters from these Y parameters at 1 GHz and the follower's input admittance from the circuit, then compares the model with an AC run of the whole circuit at the same corner. The `model_agreement` row holds the two phase errors at 2 GHz within 2 degrees. The Cc sweep of the transistors adds a capacitor in parallel with the drawn Cc (negative below it), so both sweeps run on the same extracted core.

Note that the kit's charge model is not reciprocal. The drain current's response to the source voltage (cds) and the source current's response to the drain voltage (csd) differ by about 22 fF at tt, and a first model with one drain-source capacitance missed the phase at 2 GHz by 2.8 degrees there (`doc/notes/model-nonreciprocal-capacitance.md`).

The noise budget takes the channel noise of the CG device, the sink and the balun device from the noise currents at the held ports of the core, and the followers' from their output port, so it holds the kit's excess noise at each corner. It leaves out the CG device's gate resistance and the networks after the followers, which is why its total sits below the noise analysis of the whole circuit.

## Layout

`balun_core` is drawn by `layout/balun_core.tcl` with the PDK's device generators, and its area is the `balun_core.area_um2` figure in the table above. The other leaves are simulated from their schematics with named estimates of their wiring.

## Known limits

The noise figure misses the specification's 7 dB at the hot corners, and the plot of the noise figure over temperature shows where. The locked `noise_figure` row is marked out of reach: it names three recorded attempts, `doc/notes/noise-figure-1.md`, `doc/notes/noise-figure-2.md` and `doc/notes/noise-figure-3.md`, and stays in the results as missed with the design's figure at ss_hot. The analysis of why no sizing within this architecture reaches 7 dB with margin is in `doc/notes/noise-figure-at-85c.md`. It stays in `signoff/pending` with its figures, up to 7.71 dB at the crossings (`doc/runs/crossings.txt`).
