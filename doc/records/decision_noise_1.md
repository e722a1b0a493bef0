# Decision noise, attempt 1

A record of the row `decision_noise` (at most 50 uV), which stands as out of reach in `signoff/norcab.toml`. The figures are the noise bench's (`signoff sim signoff/norcab.toml noise`), extracted core, other blocks schematic.

| change | decision noise | cost | kept |
|---|---|---|---|
| Miller capacitor 5.8 to 8.7 pF (76 x 76 um), loop unity gain 0.36 to 0.26 MHz at fast | reference term 80.2 to 74.7 uV at fast, pole taken as 130 kHz | 50% more capacitor area, slower settling after each swap | no |

Before it, the first cut (loop at about 0.55 MHz, 16 uA output limit, pole taken as 130 kHz) gave reference term 58.1 (tt), 69.6 (fast) uV on the schematic. The estimate then held the reference term alone.
