# Integration method of the start-up and wake benches

## Wake bench

The wake bench reads each block's supply current through an ammeter after PD is released at full supply. Under ngspice's default trap integration, bias_gen's current through `vbias` keeps jumping between neighbouring time points for the whole record at -40 C, while every bias line is already at its operating point.

| Corner, temperature | Operating point | `i(vbias)` from 10 to 31 us under trap | Largest step between points |
|---|---|---|---|
| tt, -40 C | 638.5 uA | 610.5 to 666.5 uA | 8.8 % |
| tt, 85 C | 852.9 uA | 851.7 to 854.1 uA | 0.29 % |
| ss, -40 C | 497.7 uA | 478.7 to 516.7 uA | 7.6 % |
| ss, 85 C | 668.9 uA | 664.9 to 672.9 uA | 1.2 % |

At -40 C the post-processor refuses the run, because `i(vbias)` ends 4 % from its operating point. With `.options method=gear` the same current settles within 1 % 1.07 us after the release at ss, -40 C, and holds there. The wake deck therefore integrates with gear.

These trap runs were made with the gear line of `benches/wake.sp` commented out for the run and not committed, on commit 8f897c6, with `signoff sim signoff/balun.toml wake --corner tt` and `--corner ss_cold`.

## Start-up bench

The start-up bench reads the same ammeters after a supply ramp with PD low. Its figures were compared under trap and under gear at tt, ss_cold and ss_hot, each at -40 and 85 C as the `startup` row runs them. The trap runs used `benches/startup.sp` as committed on 8f897c6. The gear runs added `.options method=gear` to the deck for the run, and the edit was not committed. Each run was `signoff sim signoff/balun.toml startup --corner CORNER`.

| Corner | Temperature | `settle_fast_us`, trap | `settle_fast_us`, gear | Slowest, both |
|---|---|---|---|---|
| tt | -40 C | 2.0642 | 2.065 | `cg_drop` |
| tt | 85 C | 2.0932 | 2.0873 | `cg_drop` |
| ss_cold | -40 C | 2.695 | 2.705 | `cg_drop` |
| ss_cold | 85 C | 2.675 | 2.676 | `cg_drop` |
| ss_hot | -40 C | 2.695 | 2.705 | `cg_drop` |
| ss_hot | 85 C | 2.675 | 2.676 | `cg_drop` |

`settle_slow_us` is 0 in every run under both methods, because every signal is already within 1 % when the 10 ms ramp ends. Note that ss_cold and ss_hot give the same numbers, because the row's temperature list replaces the corner's own temperature and the two corners are otherwise equal.

The two methods differ by at most 10 ns, which is the deck's print step. No supply current of the start-up bench moves by more than 0.01 % between neighbouring points more than 5 us after the fast ramp under either method, so the start-up figures are not read through trap's ringing. In these runs the ringing followed the 1 ns PD release and not the supply ramp. The start-up bench keeps the default trap integration.

Commit 8f897c6 was lost with a machine stop before it landed, so it is not in the history. The tree that the session ended on was recommitted as 7764823, and the trees of these runs are gone.
