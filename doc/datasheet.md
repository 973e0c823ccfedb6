# Wideband active balun on SKY130: datasheet

The balun takes the single-ended signal of a 50 ohm antenna pin and drives the input pair of a double-balanced Gilbert mixer with a balanced pair, from 0.4 to 2.4 GHz. A common-gate stage matches the pin. One transistor then splits the signal, with its drain as the inverting output and its source as the non-inverting one, and equal loads on both. A MIM capacitor Cc across the source load offsets the Miller split of the device's gate-drain capacitance, which holds the phase balance at the top of the band. Source followers buffer both outputs into the mixer's input pair, which drives the switching quad of a double-balanced mixer with its IF loads. The pair and the quad are part of this IP, so you drive the LO pins and take the IF from IFP and IFN.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | antenna pin, 50 ohm, AC coupled on chip |
| PD | input | power-down, active high, 1.8 V CMOS |
| LOP, LON | input | LO, a differential sine from 50 ohm per side, AC coupled on chip |
| IFP, IFN | output | IF, differential, each from about 920 ohm to VDDIF |
| RSTN | input | reset of the trim register, asynchronous, active low, which sets the Cc code to 7. The register has no power-on reset, so assert RSTN at power-up. |
| CSN | input | chip select of the serial port, active low |
| SCLK | input | serial clock, up to 25 MHz |
| SDI | input | serial data in, sampled on rising SCLK |
| SDO | output | serial data out, low whenever no read bit is sent |
| VDD | supply | 1.62 to 1.98 V |
| VDDIF | supply | IF load supply, at VDD's level |
| VSS | ground | |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Junction temperature | -40 to 85 C |
| Signal band | 0.4 to 2.4 GHz |
| Source impedance at RFIN | 50 ohm |
| LO at each pin | 0.3 V peak open circuit from 50 ohm, in antiphase, any common mode |

The mixer pair's tail current flows from VDDIF through the IF loads and the quad, so it is not drawn from VDD and is not counted in the power row. The quad's gates rest at VLO, which the bias generator sets from a replica of the pair gates and one quad finger, so the pair's drains stay above its saturation edge at the LO zero crossing, where they sit lowest (see the README's ports section).

## Power-down

PD is a static pin. Transistor switches in the bias generator pull every bias line to its off rail while PD is high, and a clamp in each follower holds its output low, so the supply current falls to the `power_down_current` row below and the pair's tail to `power_down_tail`. The trim register stays powered and keeps its code, and its leakage is part of that current. With PD low, the bias starts by itself when the supply ramps up from zero, within the `startup` row's time. When PD is released with the supply already up, every bias line and each block's supply current settles within 1 % of its operating point within the `wake` row's time, at -40 and 85 C, so a duty-cycled receiver can count on the balun from that time after each release. The `function` rows are measured from the release of PD with the supply up.

## Package assumed

The package rows are measured with the die behind a named package model, `benches/fixture/package.spice`. It has a bond wire of 1.0 nH on RFIN and on VDD, and an exposed pad with downbonds of 0.3 nH on VSS, each with 0.1 ohm in series. The 50 ohm source, the supply, and the switching quad with its LO source and IF supply sit on the board's ground, so the die's VSS moves against them.

The die's VSS is its only ground. The CG gate bypass, the CG sink, the VSS-side ESD diode, RS and the mixer pair's tail all return through the exposed pad. The balance rows with the package read the pair's gates against the die's VSS, which is the reference of the mixer pair, and S11 with the package is seen from the board. The `package` bench also prints the die's VSS bounce per volt of board ripple and the rejection of board ripple, the gain from the board's source over the gain from the board's supply ripple to the pair gates. They are figures of this package and no row of the specification judges them. The table below gives them at every corner. If your package has more inductance on VSS than 0.3 nH, simulate it again with your own values.

<!-- package figures: written by doc/datasheet.py, do not edit -->

From `signoff run signoff/balun.toml`, signoff run in .ci/run on commit 35cbc0c. Each figure is the worst from 0.4 to 2.4 GHz, with the frequency where it fell.

