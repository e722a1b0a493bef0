# Decision noise, attempt 3

A record of the row `decision_noise` (at most 50 uV), which stands as out of reach in `signoff/norcab.toml`. The figures are the noise bench's (`signoff sim signoff/norcab.toml noise`), extracted core, other blocks schematic.

| change | decision noise | cost | kept |
|---|---|---|---|
| core current 1.5 times (every R1 and R2 unit 64 to 42.7 um long), schematic core, 2 pF | 103.74 (tt), 85.93 (slow), 126.21 (fast) uV against 107.09, 88.17 and 131.78 on the same schematic; reference term 35.5, 26.7 and 49.7 uV | about 10 uA more from AVDD, mirror and cascodes away from their gm/ID, a new core layout | no |
| input and hold capacitors 2 to 4 pF each (51.6 x 51.6 um) | 85.37 (tt), 69.87 (slow), 105.90 (fast) uV | loop phase margin 56.0 to 52.9 deg at fast; the powerup run at slow on the deck with the logic's supply current ended 3.67 mV apart | no |
| input and hold capacitors 2 to 8 pF each (73 x 73 um) | 70.87 (tt), 57.38 (slow), 89.28 (fast) uV | about 8,000 um^2 more capacitor; loop phase margin 56.0 to 48.0 deg at fast and 55.8 to 47.9 deg at ff_hot_low; the nominal powerup run at fast on the deck with the logic's supply current stopped at 51 us with a time step too small in an HBT of the core | no |

These figures are the sum in quadrature of every term (doc/notes/decision_noise.md). The same bench with 2 pF gave 107.2 uV at tt, 88.2 at slow and 132.0 at fast, the design as it stands.
