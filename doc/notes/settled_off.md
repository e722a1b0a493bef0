# Settled-off start-up case with the swap dummy

In the CI run of 2026-12-26 (started 12:43 UTC) the startup bench's settled_off case stopped at its first time point at slow, with `Timestep too small` in a Q1 unit (`x103`). The case starts with AVDD up and every bench net at its own level through `.ic` and `uic`. The switch drivers' nets of the core (`nsw`, `gsw`, `nswb`, `gswb`) were not in that list and started at zero, which the new dummy on `x` (gate on `gsw`) made inconsistent enough to stop the first step. The same deck, run by hand without KLU, stopped the same way.

Fix: the case sets the drivers' nets to their state-A levels as well (`nsw` and `gswb` at AVDD, `gsw` and `nswb` at zero). The hand run of the stopped deck then ran to its end, and `signoff sim signoff/norcab.toml startup --corner CORNER` met every start-up row at tt, slow and fast (2026-12-26): start-up 7.938, 12.619 and 4.784 us, overshoot 1.3208, 1.3023 and 1.2675 V, collectors 1.4126, 1.3571 and 1.3845 V.