| Figure | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Die VSS bounce per volt of board ripple | V/V | 0.173 at 2.4 GHz | 0.193 at 2.4 GHz | 0.204 at 2.4 GHz | 0.150 at 2.4 GHz | 0.158 at 2.4 GHz |
| Rejection of board ripple | dB | 17.2 at 2.4 GHz | 16.1 at 2.4 GHz | 15.8 at 2.4 GHz | 18.4 at 2.4 GHz | 18.1 at 2.4 GHz |

<!-- end of package figures -->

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

The IP has no decoupling capacitor of its own, because every row, supply rejection on the bare die and the package rows included, is met without one. A decap behind the shared VSS bond would lift the die's VSS further and lower the rejection of board ripple. A separate RF ground return for the CG gate bypass, the sink and the VSS-side diode would be the stronger lever, and it is not built. At the top of the band the CG bias loop's mirror and its filter capacitor load the die's VDD to its VSS, which raises the VSS bounce and costs about 2 dB of the rejection against the board compared with a bias without the loop. `doc/notes/package-board-rejection.md` traces the path and gives the scratch runs. Supply rejection is measured between the die's VDD and VSS with the source referred to the die's VSS (row `supply_rejection`).

## Phase trim

Cc is a switched bank, so each part can be trimmed once, at test, in its package. The bank holds seventeen MIM units of 2 x 2 um (about 9.25 fF each at tt) in five groups from OUTS to VSS, with no fixed part. The least significant bit, CC0, is two units in series, and CC1 to CC4 switch 1, 2, 4 and 8 units. Each group is switched at its bottom plate by an NMOS to VSS, sized so that its on-resistance and its group's capacitance stay under 0.1 of a radian at 2.4 GHz at tt and the fast corners (0.11 at ss_cold and 0.16 at ss_hot). Every bottom plate and the middle node of the CC0 pair rest at VSS through 107 kohm, so an off group has a defined level and the bank draws no static current.

The steps are not binary. Each off group stays in series with its switch's drain, its bottom plate and its wiring, and the small groups keep a larger share of that capacitance per unit than the large ones. The steps of the least significant bit are 0.13 to 0.35 deg at 2.4 GHz over the corners, on the bare die and in the package (the project's note on the switched Cc bank, section Range and step). The largest step is 1.29 deg at tt in the package at 27 C (row `trim_monotonic`, in the run named in the results), and the note finds the largest steps at the carries, where a group turns on as the groups below it turn off. The phase error at 2.4 GHz still rises with every code from 0 to 31, which the same row counts at tt in the package at 27 C.

The reset code is 7. On the drawn core at tt it gives the phase at 2.4 GHz of the fixed 65 fF Cc that the bank replaced. With every group off, the drawn bank still acts as about 45 fF at tt, because each off unit stays in series with its switch's drain and its wiring, so the lowest codes lie close to the best Cc in the package at the slow corners (`trim_spare_codes`). Every row of the results table is measured at the reset code, with the bank's code pins, CC0 to CC4 of `balun_top`, fed through 10 kohm from the bench's supply.

You choose the code at 27 C with the part in its package. The `trim` bench does this at each corner and for each mismatch sample: the model predicts a code from the blocks' small-signal parameters, the bank and the package's bond wires, and the whole circuit is then simulated at that code and its two neighbours, from which the code with the least phase error over the band is kept. Where the error still falls at code 0 or 31, the search keeps that end of the bank, so such a part has no code spare. The kept code is then judged in the package at 27 C (row `trimmed_phase_balance_test`, the trim itself) and at the corner's own temperature (row `trimmed_phase_balance`, the trim after drift). The drift is largest at ff_hot, where the best Cc rises with temperature. A table that rewrites the code with the chip's temperature would remove it, and it is not part of this IP. You write the kept code into register 0x00 of the trim register after each power-up (see the next section).

<!-- trim: written by doc/datasheet.py, do not edit -->

From the `trim` bench of `signoff run signoff/balun.toml`, signoff run in .ci/run on commit 35cbc0c. Each phase error is the worst from 0.4 to 2.4 GHz, read at the pair gates against the die's VSS.

