# Noise in one decision

The noise bench estimates the rms noise of `vbg` in one decision from `.noise` of the reference (code 16, state A): the density is weighted by the difference of two samples 3.5 us apart and by one pole at the preamplifier's bandwidth in its amplifying phase. The row of the project's own holds it to 50 uV, the share that the difference budget gives it.

After the HBT array change the core runs at an eightfold lower current density with R2/R1 of 3.75 instead of 3.22, and the density at 10 kHz rose from 98 to 112 nV/rtHz at tt (noise bench, extracted core). For a flat density d and a pole p the estimate is d times the root of pi p (1 - exp(-2 pi p 3.5 us)).

## The preamplifier's pole

Up to the first attempt the bench took the pole as a fixed 130 kHz. The preamplifier's step response shows less. The bench now runs the preamplifier and latch in the set-up of the preamp_az bench (auto-zero, release, a 1 mV step on `vbg`), subtracts a twin without the step so that the slow tail of the auto-zero release drops out, and takes the pole from the share of the step reached 3.5 us after it. With the 1 pF load and hold capacitors that gave 68.4 kHz at tt, 60.8 kHz at slow and 87.6 kHz at fast (signoff sim noise, extracted core), and an estimate of 44.6, 33.4 and 63.0 uV.

## Attempts

| attempt | change | decision noise (extracted core, signoff sim noise) | cost | kept |
|---|---|---|---|---|
| first cut | loop at about 0.55 MHz, 16 uA output limit, pole taken as 130 kHz | 58.1 (tt), 69.6 (fast) uV on the schematic | | |
| 1 | Miller capacitor 5.8 to 8.7 pF (76 x 76 um), loop unity gain 0.36 to 0.26 MHz at fast | 80.2 to 74.7 uV at fast, pole taken as 130 kHz | 50% more capacitor area, slower settling after each swap | no |
| 2 | preamplifier load and hold capacitors 1 to 1.6 pF each (32.7 x 32.7 um cmim), pole measured | 31.4 (tt), 23.4 (slow), 45.3 (fast) uV, poles 43.0, 38.3 and 55.0 kHz | the powerup run at slow kept code 14 instead of 15 and ended 0.52 mV apart instead of 0.17: the last trial was 0.34 mV low in state B, 15 mV at the latch after the step gain, and was still read as high | no |

With the estimate at the measured pole the row is met at tt (44.6 uV) and slow (33.4 uV) and missed at fast (63.0 uV), with the 1 pF capacitors kept. The second attempt shows why a narrower preamplifier does not serve: with a time constant of 4.2 us at slow the strobe, 3.5 us after the release, still sees the tail of the release and of the swap glitch, and a one-LSB trial turned. The weighting peaks near 140 kHz, above the preamplifier's pole and well below the loop's unity gain, so the loop's bandwidth does not set the estimate either. What remains is a lower noise density, which needs more core current (the density falls with its square root, so about 1.6 times the 20 uA of the core for the fast corner), or a longer state B, which changes the calibration sequence. Neither has been tried, and the row stays in `signoff/pending` with its best figure.
