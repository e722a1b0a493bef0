# preamp notes

## Gain with an nmos input pair

An lv NMOS pair with a PMOS load cannot reach a gain of 60. The lv NMOS gm/gds is about 55 at L 5u in the tables, and the input device has to run at a high gm/ID, where its output conductance sets the gain. The pair is PMOS (L 2u, gm/ID 18) and the NMOS load runs at gm/ID 8 and L 5u, where gm/gds is 51, so the loop gain is 82 at the slow corner.

## Wide single fingers of lv pmos

A tail of one 24 um finger carried 1.6 uA where its 3:1 copy of a 1 uA diode should give 3 uA. The lv PMOS card gives about 35% less current per width in a single 24 um finger than in fingers up to 12 um. Every lv PMOS in the cell uses fingers of 6 um or less.

## Input capacitance of the pair

A first pair of 16/5 um put about 0.8 pF on `inv`, so only 72% of a step on `vbg` reached the gate and the step gain was 47 against a loop gain of 65. The pair is now 10.8/2 um. The step gain is 80% of the loop gain at tt (57.7 against 72.4, preamp_az bench, schematic), read against a run without the step since the release charge was removed.

## Headroom at the slow corner

At ss, -40 C and DVDD 1.08 V the tail has about 0.10 V across it and carries 2.8 uA instead of 3 uA. The input common mode is the ipre diode voltage (0.51 V there), and the pair needs about 0.47 V of source-gate voltage. A lower DVDD than 1.08 V starves the tail first.

## Release charge

The calibration ended with vbg(B) about 0.2 mV below vbg(A) in nearly every powerup run. At the release, `out` took the channel charge of one side of both `xsaz` and `xsref` with no dummy, a step of 3.4 mV against 0.1 mV on `ref`. A larger share came from `ninv`, which took about 0.17 mV more than `inv` despite equal dummies. `xsbias` has only the small `ipre` node on its far side, so most of its charge went to `ninv`, while `xsaz` has `out` with 1 pF on its far side. The preamplifier amplified that difference to about -9 mV between `out` and `ref` at the strobe, a decision offset of -218.6, -199.0 and -250.0 uV at tt, slow and fast (preamp_az bench as it reads now, schematic). The bench had reported 67 uV at tt because it released the auto-zero with ideal sources and read the offset 0.95 us after the release.

`out` now has a full-size dummy, since it carries one side of two switches, and `ipre` carries 1 pF like `out`, so both input switches split their charge alike. The decision offset is 17.6, 18.8 and 20.8 uV at tt, slow and fast (preamp_az bench, schematic). A wider dummy on `ninv` (0.36 um) in place of the capacitor left 0, 24 and -28 uV between `inv` and `ninv` at the strobe at tt, slow and fast, against -12, -13 and -14 uV with the capacitor, so the capacitor tracks the corners better.

The bench drives `az` through a level_up, reads `out` minus `ref` at the strobe instant of the sequence (3.5 us after the release, the swap 0.5 us after it) and divides by the gain at that instant, taken from a second run with 1 mV on `vbg` at the swap. Its gains are read against the run without the step, so the drift after the release no longer enters them.

In the powerup bench at tt (extracted core, other blocks as schematics) the nominal run still ends at code 15 with -0.217 mV. Its first trial sits on a code boundary (0.004 mV at code 16), so it ends half an LSB to one side for any small offset. Over the ten seeds of each corner the signed difference after calibration now averages as below (powerup bench, extracted core). The new devices change the order of the mismatch draws, so a seed is not the same part as before and only the averages compare. The figures before are the magnitudes of the CI run of 2026-12-25 in the README.

| corner | mean of 10 seeds (mV) | largest magnitude (mV) | negative seeds | mean magnitude before (mV) |
|---|---|---|---|---|
| tt | -0.096 | 0.406 | 7 | 0.275 |
| slow | -0.044 | 0.174 | 7 | 0.325 |
| fast | -0.108 | 0.554 | 8 | 0.223 |

The chain still reads about -0.12 mV in the chip at tt. In a copy of the powerup deck that also saves `out` and `ref`, the difference is +0.23 mV just before the first swap, as in the bench. The swap then puts 1.4 mV on `vbg` for about 0.6 us, which drives `out` minus `ref` to -13 mV, and with the preamplifier's time constant of about 3 us it is still -5 mV at the strobe, while `vbg` has settled to within 4 uV. That part comes from the swap glitch and the sample gap, not from the charge of the switches, and it is about the offset left in the averages.

## Kickback into out and ref

With 1 pF on `out` and 2 pF on `ref`, the latch kickback reached the two inputs as different voltages and gave an offset of a few mV. The hold capacitor on `ref` now equals the load capacitor on `out` (1 pF each).

## Bench parameters

A `.param vdd dvdd` line in the bench sits after the lines that signoff writes, so it overrode the corner's supply values. The bench takes both parameters from signoff alone and is run through `signoff sim` at every corner.
