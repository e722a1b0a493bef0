# Noise in one decision

A decision compares `vbg` at the auto-zero release with `vbg` at the strobe 3.5 us later, through the preamplifier. Its noise is every uncorrelated term that moves `out` against `ref` between those two instants, added in quadrature. Transients carry no device noise, so the noise bench estimates the figure from `.noise` and kT/C, and `make noisy_seeds` runs the powerup bench with seeded sources of the same size. The row of the project's own holds the estimate to 50 uV, the share that the difference budget gives it.

## Terms

| term | source | weighting |
|---|---|---|
| reference | `.noise` of `vbg` at code 16, state A | 4 sin^2(pi f 3.5 us) and one pole at the preamplifier's bandwidth |
| hold | kT/C of the hold capacitor on `ninv` at the corner's temperature | none |
| input | kT/C of the input capacitor on `inv` | none |
| ref | kT/C of the capacitor on `ref` | divided by the gain at the strobe |
| autozero | `.noise` of `inv` against `ninv` with the auto-zero closed, the switches' spectra taken out | 2 sin^2(pi f 3.5 us) |
| amplify | `.noise` of `out` against `ref` in the open-loop amplifying phase | 2 sin^2(pi f 3.5 us), divided by the gain at the strobe |
| latch | input density of the latch pair in its integration phase | averaged over the window from the clock edge until `op` leaves ground by a tenth of DVDD, divided by the gain at the strobe |

The preamplifier's pole and its gain at the strobe come from its step response at the corner. The bench runs the preamplifier and latch in the set-up of the preamp_az bench (auto-zero, release, a 1 mV step on `vbg`), subtracts a twin without the step so that the slow tail of the release drops out, and takes the pole from the share of the step reached 3.5 us after it. For a flat density d and a pole p the reference term is d times the root of pi p (1 - exp(-2 pi p 3.5 us)).

