# Package: board rejection lost to the CG loop

## Failure

The package bench prints two figures with no row. `board_rejection_db` is the gain from the board's source over the gain from the board's supply ripple, both read as the differential voltage on the pair gates. `vss_bounce` is the die's VSS per volt of board ripple. Both figures fell when the CG device got its own bias loop, and in every run below both are worst at 2.4 GHz. Commit 409b74a held the CG loop with its quarter-area mirror. It was lost with a machine stop before it landed, so it is not in the history.

| Commit | Circuit | Corner | Board rejection (dB) | VSS bounce (V/V) |
|---|---|---|---|---|
| 187ec24 | before the CG loop | tt | 22.43 | 0.0769 |
| 187ec24 | | ss_hot | 21.89 | 0.0833 |
| 88a37a1 | CG loop, mirror at W 2040 and L 3 | tt | 19.75 | 0.1138 |
| 88a37a1 | | ss_hot | 18.61 | 0.1336 |
| 409b74a | CG loop, mirror at W 1020 and L 1.5 | tt | 20.55 | 0.0985 |
| 409b74a | | ss_hot | 19.64 | 0.1103 |

These figures come from `signoff sim signoff/balun.toml package --corner C` in a checkout of each commit after `make netlist layout`. Over the five corners, finding 47 of the design review quotes 21.9 to 23.1 dB and 0.074 to 0.083 V/V before the loop, and 18.6 to 20.5 dB and 0.102 to 0.134 V/V from the sign-off run of 88a37a1. The quarter-area loop mirror of 074103d already gave back about 1 dB.

## Cause

At the top of the band the rejection is set by the VSS bounce. The CG gate is held to the die's VSS by the 3 pF of `cg_gate`, while IN is referred to the board's ground through Cin and the 50 ohm source. The bounce therefore reaches the CG stage as an input signal and is amplified like the antenna's. At 2.4 GHz and tt, the differential ripple referred to RFIN is 0.90 to 0.98 of the VSS bounce in all three commits, and the two are nearly in opposite phase. What changed is the bounce itself.

