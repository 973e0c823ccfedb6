# Model: the Cc bank's capacitance and loss over the band

## Failure

With the switched bank in place of the fixed Cc, `model_agreement` at tt rose from 0.031 to 0.211 degrees (`signoff sim signoff/balun.toml model --corner tt --schematic` on the merge of the bank's schematic, commit 171d260). The row was still met, but the model had lost most of its accuracy at the reset code.

## Cause

The model took Cc at 1 GHz and held it over the band, and RS absorbed whatever conductance the bank showed at 1 GHz. The fixed MIM was a pure capacitor, so that was exact. The bank is not. Its off groups reach VSS through the switches' drain capacitance and the 100 kohm pull-downs, and its on groups through the switches' on-resistance. The bank alone at code 9 and tt, from the model bench's own run of it, gives the following.

| Frequency (GHz) | Capacitance (fF) | Conductance (uS) |
|---|---|---|
| 0.4 | 68.11 | 24.1 |
| 1.0 | 66.56 | 36.8 |
| 2.0 | 65.70 | 74.5 |
| 2.4 | 65.40 | 94.9 |

At 2 GHz the model carried 0.9 fF too much capacitance and half the bank's loss.

## Fix

The model's Balun has a conductance `g_cc` across RS beside `cc`. The bench takes both from the bank's admittance at each frequency of the sweep, and RS is extracted with the bank's 1 GHz conductance taken out. `model_agreement` is then 0.027 degrees at tt, 0.043 at ss_cold and 0.003 at ff_hot (`signoff sim signoff/balun.toml model --corner C --schematic`, commit 9588d8e).

Commits 171d260 and 9588d8e were lost with a machine stop before they landed, so they are not in the history. The tree that the session ended on was recommitted as 7764823, and the trees of these runs are gone.
