# Run time of the powerup bench

The first powerup run at tt took about 10 minutes of CPU for 170 us. Without the logic the same analog circuit needs 2,000 time points for 15 us; with the logic it needed 11,900. ngspice lowers trtol to 1 when XSPICE devices are present. Setting `xtrtol=7` cut 15 us from 53 s to 35 s (7,100 points). Trapezoidal integration was 20% faster again but was not taken, because of its ringing on stiff nodes. Clock edges of 20 ns instead of 5 ns and a coarser tstep made no difference.

Second round (hand runs of the tt deck to 30 us, 2026-12-25): without the clock the same 30 us took 20 s instead of 94 s, and with the clock's input buffer replaced by a wire 21 s, so about 60 time points at each clock edge in the kit's buffer cost most of the run. 1 ns clock edges instead of 5 ns saved 17%, a 100 ns largest step 3% more, the default vntol 12%. The deck now uses 1 ns edges, a 50 ns largest step, the default vntol and a clock that stops after 220 cycles (110 us, after done); a whole run at tt went from 5.2 to 3.8 minutes with the same figures (difference 0.1925 mV, code 15). In CI the 33 powerup runs share the 8 cores with the other benches.

Third round (signoff sim powerup and drift at tt, 2026-12-25, wall time of the whole command, which includes signoff's own set-up of a few seconds):

| change | powerup at tt | drift at tt | figures |
|---|---|---|---|
| `clk` and `rst_n` straight into the logic bridge with 8 fF each, first-cut core | 110 s (about 228 s before) | | code 15, 0.1926 mV, 72.308 us, 38.512 uA, 1.06454 V: the same to the last digit |
| 16 and 128 HBT units, 12 and 45 rsil units | 151 s | 175 s | |
| clock stopped after 180 cycles, run to 130 us; drift calibration to 95 us | | | |
| drawn core extracted (750 wiring capacitors), KLU for the transient decks | 130 s with six other runs on the machine | | a 30 us piece of the deck took 32 s of CPU with KLU against 48 s with the default solver |

KLU was taken back out of the powerup deck, and so out of the drift bench's calibration run, after the first CI run with it (2026-12-25, started 15:38 UTC): three of its 66 calibration transients stopped with `Timestep too small` in an HBT of the core (tt seed 7 in both benches at 66 us, and the nominal drift run at slow at 75 us). The same 66 runs with the default solver had all finished the hour before (signoff sim powerup and drift, 10 seeds at each corner). The start-up bench and the settling runs of the loop, noise and supply rejection benches keep KLU, and all of them finished in that CI run.

With the drawn core each time point costs about 10 ms of CPU, and the clock edges still set most of the time points: 0 to 10 us of a powerup run, with the supply ramp and the clock only, takes about 1,850 of the 18,600 points. A 250 ns largest step, 10 ns clock edges or trtol changed the count of a 30 us piece by less than 10%.

Fourth round (signoff sim drift at tt and slow, nominal, 2026-12-25, after the model, logic and flow benches were added and CI was expected near 234 minutes of CPU). The drift bench's calibration run at reltol 1e-4 stopped with `Timestep too small` at 43 us at tt with each of its largest steps (50, 40 and 30 ns), so it stays at 1e-5. KLU in the calibration run gave the same figures to the last digit (tt: code 15, 13.67 ppm/C, 0.0089 mV of draw agreement; slow: 21.84 ppm/C) in 129 s against 142 s with the default solver at tt, a saving of 9%. With three stalls in 66 runs seen before, each of which would cost most of a run again, that was not taken.

The settling transient that gives every static bench its nodeset now stops at 30 us instead of 40 us (start-up ends by 24 us at every corner). The loop bench, which settles six times, went from about 140 to 105 s at slow, and the loop, drift, noise and supply rejection benches gave the same figures to the last printed digit at slow and fast (signoff sim, 2026-12-25).

Fifth round (signoff sim drift at tt, nominal, 2026-12-26, with the bracket in the logic). The drift bench's calibration run was to start from the settled reference with `rst_n` released. An operating point of the whole circuit and its logic from nodesets of the settled fixture (code 16, state A) failed at tt with every largest step (gmin and source stepping, then `Transient op failed`), and so did the same voltages as `.ic` without `uic` (NaN on every node). With `.ic` and `uic` the first time point failed in an HBT of the core, whose inner nodes start at 0 V. The run now powers the reference up on a 1 us ramp with `rst_n` released at 3.0 V, so `rdy` comes about 7 us after the start in place of about 13 us after the end of a 10 us ramp, and it ends when `done` rises (`stop when` in the deck), reading the output over the last microsecond of the check phase. Its calibration transient went from 160 s (to 92 us) to 133 s at tt, with the same code (15) and drift (13.67 ppm/C), and 0.0162 mV of draw agreement. A clock stopped at `done` but a run carried on to a fixed end saved little, since the clock's breakpoints and the bridges still took about 51 time points per cycle after `done` against 78 in an idle cycle before it. A cycle in which an output of the logic changes takes 180 to 330 points, so the decisions themselves set most of the cost.

The logic's current pulse on DVDD (a 1 ns pulse of the flow's charge per cycle at each rising clock edge) cost nothing measurable: 30 us of the calibration deck took 52.1 s of CPU with it and 52.2 s without. A source that drew the charge from the slope of `clk` saved no time either (doc/notes/logic_supply.md).

