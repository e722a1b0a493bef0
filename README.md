# NORCAB

NORCAB is a self-calibrating Brokaw bandgap reference for the 12-bit ADC of a microcontroller on IHP SG13G2. It runs from AVDD of 3.0 to 3.6 V, takes a 1.2 V DVDD and a 1 MHz clock from the system, and works from -40 to 105 C. At power-up it reads its own core in both states of a swapped PMOS mirror and trims the mirror with a 5-bit current DAC until the two states agree, which removes the mirror mismatch that a one-temperature trim hides. The output drives 10 pF, standing for the ADC's reference buffer.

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

The figures below come from the CI run of 2026-12-26 from a clean clone (`.ci/run`, started 12:43 UTC), unless a line names another run. That run ended with SIGNOFF PASS for `signoff/core.toml` and SIGNOFF FAIL for `signoff/norcab.toml`, because the startup bench's settled-off case stopped at its first time point at slow (doc/notes/settled_off.md). Every other row was met or listed in `signoff/pending`, and every planted fault was caught. The start-up rows below come from `signoff sim signoff/norcab.toml startup` on the mended bench. In every transistor bench the core is the drawn layout, extracted by signoff with capacitance only (`build/extracted/core_sim.spice`), and the other blocks are schematics with junction areas and estimated wire loads. The corners are the locked ones: tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, worst-case resistors, capacitors and HBTs) and fast (ff, 3.6 V, 105 C, best case), with DVDD at 1.2, 1.08 and 1.32 V. The datasheet holds every row with its limit, worst case and seeds.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| state_difference after calibration (powerup) | at most 1 mV | 0.2162 | 0.1749 | 0.2403 |
| output, typical | 1.0 to 1.15 V | 1.066 |  |  |
| output, every corner | 0.95 to 1.2 V | 1.066 | 1.068 | 1.061 |
| calibration done and output within 0.1% after the ramp (us) | at most 100 us | 75.79 | 77.52 | 73.88 |
| supply current, both supplies, after calibration, logic drawn (uA) | at most 80 uA at tt | 43.08 |  |  |
| drift, box method, -40 to 105 C (ppm/C) | at most 80 ppm/C | 13.99 | 21.44 | 21.75 |
| drift at tt (stretch) | at most 30 ppm/C | 13.99 |  |  |
| output noise at 10 kHz (nV/rtHz), .noise | at most 200 | 112.2 | 92.8 | 131.6 |
| supply rejection at 1 kHz (dB) | at least 50 dB | 55.96 | 56.03 | 56.22 |
| loop phase margin (deg) | at least 45 deg | 62.44 | 69.62 | 55.78 |
| preamplifier phase margin in auto-zero (deg) | at least 45 deg | 87.82 | 87.96 | 87.76 |
| start-up time (us), signoff sim after the bench fix | at most 20 us | 7.938 | 12.62 | 4.784 |
| current left in the start-up injectors (nA), the same | at most 10 nA | 6.0e-07 | 8.5e-11 | 4.3e-04 |
| Verilog-A model against transistors, -40 to 105 C at the calibrated code (mV) | at most 1 mV | 0.0229 | 0.0093 | 0.0746 |
| failed checks of the logic bench (three duty cycles) | 0 | 0 | | |
| outputs unknown after reset | 0 | 0 | | |
| violations after detailed routing of the logic | 0 | 0 | | |
| worst slack of the logic at the slow Liberty corner, 5% derate (ns) | at least 0 | 0.326 | | |
| worst slack of the logic at the fast Liberty corner, 5% derate (ns) | at least 0 | 0.107 | | |

The logic and flow rows run once, in Icarus and in the stock OpenROAD flow with its own slow and fast Liberty corners.

The powerup bench draws the logic's current from DVDD as a pulse at each rising clock edge, 4.782 pC a cycle from the flow's power report (5.74 uW at 1 MHz at the typical corner), so the supply current includes the logic with the clock running.

| mismatch row, 10 seeds at each corner | limit | tt | slow | fast |
|---|---|---|---|---|
| state difference (mV) | at most 1 mV | 0.0451 to 0.2367 | 0.0023 to 0.187 | 0.0449 to 0.2401 |
| mean of the signed state difference (mV, own row) | -0.12 to 0.12 mV | -0.0143 | +0.0039 | -0.0591 |
| chain offset, preamplifier and latch (uV, own row) | at most 100 uV | 3.07 to 84.18 | 3.08 to 71.70 | 3.08 to 96.66 |
| drift (ppm/C) | at most 80 ppm/C | 14.43 to 38.43 | 14.12 to 53.41 | 17.51 to 44.86 |
| draw agreement (mV, own row) | at most 0.2 mV | 0.0149 to 0.0214 | 0.0315 to 0.0477 | 0.0014 to 0.0087 |

