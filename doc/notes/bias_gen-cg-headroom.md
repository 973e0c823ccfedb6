# Bias generator: MP4 or the CG sink at 1.62 V

## Failure

At the hot crossings on 1.62 V, MP4 (which feeds the loop's diode node at the level of VBCG) and the CG sink cannot both keep 100 mV of saturation margin. The stack from VDD is the VDSAT of MP4, the CG device's VGS, the sink's degeneration drop and VDSAT, and the input peak at -16 dBm. On commit 070930f MP4 had 8 mV and the sink 48 mV over the peak at ff, 85 C, 1.62 V.

## Choice

MP4 gives way, and the sink keeps its margin over the input peak. The sink in triode loads IN directly, so S11 and the P1dB rows would see it at once. MP4 near its edge lowers the loop's branch ratio by a few percent, which lowers gm + gmb slightly at the hot corners on 1.62 V, and the cg rows see that. RA sets IN with one resistor, so the split between the two margins can be moved again.

The rows in `sweeps/balun_crossings.toml` now hold `margin_bias_mp4` to at least 10 mV and `sink_swing_margin` to at least 40 mV. The new loop also draws less CG current at ff, 85 C and 1.62 V (2.4 mA against 2.8 mA), which gives back part of the stack.

## Result

From `signoff sim sweeps/balun_crossings.toml headroom --corner C --schematic` on commit 6af1fe8:

| Crossing | MP4 (mV) | Sink less peak (mV) | CG device (mV) |
|---|---|---|---|
| ss_cold_1v62 | 233.3 | 86.6 | 615.2 |
| ff_hot_1v62 | 34.6 | 77.5 | 192.9 |
| ss_lowrc_cold_1v62 | 141.1 | 97.1 | 493.2 |
| ss_lowrc_hot_1v62 | 17.7 | 50.7 | 193.5 |
| ff_highrc_cold_1v62 | 309.3 | 83.7 | 696.1 |
| ff_highrc_hot_1v62 | 96.1 | 98.5 | 264.8 |

Before, the same crossings gave MP4 213.3, 8.3, 168.8, 7.3, 220.6 and 39.6 mV, and the sink 110.8, 48.0, 107.6, 42.2, 121.9 and 85.3 mV. The replicas MR1 and MR2 keep at least 126 and 71 mV.
