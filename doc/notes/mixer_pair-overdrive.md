# Mixer pair: overdriven by the balun's gain

## Failure

On commit b9aa2fc the fundamental of i(vmixp) - i(vmixn), taken from the p1db bench's own stepped tones on 1.62 V, lost 1 dB near -21 dBm at tt and near -24 dBm at ss_cold, and 5.7 dB at -16 dBm at ss_cold. The p1db row reads the gate voltage, which lost only 0.42 dB there, so no row saw it. The receiver would have compressed 8 dB below the specification's P1dB.

## Cause

The balun and followers give 15.9 dB or more from the pin to the pair gates, so -16 dBm (50 mV peak at the pin) puts about 0.3 V peak differential on the gates. A plain pair steers its whole tail at sqrt(2) times its overdrive, about 0.2 V with 1 mA, so the pair clipped long before the balun did. The gain row holds the gates and needs only 8 dB, so the gain was there to spend.

## Fix

In `cells/mixer_pair.sch`:

- a capacitive divider at each gate, 206 fF in series and 55 fF to VSS with the device's Cgs, gives 0.68 (-3.3 dB); a 21 kohm poly resistor carries VBM across the series arm;
- 150 ohm of source degeneration on each side, with the tail at the common point, widens the linear range by about I R;
- the tail grows from 1.0 to 1.35 mA (W 216 um at L 0.5, 13.5 times the VBT reference), which the tail rows allow (at most 2 mA at ff);
- the VBM replica is rescaled to 1/13.5 with RFT at 7.4 kohm, so the pair gates stay at the current density of the pair.

The benches' static quad was lowered to `vdd - 0.04` V on its gates, which puts MIXP and MIXN at 0.640 V at ss_cold and 0.648 V at ss_hot; the README's ports table states 0.64 V as what the pair needs.

## Result

New project row `mixer_p1db`: the 1 dB compression point of the pair's differential drain current, at least -16 dBm at every corner on 1.62 V. `signoff sim signoff/balun.toml p1db` on commit 5b83c67 (schematic, before the core was drawn) gave -13.24 dBm at tt, -14.50 at ss_cold, -15.34 at ss_hot, -11.91 at ff_cold and -14.24 at ff_hot. The gate figure of the p1db row was -13.46 dBm at ss_hot, its worst. The differential signal current at -30 dBm (`mixer_current`, at least 100 uA) fell from 197 to 107 uA at ss_hot (`tran`, same commit): the divider and the degeneration trade it one for one against the compression point, so a larger margin on one row costs the other. 
## Second step, from the crossings

`make crossings` on the drawn core (commit 96a3c54 and after) showed what the five corners did not:

- at ss with low resistors, 85 C and 1.62 V, the pair sat in triode at rest (VDS less VDSAT -19 mV), and the differential current at -30 dBm fell to 83 uA; at ff, 85 C and 1.62 V it was 85 uA, with the pair 14 mV from triode;
- at ff_hot on 1.98 V the tail carried 2.20 mA, over the 2 mA of `tail_current_max` (`signoff sim signoff/balun.toml power --corner ff_hot`): the first step had checked the tail only where it was lowest.

The constant-gm bias moves the tail by 2.3 times from ss_cold to ff_hot, and the pair's VDSAT and its degeneration drop grow with it. The pair went to 30 um (VDSAT 0.20 V against 0.24 V at ss, low resistors, 85 C), the tail reference to 1/12 (1.30 mA at tt, 0.82 mA at ss_cold, 1.92 mA at ff_hot), and the VBM replica to a tail VDS of 0.2 V instead of 0.27 V, which hands 70 mV to the pair. The shunt arm went to 64 fF to keep the divider near 0.70 with the larger Cgs.

Runs on commit dc2ecec with the core extracted, one bench at one corner each: `mixer_current` 125 uA at ss_hot, 147 uA at tt, 105 uA at ff, 85 C, 1.62 V; `mixer_p1db` -14.83 dBm at ss_hot and -15.29 dBm at ss_cold; tail 0.82 to 1.92 mA. At ff with high resistors, 85 C and 1.62 V, `mixer_p1db` stays at -16.09 dBm: there the gate voltage itself compresses by 1 dB at -15.49 dBm (-14.57 dBm even on 1.8 V), so the pair's share there is 0.6 dB; attenuating its gates further to take that back would cost mixer_current at ff, 85 C, 1.62 V, which has 105 uA against 100. A stage-by-stage transient at that crossing (a scratch deck, not committed) put the compression in the CG stage: at -14 dBm against -30 dBm, IN rose by 0.8 dB and cg_drain fell by 1.2 dB, and the later stages added 0.15 dB. The CG device there keeps 185 mV of saturation margin against a drain-source swing near 0.3 V peak. That crossing stands in `signoff/pending`.

## Mended by the CG loop

With the constant-gm loop on a CG finger (`doc/notes/bias_gen-cg-loop.md`), the CG device draws less current at ff with high resistors and capacitors, 85 C and 1.62 V, so RL drops less and the CG device keeps 265 mV of saturation margin. `signoff sim sweeps/balun_crossings.toml p1db --corner ff_highrc_hot_1v62` on commit 6af1fe8 gives `mix_p1db_dbm` -14.64 dBm (gate voltage -13.78 dBm), and `tran` there gives 116 uA of mixer current. The crossing has left `signoff/pending`.

