# Balun core: device widths

## Failure

The first sizes from the bias plan missed their targets at tt. The CG device at W=60 L=0.25 gave gm + gmb = 17 mS at 2 mA, so Rin = (ro + RL)/(1 + (gm + gmb) ro) came to 62 ohm. The balun device at W=45 L=0.15 gave gm = 15 mS instead of 20 mS.

## Cause

Both devices run at about 0.9 V of VGS for 2 mA at these widths, which is strong inversion (gm/Id near 7.5).

## Fix

The CG device is W=100 nf=20 L=0.25 (gm + gmb = 22.8 mS, ro = 2.6 kohm, Rin 47 ohm by the formula). The balun device is W=75 nf=15 L=0.15 (gm = 19.6 mS), which keeps an odd finger count. The VBCG and VBB replicas in bias_gen must scale with these widths.

Both devices were later resized for the noise figure: the CG device to W=140 nf=28 L=0.18 (see the note on the noise figure at 85 C).