`noise_core` (the noise row with the core alone drawn, `signoff/core.toml`): 112.2, 92.8 and 131.6 nV/rtHz at tt, slow and fast, at most 200, met on the extracted core. `signoff run signoff/core.toml` ends with SIGNOFF PASS.

Rows of the project's own, from the design review:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| highest output during start-up (V), signoff sim after the bench fix | at most 1.35 V | 1.321 | 1.302 | 1.268 |
| highest collector, startup bench (V), the same | at most 1.45 V | 1.413 | 1.357 | 1.385 |
| highest collector, powerup run (V) | at most 1.45 V | 1.418 | 1.362 | 1.390 |
| output movement over the auto-zero phase before the first release (mV) | at most 0.05 mV | 0.0038 | 0.0040 | 0.0031 |
| hold time constant of the auto-zero difference (us) | at least 100 us | 3662 | 59310 | 534 |
| decision offset of the preamplifier at the strobe, input-referred (uV) | at most 100 uV | 16.4 | 17.4 | 21.3 |
| noise in one decision, every term in quadrature, estimate (uV) | at most 50 uV | 103.9 | 85.7 | 127.3 |
| largest state difference with `error` low under AVDD ripple and step (mV) | at most 1 mV, at fast | | | 0.850 |
| saturation margin (mV) | at least 50 mV | 139.9 | 116.1 | 136.5 |
| swap switch drop (mV) | at most 30 mV | 13.9 | 17.4 | 13.4 |

`decision_noise` is missed at every corner and stands as out of reach after three recorded attempts (doc/records/decision_noise_1.md to decision_noise_3.md), listed in `signoff/pending`. Its estimate is the sum in quadrature of the reference's output noise, kT/C on the hold, input and ref capacitors, the preamplifier's sampled noise and the latch's noise, and the preamplifier's sampled noise and kT/C are the largest terms (doc/notes/decision_noise.md).

The mean of the signed state difference misses the aim of 0.05 mV at fast (-0.059 mV) and stands with three records (doc/records/residual_mean_1.md to _3.md) in `signoff/pending`. Each seed ends at the code nearest its balance or one code off, so the mean of ten seeds scatters by about 0.04 mV even with no offset in the chain. The ripple bench's sine now falls on the third harmonic of the 7 us decision (428.6 kHz) and ends one code off, 0.850 mV apart, within the 1 mV row but with little margin.

The 1 ms supply ramp with DVDD first is too long for CI. `make long` ran it at tt on the schematic (`runs/long.log`, 2026-12-26, on the 2 MHz logic and the latch before this release; not run again on the present sources): with `rst_n` released at AVDD = 3.0 V the code is 15 and the states differ by 0.221 mV, and with `rst_n` released at 1 us the search ends at code 0 with `error` high.

`make noisy_seeds` ran the powerup bench at fast with seeded noise sources of the decision-noise terms on `inv` and `ninv` (`runs/noisy_seeds.log`, 2026-12-26, on the 2 MHz logic and the latch before this release; not run again on the present sources). Ten of the eleven runs ended with `error` low and states 0.032 to 0.968 mV apart, within the 1 mV row, against 0.052 to 0.553 mV without the noise sources (CI run). Seven runs ended on their noiseless code, two one code away, and seed 3 two codes away (code 13 against 11, 0.968 mV against 0.126 mV) with its bracket passed, which one LSB of slack should not let through without noise in the bracket's own decisions. Seed 8 failed its bracket and started the rerun, which the deck's clock, stopped after 95 us, could not finish, so the bench recorded no figures for it. The noise also reaches the averages that the post reads, so the state difference before the search reads 0.05 mV in place of 0.006 mV for the nominal run.

### Mismatch seeds

The datasheet's seed table gives every seed of the CI run: the state difference at the first trial and after calibration with its sign, the final code, the drift with that code held, the output at 27 C, and the chain offset of each seed of the chain_offset bench. After calibration the largest difference is 0.237 mV at tt, 0.187 mV at slow and 0.240 mV at fast, against 0.209, 0.174 and 0.553 mV in the CI run of 03:36 UTC before the swap dummy, the new latch and the 1 MHz clock, and no seed ends more than one code from its balance. The output at 27 C spreads by about 5 mV sigma over the ten seeds of each corner, mostly PTAT, which the mirror swap does not see.