| Figure | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Code kept by the search |  | 2 | 1 | 1 | 3 | 3 |
| Code predicted by the model |  | 2 | 0 | 0 | 2 | 2 |
| Cc at the kept code, 27 C | fF | 48.6 | 47.8 | 47.8 | 44.8 | 44.8 |
| Phase error in the package at 27 C, reset code | deg | 2.54 | 3.56 | 3.56 | 1.72 | 1.72 |
| Phase error in the package at 27 C, kept code | deg | 0.27 | 0.41 | 0.41 | 0.11 | 0.11 |
| Phase error in the package at the corner's temperature, reset code | deg | 2.54 | 3.80 | 3.24 | 2.71 | 0.17 |
| Phase error in the package at the corner's temperature, kept code | deg | 0.27 | 0.45 | 0.37 | 1.11 | 1.78 |
| Phase error on the bare die at the corner's temperature, kept code | deg | 1.70 | 1.52 | 1.87 | 1.67 | 3.46 |
| Codes spare at the nearer end |  | 2 | 1 | 1 | 3 | 3 |

Over 30 fixed-seed mismatch samples at tt, each trimmed on its own, the kept code runs from 0 to 3, the phase error in the package at 27 C from 1.65 to 3.33 deg at the reset code and from 0.11 to 0.44 deg at the kept code, and the model's code differs from the kept one in 5 of them.

<!-- end of trim -->

| Plot | What it shows |
|---|---|
| ![Phase trim](plots/trim.png) | phase error in the package at each corner's own temperature over the band, at the reset code (dashed) and at the code kept at 27 C (solid), from the `trim` bench of the same run |

## Trim register

The bank's code is held in a register on VDD, which you reach through a 3-wire serial port. Write the code chosen at test after each power-up. RSTN sets the code to 7, and PD leaves it as it is.

The register has no power-on reset, so its code is unknown until RSTN is asserted or a code is written. Hold RSTN low while VDD ramps up, or pulse it low for at least 40 ns once VDD is up, before you rely on code 7. At an unknown code the untrimmed phase and amplitude balance can fail. Every untrimmed row of the results is measured at code 7. For a code far from it, compare the phase error at 2 GHz after the write of code 24, in the register's figures at the end of this section, with the 8 deg that `phase_balance` allows over the band.

A frame is 16 bits, sent MSB first with CSN low and sampled on rising SCLK (SPI mode 0). Bit 15 is the read flag (1 to read), bits 14 to 8 the address and bits 7 to 0 the data. A write takes effect on the 16th rising edge. Edges after the 16th are ignored until CSN rises, so a longer frame writes once, and a shorter frame writes nothing. In a read, SDO carries D7 from the falling edge after the 8th rising edge and the next bit from each falling edge after it, so you sample D7 to D0 on rising edges 9 to 16. After RSTN the port waits until CSN has been high before it counts edges.

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | CC | 4 to 0 | read and write | 0x07 | Cc bank code, bit 0 the least significant; bits 7 to 5 read 0 |
| 0x7F | ID | 7 to 0 | read only | 0xB1 | identifier |
| others | | | | 0x00 | read 0, writes are ignored |

| Parameter | Min | Max | Unit |
|---|---|---|---|
| SCLK period | 40 | | ns |
| SCLK high, SCLK low | 20 | | ns |
| CSN setup, CSN falling to the first rising SCLK edge | 20 | | ns |
| CSN hold, 16th rising SCLK edge to CSN rising | 20 | | ns |
| SDI setup to rising SCLK | 20 | | ns |
| SDI hold after rising SCLK | 20 | | ns |
| SDO valid after falling SCLK, 10 fF load | | 10 | ns |
| RSTN low | 40 | | ns |
| RSTN rising to CSN falling | 40 | | ns |

Keep SCLK low while CSN falls. The read-back flops leave reset a full period before their first falling edge, and a host in SPI mode 3 would cut that to half a period.

<!-- register: written by doc/datasheet.py, do not edit -->

From the `logic`, `reset`, `flow` and whole-circuit benches of `signoff run signoff/balun.toml`, signoff run in .ci/run on commit 35cbc0c. The logic benches simulate the RTL, and the flow times the routed block at its own Liberty corners.

| Figure | Unit | Value |
|---|---|---|
| Mismatches against the reference model, 3,006 seeded frames |  | 0 |
| Output bits at X or Z in and after reset |  | 0 |
| Output bits at a wrong level in and after reset |  | 0 |
| Setup slack, ss, 1.60 V, -40 C | ns | 7.77 |
| Hold slack, ss, 1.60 V, -40 C | ns | 0.71 |
| Setup slack, ff, 1.95 V, -40 C | ns | 9.17 |
| Hold slack, ff, 1.95 V, -40 C | ns | 0.18 |
| Routing DRC violations |  | 0 |
| Antenna violations |  | 0 |
| Cell area, fill and taps left out | um2 | 1,669 |
| Die area | um2 | 2,752 |

