# Wideband active balun on SKY130

This IP turns the single-ended antenna signal of an industrial wireless sensor receiver into a balanced pair for a double-balanced Gilbert mixer, from 0.4 to 2.4 GHz, on 1.62 to 1.98 V and from -40 to 85 C, with a power-down pin. A common-gate stage matches the pin to 50 ohm. One transistor then splits the signal: its drain is the inverting output and its source the non-inverting one, with equal loads. A switched bank of MIM capacitors, Cc, across the source load offsets the Miller split of Cgd, which holds the phase balance at the top of the band, and its five-bit code trims each part once, at test. Two source followers buffer the outputs into the mixer's input pair, which drives a switching quad with its IF loads, and a constant-gm beta multiplier with start-up biases every stage.

```
RFIN --Cin--+--[CG]--RL--+--Cb--+--[balun]--RD-- OUTD --Cac--[follower]--Cac-- GP --+
            |            |      |     |                                            [mixer pair]-- MIXP, MIXN --[quad]--> IFP, IFN
          [Ics]        VDD    Rbb     +--RS||Cc-- OUTS --Cac--[follower]--Cac-- GN --+                              |
                              VBB         (rebias to VBF before, VBM after each follower)           LOP, LON --Cac--+ (rebias to VLO)
PD --> [bias_gen: beta multiplier, start-up, PD switches, replicas] --> VBCS VBCG VBB VBF VBM VBN VBT VLO
```

## Results

The tables below are written by `doc/datasheet.py` (`make datasheet`) from the `report.json` of each sign-off run named above its table; they are not typed. Each row's result is as signoff printed it: the worst figure, the corner where it fell and the spread over the five corners. `signoff/balun.toml` runs every bench of the whole circuit with `balun_core` extracted (capacitance only) and the other leaves from their schematics.

<!-- results: written by doc/datasheet.py, do not edit -->

### balun

From `signoff run signoff/balun.toml`, signoff run in .ci/run on commit 35cbc0c. Verdict: OPEN. Views: balun_core drawn and extracted, capacitance only, mixer_pair drawn and extracted, capacitance only, mixer_quad drawn and extracted, capacitance only; every other analog leaf is simulated from its schematic, and `trim_reg` from a synthesis of its RTL on the kit's cells.

