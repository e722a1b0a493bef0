# Offset of the comparison chain

A decision reads `vbg` through the auto-zeroed preamplifier and the latch. The latch's own offset reaches the input divided by the preamplifier's gain at the strobe, which is 34 to 45 over the corners and seeds. The preamp_az bench strobes the latch once, long after the release, and reads only `out` minus `ref`, so until this change no bench measured the latch's share. The `chain_offset` bench measures the two together, and the row `chain_offset` holds every seed to 100 uV at the input.

## Bench

`benches/chain_offset.sp` runs the preamplifier, the latch and the `az` level_up in the timing of the logic. The auto-zero is released at 6 us and every 7 us after that, `vbg` steps 0.5 us after the release (the swap), the strobe follows 3.5 us after the release for 0.5 us, and the auto-zero closes again for 3 us, as in the logic's sequence. The latch runs from the same DVDD as the preamplifier.

The step of each decision comes from a successive approximation inside the one transient. After each strobe a behavioural current moves the node `acc`, which sets the step, by 100 uV for the first decision and half as far for each later one, upwards when `cmp` was high. Six decisions cover plus or minus 200 uV and leave a bracket of plus or minus 3.1 uV. `benches/chain_offset_post.py` takes the highest step that the latch read as below its trip point and the lowest read as above it, and prints the middle of that bracket. A trip point outside the search, two decisions that contradict each other, or a latch that has not resolved 400 ns after the strobe fails the run.

| figure | meaning |
|---|---|
| `decision_offset_uv` | magnitude of the step on `vbg` that the chain reads as zero (uV), judged by the row |
| `decision_offset_signed_uv` | the same with its sign, positive when `vbg` in state B must be higher |
| `bracket_uv` | half the width of the bracket that the search left (uV) |
| `gain_strobe` | slope of `out` minus `ref` at the strobe instant against the step, from a line through the six decisions |
| `latch_trip_mv` | `out` minus `ref` at the strobe instant at the trip point, which is the latch's offset at its own input (mV) |
| `resolve_ns` | slowest time from the strobe until `op` and `on` lie half of DVDD apart (ns) |

The decisions need `reltol=1e-4`. With `reltol=3e-4` the nominal figure at fast moved to -33.6 uV against 18.0 uV with `reltol=1e-5` and 10 ns steps, and with `1e-3` every decision went one way. With `reltol=1e-4`, `abstol=1e-12`, `vntol=1e-6` and steps of up to 200 ns the nominal figure stayed inside the bracket of the tight run (21.7 against 22.0 uV at tt, 15.5 against 18.0 uV at fast, original latch, schematic). Each run takes about 3.6 s of CPU, of which about 2 s is loading the kit.

## Cause

The original latch tripped at -4.6 to +3.5 mV at its own input over the ten seeds at tt (2.79 mV sigma) and at up to 5 mV at fast. Over the gain at the strobe the chain's offset was -78 to +165 uV at tt and -65 to +109 uV at slow, and at fast two seeds lay outside the search of plus or minus 200 uV.

Hand runs of the nominal deck with a source in series with one gate gave each device's share of the trip point (schematic, the copies were not kept). With the original sizes the input pair came through one to one and the cross-coupled PMOS at 0.26 of its own offset at tt. The kit draws 2.2 mV um of threshold per lv PMOS and 3.9 mV um per lv NMOS, so the 8/0.5 um input devices gave 1.6 mV of pair offset and the 2/0.13 um cross-coupled PMOS another 1.6 mV at the input. The cross-coupled devices cannot simply be made larger. Longer ones let `op` and `on` rise to the NMOS threshold before the PMOS pair has decided, and the NMOS pair then passed its own offset through at 0.4 to 1.2 of its size. With only the input pair enlarged (32/1 um) the fast corner was still poor, because the cross-coupled NMOS came through at 0.11 and the reset switches of `p1` and `p2` at 0.07, about 1.2 and 1.4 mV at the input.

The fix raises the gain of the input pair before regeneration. A weak tail sets about 6 uA, so the input pair runs in weak inversion (gm/ID about 23), and the difference that it builds on `p1` and `p2` before the cross-coupled pairs take over is several times the old one. The cross-coupled pairs stay short, so the PMOS pair still decides. In a hand run of the kept sizes at fast the cross-coupled PMOS and NMOS came through at 0.13 each and the reset switches of `op` and `on` at 0.04. The run with a source on the reset switch of `p1` stopped on a time step too small, so that share is not known for the kept sizes.

| device | before | after |
|---|---|---|
| tail `xmtail` | 2/0.13 um | 0.5/2 um |
| input pair `xmin1`, `xmin2` | 8/0.5 um | 32/1 um, 8 fingers |
| cross-coupled PMOS `xmxp1`, `xmxp2` | 2/0.13 um | 4/0.13 um |
| cross-coupled NMOS `xmxn1`, `xmxn2` | 1/0.13 um | 2/0.13 um |

