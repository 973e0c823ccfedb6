# Bias generator: VBCG replica and the level of IN

## Failure

A CG replica whose source sits directly on a diode-connected sink reference holds that source at VBCS, because the reference's drain is its gate. In the real stack IN would then sit near 1.0 V instead of 0.45 V, which leaves the CG device almost no VDS at 1.62 V.

## Fix

The sink reference (MC2, W=12 L=0.5 over 1.5 kohm) takes its gate from the top of the stack, at the drain of the CG replica MC1 (W=5 L=0.25). MC1's gate is VBCG, so the node between them (XIN) settles at VBCG minus the CG's VGS, exactly as IN does in balun_core. VBCG itself comes from a second CG replica (MC3, W=2.5, 0.05 mA) over RCG (about 9.5 kohm), so IN sits at 0.45 V at typical and follows I·R over the corners. Because the sink reference runs at the VDS of the real sink, the sink current follows the reference even near the edge of saturation (2.02 mA at typical in the testbench).

You can move IN with RCG alone. Its length is 40 um at W = 1.41 um for 0.45 V.