| Row | Limit | Result | Status |
|---|---|---|---|
| `s11`: Input return loss, worst S11 from 0.4 to 2.4 GHz | at most -10 dB | -11.0575 dB (at most -10) at ss_hot; 5 values from -12.03 to -11.057 | met |
| `phase_balance`: Phase balance, worst departure from 180 deg, 0.4 to 2.4 GHz | at most 8 deg | 2.2482 deg (at most 8) at ss_cold; 5 values from 0.23206 to 2.2482 | met |
| `phase_balance_mismatch`: Phase balance over 30 fixed-seed mismatch samples, no trim | at most 8 deg | 1.19936 deg (at most 8) at tt sample 11; 30 values from 0.35096 to 1.1994 | met |
| `amplitude_balance`: Amplitude balance, worst \|20 log(\|Vp\|/\|Vn\|)\|, 0.4 to 2.4 GHz | at most 1.5 dB | 0.848949 dB (at most 1.5) at ss_hot; 5 values from 0.22165 to 0.84895 | met |
| `gain`: Differential output over pin voltage at 1 GHz, into the mixer pair | at least 8 dB | 14.4831 dB (at least 8) at ff_hot; 5 values from 14.483 to 17.393 | met |
| `noise_figure`: Noise figure at 1 GHz on the differential output, 50 ohm source, from .noise | at most 7 dB | 7.43248 dB (at most 7) at ss_hot; 5 values from 5.1437 to 7.4325, 2 outside | missed, pending, out of reach (`doc/notes/noise-figure-1.md`, `doc/notes/noise-figure-2.md`, `doc/notes/noise-figure-3.md`) |
| `p1db`: Input 1 dB compression point at 1 GHz, from a transient at 1.62 V | at least -16 dBm | -13.0949 dBm (at least -16) at ff_hot vdd=1.62; 5 values from -13.095 to -10.328 | met |
| `power`: Supply power without the mixer pair's tail current | at most 20 mW | 18.5718 mW (at most 20) at tt | met |
| `function_tt`: Whole circuit in a transient from power-down release, 1 GHz tone, differential gain | at least 8 dB | 16.6665 dB (at least 8) at tt | met |
| `function`: Whole circuit in a transient from power-down release, 1 GHz tone, phase error | at most 8 deg | 1.77345 deg (at most 8) at ss_cold; 5 values from 0.11283 to 1.7734 | met |
| `startup`: Bias settles within 1% after the supply ramps from zero volts | at most 10 us | 2.655 us (at most 10) at ss_cold temp=-40; 10 values from 1.415 to 2.655 | met |
| `model_agreement`: Model phase balance at 2 GHz against the transistors, same corner | at most 2 deg | 0.0207041 deg (at most 2) at ff_hot; 5 values from 0.002972 to 0.020704 | met |
| `power_down_current`: Supply current with PD asserted | at most 10 uA | 7.47645 uA (at most 10) at ff_hot; 5 values from 0.0015376 to 7.4764 | met |
| `tail_current_min`: Mixer pair tail current, drawn through MIXP and MIXN | at least 0.5 mA | 0.829176 mA (at least 0.5) at ss_cold; 5 values from 0.82918 to 1.9299 | met |
| `tail_current_max`: Mixer pair tail current, drawn through MIXP and MIXN | at most 2 mA | 1.9299 mA (at most 2) at ff_hot; 5 values from 0.82918 to 1.9299 | met |
| `mixer_current`: Differential signal current into MIXP and MIXN at 1 GHz, -30 dBm | at least 100 uA | 119.107 uA (at least 100) at ff_hot; 5 values from 119.11 to 157.27 | met |
| `mixer_polarity`: Sign of the mixer current against the pin, +1 when MIXP draws less as RFIN rises | at least 0.5 | 0.941474 (at least 0.5) at ss_hot; 5 values from 0.94147 to 0.99062 | met |
| `amplitude_balance_mismatch`: Amplitude balance over the 30 fixed-seed mismatch samples of the phase balance row | at most 1.5 dB | 0.665996 dB (at most 1.5) at tt sample 26; 30 values from 0.28771 to 0.666 | met |
| `gain_mismatch`: Gain at 1 GHz over the same 30 mismatch samples | at least 8 dB | 16.3817 dB (at least 8) at tt sample 9; 30 values from 16.382 to 16.82 | met |
| `power_down_tail`: Mixer pair tail current with PD asserted, drawn through MIXP and MIXN | at most 1 uA | 5.33588e-05 uA (at most 1) at ff_hot; 5 values from 6.1328e-06 to 5.3359e-05 | met |
| `source_temperature`: Noise temperature of the 50 ohm source in the noise bench, read back from its own term | at least 289 K, at most 291 K | 290 K (at least 289, at most 291) at tt; 5 values from 290 to 290 | met |
| `mixer_p1db`: Input 1 dB compression point of the pair's differential drain current at 1 GHz, from a transient at 1.62 V | at least -16 dBm | -15.2983 dBm (at least -16) at ss_cold vdd=1.62; 5 values from -15.298 to -12.508 | met |
| `wake`: Every bias line and block supply current settles within 1% after PD is released at full supply | at most 10 us | 2.63492 us (at most 10) at ss_cold temp=-40; 10 values from 1.579 to 2.6349 | met |
| `s11_esd_margin`: Worst S11 from 0.4 to 2.4 GHz with the ESD diodes, 0.5 dB inside the s11 row | at most -10.5 dB | -11.0575 dB (at most -10.5) at ss_hot; 5 values from -12.03 to -11.057 | met |
| `s11_mismatch`: Worst S11 from 0.4 to 2.4 GHz with the ESD diodes over 30 fixed-seed mismatch samples, held to the margin of the s11_esd_margin row | at most -10.5 dB | -10.7162 dB (at most -10.5) at ss_hot sample 5; 30 values from -11.324 to -10.716 | met |
| `package_s11`: Worst S11 from 0.4 to 2.4 GHz seen from the board, through the package | at most -10 dB | -12.4166 dB (at most -10) at ff_cold; 5 values from -17.924 to -12.417 | met |
| `package_phase_balance`: Phase balance in the package, pair gates against the die's VSS, worst from 0.4 to 2.4 GHz | at most 8 deg | 3.80181 deg (at most 8) at ss_cold; 5 values from 0.16846 to 3.8018 | met |
| `package_amplitude_balance`: Amplitude balance in the package, pair gates against the die's VSS, worst from 0.4 to 2.4 GHz | at most 1.5 dB | 0.782787 dB (at most 1.5) at ss_hot; 5 values from 0.073772 to 0.78279 | met |
| `supply_rejection`: Gain from RFIN over gain from VDD ripple to the pair gates, bare die, worst from 0.4 to 2.4 GHz | at least 25 dB | 26.5734 dB (at least 25) at ss_hot; 5 values from 26.573 to 27.579 | met |
| `cg_gm_min`: CG device gm + gmb, from the core's Y parameters; below 20 mS the input conductance leaves S11 at ss_hot (2.4 GHz) too little margin for the ESD's 100 fF | at least 20 mS | 23.3047 mS (at least 20) at ss_hot; 5 values from 23.305 to 37.175 | met |
| `cg_gm_max`: CG device gm + gmb, from the core's Y parameters; above 40 mS S11 at ff_cold nears -11 dB and leaves too little margin for the ESD's 100 fF | at most 40 mS | 37.1746 mS (at most 40) at ff_cold; 5 values from 23.305 to 37.175 | met |
| `trimmed_phase_balance_test`: Phase balance at the trimmed code in the package at 27 C, pair gates against the die's VSS, worst from 0.4 to 2.4 GHz | at most 1 deg | 0.410921 deg (at most 1) at ss_cold; 5 values from 0.11042 to 0.41092 | met |
| `trimmed_phase_balance_test_mismatch`: Phase balance at the trimmed code in the package at 27 C over the 30 fixed-seed mismatch samples, each trimmed on its own | at most 1 deg | 0.444239 deg (at most 1) at tt sample 26; 30 values from 0.10813 to 0.44424 | met |
| `trimmed_phase_balance`: Phase balance at the code trimmed at 27 C, in the package at the corner's own temperature, worst from 0.4 to 2.4 GHz | at most 2.5 deg | 1.77799 deg (at most 2.5) at ff_hot; 5 values from 0.27267 to 1.778 | met |
| `trimmed_phase_balance_mismatch`: Phase balance at the code trimmed at 27 C, in the package at the corner's own temperature, over the 30 mismatch samples | at most 2.5 deg | 0.444239 deg (at most 2.5) at tt sample 26; 30 values from 0.10813 to 0.44424 | met |
| `trim_spare_codes`: Codes left between the trimmed code and the nearer end of the bank, 0 or 31 | at least 2 codes | 1 codes (at least 2) at ss_cold; 5 values from 1 to 3, 2 outside | missed, pending |
| `trim_model_code`: Distance from the model's code to the code that the search on the transistors keeps | at most 1 codes | 1 codes (at most 1) at ss_cold; 5 values from 0 to 1 | met |
| `trim_monotonic`: Steps from code to code, 0 to 31, at which the phase at 2.4 GHz in the package at 27 C does not rise | at most 0 steps | 0 steps (at most 0) at tt | met |
| `logic_failures`: Mismatches of trim_reg against the bench's reference model over 3,006 seeded frames at 25 MHz, with empty coverage bins counted as mismatches | at most 0 mismatches | 0 mismatches (at most 0) at tt | met |
| `reset_unknown_outputs`: Bits of SDO and CC[4:0] at X or Z, sampled every half period in reset and after its release | at most 0 bits | 0 bits (at most 0) at tt | met |
| `reset_wrong_outputs`: Bits of SDO and CC[4:0] at a known level other than SDO low and code 7, in reset, after its release and in the read of the code that follows | at most 0 bits | 0 bits (at most 0) at tt | met |
| `setup_slack_ns`: Worst setup slack of trim_reg after routing, slow Liberty corner, 40 ns SCLK | at least 0 ns | 7.7697 ns (at least 0) at tt | met |
| `hold_slack_ns`: Worst hold slack of trim_reg after routing, fast Liberty corner | at least 0 ns | 0.1802 ns (at least 0) at tt | met |
| `route_violations`: Detailed-routing DRC violations plus antenna violations after repair | at most 0 violations | 0 violations (at most 0) at tt | met |
| `trim_write`: Phase error at 2 GHz after a code is written through the serial port, against the AC analysis at that code held on the pins | at most 0.5 deg | 0.0176495 deg (at most 0.5) at ss_hot; 5 values from 0.0033986 to 0.017649 | met |
| `trim_write_step`: Change of the phase error at 2 GHz across the write, over the change between code 7 and the written code in AC | at least 0.5 | 0.996606 (at least 0.5) at ss_hot; 5 values from 0.99661 to 1.0123 | met |
| `phase_balance_stretch`: stretch goal on `ac.phase_error_deg` | at most 5 deg (stretch) | 2.2482 deg (at most 5) at ss_cold; 5 values from 0.23206 to 2.2482 | met |
| `noise_figure_stretch`: stretch goal on `noise.nf_db` | at most 5.5 dB (stretch) | 7.43248 dB (at most 5.5) at ss_hot; 5 values from 5.1437 to 7.4325, 4 outside | missed |