The bounce is the ripple current that returns through the VSS downbonds. The loop mirror (MP10, MP4, MP3) and the loop's filter capacitor CCG form a new capacitive path from the die's VDD to its VSS. MP4's drain capacitance couples VDD into NCG, and CCG (a 20 x 20 um MIM to VSS) carries that current to VSS. At the operating point of 88a37a1, MP4 has 1.17 pF from drain to bulk (`@m[cdb]` from an `op` of a scratch copy at tt), against 0.24 pF at W 1020 and L 1.5. Note that VBQ, the mirror's gate, follows VDD (0.99 of the die's ripple), so the mirror's channel adds almost no ripple current. The extra load also pulls the bond-wire resonance toward the band, and the die's VDD-to-VSS ripple at 2.4 GHz rises from 1.25 to 1.40 V per volt of board ripple at tt.

The currents below come from scratch runs (see Experiments). They were read at 2.4 GHz and tt through zero-volt ammeters placed on the supply pins of each block and on each group of PMOS in bias_gen, in mA per volt of board ripple. In 187ec24 the loop mirror's place is taken by the two PMOS of the old VBCG and sink replicas (MP4 at W 200, MP3 at W 400, both at L 1).

| Path | 187ec24 | 88a37a1 | 409b74a |
|---|---|---|---|
| bias_gen, VDD pin | 9.95 | 17.71 | 14.51 |
| Loop mirror and MX12 (old replica PMOS in 187ec24) | 1.60 | 8.11 | 5.31 |
| Output mirrors MP5 to MP9 | 7.88 | 8.96 | 8.58 |
| balun_core, VDD pin | 5.00 | 5.55 | 5.32 |

Per volt of the die's own VDD-to-VSS ripple, MP4 carries 4.01 mA and CCG 4.87 mA in 88a37a1, and 2.99 and 3.23 mA in 409b74a. NCG moves by 0.40 and 0.26 of that ripple. The blocks that did not change draw at most 16 % more than in 187ec24, in step with the die's larger ripple.

The VBCG and VBCS filters are not the path. In the same scratch runs, their capacitors return to the die's VSS, as the CG gate bypass did before the loop, and at 2.4 GHz they keep VBCG closer to VSS than in 187ec24 and VBCS as close. VBCG moves against VSS by 0.0146 V per volt of board ripple in 88a37a1 and 0.0135 in 409b74a, against 0.0285 in 187ec24, and VBCS by 0.0007 in all three. NCG does move with the rail, but RG and the 3 pF of `cg_gate` keep that off the CG gate. NCG harms the rejection only through the current that CCG draws.

## Experiments

Each experiment is a scratch copy of the deck that `signoff sim signoff/balun.toml package --corner C` configured, with the leaf netlists it includes, edited as listed and run with `ngspice -b` on one thread with signoff's `.spiceinit` settings. The package post-processor reads its tables. Unedited, the copies reproduce the sign-off figures above to the last printed digit. No edit was committed. Each cell gives board rejection in dB and VSS bounce in V/V.

| Edit | Corner | 187ec24 | 88a37a1 | 409b74a |
|---|---|---|---|---|
| none (sign-off bench) | tt | 22.43, 0.0769 | 19.75, 0.1138 | 20.55, 0.0985 |
| VBCG and VBCS held to the die's VSS | tt | 21.84, 0.0766 | 19.73, 0.1135 | 20.53, 0.0982 |
| Loop mirror and MX12 on a quiet supply | tt | | 22.33, 0.0701 | 22.33, 0.0701 |
| CCG to VDD | tt | | 21.56, 0.0822 | 21.56, 0.0821 |
| CCG removed | tt | | 21.61, 0.0815 | 21.65, 0.0807 |
| VBCG and VBCS held to the board's ground | tt | 27.33, 0.0975 | 26.21, 0.1468 | 26.63, 0.1263 |
| none (sign-off bench) | ss_hot | 21.89, 0.0833 | 18.61, 0.1336 | 19.64, 0.1103 |
| VBCG and VBCS held to the die's VSS | ss_hot | 21.28, 0.0827 | 18.61, 0.1333 | 19.63, 0.1100 |
| Loop mirror and MX12 on a quiet supply | ss_hot | | 21.85, 0.0739 | 21.76, 0.0739 |
| CCG to VDD | ss_hot | | 20.99, 0.0878 | 20.91, 0.0876 |
| CCG removed | ss_hot | | 21.03, 0.0872 | 21.00, 0.0862 |
| VBCG and VBCS held to the board's ground | ss_hot | 26.09, 0.1095 | 24.21, 0.1801 | 24.95, 0.1475 |

The edits were made as follows.

- To hold VBCG and VBCS, bias_gen's two outputs were disconnected and each line was driven by an ideal source at its operating point (1.4609 and 1.1370 V at tt in 88a37a1, for example), from the die's VSS or from the board's ground.
- For the quiet supply, the sources and wells of MP10, MP4, MP3 and MX12 were fed from an ideal source at the corner's VDD above the die's VSS, so the mirror's ripple current closes on the die and never crosses a bond. The mirror keeps its own gate, and its bias moves by about 1 mV.
- CCG's bottom plate was moved from VSS to VDD, or CCG was shrunk to 0.01 x 0.01 um to remove it.

With the loop mirror's current kept off the bonds, both loop circuits return to within 0.15 dB of 187ec24 at both corners. That is 2.6 of the 2.7 dB lost at tt in 88a37a1, and 3.2 of the 3.3 dB at ss_hot. Holding VBCG and VBCS to the die's VSS changes nothing in the loop circuits (0.03 dB at most).

Holding the lines to the board's ground lifts the rejection by 4.2 to 6.5 dB even though the bounce grows, because the CG gate is then referred to the same ground as the source. That is the separate RF ground return that the datasheet names as the stronger lever. No on-die circuit can give it, and it was the same before the loop.

Holding VBCG to the die's VSS costs 187ec24 0.6 dB at both corners. The old VBCG took some VDD ripple through the old replica's MP4 and partly cancelled the bounce at the CG gate. The filtered VBCG has lost that accidental help, which is the rest of the gap. The same cancellation is worth 2.4 dB to 187ec24 at 0.4 GHz (32.35 dB, or 29.92 dB with both lines held, against 30.15 dB in 409b74a, all at tt), but the band's worst point is 2.4 GHz.

## Fix

Tie CCG's bottom plate to VDD instead of VSS. This is proposed and not yet built: the package figures have no row, and the change waits for a step that reruns the crossings anyway. NCG then follows VDD at the top of the band, so MP4's drain capacitance carries little current and the loop stops acting as a capacitor between the rails. With a quiet supply both rails are AC ground, so the loop's small-signal behaviour and its noise stay as they are. The fix was tried in a scratch copy of the 409b74a checkout with only that change in its netlisted `bias_gen.spice`, through `signoff sim signoff/balun.toml BENCH --corner C`. The 409b74a column is the sign-off bench on the unchanged checkout.

| Bench, figure | Corner | 409b74a | CCG to VDD |
|---|---|---|---|
| package, board rejection (dB) | tt | 20.55 | 21.56 |
| package, VSS bounce (V/V) | tt | 0.0985 | 0.0821 |
| package, board rejection (dB) | ss_hot | 19.64 | 20.91 |
| package, VSS bounce (V/V) | ss_hot | 0.1103 | 0.0876 |
| supply, rejection (dB) | tt | 27.23 | 27.24 |
| supply, rejection (dB) | ss_hot | 26.79 | 26.80 |
| noise, noise figure (dB) | tt | 6.307 | 6.307 |
| startup, settle time (us) | tt, -40 C | 2.012 | 2.003 |
| startup, settle time (us) | ss_hot, -40 C | 2.664 | 2.644 |
| wake, wake time (us) | tt, -40 C | 2.098 | 2.101 |
| wake, wake time (us) | ss_hot, -40 C | 2.663 | 2.661 |

The fix gives back 1.0 dB at tt and 1.3 dB at ss_hot, about half of what 409b74a lost. Below the band VBCG follows VDD a little more (0.031 against 0.015 V per volt of board ripple at 10 MHz, against the die's VSS), and the differential ripple on the pair gates stays the same (0.255 against 0.259 V/V). That comparison is a scratch AC sweep of the package deck from 1 kHz to 1 GHz at tt.

The remaining 0.9 to 1.0 dB is the current through the mirror's other drain and gate capacitances plus the lost cancellation in VBCG. The quiet-supply rows roughly bound what a change to the loop mirror can give back (22.33 dB at tt, 21.76 dB at ss_hot). A smaller mirror moves toward that bound, as the quarter-area mirror did, but MP4's headroom at 1.62 V limits it (note on the CG headroom). If you change CCG or the mirror, run the package bench at ss_hot, where the figure is lowest.

Commit 074103d was lost with a machine stop before it landed, so it is not in the history. The tree that the session ended on was recommitted as 7764823, and the trees of these runs are gone.
