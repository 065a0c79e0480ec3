# Comparator ratio fault on the model's frequency

The planted fault tests/faults/fault_cmp_ratio.patch drops the 1/5 series stacks from the comparator's ratioed loads, so that k falls from 11/5 to 2. The entry fault_cmp_ratio_model asks the row model_freq (7.5 kHz to 12.5 kHz) to catch it. It was run once by hand: the patch was applied to a copy of the tree with its built core and model, and `signoff sim signoff/rutsine.toml model --corner NAME -j 1` was run there at each corner (model bench, core extracted, other blocks schematic).

| Corner | x_hi of the model | Model (kHz) | without the fault (kHz) | change | Transistors (kHz) | Model THD (dBc) | Transistors THD (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 0.387 | 10.92 | 9.61 | +13.6% | 10.88 | -39.5 | -39.2 |
| ss_cold | 0.399 | 10.19 | 9.08 | +12.2% | stopped | -41.9 | stopped |
| ff_hot | 0.373 | 11.11 | 9.60 | +15.7% | 11.06 | -37.8 | -36.6 |
| ff_cold | 0.386 | 12.32 | 10.80 | +14.1% | 12.27 | -39.7 | -40.2 |
| ss_hot | 0.387 | 9.21 | 8.12 | +13.4% | 9.16 | -39.1 | -38.2 |

The runs with the fault used the tree before the transfer deck's AC analyses, oscillator operating points and input offset moved away from x = 0 (doc/notes/model-ac-gain.md). In those runs the charge currents are the same as without the fault within 0.01 nA and the offsets are under 0.03 mV, and the AC sets only the model's two lags, so their frequencies compare with the model bench's figures without the fault.

The model follows the fault. Its frequency rises by 12.2% to 15.7% and it still agrees with the transistors within 0.5% where they ran. It stays inside the 7.5 kHz to 12.5 kHz window at every corner, 0.18 kHz under the top at ff_cold, so model_freq does not catch this fault.

At ss_cold the whole circuit on transistors stopped at 193 us with a timestep too small on the bench source's output node (xsrc.src), so the bench exited with an error there. In a sign-off the fault's run would end as a run that cannot be judged at that corner, not as a catch.

With the fault, the transistors' THD falls to -36.6 dBc to -40.2 dBc and the model's THD is 1.3 dB below it to 0.5 dB above it. At ff_cold the row model_thd_diff (at most 0 dB) would therefore fail, although that row was not written for this fault and its limit was not set by it.

## In CI

The fault run of `.ci/run` on a clean clone of commit 031a4f0 (model bench on the patched tree, core extracted, logic as routed transistors) gave the model 10.92 kHz at tt, 10.19 kHz at ss_cold, 11.11 kHz at ff_hot, 12.32 kHz at ff_cold and 9.21 kHz at ss_hot, and the transistors 10.88, 10.15, 11.06, 12.27 and 9.16 kHz. The whole circuit now ran at ss_cold too, with the charge tolerance that the logic's edges need (doc/notes/ctrl-whole-circuit-timestep.md). model_freq stayed met at every corner, so signoff reports the fault as not caught and it stands in signoff/pending.
