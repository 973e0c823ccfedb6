# VLO replica: the pair's drains sat too close to triode

## Failure

The first VLO replica in `bias_gen` stacked a diode-connected quad replica of W 2.67 um on a pair-gate follower of W 10 um at about 5 uA/um, both LVT in deep n-well with the body on the source. With the quad at W 20 um in 10 um fingers, an operating point of the whole circuit (a scratch probe deck run with `--schematic`) left the pair with 20 mV of saturation margin at ss_hot and 33 mV at ff_hot on 1.62 V, against 148 and 144 mV with the static quad that the benches used before.

## Cause

Two offsets added up. The follower ran in moderate inversion, so its VGS (0.58 V at tt) took most of the pair's body effect back. The replica finger of 2.67 um fell in another lvt model bin than the quad's 10 um fingers (the bins at L 0.15 are 1.65 to 3 um and 7 to 100 um), and its VGS differed from the quad's by -11 to +38 mV over the corners, so VLO did not follow the quad.

## Fix

- The quad went to W 30 um in four fingers of 7.5 um, and the replica is one such finger, fed with a copy of the tail reference current, which is what a quad finger carries at the zero crossing (tail / 16). Both now sit in the bin from 7 um up, and their VGS agree within 22 mV at every corner but ff_hot on 1.62 V, where the quad's lower VDS leaves it 32 mV above the replica.
- The follower went to W 120 um in 10 um fingers at about 0.3 uA/um, near weak inversion, which lowers its VGS by about 120 mV at tt. Its VGS falls faster with temperature than the pair's threshold, which gives the hot corners, the tightest, a little more margin.
- The sink under the follower is a copy of the tail reference, so the follower carries what the replica finger leaves of it, 23 to 58 uA over the corners.

## Result

On the schematics at the zero crossing, the pair keeps 134 mV of margin at ss_hot, 138 mV at ff_hot on 1.62 V and 155 mV at ss_cold. `signoff run signoff/balun.toml` gives `mix_p1db_dbm` -15.46 dBm at ss_cold against -15.23 dBm with the static quad. The pair's compression there is set by its tail: 0.1 V more on VLO (a scratch copy of the harness with a source in series with the quad's VLO pin) took it back only to -15.36 dBm from -15.55 dBm in an earlier sizing of the replica.

## Later change

The quad and the replica later moved to L 0.2 um. The quad went to W 22.5 um in three fingers and then, to be drawn in common centroid, back to W 30 um in four, so the replica's 75 uA is again a quad finger's current at the zero crossing. The reasons and figures are in the note "Quad sizing: conversion gain at ff_hot and IF compression on 1.62 V".
