# ESD device on the VSS side of RFIN

## Failure

With one stripe of `diode_pw2nd_05v5` (50 x 1 um, area 50 um2, perimeter 102 um) from VSS to RFIN and one of `diode_pd2nw_05v5` from RFIN to VDD, the P1dB transient aborted at ss_hot on 1.62 V with "timestep too small" at the -10 dBm step (`signoff sim` of the `p1db` bench on commit 070930f, with the diodes added to a scratch copy of the netlists). The same stripe ran clean at ff_hot on 1.62 V. The LVT variant, `diode_pw2nd_05v5_lvt`, aborted at ff_hot on 1.62 V at 0.72 ns of a step, with ngspice naming node rfin.

## Cause

The two models that abort give the sidewall a grading coefficient near zero (mjsw 0.0009 and 0.001) with a built-in potential of 0.2 and 0.1 V, and a high-injection knee of 1.3 nA per um2. `diode_pd2nw_05v5` and `diode_pw2nd_05v5_nvt`, which run, have graded sidewalls (mjsw 0.30 and 0.058) and a knee 37 times higher. The failures come on the large steps, where the pin swings below VSS far enough to forward-bias the VSS-side diode. This points at the sidewall and knee of the model, but the cause was not isolated further. The tool notes list the integration settings that were tried earlier without success.

## Fix

The VSS side is `diode_pw2nd_05v5_nvt`, the native-VT N+ to P-well diode, at the same stripe size. Its model has a graded sidewall (mjsw 0.058, php 1 V) and the knee of `diode_pd2nw_05v5`, and the P1dB transient runs at every corner. It also has less capacitance at 0 V than `diode_pw2nd_05v5` (52 fF against 71 fF for the stripe), which is worth 0.26 dB of S11 at ss_hot (-10.93 dB against -10.67 dB). No ideal element stands in for it.

| VSS-side device | p1db at ff_hot, 1.62 V | p1db at ss_hot, 1.62 V | S11 at ss_hot |
|---|---|---|---|
| `diode_pw2nd_05v5` | -13.58 dBm | aborted at -10 dBm | -10.67 dB |
| `diode_pw2nd_05v5_lvt` | aborted | not run | |
| `diode_pw2nd_05v5_nvt` | -13.59 dBm | -13.45 dBm | -10.93 dB |