| Figure | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Register's supply current with PD asserted | uA | 0.002 | 0.001 | 0.001 | 0.002 | 0.014 |
| Supply current of the IP with PD asserted | uA | 0.029 | 0.002 | 0.139 | 0.008 | 7.476 |
| Phase error at 2 GHz before the write, transient | deg | 0.77 | 2.31 | 1.94 | 0.02 | -1.51 |
| Code on the bank's pins after the write |  | 24 | 24 | 24 | 24 | 24 |
| Phase error at 2 GHz after the write, transient | deg | 8.39 | 11.33 | 10.63 | 5.92 | 4.50 |
| Phase error at 2 GHz with the written code held, AC | deg | 8.38 | 11.34 | 10.65 | 5.90 | 4.51 |
| Transient after the write against AC | deg | 0.010 | 0.008 | 0.018 | 0.016 | 0.003 |
| Step across the write over the step in AC |  | 1.003 | 1.000 | 0.997 | 1.004 | 1.012 |
| Code read back on SDO |  | 24 | 24 | 24 | 24 | 24 |

<!-- end of register -->

## Mixer

The mixer's rows are in their own configuration, `signoff/receiver.toml`, and in the results below. The RF tone is at 1 GHz and the LO at 0.99 GHz, 0.3 V peak on each pin from 50 ohm, so the IF is at 10 MHz. Conversion gain is read from the pin voltage to the differential IF at -30 dBm, and the IF compression point at 1.62 V. The pair's saturation margin is read at the LO zero crossing, where both quad gates sit at VLO and the pair's drains rest lowest.

LO leakage to RFIN is read at the LO frequency and at twice it, over 30 mismatch samples at tt, with LOP and LON in the package beside RFIN. The package model puts a VSS pin between RFIN and LOP, and it names the mutual inductances of the bond wires (a coupling of 0.3 between neighbours, 0.15 from LOP and 0.1 from LON to the RFIN wire) and the on-chip route capacitances from LOP and LON to RFIN (2 and 1 fF). Those are estimates, and coupling through the substrate is not modelled.

The mixer's noise figure is an estimate. It is the double-sideband figure from `.noise` at held LO phases, averaged at IF with the folding factor, for the LO amplitude given above, and it has no limit until its method has been reviewed.

## Results

Each figure below comes from a sign-off run and says where it came from:

- **extraction** means a run of the whole circuit with `balun_core` drawn and extracted (capacitance only) and every other leaf from its schematic,
- **schematic** means the schematics alone,
- **model** means the Python model in `model/`, with its parameters taken from block simulations at the same corner.

Min and max are over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), or over the mismatch samples where a row has them. Typ is the tt figure where the row has a single one. A row that is missed is in `signoff/pending` with its reason, and the README's results say which rows are met.

<!-- datasheet results: written by doc/datasheet.py, do not edit -->

### balun

From `signoff run signoff/balun.toml`, signoff run in .ci/run on commit 35cbc0c.

