# Noise in one decision

The noise bench estimates the rms noise of `vbg` in one decision from `.noise` of the reference (code 16, state A): the density is weighted by the difference of two samples 3.5 us apart and by one pole at the preamplifier's bandwidth. The row of the project's own holds it to 50 uV, the share that the difference budget gives it.

After the HBT array change the core runs at an eightfold lower current density with R2/R1 of 3.75 instead of 3.22, and the density at 10 kHz rose from 98 to 112 nV/rtHz at tt (noise bench, extracted core). The estimate is 66.8 uV at tt, 54.2 uV at slow and 80.2 uV at fast (signoff sim noise, extracted core). For a flat density the estimate is about the density times 640 rtHz, so 50 uV needs about 78 nV/rtHz up to the preamplifier's pole, or a lower pole.

| attempt | change | decision noise | cost | kept |
|---|---|---|---|---|
| first cut | loop at about 0.55 MHz, 16 uA output limit | 58.1 (tt), 69.6 (fast) uV on the schematic | | |
| 1 | Miller capacitor 5.8 to 8.7 pF (76 x 76 um), loop unity gain 0.36 to 0.26 MHz at fast | 80.2 to 74.7 uV at fast (extracted core) | 50% more capacitor area, slower settling after each swap | no |

The loop bandwidth is not what sets the estimate, because the weighting peaks near 140 kHz and the preamplifier's pole sits at 130 kHz, well below the loop's unity gain. The two ways that remain are a lower noise density, which needs more core current (the density falls with its square root, so about 2.5 times the 20 uA of the core), and a narrower preamplifier, which must still settle within the 3 us of state B. Neither has been tried, and the row stays in `signoff/pending` with its best figure.