The preamplifier's own noise is present in both samples, so the weight 4 sin^2 of the double sampling is split between the release and the strobe, and its flicker noise below some 50 kHz cancels. The switches' noise is taken out of the auto-zero spectrum because the kT/C terms stand for it. Inside the auto-zero loop the switch leaves less than kT/C on `inv` (33.8 uV in the bench's auto-zero spectrum against 53.8 uV of kT/C at fast with 2 pF), so the estimate is on the safe side there. The capacitances are read from the operating point, so the bcs capacitors of the fast corner give a little more than the drawn value would.

The reference term alone was the whole estimate up to the second attempt, which is why the earlier figures in the attempts table are lower than the ones below.

## Seeded noise in the powerup bench

`make noisy_seeds` runs the noise bench at fast, which writes `noise_sources.inc`, and then the powerup bench through `runs/noisy.toml` for the nominal case and the ten seeds, with that file added to every run. Each source is a Gaussian trrandom level held for 250 ns, so it is seeded with the run, and it reaches its node through 1% of the node's capacitor and a resistor that gives each step a 25 ns edge. A bare step into the capacitor stopped the transient with a time step too small. The rms of each source is set so that, weighted like the reference term, it gives its own share of the estimate: the reference term and the preamplifier's terms on `inv`, and the hold term on `ninv`. The reference's share is placed on `inv` as well, because the driver's loop would cancel a source on `vbg` itself, and `vbg` reaches a decision only through the input capacitor. Every run's state difference and every failed run go to `runs/noisy_seeds.log`.

## Figures

Noise bench, `signoff sim signoff/norcab.toml noise --corner X --samples 0`, extracted core, 2026-12-26, in uV.

| term | tt, 2 pF | slow, 2 pF | fast, 2 pF | tt, 8 pF | slow, 8 pF | fast, 8 pF |
|---|---|---|---|---|---|---|
| reference | 44.61 | 33.42 | 63.04 | 42.14 | 31.50 | 58.36 |
| hold | 45.47 | 38.22 | 53.78 | 22.75 | 19.12 | 26.91 |
| input | 45.47 | 38.22 | 53.78 | 22.75 | 19.12 | 26.91 |
| ref | 1.44 | 1.11 | 1.97 | 1.29 | 1.00 | 1.74 |
| autozero | 69.35 | 58.19 | 82.27 | 41.70 | 35.45 | 48.67 |
| amplify | 21.10 | 17.50 | 26.07 | 19.57 | 16.35 | 23.91 |
| latch | 10.52 | 7.30 | 14.84 | 9.42 | 6.59 | 13.15 |
| decision noise | 107.21 | 88.23 | 132.03 | 70.87 | 57.38 | 89.28 |

The preamplifier's pole is 68.4, 60.8 and 87.6 kHz at tt, slow and fast with 2 pF, and 61.1, 54.6 and 75.2 kHz with 8 pF. The gain at the strobe rises from 38.6 to 43.6 at fast with 8 pF, because less of a step on `vbg` is lost to the gate capacitance of the pair.

## Attempts

The three attempts are recorded in doc/records/decision_noise_1.md, doc/records/decision_noise_2.md and doc/records/decision_noise_3.md, which the row's `out_of_reach` names.

The core current costs no decision time, but it lowers only the reference term, and the preamplifier's terms are larger. It also needs the core drawn again, so it was left out.

The input and hold capacitors cost no decision time either. The amplifying phase does not see them, since `inv` and `ninv` only hold after the release, so the preamplifier's pole and the strobe stay where they were. The auto-zero loop carries the input capacitor on `out` while it is closed, and its unity gain falls to 0.67 MHz at fast with 4 pF and to 0.405 MHz with 8 pF (preamp_az bench), against 0.96 MHz at ff_hot_low with 2 pF (`runs/crossings.log`), still 7.5 time constants or more in the 3 us auto-zero. The hold time constant stays far above its row (1,317 us at fast with 4 pF, 2,290 us with 8 pF). The input capacitor also loads `vbg`, and that is what costs the loop's phase margin.

With the present deck (no logic supply current) the powerup runs with 8 pF ended on code 15 at tt, slow and fast, 0.227, 0.179 and 0.279 mV apart, against 0.218, 0.173 and 0.262 mV with 2 pF. On the deck that adds the logic's supply current (the main branch's working copy of 2026-12-26), two runs failed. With 8 pF the nominal run at fast stopped at 51 us in an HBT of the core, while the two seeds at fast finished. With 4 pF the nominal run at slow ended on code 15 but 3.67 mV apart: `vbg` fell 13 mV and rose 23 mV at 76 us, with no logic signal changing, and was still 3 mV low when the check phase read it. With 2 pF both runs finished, 0.262 mV apart at fast and 0.173 mV at slow. Neither failure is explained, so the capacitors stay at 2 pF until they are.

The row is missed at every corner: 107.2 uV at tt, 88.2 uV at slow and 132.0 uV at fast with 2 pF, and 70.9, 57.4 and 89.3 uV at best with 8 pF. With 8 pF the preamplifier's sampled noise and the reference's output noise are of the same size. Below 50 uV at fast each term would need about half of its figure with 8 pF. For the auto-zero term that means about four times the capacitance that `out` carries while the auto-zero is closed. Most of it is the input capacitor, which the driver's loop cannot carry, and the rest the load and ref capacitors, which slow the amplifying phase as in the second attempt. For the reference term it means a core at about four times its current, beyond the 35 uA that the supply has to spare.

## Noisy seeds on the present sources

`make noisy_seeds` (2026-12-26, `runs/noisy_seeds.log`) ended seven of the eleven runs at fast on the code of the same seed without noise (CI run), two one code away and seed 3 two codes away (13 against 11, 0.968 mV apart against 0.126 mV) with its bracket passed and `error` low. Seed 8 failed its bracket, and its rerun could not finish before the powerup deck's clock stops. A bracket with one LSB of slack should catch a search two codes off unless its own decisions are disturbed as well, so the noise sources here move the decisions by more than the 130 uV of the estimate, or the same noise moved the search and the bracket alike. Which of the two was not found.
