# NORCAB

NORCAB is a self-calibrating Brokaw bandgap reference for the 12-bit ADC of a microcontroller on IHP SG13G2. It runs from AVDD of 3.0 to 3.6 V, takes a 1.2 V DVDD and a 2 MHz clock from the system, and works from -40 to 105 C. At power-up it reads its own core in both states of a swapped PMOS mirror and trims the mirror with a 5-bit current DAC until the two states agree, which removes the mirror mismatch that a one-temperature trim hides. The output drives 10 pF, standing for the ADC's reference buffer.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the reference manual: pins, calibration sequence, electrical characteristics over the corners and the seeds, supply current, the Verilog-A model and its limits, and the main curves.

```
 AVDD 3.0-3.6 V                                              DVDD 1.2 V
   |                                                             |
 [bias] vcp vcn vnb ipre <-pre_en------------------------+   [cal_ctrl] (SystemVerilog)
   |                                                     |      |   ^   ^
 [core] mirror a/b, cascodes, swap switches <-swap-------+--[level_up x9]<- trim[4:0] half swap pre_en az
   |    collector cascodes, Q1a|Q2|Q1b, R1, R2, start-up |      |   |   |
   |  x          da <-[trim_dac]<-trim, half, g          |      |   rdy <-[vbg_detect]<- vbg
 [driver] PMOS output, sink, Miller Cc+Rz --> vbg (10 pF)|      |
                                              vbg --Cin--+-->[preamp]-->[latch]--> cmp
                                                          az (hv switches)  ^ strobe
```

## Results

The figures below come from the CI run of 2026-12-25 from a clean clone (`.ci/run`, started 19:33 UTC), unless a line names another run. The powerup, drift, loop, supply rejection and start-up figures are the same to the last digit as those of the runs of 16:45 and 17:19 UTC, whose circuits were the same. In every transistor bench the core is the drawn layout, extracted by signoff with capacitance only (`build/extracted/core_sim.spice`), and the other blocks are schematics with junction areas and estimated wire loads. The corners are the locked ones: tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, worst-case resistors, capacitors and HBTs) and fast (ff, 3.6 V, 105 C, best case), with DVDD at 1.2, 1.08 and 1.32 V.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| state_difference after calibration (powerup) | at most 1 mV | 0.2178 | 0.1726 | 0.2621 |
| output, typical | 1.0 to 1.15 V | 1.066 |  |  |
| output, every corner | 0.95 to 1.2 V | 1.066 | 1.068 | 1.061 |
| calibration done and output within 0.1% after the ramp (us) | at most 100 us | 72.71 | 74.49 | 70.76 |
| supply current, both supplies, after calibration (uA) | at most 80 uA at tt | 38.13 |  |  |
| drift, box method, -40 to 105 C (ppm/C) | at most 80 ppm/C | 13.67 | 21.84 | 21.37 |
| drift at tt (stretch) | at most 30 ppm/C | 13.67 |  |  |
| output noise at 10 kHz (nV/rtHz), .noise | at most 200 | 112 | 92.79 | 132 |
| supply rejection at 1 kHz (dB) | at least 50 dB | 55.97 | 56.04 | 56.23 |
| loop phase margin (deg) | at least 45 deg | 62.64 | 69.85 | 55.96 |
| preamplifier phase margin in auto-zero (deg) | at least 45 deg | 87.44 | 87.65 | 87.33 |
| start-up time (us) | at most 20 us | 7.915 | 12.6 | 4.745 |
| current left in the start-up injectors (nA) | at most 10 nA | 6.0e-07 | 8.5e-11 | 4.3e-04 |
| Verilog-A model against transistors, -40 to 105 C at the calibrated code (mV) | at most 1 mV | 0.0228 | 0.0094 | 0.0745 |
| failed checks of the logic bench | 0 | 0 | | |
| outputs unknown after reset | 0 | 0 | | |
| violations after detailed routing of the logic | 0 | 0 | | |
| worst slack of the logic at the slow Liberty corner, 5% derate (ns) | at least 0 | 0.3218 | | |
| worst slack of the logic at the fast Liberty corner, 5% derate (ns) | at least 0 | 0.1063 | | |