The latch now resolves 11 to 29 ns after the strobe, against the 500 ns that the strobe lasts.

## Results

Ten seeds at each corner, `signoff sim signoff/norcab.toml chain_offset --corner X --samples 10 -j 2`, schematic (the bench holds no core), 2026-12-26 on the present sources for "after". The trip point is given at the latch's input, the offset at the chain's input. The thirty seeds took 108.7 s of CPU (user and system time of the three `signoff sim` runs, from `time`).

| corner | offset before (uV) | offset after (uV) | latch trip before (mV) | latch trip after (mV) | gain at the strobe after |
|---|---|---|---|---|---|
| tt | -77.9 to 165.3 | -3.1 to 84.2 | -4.63 to 3.52 (2.79 sigma) | -1.27 to 0.85 (0.70 sigma) | 34.1 to 42.6 |
| slow | -65.4 to 109.2 | -9.3 to 71.7 | -4.12 to 3.49 (2.19 sigma) | -1.36 to 1.06 (0.77 sigma) | 38.6 to 45.1 |
| fast | -102.9 to 140.4, two seeds beyond 200 | -15.5 to 96.7 | -4.97 to 4.56, eight seeds | -1.26 to 1.18 (0.90 sigma) | 34.5 to 35.8 |

The row is met at every corner, with the least margin at fast (seed 2, 96.7 uV against 100 with a bracket of 3.1 uV). That seed also has the largest share of the preamplifier itself, 49 to 60 uV over the corners (`out` minus `ref` at the strobe at zero step over the gain), so the latch's share there is 23 to 37 uV.

Sizes tried on the way, ten seeds each, largest offset in uV:

| change from the original latch | tt | slow | fast |
|---|---|---|---|
| input 16/1 um, cross-coupled 4/0.5 and 2/0.5 um | 121.7 | | |
| input 16/1 um, cross-coupled 8/1 and 4/1 um | 134.1 | | |
| input 32/1 um, cross-coupled 4/0.13 and 2/0.13 um | 102.9 | 71.7 | 171.6 |
| the same with a 0.5/1 um tail | 90.4 | 71.7 | 102.9 |
| the same with a 0.5/2 um tail (kept) | 84.2 | 71.7 | 96.7 |

Another draw of ten seeds at fast (`--seed 2`) also met the row, with 96.7 uV at worst, but its latch trips spread further (-2.7 to +1.9 mV, 1.49 mV sigma), so the margin beyond the row's own seeds is small. In the hand runs at fast the cross-coupled NMOS and the reset switches of `op` and `on` now carry most of the latch's offset, and the width and length mismatch of the 0.13 um devices, which the hand runs left out, adds to it. Reset switches of 1/0.26 um changed neither draw.

## Other benches

The new latch loads `out` and `ref` with a larger input pair, so the gain at the strobe falls by about 3%, and the hold time constant falls while staying far above its row of 100 us. Schematic preamplifier and latch, `signoff sim signoff/norcab.toml preamp_az --corner X`, before from the CI run of 2026-12-26:

| corner | phase margin (deg) | decision offset (uV) | hold time constant (us) |
|---|---|---|---|
| tt | 87.82 (87.76) | 16.42 (17.6) | 3662 (4892) |
| slow | 87.96 (87.91) | 17.36 (18.8) | 59310 (65711) |
| fast | 87.76 (87.70) | 21.26 (20.8) | 534 (730) |

The noise bench's latch run stopped 10 ns after its strobe and rejected a window of 10 ns or more, which the slower integration of the new latch exceeds at slow (16.7 ns). The run now lasts 100 ns with 10 ps steps and accepts windows below 80 ns. The latch term falls because the input pair integrates longer and at a higher gm/ID. Extracted core, `signoff sim signoff/norcab.toml noise --corner X`, before from the CI run of 2026-12-26 and the decision noise note:

| corner | output noise at 10 kHz (nV/rtHz) | latch term (uV) | decision noise (uV) |
|---|---|---|---|
| tt | 112.2 (112) | 3.99 (10.52) | 103.9 (105.5) |
| slow | 92.79 (92.79) | 2.88 (7.30) | 85.7 (86.8) |
| fast | 131.6 (132) | 5.93 (14.84) | 127.3 (129.7) |

The powerup bench at tt (`signoff sim signoff/norcab.toml powerup --corner tt --samples 0`, extracted core) still ends on code 15 with the states 0.2192 mV apart, `error` low, calibration done and the output settled 77.76 us after the ramp, and 47.03 uA of supply current, as in the CI run. At slow and fast it ends on code 15 with 0.1727 and 0.2690 mV, settled 79.51 and 75.87 us after the ramp, against 0.1728 and 0.2692 mV in the CI run. The mismatch runs of the powerup, drift and ripple benches were not repeated, so the row on the mean of the signed state difference has not seen the new latch.
