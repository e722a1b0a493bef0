# Stalled calibration runs

Two CI runs of 2026-12-25 (started 15:38 and 16:06 UTC) stopped calibration transients with `Timestep too small` in a unit of Q2 (`x301` of the extracted core). In the first, with KLU, it hit the powerup and drift runs of tt seed 7 at 66 us and the nominal drift run at slow at 75 us. In the second, with the default solver, all 33 powerup runs finished, but the drift bench's calibration at the slow corner stopped at 75 us for the nominal run and for seeds 1 and 5.

The drift bench calibrates at 27 C, so its slow case (ss, worst-case passives, 3.0 V, 27 C) is a condition that no powerup run covers, and `signoff sim drift --corner slow` stopped at the same 75 us every time, also with the run extended to 130 us. The cause inside the HBT model is not found.

Two workarounds, together:

- The simulated copy of the extraction turns off the self-heating of every HBT (`selft=0`, `layout/extracted.py`), since the kit's notes name self-heating in stalls at low current and when cold. A unit dissipates under 1 uW, about 10 mK through the card's thermal resistance. With it off, seed 5 at slow finished, and the drift figures moved by at most 0.02 ppm/C (21.84 against 21.85 ppm/C nominal, 38.69 against 38.71 for seed 1).
- When a calibration run of the drift bench stops with a timestep too small, the bench runs it again with a 40 ns and then a 30 ns largest step instead of 50 ns, and says so in its output; a stop in the last one fails the run. With self-heating off, the nominal case and seed 1 at slow still stopped once and finished with 40 ns (signoff sim drift --corner slow --samples 5, 2026-12-25: 21.84, 38.69, 14.48, 19.42, 16.66 and 16.26 ppm/C).

The powerup deck is read by signoff and has no such retry; its 33 runs finished in the second CI run, with self-heating still on.

With the drift bench's calibration run on a 1 us ramp (2026-12-26), the CI run of 02:19 UTC stopped seed 3 at slow in a unit of Q1 (`x102`) with each largest step: at 49.0 us with 50 ns, at 9.5 us with 40 ns and at 20 ns, and also with 50 ns and `itl4=50` or `gmin=1e-11`. Seed 6 at slow stopped with 50 ns and finished with 40 ns. The same deck with a 2 us ramp ran to the end. The bench now tries a 50 ns largest step on the 1 us ramp, then on a 2 us ramp, then a 40 ns step on the 1 us ramp, and says which try finished.

With the 1 MHz clock the CI run of 2026-12-26 (started 11:42 UTC) stopped the drift bench's calibration at slow for seeds 1, 3 and 4 with `Timestep too small` in the same Q1 unit (`x103`), each 0.3 or 3.3 ns after the rising edge that ends the last bracket decision (70, 71 or 72 us). Seed 3 finished on the 2 us ramp, and seeds 1 and 4 stopped in every try, so that run failed. At that edge the first 1 MHz logic returned the mirror to A, closed the auto-zero, ended the strobe and set the final code with the half unit, all at once. The 2 MHz logic had set the code half a cycle after the other three.

Seed 1's stopped deck was run again by hand with two changes of the logic (2026-12-26). With the mirror returned to A half a cycle late, it stopped at the same instant. With the code and the half unit set at the falling edge half a cycle after the others, it ran to the check phase (code 12). The logic now sets the code and the half unit from falling-edge copies, so a new code settles 2.5 us in state A before the release, against 3.0 us before. The CI run that follows is the test of the other seeds.

`make crossings` on the present sources (2026-12-26) stopped the powerup run at ss_cold_high (ss, -40 C, 3.6 V) in the same unit `x103` at 75.5 us, 3 ns after the falling edge that sets the final code and the half unit. Moving the code to the falling edge therefore separates it from the other outputs but does not remove the stall at every crossing. The case is listed in `signoff/pending`.