The logic and flow rows run once, in Icarus and in the stock OpenROAD flow with its own slow and fast Liberty corners.

The supply current leaves out the logic, which runs in d_cosim. The flow's power report gives 5.84 uW for the routed logic at 2 MHz at the typical corner, 4.9 uA from 1.2 V, so the supply current after calibration is about 43.0 uA at tt, an estimate (doc/datasheet.md).

| mismatch row, 10 seeds at each corner | limit | tt | slow | fast |
|---|---|---|---|---|
| state difference (mV) | at most 1 mV | 0.0884 to 0.488 (10) | 0.0784 to 0.467 (10) | 0.0228 to 0.59 (10) |
| drift (ppm/C) | at most 80 ppm/C | 13.6 to 28.5 (10) | 13.6 to 38.7 (10) | 15.3 to 38 (10) |
| draw agreement (mV, own row) | at most 0.2 mV | 0.0067 to 0.011 (10) | 0.0012 to 0.0145 (10) | 0.0115 to 0.0126 (10) |

`noise_core` (the noise row with the core alone drawn, `signoff/core.toml`): 112.2, 92.8 and 131.6 nV/rtHz at tt, slow and fast, at most 200, met on the extracted core. `signoff run signoff/core.toml` ends with SIGNOFF PASS.

Rows of the project's own, from the design review:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| highest output during start-up (V) | at most 1.35 V | 1.319 | 1.301 | 1.266 |
| highest collector, startup bench (V) | at most 1.45 V | 1.411 | 1.356 | 1.383 |
| highest collector, powerup run (V) | at most 1.45 V | 1.416 | 1.356 | 1.388 |
| output movement before the first trial (mV) | at most 0.05 mV | 0.0038 | 0.0043 | 0.0032 |
| hold time constant of the auto-zero difference (us) | at least 100 us | 4984 | 69250 | 772 |
| noise in one decision, estimate from .noise at the preamplifier's measured pole (uV) | at most 50 uV | 44.61 | 33.42 | 63.04 |
| saturation margin (mV) | at least 50 mV | 140 | 116 | 136 |
| swap switch drop (mV) | at most 30 mV | 13.9 | 17.4 | 13.4 |

`decision_noise` is missed at the fast corner and listed in `signoff/pending` with two recorded attempts (doc/notes/decision_noise.md). Its estimate now weights the output noise with the preamplifier's pole measured from its step response at each corner (68.4, 60.8 and 87.6 kHz) in place of the 130 kHz that it assumed before.

The 1 ms supply ramp with DVDD first is too long for CI; `make long` ran it at tt on the schematic of the first cut (`runs/long.log`): with `rst_n` released at AVDD = 3.0 V the code is 15 and the states differ by 0.193 mV. It has not been run on the present core.

### Mismatch seeds

Every seed of the mismatch runs (`scripts/seeds.py` on the CI run): the state difference at the first trial, code 16 with the half unit off, and after calibration, the final code, the drift over -40 to 105 C with that code held, and the output at 27 C.

