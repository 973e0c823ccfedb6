# Bias mirror headroom at low supply

## Failure

At ff, 85 C and 1.62 V, MP4, the PMOS source of VBCG, was in triode (VSD 0.21 V against VDSAT 0.25 V), and it sat at the edge already at ss_hot (0.193 V against 0.195 V). VBCG then fell, IN followed it, and the CG sink kept only 44 mV of saturation margin against a 48 mV peak on IN at -16 dBm.

## Cause

Every PMOS mirror shares the core's VSG, so each has the same VDSAT, near 0.25 V at ff_hot with W/L 10 at L 1. VBCG sits near 1.4 V, which leaves about 0.2 V across MP4 on 1.62 V.

## Fix

The mirror devices are four times wider at the same L (W/L 40 for the core pair, the same ratios for every line), which brings VDSAT to 0.145 V at ff_hot. L 0.5 at twice the width was tried and rejected, because channel-length modulation moved the mirrored currents by a third. The sink degeneration went from 120 to 95 ohm (RCS scaled with it), which gives the sink 97 mV of margin at that crossing. The figures come from `.op` runs of the whole circuit at ff_hot with `--at vdd=1.62`: MP4 VSD 0.154 V against VDSAT 0.145 V, sink VDS 0.271 V against VDSAT 0.174 V.

The cost is gate area on VBP (about 2.7 mm of PMOS width) and a power-down current of 4.7 uA at ff_hot, from the wider devices' leakage. Start-up still settles in 2.5 us at the worst corner.