### balun_core

From `signoff run signoff/balun_core.toml`, signoff run in .ci/run on commit 35cbc0c. Verdict: PASS. Views: balun_core drawn and extracted, capacitance only; every other analog leaf is simulated from its schematic.

| Row | Limit | Result | Status |
|---|---|---|---|
| `core_phase_balance`: Phase of OUTD against OUTS, worst departure from 180 deg, 0.4 to 2.4 GHz, core fed from 50 ohm through Cin and loaded by the coupling pair and followers | at most 5 deg | 2.24774 deg (at most 5) at ss_cold; 5 values from 0.24641 to 2.2477 | met |

Layout figures: `balun_core.area_um2` = 6506.8.

### mixer_pair

From `signoff run signoff/mixer_pair.toml`, signoff run in .ci/run on commit 35cbc0c. Verdict: PASS. Views: mixer_pair drawn and extracted, capacitance only; every other analog leaf is simulated from its schematic.

| Row | Limit | Result | Status |
|---|---|---|---|
| `pair_transconductance`: Differential drain current over differential gate voltage at GP and GN, 1 GHz, drains held at 0.63 V, bias from the bias generator | at least 1.8 mS | 1.89236 mS (at least 1.8) at ss_hot; 5 values from 1.8924 to 2.672 | met |

Layout figures: `mixer_pair.area_um2` = 4083.2.

### mixer_quad

From `signoff run signoff/mixer_quad.toml`, signoff run in .ci/run on commit 35cbc0c. Verdict: PASS. Views: mixer_quad drawn and extracted, capacitance only; every other analog leaf is simulated from its schematic.

| Row | Limit | Result | Status |
|---|---|---|---|
| `if_load`: DC resistance from IFP and from IFN to VDDIF, each with the IF outputs held 0.1 V under VDDIF | at least 880 ohm, at most 960 ohm | 917.749 ohm (at least 880, at most 960) at tt | met |

Layout figures: `mixer_quad.area_um2` = 5079.1.

### receiver

From `signoff run signoff/receiver.toml`, signoff run in .ci/run on commit 35cbc0c. Verdict: PASS. Views: balun_core drawn and extracted, capacitance only, mixer_pair drawn and extracted, capacitance only, mixer_quad drawn and extracted, capacitance only; every other analog leaf is simulated from its schematic, and `trim_reg` from a synthesis of its RTL on the kit's cells.

| Row | Limit | Result | Status |
|---|---|---|---|
| `conversion_gain`: Differential IF at 10 MHz over the pin voltage at 1 GHz, LO at 0.99 GHz, -30 dBm available | at least 14 dB | 14.3396 dB (at least 14) at ff_hot; 5 values from 14.34 to 18.559 | met |
| `if_p1db`: Input 1 dB compression point read at IF, each power step a transient from the operating point | at least -16 dBm | -15.9551 dBm (at least -16) at ss_cold vdd=1.62; 5 values from -15.955 to -12.619 | met |
| `pair_margin_lo_crossing`: VDS less VDSAT of the pair devices, the lower of the two, with both quad gates at VLO as at the LO zero crossing | at least 50 mV | 135.345 mV (at least 50) at ss_hot vdd=1.62; 5 values from 135.34 to 178.7 | met |
| `lo_leakage`: LO power into the 50 ohm source at RFIN, the larger of the LO and twice the LO, in the package with the LO wires coupled to the RFIN wire; substrate coupling is not modelled | at most -60 dBm | -75.0169 dBm (at most -60) at tt sample 9; 30 values from -75.427 to -75.017 | met |
| `receiver_reset_code`: Code on the balun's CC pins in receiver_top while RSTN is asserted, the register's reset code | at least 7 code, at most 7 code | 7 code (at least 7, at most 7) at tt; 5 values from 7 to 7 | met |
| `mixer_noise_figure_estimate`: Estimate: double-sideband noise figure with an LO of 0.3 V peak on each pin from 50 ohm, from .noise at 8 held LO states (16 phases) averaged at IF, with the RF noise at the pair's gates folded from both sidebands | no limit | 10.7386 dB (no limit) at tt; 5 values from 9.3183 to 13.286 | missed |