| corner | seed | difference before (mV) | difference after (mV) | code | drift (ppm/C) | vbg at 27 C (V) |
|---|---|---|---|---|---|---|
| tt | nominal | 0.004 | 0.218 | 15 | 13.7 | 1.0665 |
| tt | 1 | 0.658 | 0.406 | 13 | 26.6 | 1.0732 |
| tt | 2 | 0.516 | 0.149 | 14 | 25.7 | 1.0602 |
| tt | 3 | 2.071 | 0.329 | 10 | 15.5 | 1.0651 |
| tt | 4 | 0.284 | 0.417 | 14 | 28.5 | 1.0594 |
| tt | 5 | 0.792 | 0.143 | 17 | 18.8 | 1.0637 |
| tt | 6 | 0.165 | 0.488 | 14 | 22.3 | 1.0622 |
| tt | 7 | 2.067 | 0.355 | 10 | 25.5 | 1.0725 |
| tt | 8 | 2.177 | 0.088 | 20 | 18.5 | 1.0700 |
| tt | 9 | 1.402 | 0.167 | 12 | 13.6 | 1.0664 |
| tt | 10 | 0.455 | 0.210 | 16 | 19.3 | 1.0700 |
| slow | nominal | 0.003 | 0.173 | 15 | 21.8 | 1.0710 |
| slow | 1 | 0.546 | 0.284 | 13 | 38.7 | 1.0777 |
| slow | 2 | 0.474 | 0.417 | 13 | 14.5 | 1.0648 |
| slow | 3 | 1.803 | 0.416 | 9 | 19.4 | 1.0696 |
| slow | 4 | 0.149 | 0.406 | 14 | 16.7 | 1.0640 |
| slow | 5 | 0.681 | 0.174 | 17 | 16.3 | 1.0683 |
| slow | 6 | 0.124 | 0.392 | 14 | 13.6 | 1.0667 |
| slow | 7 | 1.792 | 0.467 | 9 | 37.3 | 1.0770 |
| slow | 8 | 2.101 | 0.078 | 21 | 28.5 | 1.0746 |
| slow | 9 | 1.267 | 0.321 | 11 | 22.2 | 1.0709 |
| slow | 10 | 0.494 | 0.299 | 16 | 29.6 | 1.0746 |
| fast | nominal | 0.006 | 0.262 | 15 | 21.4 | 1.0642 |
| fast | 1 | 0.778 | 0.023 | 14 | 21.3 | 1.0710 |
| fast | 2 | 0.543 | 0.279 | 15 | 34.9 | 1.0580 |
| fast | 3 | 2.322 | 0.126 | 11 | 23.5 | 1.0629 |
| fast | 4 | 0.461 | 0.402 | 14 | 38.0 | 1.0572 |
| fast | 5 | 0.898 | 0.077 | 17 | 27.3 | 1.0615 |
| fast | 6 | 0.213 | 0.590 | 14 | 31.6 | 1.0599 |
| fast | 7 | 2.330 | 0.114 | 11 | 20.4 | 1.0703 |
| fast | 8 | 2.142 | 0.122 | 19 | 16.1 | 1.0679 |
| fast | 9 | 1.504 | 0.441 | 12 | 21.2 | 1.0642 |
| fast | 10 | 0.366 | 0.056 | 16 | 15.3 | 1.0678 |

| corner | vbg at 27 C, mean of 10 seeds (V) | sigma (mV) | largest drift of 10 seeds (ppm/C) |
|---|---|---|---|
| tt | 1.0663 | 4.98 | 28.5 |
| slow | 1.0708 | 4.98 | 38.7 |
| fast | 1.0641 | 5.00 | 38.0 |

The spread of `vbg` at 27 C over ten seeds at tt is 4.98 mV sigma around 1.0663 V on the extracted core (CI run) and 5.47 mV sigma around 1.0690 V on the schematic (`signoff sim signoff/norcab.toml drift --corner tt --samples 10 --schematic`, 2026-12-25, largest drift 38.7 ppm/C). The two views draw their mismatch in a different order of instances, so their seeds do not pair up. The extracted netlist keeps one instance per unit HBT and rsil unit, 144 and 57, so each keeps its own draw.

![state difference before the search and after calibration](doc/difference.png)

![output against temperature with the code held, nominal and ten seeds](doc/drift.png)

![power-up and calibration at tt](doc/powerup_tt.png)

### Core layout