![state difference before the search and after calibration](doc/difference.png)

![output against temperature with the code held, nominal and ten seeds](doc/drift.png)

![power-up and calibration at tt](doc/powerup_tt.png)

### Core layout

`layout/core.py` draws the core in 267.1 by 121.8 um (32,534 um^2 by signoff's count). The HBT array holds Q2's 16 units in its two middle columns and Q1's 128 units in eight columns on either side, inside a ring of 56 dummies. R1 and R2 are 12 and 45 rsil units spread over one row with two dummies at each end, and the PMOS row places Ma and Mb as ABBA with their cascodes next to them. The kit's KLayout deck finds no DRC error, LVS matches, and `layout/rules.py` finds no LU.b or wide-metal spacing violation (CI run). The planted layout fault (`tests/faults/layout_short.patch`) is caught by LVS.

![core layout](doc/core_layout.png)

### Crossings

`make crossings` ran the shortest benches, the chain_offset bench and the powerup bench at four crossings of the ranges on the extracted core (`runs/crossings.log`, 2026-12-26, present sources). At ss_cold_high (ss, -40 C, 3.6 V) the powerup run stopped with a timestep too small in Q1 unit x103 at 75.5 us, at the falling edge that sets the final code, so its rows have no figure there, which `signoff/pending` lists (doc/notes/calibration_stall.md). Every other row of those benches is met, except `decision_noise` (86.3, 126.5, 93.7 and 116.9 uV at ss_cold_high, ff_hot_low, ss_cold_low_bcs and ff_hot_high_wcs), which is missed at the locked corners too. The chain offset reads 21.8, 21.8, 34.3 and 15.5 uV there on the nominal draw.

### Verilog-A model

`model/norcab.va` gives the output from the trim code, the mirror state, AVDD and temperature in the form of the bandgap equations. The model bench fits it at each corner to block runs of core, DAC, bias and output stage over -40 to 105 C (codes 0, 16 and 31 in both states, and 3.0 and 3.6 V), compiles it with OpenVAF and compares it with the transistors at the code of its own calibration search. In the CI run the fit left 12.5, 5.4 and 36.9 uV rms at tt, slow and fast, and the model stood within 0.0229, 0.0093 and 0.0746 mV of the transistors at code 15 with the half unit, at most 1 mV. The planted DAC fault (bit 2 with 16 units) took it to 2.42 to 2.90 mV.

`make model_yield` (`runs/model_yield.log`, model fitted at each corner, seeds from the CI run of 19:33 UTC) calibrated a thousand draws of HBT area, R2/R1 and mirror ratio at the kit's sigmas with the logic's search. No part exceeded 80 ppm/C or 1 mV of state difference at any corner, and mean plus three sigma of the drift was 43.3, 55.1 and 49.5 ppm/C at tt, slow and fast. The model spreads the output at 27 C by 6.14 mV sigma against 4.98 to 5.00 mV over the ten transistor seeds of each corner, and the drift by 7.1 to 10.0 ppm/C sigma against 5.0 to 9.3. Both ratios (1.23, and 1.06 to 1.42) lie inside the 0.73 to 1.65 that ten seeds leave open at 90% confidence, so the two agree as far as ten seeds can tell. The model leaves out the mismatch of every device but the HBTs, the resistor strings and Ma and Mb, and draws no comparator offset or noise, so its state difference is the rounding alone and cannot exceed half an LSB. Its search has no bracket, which a search without comparator offset or noise always passes. The state difference that the comparison chain leaves is the powerup bench's and the ripple bench's.

### Calibration logic

`make flow` runs the kit's stock OpenROAD flow on `cal_ctrl` (settings in `flow/`): slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 1 MHz clock from the SDC with a 5% derate on cells and nets, `cmp` timed from the falling edge that raises the strobe, clock tree clusters of 8, tracks at 0.48 and 0.42 um and fill without decap cells. In the CI run detailed routing left no violation, the worst slack was 0.326 ns at the slow corner and 0.107 ns at the fast one (both hold), the core area was 8,491 um^2 in a die of 16,671 um^2, and OpenROAD's report gave 5.74 uW for the logic at the typical corner with an input activity of 0.1, 4.782 pC a cycle. The state register is kept out of yosys's FSM recoding so that the decode of the unused encodings stays (doc/notes/cal_ctrl.md).

The logic bench (`benches/logic.py`) runs `tests/logic/cal_ctrl_tb.sv` in Icarus against a behavioural core and comparator that follow the model's equations, at 50, 40 and 60% clock duty, and checks every output in both halves of every cycle. Each duty runs 551 calibrations, among them every mismatch from -15.5 to +15.5 LSB in quarter-LSB steps, balance points on and near every code boundary from code 0 to 31, 305 searches with one decision flipped by the bench's comparator (194 of them rerun, as a search that ends two or more LSB off must), searches with flips in both passes (3 end with `error`), 4 forced unused state encodings (all 4 start a new calibration), `rdy` after the time-out, both rails and a reset in the middle of a search. In the CI run it found no failure, the largest residual was 0.5 LSB, and `rdy` to `done` took 70.15 us for one search and 119.15 us with a rerun. The reset test (`tests/logic/cal_ctrl_reset_tb.sv`) holds `rst_n` low with every input unknown and then known, samples both halves of every cycle through a calibration and the time-out, and found no unknown output.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project. All four were caught in the CI run of 12:43 UTC.

| fault | slip | caught by |
|---|---|---|
| `tests/faults/layout_short.patch` | the two Q2 columns of the drawn array take the Q1 collector bus | LVS of the core (`signoff/core.toml`) |
| `tests/faults/vcp_diode_width.patch` | the vcp diode of the bias block typed ten times too wide | `saturation`, -207.4 to -319.7 mV against at least 50 |
| `tests/faults/dac_bit2_weight.patch` | bit 2 of the trim DAC pasted with the sixteen units of bit 4 | `model_agreement`, 2.42 to 2.90 mV against at most 1 |
| `tests/faults/logic_half_late.patch` | the half unit switched on with `done` instead of the check phase | `logic_bench`, 30426 failed checks over the three duties |

## Interface

| pin | direction | supply | function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | reference, DAC, bias, driver, level shifters |
| dvdd | supply | 1.08 to 1.32 V | preamplifier, latch, detector, logic |
| vss | ground | | common ground |
| clk | input | dvdd | 1 MHz calibration clock, duty cycle 40 to 60% |
| rst_n | input | dvdd | active-low reset of the calibration logic |
| vbg | output | avdd | reference output, 10 pF load |
| done | output | dvdd | calibration finished, code held |
| error | output | dvdd | no `rdy` within 128 cycles, the bracket after the search failed twice, or a final code of 0 or 31 |

`rst_n` must stay low until AVDD has reached 3.0 V. A release during a slow supply ramp can run the search on a core without headroom and keep a wrong code: in the 1 ms ramp with `rst_n` released at 1 us (`make long`, tt, schematic, `runs/long.log`) the search ran with AVDD near 1.8 V and ended at code 0 with `error` high, while the same ramp with `rst_n` released at 3.0 V ended at code 15 with 0.193 mV between the states.

The calibration waits for `rdy` (vbg above 0.73 to 0.85 V), then 10 cycles, then searches the five bits MSB first. Each bit takes 7 cycles: state A with the preamplifier in auto-zero and the trial code from the falling edge of the first cycle, the release at a rising edge, the swap to state B at the falling edge half a cycle later and the strobe at the falling edge 3.5 us after the release. `cmp` is taken at the rising edge that ends the strobe. Two more decisions then bracket the final code with one LSB of slack (the code minus one must read low and the code plus two high); a failed bracket runs the search once more, and a second one sets `error`. After the bracket the half unit is switched on, the final code is held 3 cycles in A, 3 in B and 3 in A again (the check phase the powerup bench reads), and `done` rises 70 us after `rdy`, or 119 us with a rerun (phase table in the datasheet). In the powerup bench, whose 10 us supply ramp ends at 11 us, `done` rises at 85.0 us at tt, 87.0 us at slow and 83.0 us at fast (CI run of 12:43 UTC).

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
- `make noisy_seeds` sizes seeded noise sources from the noise bench at fast and runs the powerup bench there for the nominal case and ten seeds with them (`runs/noisy.toml`) into `runs/noisy_seeds.log`.
- `make dac_transfer` runs the state difference at every trim code at tt (`runs/dac.toml`) into `runs/dac_transfer.log`.
- `make model_yield SEEDS=FOLDER` runs the model bench at each corner and draws a thousand parts through the fitted model, beside the drift seeds of the signoff run in FOLDER (`runs/model_yield.log`).

`python3 scripts/plots.py SPEC LABEL` draws the datasheet plots in `doc/` from the waveforms of a `signoff run`, `python3 scripts/datasheet.py SPEC LABEL` writes the datasheet's tables from its figures, and `python3 scripts/seeds.py SPEC LABEL` writes its seed tables. `make layout_plot` draws `doc/core_layout.png`.

`.ci/run` installs the Python packages (pytest, numpy, scipy, matplotlib and gdstk from PyPI), calls `make test` and prints its wall time and the CPU time of everything it ran. It fails on SIGNOFF FAIL or SIGNOFF ERROR.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, OpenVAF, OpenROAD with its flow scripts in `$FLOW_HOME` and Yosys with read_slang, KLayout with its Python module (`$PYTHON_EXE`), Magic and netgen for signoff's extraction, and the kit. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

### Run time of CI

The CI run that the tables quote (2026-12-26, started 12:43 UTC from a clean clone beside the lock, empty HOME, 8 cores) took 72 minutes 47 seconds and ended with SIGNOFF PASS for `signoff/core.toml` and SIGNOFF FAIL for `signoff/norcab.toml` (the startup bench's settled-off case at slow, mended since), so `.ci/run` stopped before printing its CPU time. The run folders' times add up to about 433 minutes of simulation: 156 for the 33 powerup runs, 188 for the 33 drift runs, 14 for the ripple bench and 75 for the rest, beside the faults' reruns, the flow and the unit tests. This machine is slower than the one of the earlier CI runs: the landed 2 MHz powerup deck took 6.53 minutes of CPU at tt here against about 2.6 minutes a run in the CI of 03:36 UTC (227.4 minutes of CPU and 35 minutes 20 seconds in all). On one machine the 1 MHz clock took the tt powerup run from 22,508 to 15,266 time points and 18% less CPU (doc/notes/powerup_runtime.md). The aims of 175 minutes of CPU and 28 minutes on 8 cores are missed, and `signoff/pending` lists them with the three cuts. A machine of 2 cores as slow as this one would not finish within CI's 120 minutes.

## Layout of the sources

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block (the unit HBTs and rsil units of `core.spice` are typed out by `scripts/core_array.py`), and the top level `norcab.spice` with the logic link `cal_ctrl.spice` |
| `rtl/cal_ctrl.sv` | calibration logic |
| `model/norcab.va` | Verilog-A model of the output against code, state, supply and temperature |
| `flow/` | settings, constraints and hooks of the stock OpenROAD flow for `cal_ctrl` |
| `layout/` | `core.py` (the core drawn with gdstk), `rules.py` (LU.b and wide-metal spacing), `extracted.py` (the simulated copy of the extraction), `plot.py`, and `extract.toml` for `signoff extract` |
| `benches/` | sign-off benches (plain decks and command benches), the clock and the logic's supply current that the calibration decks include (`clock.inc`, `logic_supply.inc`), hand-run unit decks and their copies for the crossings, and the swap glitch's proxy deck in `benches/unit/` |
| `norcab/` | measurement code (loop gain, box drift, settling, averaging, saturation margin, DAC linearity, step pole, decision noise), the model's equations, fit and search, the flow's report parsing, ngspice runs and device look-up for command benches, the static reference fixture, the whole circuit with its logic for the drift and ripple benches (`calibration.py`) |
| `scripts/gmid.py` | gm/ID tables of the kit's hv and lv MOS, written to `sizing/` (generated files) |
| `scripts/core_ratio.py` | R2/R1 study on the full HBT model at the final array, written to `doc/core_ratio_table.md` |
| `scripts/plots.py`, `scripts/datasheet.py`, `scripts/seeds.py` | datasheet plots, the datasheet's tables and the table of seeds from a signoff run |
| `scripts/model_yield.py` | a thousand mismatch draws through the fitted model, beside the transistor seeds |
| `runs/` | configurations and records of the runs outside CI (`make long`, `make crossings`, `make noisy_seeds`, `make dac_transfer`, `make model_yield`) and of the swap glitch's proxy bench (`glitch.toml`) |
| `signoff/` | sign-off configurations (`norcab.toml`, `core.toml`), the copied lock, the pending list |
| `mk/` | make rules of the logic, the layout, the crossings, the noisy seeds, the flow, the DAC transfer and the model |
| `tests/` | unit tests; inputs written for them in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, the records of the decision-noise and mean-residual attempts (`doc/records/`) and plots |
