# Follower well junction stalls the transient

## Failure

The startup bench stopped with "Timestep too small" during the supply ramp. The follower outputs rose above VDD while the bias was still off, and the step collapsed on the follower supply branch.

## Cause

The p-well to deep n-well junction of each follower was modelled with the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn`. Its model prints "IKR too small - model effect disabled" and stalls the solver once the well is driven toward VDD. Removing the diode let the same ramp finish. Note also that this diode takes `area` in um2 and `perim` in um, so values in m2 and m silently give about 1e-20 F.

## Fix

The junction is now a named capacitance estimate, `Cwell_out`, 80 fF from OUT to VDD for a 23 x 9 um well at 0 V bias. It keeps the load on OUT and loses only the bias dependence of the junction.
