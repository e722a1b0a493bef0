# Mean residual, attempt 3

A record of the target for the row `residual_mean` (mean over ten seeds within -0.05 to 0.05 mV at tt, slow and fast, against the row's -0.12 to 0.12 mV). The powerup figures come from `signoff sim signoff/norcab.toml powerup --corner CORNER --samples 10 -j 3` and the proxy figures from `signoff sim runs/glitch.toml swap_glitch --corner CORNER`, both 2026-12-26, extracted core, other blocks schematic. The figures before are the CI run of 03:36 UTC.

| change | mean of ten seeds | largest magnitude | error at the strobe (proxy) | kept |
|---|---|---|---|---|
| none (CI run) | -0.0554 (tt), -0.0445 (slow), -0.1101 (fast) mV | 0.209, 0.174 and 0.553 mV | 141, 117 and 151 uV | |
| `xdummy` in the drawn core, 5/0.5 um, source and drain on `x`, gate on `gsw` | -0.0955 (tt), -0.0243 (slow), -0.0283 (fast) mV | 0.217, 0.181 and 0.447 mV | not run at 5 um, about 7 (tt) and -2 (fast) uV by linear interpolation between the core without the dummy and attempt 2 | yes |

The target is met at slow and fast and missed at tt. The row's bound of 0.12 mV holds at every corner.

Every tt seed ended at the code nearest its balance, within half an LSB (about 0.22 mV), and so did every tt seed of the CI run before. In the waveforms of those runs the search decided correctly at the two tt trials that lay within 15 uV of balance. The mean at tt is then the rounding of these ten draws, whose spread is LSB/sqrt(12)/sqrt(10), about 0.04 mV for one set of ten seeds, and no change to the comparison chain moves it. The dummy is a new instance in the core, so the draws of every later instance changed and the seeds are other parts than in the CI run.

At fast two seeds still ended one code from their balance. Seed 8 kept bit 2 at code 20 although the states there differed by +0.183 mV, right after the trial at code 24 with +2.32 mV, and seed 7 cleared bit 0 at code 13 with -0.050 mV. Neither error comes from the swap glitch, which the proxy shows nulled, and the proxy holds one code and has no trial before it. A decision after a large step of the previous trial is the next thing to look at.