<!-- end of results -->

## Use

You need ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog 13, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT` and the sign-off tool `signoff`, which judges every row of the specification against the benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make          # netlists the leaf cells and runs every bench at the typical corner
make layout   # draws balun_core in batch Magic into build/layout/balun_core.gds
make check    # netlists, unit tests of the measurement code, and signoff run on each configuration
make flow     # places and routes trim_reg with the stock OpenROAD flow under build/flow
```

`make datasheet` writes these results, the results table of the datasheet, `doc/datasheet.md`, the package bench's figures at every corner, and its plots from the folders that the last `make check` left in `build/signoff/`. It also writes the datasheet's area table from the leaf netlists in `build/netlist/` (`measure/area.py`) and the core's drawn area in the balun_core report; the layout picture needs `$PYTHON_EXE`, which has the klayout module. It also writes the input's reflection at each corner as a Touchstone file, `doc/touchstone/balun_CORNER.s1p`, for the board designer. `make sweeps` recorded the Cc sweep at typical in `doc/runs/cc_sweep_tt.txt` on the schematic of `balun_core` while Cc was one fixed MIM. Its deck alters that instance, which the bank no longer has, so the target fails until the deck steps the bank's code, and the `trim_monotonic` bench gives the phase at every code in its place. `make noise-temperature` records the noise figure at 1 GHz from -40 to 85 C at tt and ss on 1.62 and 1.8 V, with the core extracted, in `doc/runs/noise_temperature.txt` and `doc/plots/noise_temperature.png`. It takes under a minute on two cores, and it fails if any run fails. `make crossings` runs the shortest benches of each block at the crossing corners of `sweeps/balun_crossings.toml` (slow and cold on both supplies, fast and hot on 1.62 V, and slow transistors with low resistors and capacitors and fast with high ones at both temperature ends), one run at a time with the core and both mixer leaves extracted, and writes every run's output, failures too, to `doc/runs/crossings.txt`; it takes about 50 minutes and is not part of CI. While you work on one bench, run it at one corner with `signoff sim signoff/balun.toml BENCH --corner tt`.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | antenna pin, 50 ohm, with ESD diodes to VDD and VSS and 18 kohm to VSS; the pad is held on metal 5 alone, and `rf_input` carries its estimate of 35 fF |
| PD | input | power-down, active high, 1.8 V CMOS |
| LOP, LON | input | LO, a differential sine from 50 ohm per side, AC coupled on chip |
| IFP, IFN | output | IF, differential, each from about 920 ohm to VDDIF with 1 pF across it |
| RSTN | input | reset of the trim register, asynchronous, active low, which sets the Cc code to 7. The register has no power-on reset, so assert RSTN at power-up. |
| CSN | input | chip select of the serial port, active low |
| SCLK | input | serial clock, up to 25 MHz |
| SDI | input | serial data in, sampled on rising SCLK |
| SDO | output | serial data out, driven low whenever no read bit is sent |
| VDD | supply | 1.62 to 1.98 V |
| VDDIF | supply | IF load supply, at VDD's level; it carries the mixer's tail current |
| VSS | ground | |

The serial pins are 1.8 V CMOS on VDD. Inside the IP, the register's five code outputs drive the pins CC0 to CC4 of `balun_top`, the analog top level, with CC0 the least significant bit. The analog benches drive those pins directly.

`balun_top` brings out the pair's drains, MIXP and MIXN, and the quad's gate bias, VLO, and `mixer_quad` takes all three. The pair's tail current flows from VDDIF through the IF loads and the quad into MIXP and MIXN, so none of it is drawn from VDD. The deep n-well of the quad is tied to VDD and draws no current.

### LO drive

Drive LOP and LON in antiphase with a sine of 0.3 V peak on each pin (0.6 V peak differential), each from a source of 50 ohm. The amplitude is that of the open-circuit source, because the pin's load is mostly the 1 pF coupling capacitor in series with the quad gates. The coupling leaves the source's common mode free, and `mixer_quad` rebiases the gates to VLO through 20 kohm, so the LO common mode at the gates is VLO.

### The quad's gate bias

The pair's drains rest lowest at the LO zero crossing, where both gates of each switching pair sit at VLO and every quad device carries a quarter of the tail. `bias_gen` sets VLO for that state with a replica. A wide LVT follower in deep n-well, with its body on its source and its gate on VBM, holds the node NLO one body-free VGS under the pair gates. One 7.5 um finger of a quad device, diode connected and fed with the current that it carries at the zero crossing (a copy of the tail reference, 7.5 times the core current), stacks VLO on NLO. MIXP and MIXN then sit about the pair's own body effect above its saturation edge, and VLO follows the quad's VGS over process and temperature. A PD switch pulls VLO and NLO to VSS.

The row `pair_margin_lo_crossing` of `signoff/receiver.toml` holds the pair's margin in that state at every corner on 1.62 V, and `make crossings` holds it at the crossings. Every balun bench loads MIXP and MIXN with `mixer_quad` in that state, so the pair's rows are read where its drains sit lowest.

## Trim register

The Cc code is held in `trim_reg` (`rtl/trim_reg.sv`), a register of sky130_fd_sc_hd cells on VDD behind a 3-wire serial port. You write the code chosen at test once after each power-up. PD does not reset the register, so the code survives power-down, and only RSTN returns it to 7.

The register has no power-on reset, so its code is unknown until RSTN is asserted or a code is written. Hold RSTN low while VDD ramps up, or pulse it low for at least 40 ns once VDD is up, before you rely on code 7. At an unknown code the untrimmed phase and amplitude balance can fail. Every untrimmed row of the results is measured at code 7. For a code far from it, compare the phase error at 2 GHz after the write of code 24, in the register's figures of the datasheet, with the 8 deg that `phase_balance` allows over the band.