`layout/core.py` draws the core in 267.1 by 121.8 um (32,534 um^2 by signoff's count). The HBT array holds Q2's 16 units in its two middle columns and Q1's 128 units in eight columns on either side, inside a ring of 56 dummies. R1 and R2 are 12 and 45 rsil units spread over one row with two dummies at each end, and the PMOS row places Ma and Mb as ABBA with their cascodes next to them. The kit's KLayout deck finds no DRC error, LVS matches, and `layout/rules.py` finds no LU.b or wide-metal spacing violation (CI run). The planted layout fault (`tests/faults/layout_short.patch`) is caught by LVS.

![core layout](doc/core_layout.png)

### Crossings

`make crossings` ran the shortest benches at four crossings of the ranges on the extracted core (`runs/crossings.log`, 2026-12-25, started 15:01 UTC, before the HBT self-heating was turned off in the simulated extraction). Every row of those benches is met except `decision_noise`, which is missed at three of the four crossings as at the locked corners. Two unit decks were mended after that run, and the swap switch size after an earlier one (doc/notes/crossings.md).

### Verilog-A model

`model/norcab.va` gives the output from the trim code, the mirror state, AVDD and temperature in the form of the bandgap equations. The model bench fits it at each corner to block runs of core, DAC, bias and output stage over -40 to 105 C (codes 0, 16 and 31 in both states, and 3.0 and 3.6 V), compiles it with OpenVAF and compares it with the transistors at the code of its own calibration search. In the CI run the fit left 12.5, 5.4 and 36.9 uV rms at tt, slow and fast, and the model stood within 0.0228, 0.0094 and 0.0745 mV of the transistors at code 15 with the half unit, at most 1 mV. The planted DAC fault (bit 2 with 16 units) took it to 2.42 to 2.90 mV.

`make model_yield` (`runs/model_yield.log`, model fitted at each corner, seeds from the CI run of 19:33 UTC) calibrated a thousand draws of HBT area, R2/R1 and mirror ratio at the kit's sigmas with the logic's search. No part exceeded 80 ppm/C or 1 mV of state difference at any corner, and mean plus three sigma of the drift was 43.3, 55.1 and 49.5 ppm/C at tt, slow and fast. The model spreads the output at 27 C by 6.14 mV sigma against 4.98 to 5.00 mV over the ten transistor seeds of each corner, and the drift by 7.1 to 10.0 ppm/C sigma against 5.0 to 9.3. Both ratios (1.23, and 1.06 to 1.42) lie inside the 0.73 to 1.65 that ten seeds leave open at 90% confidence, so the two agree as far as ten seeds can tell. The model leaves out the mismatch of every device but the HBTs, the resistor strings and Ma and Mb, and draws no comparator offset or noise, so its state difference is the rounding alone and cannot exceed half an LSB. The state difference that the comparison chain leaves is the powerup bench's and the ripple bench's.

### Calibration logic

`make flow` runs the kit's stock OpenROAD flow on `cal_ctrl` (settings in `flow/`): slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 2 MHz clock with a 5% derate on cells and nets, clock tree clusters of 8, tracks at 0.48 and 0.42 um and fill without decap cells. In the CI run detailed routing left no violation, the worst slack was 0.3218 ns at the slow corner and 0.1063 ns at the fast one (both hold), the core area was 6,363 um^2 in a die of 13,425 um^2, and OpenROAD's report gave 5.84 uW for the logic at the typical corner with an input activity of 0.1, which the datasheet adds to the supply current as 4.9 uA, an estimate.

The logic bench (`benches/logic.py`) runs `tests/logic/cal_ctrl_tb.sv` in Icarus against a behavioural core and comparator that follow the model's equations: 132 calibrations, among them every mismatch from -15.5 to +15.5 LSB in quarter-LSB steps, both signs, `rdy` after the time-out, both rails and a reset in the middle of a search. It found no failure, and the largest residual was 0.5 LSB. The reset test (`tests/logic/cal_ctrl_reset_tb.sv`) holds `rst_n` low with every input unknown and then known, and found no unknown output.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project. All four were caught in the CI run.

| fault | slip | caught by |
|---|---|---|
| `tests/faults/layout_short.patch` | the two Q2 columns of the drawn array take the Q1 collector bus | LVS of the core (`signoff/core.toml`) |
| `tests/faults/vcp_diode_width.patch` | the vcp diode of the bias block typed ten times too wide | `saturation`, -207.4 to -319.7 mV against at least 50 |
| `tests/faults/dac_bit2_weight.patch` | bit 2 of the trim DAC pasted with the sixteen units of bit 4 | `model_agreement`, 2.42 to 2.90 mV against at most 1 |
| `tests/faults/logic_half_late.patch` | the half unit switched on with `done` instead of the check phase | `logic_bench`, 2442 failed checks |

## Interface

| pin | direction | supply | function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | reference, DAC, bias, driver, level shifters |
| dvdd | supply | 1.08 to 1.32 V | preamplifier, latch, detector, logic |
| vss | ground | | common ground |
| clk | input | dvdd | 2 MHz calibration clock |
| rst_n | input | dvdd | active-low reset of the calibration logic |
| vbg | output | avdd | reference output, 10 pF load |
| done | output | dvdd | calibration finished, code held |
| error | output | dvdd | no `rdy` within 256 cycles, the bracket after the search failed twice, or a final code of 0 or 31 |

`rst_n` must stay low until AVDD has reached 3.0 V. A release during a slow supply ramp can run the search on a core without headroom and keep a wrong code: in the 1 ms ramp with `rst_n` released at 1 us (`make long`, tt, schematic, `runs/long.log`) the search ran with AVDD near 1.8 V and ended at code 0 with `error` high, while the same ramp with `rst_n` released at 3.0 V ended at code 15 with 0.193 mV between the states.

The calibration waits for `rdy` (vbg above 0.73 to 0.85 V), then 20 cycles, then searches the five bits MSB first. Each bit is tried with the preamplifier in auto-zero in state A, then the mirror swaps to state B and the latch decides. Two more decisions then bracket the final code with one LSB of slack (the code minus one must read low and the code plus two high); a failed bracket runs the search once more, and a second one sets `error`. After the bracket the half unit is switched on, the final code is held 6 cycles in A, 6 in B and 6 in A again (the check phase the powerup bench reads), and `done` rises 72.5 us after `rdy`, or 125 us with a rerun (phase table in the datasheet). DONE_TIMES

The kit's HBT and resistor mismatch gives `vbg` a spread of about 5 mV sigma at 27 C, mostly PTAT, which the mirror swap does not see. Q2 has 16 unit npn13G2 instances and Q1 has 128, and R1 and R2 are strings of 12 and 45 rsil units, each its own instance, so that this tilt stays near 3 mV per sigma over the temperature range (doc/notes/hbt_array.md). The row `drift_mismatch` holds the drift of ten seeds at every corner.

## Building and testing

Two commands do all the set-up on a fresh machine with the IHP SG13G2 kit in `$PDK_ROOT`:

- `make sim` builds the logic, draws and extracts the core, and runs the main job, the power-up and calibration at the typical corner, printing the final code, the output, the state difference and the time to `done`.
- `make test` runs the unit tests (pytest), draws and extracts the core (`make layout`), measures the rule script's two kit rules on it (`make rules`), runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

`make layout` draws the core with `layout/core.py` into `build/gds/core.gds`, building the kit's MOS PCells under KLayout on the way, extracts it with `signoff extract` and writes the copy that every bench simulates (`build/extracted/core_sim.spice`, signoff's extraction without the shorted dummy devices and with the HBTs' self-heating off, see `doc/notes/extracted_dummies.md` and `doc/notes/calibration_stall.md`). `make rules` runs `layout/rules.py` on the core for LU.b and the wide-metal spacing rules.

Other make targets:

- `make flow` runs the kit's stock OpenROAD flow on `cal_ctrl` (`flow/`) into `build/flow` and prints the flow bench's figures.
- `make model` compiles `model/norcab.va` with OpenVAF into `build/model/norcab.osdi`.

Runs too long for CI are make targets whose record, failures too, is committed:

- `make long` runs the 1 ms supply ramps with DVDD first (`runs/long.toml`, about 35 minutes at tt) into `runs/long.log`.
- `make crossings` runs each block's shortest bench at four crossings of the ranges (`runs/crossings.toml`) into `runs/crossings.log`.
- `make dac_transfer` runs the state difference at every trim code at tt (`runs/dac.toml`) into `runs/dac_transfer.log`.
- `make model_yield SEEDS=FOLDER` runs the model bench at each corner and draws a thousand parts through the fitted model, beside the drift seeds of the signoff run in FOLDER (`runs/model_yield.log`).

`python3 scripts/plots.py SPEC LABEL` draws the datasheet plots in `doc/` from the waveforms of a `signoff run`, `python3 scripts/datasheet.py SPEC LABEL` writes the datasheet's tables from its figures, and `python3 scripts/seeds.py SPEC` prints the table of seeds below. `make layout_plot` draws `doc/core_layout.png`.

`.ci/run` installs the Python packages (pytest, numpy, scipy, matplotlib and gdstk from PyPI), calls `make test` and prints its wall time and the CPU time of everything it ran. It fails on SIGNOFF FAIL or SIGNOFF ERROR.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, OpenVAF, OpenROAD with its flow scripts in `$FLOW_HOME` and Yosys with read_slang, KLayout with its Python module (`$PYTHON_EXE`), Magic and netgen for signoff's extraction, and the kit. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

### Run time of CI

The CI run that the tables quote (2026-12-25, started 19:33 UTC from a clean clone, empty HOME, 8 cores) took 30 minutes 2 seconds from start to end, of which `make test` took 1801 s. Its last lines were SIGNOFF PASS for `signoff/core.toml` and SIGNOFF OPEN for `signoff/norcab.toml`. The CPU time of everything it ran was 199.5 minutes (user and system, from `times` in `.ci/run`), so a machine of 2 cores would need at least 100 minutes. The settling transients of the static benches were then cut from 40 to 30 us, which took the loop bench from about 140 to 105 s, and a second clean-clone run (started 20:25 UTC) gave the same figures and verdicts in 30 minutes 22 seconds with 206.2 minutes of CPU. A third run (started 21:00 UTC, from a clone in /tmp with no lock beside it, after one change to the fixture that left the model bench's figures the same) took 29 minutes 56 seconds with 202.1 minutes of CPU and gave the same verdicts. The spread between the runs is larger than the cut, so neither aim holds with margin, which `signoff/pending` lists. The 66 calibration transients of the powerup and drift benches take most of the time (85 and 100 minutes of CPU when their seeds were run alone with `signoff sim` earlier that day). Two ways to cut the drift bench were tried and not taken (doc/notes/powerup_runtime.md).

## Layout of the sources

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block (the unit HBTs and rsil units of `core.spice` are typed out by `scripts/core_array.py`), and the top level `norcab.spice` with the logic link `cal_ctrl.spice` |
| `rtl/cal_ctrl.sv` | calibration logic |
| `model/norcab.va` | Verilog-A model of the output against code, state, supply and temperature |
| `flow/` | settings, constraints and hooks of the stock OpenROAD flow for `cal_ctrl` |
| `layout/` | `core.py` (the core drawn with gdstk), `rules.py` (LU.b and wide-metal spacing), `extracted.py` (the simulated copy of the extraction), `plot.py`, and `extract.toml` for `signoff extract` |
| `benches/` | sign-off benches (plain decks and command benches), hand-run unit decks and their copies for the crossings in `benches/unit/` |
| `norcab/` | measurement code (loop gain, box drift, settling, averaging, saturation margin, DAC linearity, step pole, decision noise), the model's equations, fit and search, the flow's report parsing, ngspice runs and device look-up for command benches, the static reference fixture |
| `scripts/gmid.py` | gm/ID tables of the kit's hv and lv MOS, written to `sizing/` (generated files) |
| `scripts/core_ratio.py` | R2/R1 study on the full HBT model at the final array, written to `doc/core_ratio_table.md` |
| `scripts/plots.py`, `scripts/datasheet.py`, `scripts/seeds.py` | datasheet plots, the datasheet's tables and the table of seeds from a signoff run |
| `scripts/model_yield.py` | a thousand mismatch draws through the fitted model, beside the transistor seeds |
| `runs/` | configurations and records of the runs outside CI (`make long`, `make crossings`, `make dac_transfer`, `make model_yield`) |
| `signoff/` | sign-off configurations (`norcab.toml`, `core.toml`), the copied lock, the pending list |
| `mk/` | make rules of the logic, the layout, the crossings, the flow, the DAC transfer and the model |
| `tests/` | unit tests; inputs written for them in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes and plots |
