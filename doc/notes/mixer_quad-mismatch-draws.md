# Mismatch samples drawn afresh by the quad

## Failure

The first sign-off run with `mixer_quad` in the harness and the VLO replica in `bias_gen` (`signoff run signoff/balun.toml -j 2` on commit cabc1d7) missed `s11_mismatch`: three of the 30 samples at ss_hot lie above -10.5 dB, the worst -10.206 dB at sample 18, against -10.618 dB at sample 25 on commit a20f141. Nominal S11 at ss_hot did not move (-10.993 dB). In the same run, sample 10 of the trim bench at tt reached code 0 with the phase error still falling, so `trimmed_phase_balance_test_mismatch` and `trimmed_phase_balance_mismatch` gave no value.

## Cause

The kit draws each device's mismatch in the order in which ngspice expands the instances, so a device added ahead of the balun's devices hands every later device another draw. The quad and its loads replace the static quad in the harness, which comes before `xdut`, and the replica's devices sit in `bias_gen`, the first block of `balun_top`. The 30 samples are therefore a new set, not the old set moved by the quad. Two runs of `signoff sim ... sparam --corner ss_hot --samples 30` on a scratch configuration that is not kept show it:

| Circuit | Worst (dB) | Best (dB) | Standard deviation (dB) |
|---|---|---|---|
| `bias_gen`, `balun_top` and harness of a20f141 | -10.618 | -11.320 | 0.213 |
| the same, with the harness's static quad replaced by `mixer_quad` and VLO from an ideal source | -10.140 | -11.344 | 0.285 |

The quad has no path to RFIN that could move S11 by 0.5 dB, so the row had about 0.1 dB of margin for one draw, and a second draw of the same circuit misses it. The spread of the new set at ss_hot is 0.267 dB around -10.881 dB.

## Status

The S11 row is met since the CG loop's replicas carry four fingers (note on the area of the CG loop's replicas): -10.762 dB at sample 18 on the same draw. The trim rows fail for the reason already recorded for `trim_spare_codes`: the bank's floor sits close to the best code at some draws.