A frame is 16 bits, sent MSB first with CSN low and sampled on rising SCLK (SPI mode 0, SCLK low while CSN falls and rises).

| Bits | Field |
|---|---|
| 15 | read flag, 1 to read and 0 to write |
| 14 to 8 | register address |
| 7 to 0 | data |

A write takes effect on the 16th rising edge. The register counts no further edges until CSN rises, so a longer frame commits once and a shorter one commits nothing. In a read, the register drives D7 on SDO from the falling edge after the 8th rising edge and one bit per falling edge after it, so you sample D7 to D0 on rising edges 9 to 16. After RSTN the port ignores SCLK until CSN has been high, which keeps a frame that a reset cut in half from committing a misaligned word.

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | CC | 4 to 0 | read and write | 0x07 | Cc bank code, bit 0 to CC0; bits 7 to 5 read 0 |
| 0x7F | ID | 7 to 0 | read only | 0xB1 | identifier of the IP |
| others | | | | 0x00 | read 0, writes are ignored |

The flow's constraints (`flow/trim_reg/constraint.sdc`) time the port to this table.

| Parameter | Min | Max | Unit |
|---|---|---|---|
| SCLK period | 40 | | ns |
| SCLK high, SCLK low | 20 | | ns |
| CSN falling to the first rising SCLK edge (CSN setup) | 20 | | ns |
| 16th rising SCLK edge to CSN rising (CSN hold) | 20 | | ns |
| SDI setup to rising SCLK | 20 | | ns |
| SDI hold after rising SCLK | 20 | | ns |
| SDO valid after falling SCLK, 10 fF load | | 10 | ns |
| RSTN low | 40 | | ns |
| RSTN rising to CSN falling | 40 | | ns |

The host must leave SCLK low while CSN falls, because the read-back flops are released from reset a full period before their first falling edge (a multicycle path in the constraints). A mode 3 host breaks that assumption.

## Blocks

Each leaf cell is an xschem schematic in `cells/` with its symbol, and `make netlist` writes its subcircuit to `build/netlist/`. The top level, `cells/balun_top.spice`, is hand-written SPICE that only instantiates the leaves.

| Cell | Contents |
|---|---|
| `bias_gen` | beta multiplier with level-sensing start-up, PD inverters and clamps, replica branches for VBB, VBF, VBM, VBN and VBT; a replica of the pair gates and one quad finger for VLO; a second, cascoded beta multiplier on fingers of the CG device with its own start-up, which gives VBCG (filtered) and the CG sink's VBCS (filtered) |
| `rf_input` | ESD diodes at RFIN, one stripe to each rail, an 18 kohm DC return to VSS, input capacitor Cin, 30 pF, and the pad and route estimates |
| `cg_gate` | bypass capacitor on the CG gate and a 6 ohm estimate of the CG device's poly gate resistance, which the models and a capacitance-only extraction both leave out |
| `balun_core` | CG device and its degenerated sink, RL, interstage Cb and Rbb, balun device, RD, RS and the Cc bank (seventeen 2 x 2 um MIM units in five binary groups, CC0 being two units in series, each group switched to VSS at its bottom plate and held there by 107 kohm when off); drawn, see below |
| `ac_couple` | matched coupling capacitors and rebias resistors, used twice |
| `follower` | deep n-well LVT follower with its sink and a PD clamp, used twice |
| `mixer_pair` | mixer input pair with 150 ohm source degeneration, a capacitive divider of 0.70 at its gates, and its tail at 12 times the VBT reference current |
| `mixer_quad` | four LVT switching devices in deep n-well, each switching pair's p-well on its own source (MIXP or MIXN), the IF loads and their filter capacitors to VDDIF, the LO coupling capacitors with their rebias resistors to VLO, all drawn from the kit's devices alone |
| `trim_reg` | the serial port and the Cc code register, 34 flip-flops of sky130_fd_sc_hd on VDD, placed and routed by the stock OpenROAD flow (`flow/`) |

`cells/bias_gen.sch` and its symbol are typed out by `scripts/bias_gen_schematic.py` from a device table; edit the script, not the schematic. The other leaf schematics are drawn in xschem, and their devices are connected by wires. Net labels are kept for the ports and for a few VSS and bias connections that a wire could only reach by crossing another net. Internal nets keep their names on wire labels (`devices/lab_wire.sym`), because xschem netlists an unlabelled net as `netN` and the layout and benches refer to some of them by name, such as `cg_drain` and `balun_gate` in `balun_core`. When you redraw a schematic, compare its new netlist with the old one using `scripts/compare_netlists.py`. That script matches every kit device pin by pin but reads neither the `.subckt` line nor the ideal capacitors, so diff those as well.

## Layout of balun_core

`layout/balun_core.tcl` draws the core with the PDK's device generators in batch Magic, and `make layout` writes `build/layout/balun_core.gds`. Every device size sits in the table at the top of the script, so a change of W, L or fingers is a one-line edit there and in `cells/balun_core.sch`. The cell's area, `balun_core.area_um2`, is in the balun_core results above, as the sign-off measured it. The datasheet's area table sets it beside estimates of the other leaves from their devices. `doc/plot_layout.py` draws the picture below from the GDS (run it with `$PYTHON_EXE`, which has the klayout module).

![balun_core layout](doc/balun_core_layout.png)

The CG column is on the left: the sink resistor at the bottom, then the sink, the CG device and RL, so IN is a short metal 2 strap between the sink's drain bar and the CG device's source bar. Cb fills the middle, with its top plate on cg_drain (metal 4) and its bottom plate on balun_gate (metal 3). Rbb is a string of four segments beside it. On the right, RD and RS stand side by side in one guard ring between two dummy segments, all in one orientation, and the balun device sits under them. The OUTS column runs on metal 4 past the balun device to the Cc bank, which lies below the VSS rail: a two-row array of MIM units in a ring of dummies, each group's switch under its columns and the pull-down resistors below the array. The balun device has one dummy finger at each end, whose gate and diffusions join the output beside it, so OUTD and OUTS each have nine diffusions with one outer one, and they reach RD and RS in mirrored metal 3 columns.

