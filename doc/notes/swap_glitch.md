# Swap glitch and the first decision

The first whole-circuit run at tt ended at code 13 with a check-phase difference of 0.97 mV, where code 15 with the half unit was expected. Every swap put a 24 mV glitch on vbg for about 0.3 us. The preamplifier, whose time constant at out is about 2.3 us, was still 34 mV off at the strobe, so a state difference of -0.78 mV was read with the wrong sign.

Cause: the level shifter's falling edge is faster than its rising edge, so for about 2 ns all four swap switches conducted and shorted x (2.52 V) to g (2.15 V). Fix: gate drivers in the core that rise fast and fall slowly (break before make), and PMOS cascodes of 10/0.5 um instead of 40/1 um, so pa and pb move less charge. The glitch in the static reference with a level shifter dropped from 11.6 mV to 1.0 mV (hand run at tt, schematic).

A faster preamplifier (0.25 pF on out and ref) was tried as well. It settled well but raised the offset from charge injection at the release of auto-zero to 0.33 mV at tt and 0.52 mV at fast (preamp_az runs), so it was dropped.

## Residue at the strobe

With the break-before-make drivers in place, each swap from state A to state B still left `x` about 20 fC short. `x` fell by about 40 mV for some 50 ns, and the loop answered with a positive excursion of `vbg` about 1.8 mV high and 0.6 us long (tt, extracted core). The preamplifier integrates that area, so at the strobe it still read state B about 0.14 mV higher than it was. The search then tended to settle B below A. In the CI run of 03:36 UTC two seeds at fast ended a code from their balance, and the signed difference averaged -0.110 mV there. The swap back to A comes with the auto-zero, which absorbs its glitch.

The proxy bench `swap_glitch` (`benches/unit/swap_glitch.sp`, run by `signoff sim runs/glitch.toml swap_glitch --corner CORNER`) holds the reference at code 15 with the half unit and drives the swap and the auto-zero through level shifters into the core and the preamplifier, which carries the latch as its load. It runs one decision of the present sequence twice, swapped and held in state A, and prints the glitch on `vbg` above the settled step and `out` minus `ref` at the strobe from the swap alone. The error in the tables is that residue over the gain at the strobe, less the settled state difference, so a positive error reads B too high. The gain at the strobe is the settled residue over the state difference, scaled by the ratio of `gain_strobe` to `gain` in the preamp_az bench at the same corner (0.715, 0.675 and 0.780 at tt, slow and fast).

A test capacitor from `swap` to `x` located the charge. 2 fF took the error at tt from 141 to 95 uV and -2 fF took it to 188 uV, while 2 fF from `swap` to `g` raised it to 197 uV. About 20 fC is missing on `x`. Its source is not separated further. The schematic core gives 0.31 mV us of glitch area at tt against 0.78 on the extracted one, so the drawn wiring adds to it, and single-stage drivers with fast edges on both sides (schematic) left the area as it was, so the slow closing edge is not the cause.

Fix: `xdummy`, a PMOS of 5/0.5 um with source and drain on `x` and its gate on `gsw`. It turns off with xsa1 at the swap to B and gives its channel and overlap charge to `x`. Its length equals the switches', so its charge follows theirs over the corners. At the swap back to A it takes the charge again while the preamplifier is in auto-zero. The dummy carries no current, so the operating point, the saturation margins and the switch drop are unchanged.

| core | corner | glitch area (mV us) | glitch peak (mV) | error at the strobe (uV) |
|---|---|---|---|---|
| before | tt | 0.781 | 1.83 | 141 |
| before | slow | 0.565 | 1.51 | 117 |
| before | fast | 1.044 | 2.26 | 151 |
| 6 um dummy | tt | -0.070 | -0.87 | -20 |
| 6 um dummy | fast | -0.115 | -1.05 | -32 |

Each row is one run of the proxy bench on the extracted core (2026-12-26). The error falls linearly with the dummy's width between the two cores and crosses zero near 5.3 um at tt and 5.0 um at fast, so the dummy is 5 um. The proxy was not run again at 5 um, and the powerup runs below are its check.

In the powerup bench the signed state difference after calibration averaged as below (`signoff sim signoff/norcab.toml powerup --corner CORNER --samples 10 -j 3`, 2026-12-26, extracted core). The figures before are the CI run of 03:36 UTC, whose table gives magnitudes only. The dummy is a new instance, so every later instance draws its mismatch in another order and a seed is not the same part as before.

| corner | mean before (mV) | largest magnitude before (mV) | seeds off their nearest code before | mean with the dummy (mV) | largest with the dummy (mV) | seeds off their nearest code with the dummy |
|---|---|---|---|---|---|---|
| tt | -0.0554 | 0.209 | 0 | -0.0955 | -0.217 (seed 2) | 0 |
| slow | -0.0445 | 0.174 | 0 | -0.0243 | -0.181 (seed 8) | 1 (seed 8, by 13 uV) |
| fast | -0.1101 | 0.553 | 2 | -0.0283 | 0.447 (seed 8) | 2 (seeds 7 and 8) |

A seed whose difference stays within half an LSB (about 0.22 mV at tt, 0.17 mV at slow and 0.27 mV at fast) ended at the code nearest its balance, which is the best that the 5-bit search with the half unit can give. At tt every seed did so before and after the change, so the mean there is the rounding of those ten draws alone. Its spread for one set of ten seeds is LSB/sqrt(12)/sqrt(10), about 0.04 mV, which the target of 0.05 mV hardly exceeds. At fast two seeds still ended a code off. Each was decided wrong by 0.05 mV or more at a trial after another code, which the proxy with its one code does not cover (Mean residual, attempt 3).

The extraction gives `xdummy` a source area of 11.6 um^2 and a perimeter of 141 um, about the PMOS diffusion of the whole `x` net, so the simulated `x` carries some 10 fF of junction capacitance that is not drawn. It is small against the 5.8 pF Miller capacitor on `x` and the loop's phase margin fell by 0.2 deg at most, to 62.4, 69.6 and 55.8 deg at tt, slow and fast (`signoff sim signoff/norcab.toml loop --corner CORNER`, 2026-12-26, against the CI run). The saturation margin (139.9, 116.1 and 136.5 mV) and the switch drop (13.9, 17.4 and 13.4 mV) stayed as they were.