| Row | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| `s11` | at most -10 dB | -12.03 | -12.03 | -11.06 | dB | extraction |
| `phase_balance` | at most 8 deg | 0.2321 | 0.7934 | 2.248 | deg | extraction |
| `phase_balance_mismatch`, 30 mismatch samples | at most 8 deg | 0.351 |  | 1.199 | deg | extraction |
| `amplitude_balance` | at most 1.5 dB | 0.2216 | 0.4831 | 0.8489 | dB | extraction |
| `gain` | at least 8 dB | 14.48 | 16.68 | 17.39 | dB | extraction |
| `noise_figure` | at most 7 dB | 5.144 | 6.305 | 7.432 | dB | extraction |
| `p1db` | at least -16 dBm | -13.09 | -10.98 | -10.33 | dBm | extraction |
| `power` | at most 20 mW | 18.57 | 18.57 | 18.57 | mW | extraction |
| `phase_balance_stretch` | at most 5 deg (stretch) | 0.2321 | 0.7934 | 2.248 | deg | extraction |
| `noise_figure_stretch` | at most 5.5 dB (stretch) | 5.144 | 6.305 | 7.432 | dB | extraction |
| `function_tt` | at least 8 dB | 16.67 | 16.67 | 16.67 | dB | extraction |
| `function` | at most 8 deg | 0.1128 | 0.6943 | 1.773 | deg | extraction |
| `startup` | at most 10 us | 1.415 |  | 2.655 | us | extraction |
| `model_agreement` | at most 2 deg | 0.002972 | 0.004619 | 0.0207 | deg | model and extraction |
| `power_down_current` | at most 10 uA | 0.001538 | 0.02876 | 7.476 | uA | extraction |
| `tail_current_min` | at least 0.5 mA | 0.8292 | 1.314 | 1.93 | mA | extraction |
| `tail_current_max` | at most 2 mA | 0.8292 | 1.314 | 1.93 | mA | extraction |
| `mixer_current` | at least 100 uA | 119.1 | 139.1 | 157.3 | uA | extraction |
| `mixer_polarity` | at least 0.5 | 0.9415 | 0.9681 | 0.9906 |  | extraction |
| `amplitude_balance_mismatch`, 30 mismatch samples | at most 1.5 dB | 0.2877 |  | 0.666 | dB | extraction |
| `gain_mismatch`, 30 mismatch samples | at least 8 dB | 16.38 |  | 16.82 | dB | extraction |
| `power_down_tail` | at most 1 uA | 6.133e-06 | 7.837e-06 | 5.336e-05 | uA | extraction |
| `source_temperature` | at least 289 K, at most 291 K | 290 | 290 | 290 | K | extraction |
| `mixer_p1db` | at least -16 dBm | -15.3 | -13.05 | -12.51 | dBm | extraction |
| `wake` | at most 10 us | 1.579 |  | 2.635 | us | extraction |
| `s11_esd_margin` | at most -10.5 dB | -12.03 | -12.03 | -11.06 | dB | extraction |
| `s11_mismatch`, 30 mismatch samples | at most -10.5 dB | -11.32 |  | -10.72 | dB | extraction |
| `package_s11` | at most -10 dB | -17.92 | -16.48 | -12.42 | dB | extraction |
| `package_phase_balance` | at most 8 deg | 0.1685 | 2.544 | 3.802 | deg | extraction |
| `package_amplitude_balance` | at most 1.5 dB | 0.07377 | 0.4001 | 0.7828 | dB | extraction |
| `supply_rejection` | at least 25 dB | 26.57 | 27.19 | 27.58 | dB | extraction |
| `cg_gm_min` | at least 20 mS | 23.3 | 29.13 | 37.17 | mS | extraction |
| `cg_gm_max` | at most 40 mS | 23.3 | 29.13 | 37.17 | mS | extraction |
| `trimmed_phase_balance_test` | at most 1 deg | 0.1104 | 0.2727 | 0.4109 | deg | extraction |
| `trimmed_phase_balance_test_mismatch`, 30 mismatch samples | at most 1 deg | 0.1081 |  | 0.4442 | deg | extraction |
| `trimmed_phase_balance` | at most 2.5 deg | 0.2727 | 0.2727 | 1.778 | deg | extraction |
| `trimmed_phase_balance_mismatch`, 30 mismatch samples | at most 2.5 deg | 0.1081 |  | 0.4442 | deg | extraction |
| `trim_spare_codes` | at least 2 codes | 1 | 2 | 3 | codes | extraction |
| `trim_model_code` | at most 1 codes | 0 | 0 | 1 | codes | extraction |
| `trim_monotonic` | at most 0 steps | 0 | 0 | 0 | steps | extraction |
| `logic_failures` | at most 0 mismatches | 0 | 0 | 0 | mismatches | RTL simulation |
| `reset_unknown_outputs` | at most 0 bits | 0 | 0 | 0 | bits | RTL simulation |
| `reset_wrong_outputs` | at most 0 bits | 0 | 0 | 0 | bits | RTL simulation |
| `setup_slack_ns` | at least 0 ns | 7.77 | 7.77 | 7.77 | ns | routed block |
| `hold_slack_ns` | at least 0 ns | 0.1802 | 0.1802 | 0.1802 | ns | routed block |
| `route_violations` | at most 0 violations | 0 | 0 | 0 | violations | routed block |
| `trim_write` | at most 0.5 deg | 0.003399 | 0.009589 | 0.01765 | deg | extraction, RTL in Icarus |
| `trim_write_step` | at least 0.5 | 0.9966 | 1.003 | 1.012 |  | extraction, RTL in Icarus |