The generator alternates the gate contacts of fingers shorter than 0.19 um between the top and the bottom, so the script joins the gate ends in poly at both ends and every finger of the CG device is fed from both. The drain and source fingers are collected by metal 2 bars. Every guard ring is tied to VSS in metal.

| Port | Metal | Place |
|---|---|---|
| IN | metal 2 | strap right of the CG column |
| OUTD, OUTS | metal 3 | columns from the balun device to RD and RS |
| VBCS, VBCG | metal 1 | gate columns at the left edge |
| VBB | metal 1 | top end of Rbb |
| VDD | metal 2 | rail along the top |
| VSS | metal 2 | rail along the bottom |

The net cg_drain is labelled too, because the start-up bench probes it. `signoff/balun_core.toml` signs the core off on its own: DRC in the PDK's KLayout deck and Magic's full rules, LVS with Magic and netgen, the capacitance extraction, and the phase of OUTD against OUTS from `benches/core_balance.sp`, where the core is fed from 50 ohm through Cin, biased by `bias_gen` and loaded by the coupling pair and the followers. While you draw, `signoff extract signoff/balun_core.toml balun_core` runs the match in seconds and writes `build/extracted/balun_core.spice`. In `signoff/balun.toml` the core has its layout and `parasitics = "c"`, so every bench of the whole circuit runs on the extracted core.

## Layout of mixer_quad

`layout/mixer_quad.tcl` draws the quad, and its sizes sit at the top of the script as in the core's. Each switching pair is one LVT device of eight 7.5 um fingers between two dummies, in its own p-well, and both p-wells sit in one deep n-well whose n-well ring is tied to VDD. The fingers of a pair run X X Y Y Y Y X X, where X is the switch that drains into IFP, so both switches share a centroid and have the same drain area. The two fingers of a switch on either side of a shared drain are joined in poly at both ends, so every finger is fed from both ends. Each pair's guard ring is its body and joins its source bar on the outer side, and the two pairs mirror each other about the middle of the cell.

GLP and GLN reach the gates from both ends of the fingers. At the top GLP runs on metal 3 inside GLN on metal 2, and at the bottom the order is reversed, so each LO side has one track on each metal and the same number of short and long risers. The LO lines are balanced rather than mirrored, because the kit's device generator is not mirror-symmetric, so their couplings to MIXP and MIXN differ by a fraction of a femtofarad. The LO coupling capacitors sit left and right of the quad with their rebias resistors outside them, and the IF loads (a dummy, RLP, RLN and a dummy in one ring) and the IF filter capacitors sit above it.

The gate resistance and the part of the well junctions that the extraction leaves out are ideal, so they stay outside the cell. `rgatep` and `rgaten`, 30 ohm each, sit in series with LOP and LON in `benches/fixture/harness.spice`, in the `quad_estimates` subcircuit of `benches/fixture/receiver.spice` and in `cells/receiver_top.spice`. `cwellp` and `cwelln`, 28 fF from MIXP and from MIXN to VDD, sit beside them. The kit's junction model gives 39 fF at 0 V for each 69 um2 p-well, and the extraction carries 10 fF of it as wiring capacitance.

![mixer_quad layout](doc/mixer_quad_layout.png)

`signoff/mixer_quad.toml` signs the quad off on its own, with a planted fault that swaps two drain stripes of each pair. In `signoff/balun.toml` and `signoff/receiver.toml` the quad has its layout and `parasitics = "c"`.

## Benches

Each bench is a plain ngspice deck in `benches/` that drives RFIN from 50 ohm, holds PD through 10 kohm, holds CC0 to CC4 at the reset code 7 through 10 kohm each (the parameter `cc_code` of `benches/fixture/harness.spice`) and loads MIXP and MIXN with `mixer_quad` at the LO zero crossing: both LO pins sit on one 50 ohm source at 0 V, so the quad gates rest at VLO through their own coupling, and the IF loads hang on a bench source VDDIF at the level of VDD. The power row reads the VDD pin alone. The decks write tables, and `measure/post.py` turns them into figures.