Sixth round (CI runs of 2026-12-26 from clean clones). With the bracket, the logic's supply current and the ripple bench, the first run (02:19 UTC) took 34 min 38 s; the 33 powerup runs took about 92 minutes of CPU and the 33 drift runs about 97 (from the times of their run folders). Three cuts were recorded:

| cut | effect | taken |
|---|---|---|
| drift calibration on a 1 us ramp, ended by `stop when` at `done` (fifth round) | 160 to 133 s at tt on a loaded machine | yes |
| drift calibration ended when the check phase swaps to state B, the output read in the microsecond before | about 6 us of 80 less a run; drift bench about 97 to 92 minutes in CI | yes |
| 40 us of the drift calibration deck at tt with a clock falling over 499 ns (one set of edge breakpoints a cycle), with the logic pulse on the clock's corners, and with a 100 ns largest step | 75.6, 88.2 and 71.5 s of CPU against 78.5 s: more time points with the 1 fs corners, 9% less with the 100 ns step | no: the largest step changes the numerics that the stalls of doc/notes/calibration_stall.md depend on, for 9% |

The second run (03:36 UTC) took 35 min 20 s and 227.4 min of CPU (README), against aims of 28 min and 185 min, which `signoff/pending` lists.

Seventh round (signoff sim powerup at tt, 2026-12-26, both runs on the same machine at the same load, the landed deck against the 1 MHz clock with the swap and strobe on the falling edge). The run went from 22,508 to 15,266 time points (32% fewer) and from 6.53 to 5.37 minutes of CPU (18% less), with code 15 in both and a state difference of 0.2192 against 0.215 mV. The points left cost more each, since the cheap points of the steps that grow between edges went with the edges, and an edge still takes about 37 points in the 75 ns after it (the clock's corners and the logic's current pulse cut the step to tens of picoseconds). Per microsecond the run takes about 20 points once the clock stops (the 50 ns largest step), 110 while the logic idles and 200 in the search. The clock now stops after 92 us and the run after 105 us, against 95 and 115, because `done` comes 3 to 4 us sooner; the slow run ends at `done` 87.0 us with four rising edges left for the supply current.

Eighth round (2026-12-26, on the logic that sets the code at the falling edge). The tt powerup deck of the CI run started 12:43 UTC, run by hand twice at once on the same machine, took 16,559 time points and 5.51 minutes of CPU with its 50 ns largest step, and 15,532 points and 5.33 minutes with a 100 ns largest step (3% less), with code 16 and 0.2162 against 0.2149 mV. The code's own edge adds about 1,300 points to the 15,266 of the seventh round. The 100 ns step was not taken, for 3%, since the stalls of `doc/notes/calibration_stall.md` depend on the step.

This machine is slower than the one of the earlier CI runs. The landed 2 MHz deck took 6.53 minutes of CPU at tt here (seventh round) against about 2.6 minutes a powerup run in the CI of 03:36 UTC, so CPU times of the two machines do not compare, and the cuts are given as ratios on one machine.
