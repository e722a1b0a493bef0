# Stalled calibration runs

Two CI runs of 2026-12-25 (started 15:38 and 16:07 UTC) stopped calibration transients with `Timestep too small` in a unit of Q2 (`x301` of the extracted core). In the first, with KLU, it hit the powerup and drift runs of tt seed 7 at 66 us and the nominal drift run at slow at 75 us. In the second, with the default solver, all 33 powerup runs finished, but the drift bench's calibration at the slow corner stopped at 75 us for the nominal run and for seeds 1 and 5.

The drift bench calibrates at 27 C, so its slow case (ss, worst-case passives, 3.0 V, 27 C) is a condition that no powerup run covers, and `signoff sim drift --corner slow` stopped at the same 75 us every time, also with the run extended to 130 us. The cause inside the HBT model is not found.

Workaround: when the calibration run of the drift bench stops with a timestep too small, the bench runs it once more with a 40 ns largest step instead of 50 ns, and says so in its output. With it, the nominal slow case finished at 21.85 ppm/C, the figure of the runs before the swap switch change (signoff sim drift --corner slow --samples 5, 2026-12-25). A second stop still fails the run. The powerup deck is read by signoff and has no such retry; its 33 runs finished in the second CI run.