| Bench | Analysis | Figures |
|---|---|---|
| `sparam` | AC, 401 linear points from 0.4 to 2.4 GHz, both edges simulated | worst S11 |
| `ac` | AC, 401 linear points from 0.4 to 2.4 GHz | phase and amplitude balance (band worst), gain at 1 GHz |
| `noise` | .noise on the pair gates, source at 290 K | noise figure at 1 GHz, and the source resistor's noise temperature read back from its own term |
| `p1db` | transients at 1 GHz from -30 to -5 dBm, DFT over 10 cycles | input P1dB at 1.62 V, of the gate voltage and of the pair's differential drain current |
| `power` | transient, PD low then high | supply power, tail current, power-down current, tail current with PD asserted |
| `tran` | PD released, then a -30 dBm tone | gain, phase balance, signal current into MIXP and MIXN and its sign |
| `startup` | supply ramps of 1 us and 10 ms at -40 and 85 C, then an operating point with PD asserted | time for every stage current and VBCG to settle within 1 % of its operating point; the largest distance of a bias line from its off rail in power-down |
| `wake` | PD released with a 1 ns edge at full supply, at -40 and 85 C, integrated with gear | time for every bias line and each block's supply current, the mixer tail included, to settle within 1 % of its operating point with PD low, and the slowest of them |
| `cg` | command bench `python3 -m model.cg`: operating point of the whole circuit, then the core's Y parameters at IN, the CG drain and VBCG at 1 MHz | gm and gm + gmb of the CG device |
| `trim` | command bench `python3 -m model.trim`: the bank's elements alone, the die in its package at 27 C at the reset code, the model's code, then the whole circuit at that code and its neighbours at 27 C, and the kept code at the corner's temperature, in the package and on the bare die | kept and predicted code, band-worst phase error in the package at 27 C and at the corner's temperature at the reset and the kept code, on the bare die at the kept code, codes spare at each end |
| `trim_monotonic` | command bench `python3 -m model.trim monotonic`: every code from 0 to 31 in the package at 27 C, tt only | count of steps at which the phase at 2.4 GHz does not rise, smallest and largest step |
| `trim_write` | command bench `python3 -m measure.trim_write`: AC at 2 GHz with the code pins held at 7 and at 24, then a transient of the whole circuit in which `trim_reg`, running in Icarus, is reset, writes code 24 and reads it back | phase error at 2 GHz before and after the write and in AC at both codes, the distance of the written code from AC, the step across the write over the step in AC, the codes on the pins and on SDO |
| `model` | command bench `python3 -m model.bench`: the whole circuit (operating point, AC, Cc steps, noise) and the blocks at their ports, then the model | phase error at 2 GHz of the model and of the transistors and their difference, the Cc that balances 2.4 GHz for both, the model's parameters and noise budget |
| `core_balance` | AC, 0.4 to 2.4 GHz, 201 linear points, core alone (in `signoff/balun_core.toml`) | phase and amplitude balance of OUTD against OUTS |
| `supply` | AC as `sparam`, once from the source and once from ripple on VDD, bare die | supply rejection: gain from RFIN over gain from VDD to the pair gates, band worst |
| `package` | AC as `supply`, the die behind `benches/fixture/package.spice`, source and ripple on the board | S11 from the board, balance at the pair gates against the die's VSS, die VSS bounce per volt of board ripple, rejection against the board |
| `logic` | command bench `python3 benches/logic/run.py bench`: Icarus Verilog on `rtl/trim_reg.sv` against the bench's own reference model, 3,006 seeded frames at 25 MHz with short and long frames, resets in mid-frame and CSN at its setup and hold limits | mismatches, empty coverage bins counted as mismatches |
| `reset` | command bench `python3 benches/logic/run.py reset`: RSTN from time 0 with the other inputs at X, toggling and at rest, then its release and a read of the code | output bits at X or Z, and known bits at the wrong level |
| `flow` | command bench `python3 flow/run.py`: the stock OpenROAD flow on `trim_reg`, slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners, 5 % derate | setup slack at the slow corner, hold slack at the fast corner, routing and antenna violations, cell and die area |

`signoff/receiver.toml` runs the mixer's own benches in `benches/mixer/` on `balun_top` with `mixer_quad`, the LO from `benches/fixture/receiver.spice` (0.3 V peak on each pin from 50 ohm) and the IF loads on a bench VDDIF source. `measure/mixer.py` turns their tables into figures.

| Bench | Analysis | Figures |
|---|---|---|
| `gain` | transient, RF at 1 GHz and -30 dBm, LO at 0.99 GHz, DFT of the IF over each of the last two IF periods, which must agree | conversion gain from the pin voltage to the differential IF |
| `p1db` | transients at 1.62 V, each power step started from the operating point | input P1dB read at IF |
| `lo_crossing` | operating point with both quad gates at VLO, probe devices of the pair's size on copies of its node voltages | the pair's VDS less VDSAT |
| `leakage` | transient with the LO on and no RF, LOP and LON in the package beside RFIN with named mutual inductances and route capacitances, integrated with gear, 30 mismatch samples at tt | LO power at RFIN at the LO frequency and at twice it |
| `noise` | .noise at held LO phases, averaged at IF with the folding factor | double-sideband noise figure, an estimate, with the LO amplitude that it assumes |
| `top` | operating point of `receiver_top` with RSTN asserted | the code that the register puts on the bank's pins |

`benches/blocks/headroom.sp` prints the saturation margin, VDS less VDSAT, of every current source and signal device, the quad's at the LO zero crossing among them, the levels of MIXP and VLO, and the CG sink's margin less the peak on IN at -16 dBm. It reads device operating points, so it runs on the schematic, and only in `make crossings`.

The `core_balance` deck is the exception: it uses no harness, holds the mixer drains at VDD and prints its figures with ngspice's `meas`.

### Writing a code through the serial port

The `trim_write` bench runs `rtl/trim_reg.sv` beside the whole circuit. `make rtl` compiles it with iverilog into `build/rtl/trim_reg.vvp`, and ngspice runs it through `d_cosim` with `simulation="ivlng"`. The bench drives RSTN, CSN, SCLK and SDI with 1 ns edges through 50 ohm into 2 fF, and `adc_bridge` inputs read them at half the supply. `dac_bridge` outputs with 0.5 ns edges drive CC0 to CC4 of `balun_top` directly, so the harness's own code resistors are left unconnected. A -30 dBm tone at 2 GHz runs throughout.

RSTN is pulsed low at 5 ns, which sets code 7, and a write frame of code 24 to address 0x00 follows at 40 ns with SCLK at 25 MHz and half a period of CSN setup and hold. The code changes on the pins at the sixteenth rising edge, near 662 ns, and a read frame of address 0x00 follows at once. Code 24 changes every pin from code 7. In the AC deck at tt it moves the phase error at 2 GHz by 7.6 deg, against 9.7 deg for code 31, which changes only CC3 and CC4, so a fault on CC0 to CC2 would go unseen with code 31.

The phase error of the pair gates is fitted by least squares at 2 GHz over 40 whole cycles, with an offset and a linear trend (`timedomain.tone_phasor`). The window before the write ends 5 ns ahead of the code change, and the window after it starts 50 ns after. Each window must agree within 0.05 deg with its neighbour further from the change, so a bank that has not settled fails the bench. The host's reads of SDO on rising SCLK 9 to 16 give the read-back code, which must equal the code on the pins.