The model bench at each corner, with the model's figure first and the transistors' second:

| Figure | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Phase error at 2 GHz | deg | 0.6743 / 0.6697 | 2.202 / 2.199 | 1.811 / 1.802 | -0.05619 / -0.07281 | -1.538 / -1.559 |
| Amplitude error at 2 GHz | dB | 0.356 / 0.3664 | 0.5932 / 0.6136 | 0.6337 / 0.6555 | 0.1721 / 0.1767 | 0.1662 / 0.1692 |
| Cc that balances the phase at 2.4 GHz | fF | 58.57 / 60.24 | 55.57 / 58.42 | 58.24 / 62.22 | 56.18 / 57.03 | 70.45 / 71.53 |
| Noise figure at 1 GHz | dB | 5.939 / 6.305 | 5.335 / 5.648 | 7.075 / 7.432 | 4.79 / 5.144 | 6.672 / 7.095 |

The model's noise budget at 1 GHz, each term's share of the noise factor against a 290 K source:

| Term | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| CG device | 1.178 | 1.025 | 1.816 | 0.694 | 1.251 |
| RL | 0.488 | 0.393 | 0.606 | 0.375 | 0.611 |
| CG sink and its resistor | 0.435 | 0.296 | 0.452 | 0.397 | 0.592 |
| balun device | 0.241 | 0.215 | 0.362 | 0.175 | 0.342 |
| RD | 0.206 | 0.180 | 0.296 | 0.131 | 0.273 |
| RS | 0.084 | 0.071 | 0.118 | 0.063 | 0.103 |
| followers and their sinks | 0.281 | 0.226 | 0.433 | 0.168 | 0.459 |
| Rbb | 0.009 | 0.007 | 0.011 | 0.007 | 0.011 |
| rebias resistors | 0.004 | 0.003 | 0.005 | 0.003 | 0.006 |

### balun_core

From `signoff run signoff/balun_core.toml`, signoff run in .ci/run on commit 35cbc0c.

| Row | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| `core_phase_balance` | at most 5 deg | 0.2464 | 0.7905 | 2.248 | deg | extraction |
| `balun_core.area_um2`, drawn core area | reported | | 6506.8 | | um2 | layout |

### mixer_pair

From `signoff run signoff/mixer_pair.toml`, signoff run in .ci/run on commit 35cbc0c.

| Row | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| `pair_transconductance` | at least 1.8 mS | 1.892 | 2.237 | 2.672 | mS | extraction |
| `mixer_pair.area_um2`, drawn core area | reported | | 4083.2 | | um2 | layout |

### mixer_quad

From `signoff run signoff/mixer_quad.toml`, signoff run in .ci/run on commit 35cbc0c.

| Row | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| `if_load` | at least 880 ohm, at most 960 ohm | 917.7 | 917.7 | 917.7 | ohm | extraction |
| `mixer_quad.area_um2`, drawn core area | reported | | 5079.1 | | um2 | layout |

### receiver

From `signoff run signoff/receiver.toml`, signoff run in .ci/run on commit 35cbc0c.

| Row | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| `conversion_gain` | at least 14 dB | 14.34 | 17.88 | 18.56 | dB | extraction |
| `if_p1db` | at least -16 dBm | -15.96 | -13.39 | -12.62 | dBm | extraction |
| `pair_margin_lo_crossing` | at least 50 mV | 135.3 | 150.5 | 178.7 | mV | extraction |
| `lo_leakage`, 30 mismatch samples | at most -60 dBm | -75.43 |  | -75.02 | dBm | extraction |
| `mixer_noise_figure_estimate` | no limit | 9.318 | 10.74 | 13.29 | dB | extraction |
| `receiver_reset_code` | at least 7 code, at most 7 code | 7 | 7 | 7 | code | extraction |

<!-- end of datasheet results -->

## Plots

The plots are drawn by `doc/datasheet.py` from the tables of the same sign-off run of `signoff/balun.toml`.

