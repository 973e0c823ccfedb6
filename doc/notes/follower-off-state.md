# Follower output floats when the follower is off

## Failure

The power bench stopped with "Timestep too small" about 1 us after PD was asserted, and the startup bench did the same during the supply ramp. The follower outputs wandered by several hundred millivolts between time steps while every current was off. The operating point of a lone follower with its gate and sink at 0 V came out at OUT = -0.3 V, with no external current.

## Cause

With PD high the follower and its sink are both off, so OUT has no DC path but junction leakage. On top of that, the nfet_01v8_lvt model bin for 5 um fingers at L = 0.15 um gives a false operating point in that off state. Fingers of 10 um, L = 0.18 um or the standard device all settle near 0 V.

## Fix

Each follower has a small NMOS clamp (W = 1 um) from OUT to VSS, driven by the PD pin, so the output is held in power-down. The follower and the pair devices now use 10 um fingers, which stay out of the faulty bin. A 100 kohm keeper was tried first and did not hold the node.
