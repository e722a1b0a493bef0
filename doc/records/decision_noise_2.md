# Decision noise, attempt 2

A record of the row `decision_noise` (at most 50 uV), which stands as out of reach in `signoff/norcab.toml`. The figures are the noise bench's (`signoff sim signoff/norcab.toml noise`), extracted core, other blocks schematic.

| change | decision noise | cost | kept |
|---|---|---|---|
| preamplifier load and hold capacitors 1 to 1.6 pF each (32.7 x 32.7 um cmim), pole measured | reference term 31.4 (tt), 23.4 (slow), 45.3 (fast) uV, poles 43.0, 38.3 and 55.0 kHz | the powerup run at slow kept code 14 instead of 15 and ended 0.52 mV apart instead of 0.17: the last trial was 0.34 mV low in state B, 15 mV at the latch after the step gain, and was still read as high | no |

The estimate then held the reference term alone.
