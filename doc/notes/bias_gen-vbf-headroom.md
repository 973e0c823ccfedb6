# Bias generator: VBF replica runs out of headroom

## What failed

The VBF replica is a diode-connected follower copy (nfet_01v8_lvt W=3, body tied to source) over a diode-connected pair copy (nfet_01v8_lvt W=2) over a 5.4 kohm resistor that sets 0.27 V for the tail, fed with 0.05 mA from an LVT PMOS mirror. The stack needs about 1.72 V at typical. The PMOS source can only reach about 1.64 V on a 1.8 V supply, so it leaves saturation and the tail in the testbench gets 0.24 V of VDS and 0.93 mA instead of 1.0 mA.

| Corner | VDD | VBF | Tail VDS | Tail current |
|---|---|---|---|---|
| tt, 27 C | 1.8 V | 1.64 V | 0.24 V | 0.93 mA |
| ss, -40 C | 1.62 V | 1.58 V | 0.08 V | 0.59 mA |
| ss, 85 C | 1.62 V | 1.55 V | 0.10 V | 0.72 mA |
| ff, 85 C | 1.98 V | 1.62 V | 0.37 V | 1.15 mA |

## Cause

The follower VGS, the pair VGS and the tail VDS add up to more than the supply minus one PMOS saturation voltage. This is a property of the follower, pair and tail stack, not of the replica.

## Still open

No change inside the bias generator closes this. The stack itself must lose about 0.3 V at ss and -40 C, for example with a follower of lower threshold or a second coupling capacitor between the followers and the pair gates. The replica will have to follow whichever devices are chosen.