| Plot | Contents |
|---|---|
| ![S11](plots/s11.png) | S11 over the band at the five corners |
| ![Balance](plots/balance.png) | phase and amplitude error of the pair gates over the band at the five corners |
| ![Cc sweep](plots/cc_sweep.png) | phase error at 2.4 GHz against Cc at tt, from the model and from the transistors with `balun_core` extracted, both from the `model` bench of the same run |
| ![Compression](plots/compression.png) | gain change of the gate voltage and of the pair's differential drain current against input power at 1 GHz and 1.62 V |
| ![Layout](balun_core_layout.png) | layout of `balun_core` |

## Input S-parameters for board design

`make datasheet` writes the input's reflection as a Touchstone v1 file for each corner of the results table, `doc/touchstone/balun_CORNER.s1p` (for example `balun_ss_hot.s1p`). Each file holds S11 at 101 points from 0.4 to 2.4 GHz, every 20 MHz, as real and imaginary parts against 50 ohm (`# HZ S RI R 50`). The reference plane is the RFIN pad of the bare die: everything on the die behind the pad is included, and the bond wire, the package and the board are not, so you add your own package model between the file and your board.

The files are written by `measure/touchstone.py` from the `sparam` bench tables of the same sign-off run as the results above, with S11 = 2 v(RFIN) - 1 for a 1 V source through 50 ohm. Each point is a point of the bench's 401-point sweep, so nothing is interpolated, and a table that lacks one of them stops `make datasheet`. The comment lines at the top of each file name the run, the table, and the corner's process, resistor and capacitor corners, supply and temperature.

## Noise figure over temperature

The five sign-off corners give the noise figure at 27 C for typical transistors and at -40 and 85 C for slow and fast ones. `make noise-temperature` runs the noise bench at 1 GHz at -40, 0, 27, 60 and 85 C for typical and slow transistors (slow with resistors and capacitors high, as at the slow sign-off corners) on 1.62 and 1.8 V, with `balun_core` extracted as in sign-off. Its configuration is `sweeps/balun_noise_temperature.toml`, and it writes every command, its output and the table to `doc/runs/noise_temperature.txt`. The plot below is from `make noise-temperature` on commit a1d5b3b, with the mixer leaves from their schematics.

![Noise figure over temperature](plots/noise_temperature.png)

The noise figure rises almost linearly with temperature on every set. It is over the 7 dB limit at 85 C on all four sets, including typical transistors on 1.8 V, which the five sign-off corners do not show, and slow transistors on 1.62 V pass it just below 60 C. At -40 C it is at least 1.4 dB below the limit.

## The model

`model/` computes the balun's two outputs from the nodal equations of its drain and source, with the device's gm, gmb, gds and capacitances, RD, RS, Cc, the junction and wiring capacitance of each output, and the load of the coupling capacitor, rebias resistor and follower. At low frequency the drain gain reduces to K = -gm RD / (1 + (gm + gmb) RS) and the source gain to gm RS / (1 + (gm + gmb) RS). The model prints the Miller split of Cgd at the gate and drain and of Cgs at the gate and source, sweeps Cc from 0 to 400 fF, finds the Cc that balances the phase at 2.4 GHz, and adds a noise-figure budget at 1 GHz.

The `model` bench simulates the blocks at their operating point in the whole circuit: the core with every port held (the balun gate, the CG drain and the bulk included), the coupling pair and the follower, and Cc alone as the netlist holds it. It takes the parameters from these Y parameters at 1 GHz and the follower's input admittance from the circuit, then compares the model with an AC run of the whole circuit at the same corner. The `model_agreement` row holds the two phase errors at 2 GHz within 2 degrees. The Cc sweep of the transistors adds a capacitor in parallel with the drawn Cc (negative below it), so both sweeps run on the same extracted core.

Note that the kit's charge model is not reciprocal. The drain current's response to the source voltage (cds) and the source current's response to the drain voltage (csd) differ by about 22 fF at tt, and a first model with one drain-source capacitance missed the phase at 2 GHz by 2.8 degrees there (`doc/notes/model-nonreciprocal-capacitance.md`).

The noise budget takes the channel noise of the CG device, the sink and the balun device from the noise currents at the held ports of the core, and the followers' from their output port, so it holds the kit's excess noise at each corner. It leaves out the CG device's gate resistance and the networks after the followers, which is why its total sits below the noise analysis of the whole circuit.

