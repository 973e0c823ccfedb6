# Balun core: CG current sink in triode

## Failure

With the first-cut sink (nfet_01v8 W=80 nf=16 L=0.5 over 75 ohm of res_high_po), the sink needed VBCS = 1.14 V for 2.0 mA. Its VDSAT was 0.26 V against 0.27 V of VDS with IN at 0.42 V, so it sat at the edge of triode with a gds of 2.3 mS in parallel with the input. That conductance alone moves Rin by about 10 % and makes S11 fragile at ff_hot.

## Cause

At 2 mA a W/L of 160 is in strong inversion, so the overdrive is about 0.25 V. The 0.15 V drop on the degeneration resistor leaves too little room under IN.

## Fix

The sink is now W=240 nf=48 L=0.5. At tt it needs VBCS = 0.98 V, its VDSAT is 0.16 V and its margin is 0.14 V with IN at 0.445 V (VBCG = 1.385 V). The VBCS reference in bias_gen must scale with it (a 1/20 copy is W=12 L=0.5 over 1.5 kohm). Note that the wider device raises the sink noise, because gm times the degeneration is now about 1.5. A `.noise` run at tt puts the sink device and its resistor together at about 0.6 of excess noise factor, above the 0.35 in the budget.

The sink was later resized to W=120 nf=24 L=0.25 over 120 ohm, with IN at 0.55 V, for the noise figure (see the note on the noise figure at 85 C).
