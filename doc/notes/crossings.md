# Crossings of the ranges

`make crossings` runs the startup, loop, preamp_az, noise, psrr and powerup benches and the unit decks of the latch, level shifter, trim DAC and detector at four crossings of the ranges, with the drawn core extracted and the other blocks as schematics. `runs/crossings.log` is the record of the last run (2026-12-26, on the sources with the bracket, the symmetric preamplifier and the new decision-noise estimate).

| crossing | process and passives | temperature | AVDD, DVDD |
|---|---|---|---|
| ss_cold_high | ss, worst-case resistors, capacitors and HBTs | -40 C | 3.6 V, 1.32 V |
| ff_hot_low | ff, best case | 105 C | 3.0 V, 1.08 V |
| ss_cold_low_bcs | ss, best case | -40 C | 3.0 V, 1.08 V |
| ff_hot_high_wcs | ff, worst case | 105 C | 3.6 V, 1.32 V |

## Mended after a crossing

A first run on the schematic core (started 13:56 UTC) found these, each mended and run again:

| crossing | what failed | fix | result after the fix |
|---|---|---|---|
| ss_cold_low_bcs | `switch_drop` 37.9 mV (at most 30), the swap switches at low AVDD, cold, with 16% more core current from best-case rsil | swap switches 6/0.5 to 9/0.5 um | 25.9 mV (`make crossings`, extracted core) |
| ss_cold_high | powerup stopped with `Timestep too small` in a Q1 unit at 41.5 us | no change aimed at it; the second run (extracted core, wider switches) finished, so the cause is not proven | every row of the powerup bench met (`make crossings`) |
| ss_cold_low_bcs | the detector's unit deck stopped with `Timestep too small` at its snap on the falling ramp | the deck drives `vbg` through 1 kohm and 10 pF, the output resistance and load of the reference | rise 0.732 V, fall 0.486 V (`signoff sim runs/crossings.toml vbg_detect --corner ss_cold_low_bcs`, after the `make crossings` run that the log holds) |
| ff_hot_high_wcs | the latch deck printed a decision time of -3999 ns, because q_pos dips through 0.6 V before the first strobe | the measure searches from just before the second strobe | 1.08 ns (`signoff sim runs/crossings.toml latch --corner ff_hot_high_wcs`, after that run) |

The detector and latch figures after the fix come from the two hand runs named above; `runs/crossings.log` still shows the failures from before them.

## Still open

`decision_noise` (a row of the project's own, at most 50 uV, out of reach after three recorded attempts) is missed at every crossing: 87.4 uV at ss_cold_high, 128.9 at ff_hot_low, 94.9 at ss_cold_low_bcs and 119.1 at ff_hot_high_wcs, as at the locked corners. The first run of that day stopped the noise bench at every crossing, because `runs/crossings.toml` still gave it the reference blocks alone while it now also simulates the preamplifier and latch; the bench's cell list was mended and the crossings run again.

At ff_hot_high_wcs every `.op` of the loop bench needed source stepping and the crossing took 35 minutes, against about 14 at the others. The figures are met (phase margin 64.4 deg), and the locked corners do not show it.
