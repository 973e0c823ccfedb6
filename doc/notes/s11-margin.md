# S11 margin for the layout

## Failure

At ff_cold the input resistance was 29 to 34 ohm over the band and the worst S11 was -10.26 dB, read at 2.355 GHz because the sweep stopped short of the band edge. 50 fF more on IN took it to -9.99 dB, so the schematic had no room for the drawn core.

## Cause

The match at 2.4 GHz is set by the shunt susceptance on IN, about 12 mS (0.8 pF). A third of it was the pad and Cin plate estimates, about 20 % the CG device, 10 % its sink, and about 20 % the CG drain load seen through the device (RL against the drain capacitance makes Im(ZL) about -0.5 RL, divided by 1 + (gm + gmb) ro). With that susceptance the best conductance is near 24 mS, and S11 can't reach -10.5 dB at any conductance once the susceptance passes 13 mS.

The conductance spreads by 1.4 to 1.5 between ss_hot and ff_cold. The constant-gm bias makes gm follow 1/RB, and res_high_po moves by 14 % each way between the slow and fast corners. RL tracks it too, and the CG device at L 0.18 in moderate inversion does not track the L 1 units of the bias core, which adds the rest. A bias that removes the resistor corner from gm is not possible with res_high_po as the only resistor.

## Attempts

S11 was read at 0.4, 1.4 and 2.4 GHz with the sparam setup at the five corners, with a 50 fF layout allowance on IN.

| Attempt | Change | Worst S11 | Noise figure at ss_hot |
|---|---|---|---|
| 1 | CG W 120 um (from 140), sink W 100 L 0.18 (from W 120 L 0.25), Cin 30 pF with its plate estimate scaled to 215 fF | -10.54 dB, ff_cold | 7.47 dB |
| 2 | as 1, with the bias mirrors at W/L 40, so MP4 no longer sits in triode at ss_hot | -10.27 dB, ff_cold | 7.36 dB |
| 3 | as 2, with other CG devices: LVT W 120 (-10.26 dB, ff_hot), LVT W 100 (-10.27 dB, ss_hot), L 0.22 W 130 (-10.34 dB, ff_hot, 7.55 dB), L 0.15 W 100 (-8.84 dB, ff_hot) | no better | |
| 4 | as 2, with the RF pad drawn on metal5 alone: 35 fF (23 fF area, 9 fF edge) instead of 100 fF for a pad on the full stack | -10.70 dB, ff_cold | 7.37 dB |

Attempt 1 looked better than it was, because MP4 in triode held the CG current 6 to 10 % low. The LVT device narrows the conductance spread (1.31 against 1.47) but carries more capacitance for its gm. A shorter CG device loses ro, and Rin rises at ff_hot.

## Fix

Attempt 4 is in the design. RFIN needs a pad on metal5 alone, as the README's port table says. The schematic keeps 0.70 dB of margin with the 50 fF allowance (Clayout_in in `balun_core`), which the extracted core replaces. The noise figure pays about 0.1 dB at ss_hot for the narrower CG device.
