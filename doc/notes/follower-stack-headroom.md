# Follower, pair and tail stack headroom

## Failure

In the first cut each follower drove its mixer pair gate directly, so VBF had to hold the follower VGS, the pair VGS and the tail VDS in one stack. With LVT followers and pair devices the stack needed VBF = 1.72 V at tt. The VBF replica's PMOS source left saturation at about 1.64 V, so the tail got 0.93 mA at tt and 0.59 mA at ss and -40 C on 1.62 V, where the tail node fell to 0.08 V.

| Corner | VDD | VBF | Tail VDS | Tail current |
|---|---|---|---|---|
| tt, 27 C | 1.8 V | 1.64 V | 0.24 V | 0.93 mA |
| ss, -40 C | 1.62 V | 1.58 V | 0.08 V | 0.59 mA |
| ss, 85 C | 1.62 V | 1.55 V | 0.10 V | 0.72 mA |

## Cause

The threshold of nfet_01v8 at L = 0.15 um is about 0.73 V, and the LVT device still needs 0.68 V of VGS at the follower current. Two VGS drops and the tail VDS exceed the supply less one PMOS saturation voltage at the slow, cold corner on 1.62 V.

## Fix

A second ac_couple instance now sits between the followers and the pair gates, so the follower VGS leaves the stack. bias_gen has a new line, VBM, for the pair gates (an LVT pair replica over a 5.4 kohm stand-in for the tail, about 1.05 V at tt), and VBF now only biases the follower gates (a follower replica over a 10 kohm stand-in for the sink, about 1.2 V at tt). A native 3.3 V follower was the other option, and was not taken because it leaves the device set of the plan.