## Layout and area

`balun_core` and `mixer_pair` are drawn by `layout/balun_core.tcl` and `layout/mixer_pair.tcl` with the PDK's device generators, and their areas are the figures `balun_core.area_um2` and `mixer_pair.area_um2`. The other analog leaves are simulated from their schematics with named estimates of their wiring, and their areas below are estimates from their devices. The trim register is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd, and the table books its die.

<!-- area: written by doc/datasheet.py, do not edit -->

Each device counts its own footprint without routing, spacing, wells, guard rings or contact heads: a MOS its channel W x L plus the source and drain diffusions that the netlist gives as ad and as, a `res_high_po` its body W x L, a `cap_mim_m3_1` its plate W x L, and an ESD diode its junction area. The MIM lies between metal 3 and metal 4 and is counted as placed over the other devices, so a leaf's estimate is the larger of its MIM area and the area of its other devices.

The estimates are taken from the leaf netlists in `build/netlist/`, which `make netlist` writes from the schematics. The drawn area of `balun_core` is the figure `balun_core.area_um2` of `signoff run signoff/balun_core.toml`, signoff run in .ci/run on commit 35cbc0c. The drawn area of `mixer_pair` is the figure `mixer_pair.area_um2` of `signoff run signoff/mixer_pair.toml`, signoff run in .ci/run on commit 35cbc0c. The drawn area of `mixer_quad` is the figure `mixer_quad.area_um2` of `signoff run signoff/mixer_quad.toml`, signoff run in .ci/run on commit 35cbc0c. The total adds every instance of the top level and leaves out the wiring between the leaves, the pads and the pad ring. The trim register's area is its die from the stock flow, of the same run.

| Leaf | Instances | MIM (um2) | Other devices (um2) | Area each (um2) | Basis |
|---|---|---|---|---|---|
| `bias_gen` | 1 | 6,100 | 19,837 | 19,837 | estimate |
| `rf_input` | 1 | 15,129 | 107 | 15,129 | estimate |
| `cg_gate` | 1 | 1,490 | 0 | 1,490 | estimate |
| `balun_core` | 1 | 1,060 | 471 | 6,507 | drawn, `balun_core.area_um2` |
| `ac_couple` | 2 | 1,947 | 240 | 1,947 | estimate |
| `follower` | 2 | 0 | 125 | 125 | estimate |
| `mixer_pair` | 1 | 260 | 241 | 4,083 | drawn, `mixer_pair.area_um2` |
| `mixer_quad` | 1 | 1,936 | 120 | 5,079 | drawn, `mixer_quad.area_um2` |
| `trim_reg` | 1 | | | 2,752 | placed and routed, `die_area_um2` of the `flow` bench |
| IP total | | | | 59,020 | sum over the instances |

Of `bias_gen`'s other devices, the CG bias loop's mirror (XMP3, XMP4, XMP10) holds 13,770 um2 of gate, its channels' W x L without their diffusions.

<!-- end of area -->

## Known limits

The noise figure misses the specification's 7 dB at the hot corners, and the plot of the noise figure over temperature shows where. The locked `noise_figure` row is marked out of reach: it names three recorded attempts, `doc/notes/noise-figure-1.md`, `doc/notes/noise-figure-2.md` and `doc/notes/noise-figure-3.md`, and stays in the results as missed with the design's figure at ss_hot. The analysis of why no sizing within this architecture reaches 7 dB with margin is in `doc/notes/noise-figure-at-85c.md`. It stays in `signoff/pending` with its figures, up to 7.71 dB at the crossings (`doc/runs/crossings.txt`).

The bank's range leaves one code spare below the code kept at ss_cold and ss_hot, against the two that `trim_spare_codes` asks for, and its largest step from one code to the next is 1.29 deg at 2.4 GHz at tt (the `trim_monotonic` bench of the run named in the results), against the 1 deg that the bank was planned for. Both stand in `signoff/pending` with their figures.

The serial port works in SPI mode 0 only, because the read-back flops rely on SCLK being low while CSN falls. The register's leakage in the power bench comes from a yosys synthesis of the RTL on the kit's cells, simulated with the kit's transistor models, and the buffers and tie cells that the flow adds to the routed block are not in it.