Icarus can run only once in an ngspice process, and every analysis starts `d_cosim` afresh, so the AC analyses are a second deck (`benches/trim_write/ac.sp`) of the same command, with the pins held by DC sources at each code. The transient uses a largest step of 20 ps (25 points a cycle), which gave a write error of 0.010 deg at tt against 0.018 deg with 25 ps (`signoff sim signoff/balun.toml trim_write --corner tt` at each step), and one run takes about 1.5 minutes.

## ESD, package and pad ring

RFIN carries one stripe of diodes per polarity, each 50 x 1 um as in the PDK's minimum-ESD analog pad (`sky130_ef_io__analog_minesd_pad`): `diode_pd2nw_05v5` from RFIN to VDD and `diode_pw2nd_05v5_nvt` from VSS to RFIN. The plain P-well diode, `diode_pw2nd_05v5`, is not used because its model aborts the P1dB transient (`doc/notes/rf_input-esd-device.md`). A `res_high_po` of about 18 kohm holds RFIN at VSS when the board blocks DC, and costs about 0.01 dB of noise figure.

| Load on RFIN at rest | tt | ss_hot | ff_cold |
|---|---|---|---|
| `diode_pw2nd_05v5_nvt`, 0 V | 50 fF | 60 fF | 40 fF |
| `diode_pd2nw_05v5`, VDD reverse | 30 fF | 34 fF | 27 fF |
| pad and route estimate | 35 fF | 35 fF | 35 fF |

The diode capacitances are the models' own `cd` at rest, from `signoff sim sweeps/balun_sweeps.toml esd_load --corner CORNER`. The row `s11_esd_margin` holds S11 to -10.5 dB at the corners and at the crossings, so you can add no more capacitance at RFIN without giving up that margin.

The diodes only steer a discharge into a rail. The IP contains no VDD-to-VSS clamp, so the pad ring must place one between the IP's VDD and VSS, such as the rail clamp of the PDK's `sky130_fd_io__top_power_lvc_wpad` on VDD with `sky130_fd_io__top_ground_lvc_wpad` on VSS. The HBM level is an estimate, because no ESD simulation is run and the PDK gives no ESD rating for its diodes. The HBM source is 100 pF through 1.5 kohm, so the peak current is 0.67 A per kV. At an assumed failure current of 10 mA per um of junction perimeter, a stripe of 102 um carries about 1.0 A, which is 1.5 kV, and about 1 kV (class 1C) can be claimed with margin. The estimate counts the diodes alone. During a positive zap, IN follows RFIN through Cin while the CG device is off, so the CG device's gate oxide sees the pad voltage against VSS. That voltage is set by the diode drop and the pad ring's clamp.

The package of the benches has a bond wire of 1.0 nH on RFIN and on VDD, and an exposed pad with downbonds of 0.3 nH on VSS, each with 0.1 ohm. The die's VSS is its only ground: the CG gate bypass, the CG sink, the VSS-side diode, RS and the mixer pair's tail all return through the exposed pad. The source, the quad with its LO source and its IF supply sit on the board's ground, so the die's VSS moves against them. The package rows read the balance at the pair gates against the die's VSS (`vss_die` in `benches/package.sp`), which is the reference of the mixer pair. The die's VSS bounce and the rejection against the board have no row, and `make datasheet` writes them at every corner into the datasheet's package section. The IP has no decoupling of its own. A decap behind the shared VSS bond lifts the die's VSS further and lowers the rejection against the board, and every row is met without one. A separate RF ground return for the CG gate bypass, the sink and the VSS-side diode would be the stronger lever, and it is not built.

## Model

`model/` is a numpy and scipy model of the balun: the nodal equations of its drain and source with the device's gm, gmb, gds and capacitances, RD, RS in parallel with Cc, and the loads of each output, with the Miller split of Cgd and Cgs, a Cc sweep from 0 to 400 fF and a noise-figure budget of the CG stage, the balun and the followers. The `model` bench takes its parameters from Y parameters of the blocks at their operating point, with the bulk as a port, so it reads the extracted core as well as the schematic, and the row `model_agreement` holds it to the transistors at 2 GHz. `tests/test_model.py` checks its gains, the sign of its imbalances, a synthetic pair, and that a missing or garbled table fails. The datasheet describes it further.

The model's Cc is the bank at a code (`model/bank.py`): the units, each group's switch on or off and its pull-down, taken from Y parameters of these elements alone at the corner, and the extracted wiring on the bank's nodes. `model/package.py` takes the die's own port admittances and adds the package's bond wires, and `model/trim.py` predicts from both the code that balances the die in its package at 27 C, which the `trim` bench then checks on the transistors. `tests/test_trim.py` checks the bank against hand arithmetic, the search's choice in both orders of neighbours and at the end of its three codes, and that a missing or garbled table fails.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| `missing_cc` | the seventeen units of the Cc bank left out of the schematic and the layout | `phase_balance` |
| `rs_at_rl` | RS drawn at RL's size in the schematic and the layout | `amplitude_balance` |
| `cc_on_outd` | the Cc bank wired to the OUTD column in the layout alone | LVS of `balun_core` |
| `counter_wraps` | the register's bit counter wraps after 16 edges instead of stopping, so a frame of 32 edges commits twice | `logic_failures` |
| `pair_gate_swap` | the gate pads of the two right-hand units of the mixer pair swapped in the layout | LVS of `mixer_pair` |
| `quad_drain_swap` | two drain stripes of each switching pair of the quad swapped in the layout | LVS of `mixer_quad` |

Design failures met on the way, with their cause and fix, are in `doc/notes/`. The review of the plan is in `doc/design_review.rst`.

## License

The project is licensed under the Apache License 2.0, in `LICENSE`.
