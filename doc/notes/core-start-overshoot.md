# Core start time read on the overshoot

**Seen.** In the signoff run with the steered mirror drawn, `wake_fast` at ss_cold gave a core start of 7.00 us
after the crossing, against 8.45 us for the same bench on the schematic, and `model_startup` at ss_cold put the
model 18.6% late against the transistors (it was -2.35% before).

**Cause.** The core overshoots as it starts, to 10.1 uA at ss_cold on the extracted run and 15.2 uA on the
schematic, before it settles at 7.15 uA. The start time was the first sample inside 0.2% of the final current, and
on the extracted run one sample of the fast rise at 7.0 us happened to land inside that band. The core was not
settled until about 8.6 us.

**Fix.** The start time is now the first entry into the 0.2% band after which the core stays within 2% of its
final current until `done`. The 2% band lets the brief kicks of code changes pass (0.2 to 1%), but not an
overshoot. The model's own wake is read the same way. On the waveforms of that signoff run the new measure gives
6.38, 8.61 and 5.10 us at tt, ss_cold and ff_hot (`python3 tools/figures.py wake` on each run's `wake.txt`).
