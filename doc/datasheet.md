# NORCAB self-calibrating bandgap reference

NORCAB is a Brokaw bandgap reference for the 12-bit ADC of a microcontroller on IHP SG13G2. It delivers about 1.066 V into a 10 pF load from an AVDD of 3.0 to 3.6 V over -40 to 105 C, and takes a 1.2 V DVDD and a 1 MHz clock from the system. At power-up it reads its core in both states of a swapped PMOS mirror and trims the mirror with a 5-bit current DAC until the two states agree. This removes the mirror mismatch, which a trim at one temperature would only hide, and leaves the HBT and resistor mismatch, which the core is sized for (16 and 128 unit HBTs, R1 and R2 of 12 and 45 rsil units).

The core has two HBT groups, Q1 with eight times the emitter area of Q2, whose bases are the output. The PMOS mirror Ma/Mb feeds them through cascodes and four swap switches. In state A Ma feeds Q1 and Mb feeds Q2, and in state B they are exchanged, so a mirror error moves the output by the same amount in opposite directions in the two states. A PMOS common-source stage with Miller compensation drives the output. The trim DAC adds binary-weighted copies of the mirror current (1 to 16 units of 0.05%, and a half unit) to side a, against a fixed balance of 16 units on side b.

## Pins

| pin | direction | supply | function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | core, trim DAC, bias, output stage, level shifters |
| dvdd | supply | 1.08 to 1.32 V | preamplifier, latch, threshold detector, calibration logic |
| vss | ground | | common ground |
| clk | input | dvdd | 1 MHz calibration clock, duty cycle 40 to 60% |
| rst_n | input | dvdd | active-low reset of the calibration logic |
| vbg | output | avdd | reference output, 10 pF load |
| done | output | dvdd | calibration finished, code held |
| error | output | dvdd | no `rdy` within 128 cycles, the bracket after the search failed twice, or a final code of 0 or 31 |

`rst_n` must stay low until AVDD has reached 3.0 V. The logic releases its flip-flops asynchronously from `rst_n` and has no reset synchroniser, so the release must meet the recovery and removal times of the kit's flip-flops against the rising edge of `clk`. The flow times it as a synchronous input.

## Calibration

After `rst_n` is released, the logic waits for `rdy` from the threshold detector (`vbg` above 0.73 to 0.85 V over the corners), then 10 cycles for the start-up tail. Each bit is then tried MSB first: the trial code is set in state A with the preamplifier in unity-gain auto-zero, auto-zero is released at a rising clock edge, the mirror swaps to state B at the falling edge half a cycle later, and the latch is strobed at the falling edge 3.5 us after the release. The strobe ends at the next rising edge, where `cmp` is taken, the mirror returns to A and the auto-zero closes, and the next trial code follows at the falling edge, 2.5 us before the next release. The latch output `cmp` is 1 when vbg(B) < vbg(A), which means the code is too low, and the bit is then kept.

After the fifth bit, two more decisions bracket the final code c with one LSB of slack: at c - 1 the core must read too low and at c + 2 too high. A side outside 0 to 31 is skipped. A search that ended within one LSB of the balance passes, and one that ended two or more LSB off fails. On a failed bracket the search runs once more from the MSB, and a second failed bracket sets `error`. The half unit is then switched on, so the residual is within half an LSB, and the final code is held 3 cycles in A, 3 in B and 3 in A again. The preamplifier is then disabled and `done` rises, also when `error` is set.

| phase (clock 1 MHz) | cycles | time |
|---|---|---|
| `rdy` synchroniser | 2 | 2 us |
| wait after `rdy` | 10 | 10 us |
| state A and auto-zero, then the trial code at the falling edge | 3 | 3 us |
| auto-zero released, state A (clock high time) | 0.5 | 0.5 us |
| state B, settling | 3 | 3 us |
| strobe (clock low time), then `cmp` taken | 0.5 | 0.5 us |
| one decision | 7 | 7 us |
| five bits | 35 | 35 us |
| bracket, two decisions | 14 | 14 us |
| rerun of search and bracket, when the bracket fails | 49 | 49 us |
| check phase, A, B, A | 9 | 9 us |
| `rdy` to `done`, one search | 70 | 70 us |
| `rdy` to `done`, with a rerun | 119 | 119 us |

The logic uses both clock edges, so the time from the release to the swap is the clock's high time and the strobe is as wide as its low time. The swap-to-strobe time of 3 us does not depend on the duty cycle. The logic bench checks every phase at 40, 50 and 60% duty.

`error` is set when `rdy` has not come within 128 cycles of the reset release, when the bracket fails after the rerun, or when the final code is 0 or 31. The search still runs whenever `rdy` arrives. State encodings that the sequence never uses lead back to the wait for `rdy` with the reset values, so a calibration starts again. In the powerup bench, whose 10 us supply ramp ends at 11 us, `done` rises at 85.0 us at tt, 87.0 us at slow and 83.0 us at fast, and the output is within 0.1% of its final value 75.8, 77.5 and 73.9 us after the end of the ramp (CI run of 12:43 UTC). A calibration with a rerun ends 49 us later, about 127 us after the end of the ramp at slow, beyond the 100 us row, and the clock must run until `done`.

## Electrical characteristics

Conditions of the three corners: tt (typical MOS, resistors, capacitors and HBTs, AVDD 3.3 V, DVDD 1.2 V, 27 C), slow (ss, worst-case resistors, capacitors and HBTs, 3.0 V, 1.08 V, -40 C) and fast (ff, best case, 3.6 V, 1.32 V, 105 C). The mismatch rows run ten seeds at each corner with the kit's mismatch models, and each seed draws the same HBT and resistor areas at every corner. The worst column is the worst corner without mismatch. The rows under project names (vbg_overshoot and below) are bounds of the design's own, taken from its design review.

<!-- characteristics: generated by scripts/datasheet.py, do not edit by hand -->

Figures of the CI run of 2026-12-26 from a clean clone (started 12:43 UTC). Where the view says transistors, the core is the drawn layout extracted with capacitance only and the other blocks are schematics, with the logic as its RTL in d_cosim in the powerup and drift benches. The preamp_az bench simulates the preamplifier and latch alone.

| row | parameter | limit | unit | typical (tt) | worst | where | seeds | view |
|---|---|---|---|---|---|---|---|---|
| state_difference | output difference between the two mirror states after calibration, transistors | at most 1 | mV | 0.2162 | 0.2403 | fast |  | transistors, core extracted |
| state_difference_mismatch | the same for each seed of the mismatch run, at every corner | at most 1 | mV |  | 0.2401 | fast sample 10 | 0.0023 to 0.2401 (30) | transistors, core extracted |
| drift | box method from -40 to 105 C, code held from a calibration at 27 C, transistors | at most 80 | ppm/C | 13.99 | 21.75 | fast |  | transistors, core extracted |
| drift_mismatch | the same for each seed of the mismatch run, at every corner, code from the circuit's own calibration at 27 C | at most 80 | ppm/C |  | 53.41 | slow sample 9 | 14.12 to 53.41 (30) | transistors, core extracted |
| drift_typical (stretch) | stretch goal at the typical corner after calibration | at most 30 | ppm/C | 13.99 | 13.99 | tt |  | transistors, core extracted |
| noise | output noise at 10 kHz from .noise, extracted core | at most 200 | nV/rtHz | 112.2 | 131.6 | fast |  | transistors, core extracted |
| psrr | supply rejection from AVDD to the output at 1 kHz, extracted core | at least 50 | dB | 55.96 | 55.96 | tt |  | transistors, core extracted |
| calibration_time | calibration done and output within 0.1% of final, from the end of a 10 us supply ramp, transistors | at most 100 | us | 75.79 | 77.52 | slow |  | transistors, core extracted |
| supply_current | current from the 3.3 V and 1.2 V supplies together after calibration, transistors | at most 80 | uA | 43.08 | 43.08 | tt |  | transistors, core extracted |
| model_agreement | largest difference between the Verilog-A model and the transistors over temperature | at most 1 | mV | 0.0229 | 0.0746 | fast |  | model against transistors, core extracted |
| output_typical | output after calibration, whole circuit with its logic | at least 1 and at most 1.15 | V | 1.066 | 1.066 | tt |  | transistors, core extracted |
| output_corners | output after calibration at every corner, whole circuit with its logic | at least 0.95 and at most 1.2 | V | 1.066 | 1.061 | fast |  | transistors, core extracted |
| loop_stability | phase margin of the reference loop with the 10 pF load, both mirror states | at least 45 | deg | 62.44 | 55.78 | fast |  | transistors, core extracted |
| preamp_stability | phase margin of the preamplifier in its auto-zero feedback | at least 45 | deg | 87.81 | 87.76 | fast |  | transistors, schematic |
| logic_bench | failed checks of the self-checking bench around the model | at most 0 |  | 0 | 0 | tt |  | RTL in Icarus |
| logic_reset | outputs still unknown after reset | at most 0 |  | 0 | 0 | tt |  | RTL in Icarus |
| flow_violations | violations left after detailed routing of the calibration logic | at most 0 |  | 0 | 0 | tt |  | routed logic |
| flow_slack_slow | worst setup or hold slack at the slow corner with a 5% derate | at least 0 | ns | 0.326 | 0.326 | tt |  | routed logic |
| flow_slack_fast | worst setup or hold slack at the fast corner with a 5% derate | at least 0 | ns | 0.107 | 0.107 | tt |  | routed logic |
| collector_powerup | highest collector voltage in the powerup run, start-up, search and check phase, transistors (second review, case 3) | at most 1.45 | V | 1.418 | 1.418 | tt |  | transistors, core extracted |
| msb_drift | movement of the output over the auto-zero phase before the first release, transistors (finding 7) | at most 0.05 | mV | 0.0038 | 0.004 | slow |  | transistors, core extracted |
| hold_tau | time constant of the held auto-zero difference, transistors (finding 6) | at least 100 | us | 3662 | 533.5 | fast |  | transistors, schematic |
| decision_noise | rms noise in one decision referred to the input, the sum in quadrature of the reference's output noise weighted by the sample gap and the preamplifier's measured pole, kT/C on the hold, input and ref capacitors, the preamplifier's noise sampled at the release and in the amplifying phase, and the latch's input noise over the gain, an estimate from .noise, transistors (findings 2 and 25) | at most 50 | uV | 103.9 | 127.3 | fast |  | transistors, core extracted |
| saturation | smallest Vds beyond Vdsat of the mirror, its cascodes, the collector cascodes and the output device, both states, codes 0, 16 and 31, transistors (finding 18) | at least 50 | mV | 139.9 | 116.1 | slow |  | transistors, core extracted |
| switch_drop | largest drop across a conducting swap switch, both states, codes 0, 16 and 31, transistors (finding 18) | at most 30 | mV | 13.9 | 17.4 | slow |  | transistors, core extracted |
| draw_agreement | output at 27 C of the static sweep against the end of the calibration run of the same seed, which shows that both decks carry the same mismatch draw | at most 0.2 | mV |  | 0.0477 | slow sample 4 | 0.0014 to 0.0477 (30) | transistors, core extracted |
| undetected | largest state difference after a calibration that ends with error low, under a 2 mV AVDD sine at the most sensitive harmonic of the decision rate and a 20 mV AVDD step in the search, transistors (review finding 26) | at most 1 | mV |  | 0.85 | fast |  | transistors, core extracted |
| decision_offset | out minus ref at the strobe instant over the gain there, auto-zero released through a level shifter, referred to the input, transistors (review finding 24) | at most 100 | uV | 16.42 | 21.25 | fast |  | transistors, schematic |
| residual_mean | state difference B minus A after calibration, averaged over the ten seeds of each corner, transistors (review finding 24) | at least -0.12 and at most 0.12 | mV |  | -0.05905 | fast, mean of 10 samples | -0.05905 to 0.00387 (3) | transistors, core extracted |
| chain_offset | step on vbg at the swap that the preamplifier and latch together read as zero, found by six decisions in the calibration's timing, for each seed, transistors | at most 100 | uV |  | 96.66 | fast sample 2 | 3.07 to 96.66 (30) | transistors, core extracted |

Rows without a figure in this run: startup_time, startup_off, vbg_overshoot, collector_startup.

| supply current at tt | uA | source |
|---|---|---|
| both supplies after calibration, clock running | 43.1 | powerup bench, transistors, the logic drawn as a pulse of the flow's charge per cycle at each rising clock edge |
| of which the calibration logic at 1 MHz | 4.8 | 5.74 uW from OpenROAD's report_power on the routed logic at the typical corner, over 1.2 V |

<!-- end of characteristics -->

The start-up rows have no figure in that run: the startup bench's settled-off case stopped at its first time point at slow (doc/notes/settled_off.md). With the bench mended, `signoff sim signoff/norcab.toml startup` gave at tt, slow and fast (2026-12-26, transistors, core extracted): `startup_time` 7.938, 12.619 and 4.784 us (at most 20), `startup_off` 5.95e-07, 8.5e-11 and 4.3e-04 nA (at most 10), `vbg_overshoot` 1.3208, 1.3023 and 1.2675 V (at most 1.35) and `collector_startup` 1.4126, 1.3571 and 1.3845 V (at most 1.45).

The noise in one decision (`decision_noise`) is an estimate from `.noise` and kT/C, referred to the preamplifier's input, and the sum in quadrature of its terms: the reference's output noise weighted by the difference of two samples 3.5 us apart and by the preamplifier's pole (measured from its step response at each corner), kT/C on the hold, input and ref capacitors, the preamplifier's own noise sampled at the release and in the amplifying phase, and the latch's input noise over the gain at the strobe. The row is missed at every corner and stands as out of reach after three recorded attempts (doc/notes/decision_noise.md). `make noisy_seeds` runs the powerup bench at fast with seeded noise sources of these sizes (`runs/noisy_seeds.log`, a run on the 2 MHz logic and the latch before this release). Of its eleven runs (nominal and ten seeds), ten ended with `error` low and states 0.032 to 0.968 mV apart (seed 3 two codes from its noiseless code with its bracket passed), and seed 8 failed its bracket and started a rerun that the bench's clock, stopped after 95 us, could not finish.

The decision offset (`decision_offset`) is `out` minus `ref` at the strobe instant over the gain there, with the auto-zero released through a level shifter, in the preamp_az bench, on the nominal draw. The chain offset (`chain_offset`) adds the latch: the chain_offset bench runs the preamplifier and latch in the decision's timing and finds the step on `vbg` at the swap that they read as zero by six decisions, for every seed. Its largest seeds read 84.2, 71.7 and 96.7 uV at tt, slow and fast (CI run of 12:43 UTC, at most 100), with the latch's input pair at 32/1 um and a weak tail (doc/notes/chain_offset.md). The swap put about 20 fC too little on `x` at each swap to state B, which lifted `vbg` for 0.6 us and left about 0.14 mV at the strobe. A dummy on `x` now returns that charge (doc/notes/swap_glitch.md). The signed state difference averages -0.014, +0.004 and -0.059 mV over the ten seeds at tt, slow and fast (row `residual_mean`, at most 0.12). The ten values of one corner round to the nearest code, so their mean scatters by about 0.04 mV with no offset at all.

The ripple bench (`undetected`) calibrates the whole circuit at fast with a 2 mV AVDD sine at the harmonic of the decision rate that weighs most on one decision, in the phase that moves every decision the most, and again with a 20 mV AVDD step midway between release and strobe of the third decision. In the CI run of 12:43 UTC the sine sat at 428.6 kHz, the third harmonic of the 7 us decision, where one decision weighs the supply by 0.240 V/V. It ended on code 14 with seven decisions and `error` low, 0.850 mV apart, against code 16 and 0.240 mV on a steady supply, and the step ended on code 16 and 0.240 mV. The calibration therefore tolerates 2 mV of ripple at the worst frequency and phase within the 1 mV row, with little margin, and a 20 mV step during a decision. A ripple locked to the decision rate moves the bracket's decisions as far as the search's, so a code one LSB off passes the bracket with `error` low.

## Curves

![output against temperature with the code held, at each corner and for ten seeds](drift.png)

![power-up and calibration at tt](powerup_tt.png)

![state difference before the search and after calibration, all seeds](difference.png)

![supply rejection against frequency](psrr.png)

![output noise density](noise.png)

## Mismatch and yield

The mirror swap removes the mirror mismatch only. The kit draws 10% of emitter area for each npn13G2 instance, so the output spreads by about 5 mV sigma at 27 C, proportional to absolute temperature, and its drift spreads with it. The Verilog-A model repeats the calibration over a thousand draws of HBT area, resistor ratio and mirror ratio at the kit's sigmas (`make model_yield`, `runs/model_yield.log`, model fitted at each corner, seeds from the CI run of 2026-12-25 at 19:33 UTC). No draw exceeded 80 ppm/C or 1 mV of state difference at any corner, and the mean plus three sigma of the drift was 43.3 ppm/C at tt, 55.1 at slow and 49.5 at fast. The model spreads the output at 27 C by 6.14 mV sigma against 4.98 to 5.00 mV over the ten transistor seeds of each corner, a ratio of 1.23, inside the 0.73 to 1.65 that ten seeds leave open at 90% confidence. The model's state difference is the rounding of the search alone, without comparator offset or noise, so it cannot exceed half an LSB, and the yield says nothing about the state difference. The powerup bench's seeds and the ripple bench give that.

### Seeds

Every seed of the mismatch runs: the state difference at the first trial (code 16, half unit off) and after calibration, signed, the final code, the drift over -40 to 105 C with that code held, and the output at 27 C. The chain offset is the step on `vbg` that the preamplifier and latch read as zero in the chain_offset bench, whose seeds draw those two blocks alone.

<!-- seeds: generated by scripts/seeds.py, do not edit by hand -->

Figures of the CI run of 2026-12-26 from a clean clone (started 12:43 UTC), core extracted and the other blocks schematic. The difference is vbg(B) minus vbg(A).

| corner | seed | difference before (mV) | difference after (mV) | code | drift (ppm/C) | vbg at 27 C (V) |
|---|---|---|---|---|---|---|
| tt | nominal | 0.014 | +0.216 | 16 | 14.0 | 1.0662 |
| tt | 1 | 1.372 | +0.190 | 13 | 16.1 | 1.0678 |
| tt | 2 | 0.032 | +0.237 | 16 | 22.2 | 1.0713 |
| tt | 3 | 3.865 | -0.085 | 7 | 26.7 | 1.0726 |
| tt | 4 | 1.571 | -0.045 | 12 | 34.6 | 1.0565 |
| tt | 5 | 0.375 | -0.160 | 16 | 14.4 | 1.0661 |
| tt | 6 | 1.285 | +0.204 | 19 | 32.7 | 1.0760 |
| tt | 7 | 1.373 | -0.126 | 12 | 20.9 | 1.0623 |
| tt | 8 | 2.010 | -0.132 | 20 | 18.7 | 1.0645 |
| tt | 9 | 1.299 | -0.126 | 12 | 38.4 | 1.0777 |
| tt | 10 | 1.973 | -0.100 | 20 | 15.2 | 1.0662 |
| slow | nominal | 0.007 | +0.175 | 16 | 21.4 | 1.0708 |
| slow | 1 | 1.272 | -0.019 | 12 | 25.9 | 1.0725 |
| slow | 2 | 0.033 | +0.137 | 16 | 33.8 | 1.0761 |
| slow | 3 | 3.468 | -0.010 | 6 | 38.8 | 1.0771 |
| slow | 4 | 1.450 | +0.187 | 12 | 21.6 | 1.0610 |
| slow | 5 | 0.294 | -0.115 | 16 | 21.1 | 1.0707 |
| slow | 6 | 1.171 | -0.002 | 19 | 46.4 | 1.0806 |
| slow | 7 | 1.177 | +0.013 | 12 | 14.1 | 1.0668 |
| slow | 8 | 1.985 | -0.182 | 21 | 16.2 | 1.0689 |
| slow | 9 | 1.165 | +0.081 | 12 | 53.4 | 1.0822 |
| slow | 10 | 1.847 | -0.051 | 21 | 20.3 | 1.0708 |
| fast | nominal | 0.026 | +0.240 | 16 | 21.8 | 1.0640 |
| fast | 1 | 1.428 | -0.061 | 13 | 17.6 | 1.0656 |
| fast | 2 | 0.126 | -0.239 | 15 | 17.5 | 1.0691 |
| fast | 3 | 4.183 | -0.086 | 8 | 21.4 | 1.0705 |
| fast | 4 | 1.644 | +0.124 | 13 | 44.9 | 1.0543 |
| fast | 5 | 0.462 | -0.232 | 16 | 22.4 | 1.0639 |
| fast | 6 | 1.361 | -0.045 | 18 | 27.0 | 1.0739 |
| fast | 7 | 1.568 | +0.187 | 13 | 29.8 | 1.0598 |
| fast | 8 | 1.907 | -0.097 | 19 | 27.1 | 1.0621 |
| fast | 9 | 1.407 | +0.099 | 13 | 31.6 | 1.0755 |
| fast | 10 | 2.016 | -0.240 | 19 | 23.2 | 1.0639 |

| corner | vbg at 27 C, mean of 10 seeds (V) | sigma (mV) | largest drift of 10 seeds (ppm/C) | mean difference after (mV) |
|---|---|---|---|---|
| tt | 1.0681 | 6.46 | 38.4 | -0.0143 (10) |
| slow | 1.0727 | 6.48 | 53.4 | +0.0039 (10) |
| fast | 1.0659 | 6.51 | 44.9 | -0.0591 (10) |

| corner | chain offset of each seed, nominal then seeds 1 to 10 (uV, signed) |
|---|---|
| tt | missing, +15.5, +84.2, -3.1, -3.1, -3.1, +21.8, +46.8, +15.5, +28.0, -3.1 |
| slow | missing, +9.3, +71.7, -3.1, -9.3, -3.1, +15.5, +46.7, +15.5, +28.0, +21.8 |
| fast | missing, +3.1, +96.7, -9.3, -3.1, -9.3, +40.5, +28.0, -9.3, +9.3, -15.5 |

<!-- end of seeds -->

## Verilog-A model

`model/norcab.va` gives `vbg` from the trim code, the mirror state, AVDD and temperature in the form of the bandgap equations. It compiles with OpenVAF and is continuous in all its inputs. Logic inputs switch at 0.6 V through a smooth step, so 1.2 V and AVDD levels both serve.

| port | function |
|---|---|
| avdd, vss | supply; the output follows the supply above about 2 V, and the model draws `isupply` |
| vbg | output, through `rout` |
| t4 to t0, half | trim code and half unit |
| swap | mirror state, 0 for A |

The mirror ratio I1/I2 is k = (1 + offset + dmirror + lsb u) / (1 + lsb balance) in state A and its inverse in state B, with u the code plus half a unit. The PTAT voltage across R1 is dV = NF Vt ln(n/k), with NF = 1 + tnf (T - Tnom) and n the area ratio of Q1 to Q2. Q2 runs at dV / (R1 k), with R1 following rsil's tcr and tcr2, and its Vbe takes the form vg - (vg - vbe0) T/T0 - xti Vt ln(T/T0) + NF Vt ln(I/I0). The output is vbg = Vbe2 + gain dV (1 + 1/k) + psr (AVDD - vnom).

| parameter | meaning | default |
|---|---|---|
| vbe0, vg, xti, tnf | Vbe of Q2 at 27 C, its extrapolated gap, curvature, temperature slope of NF | fitted |
| gain | R2/R1 | 3.75, as drawn |
| ratio | area of Q1 over Q2 | 8 |
| lsb, balance, offset | DAC unit relative to a side's current, balance units, systematic ratio error | fitted, 16, fitted |
| psr | output change per volt of AVDD | fitted |
| dq1, dq2, dres, dmirror | relative error of Q1's and Q2's area, of R2/R1 and of the mirror ratio of one part | 0 |

The defaults are the fit at the typical corner. The model bench fits vbe0, vg, xti, tnf, lsb, offset and psr at the corner it runs at, from block runs of core, trim DAC, bias and output stage over -40 to 105 C at codes 0, 16 and 31 in both states and at 3.0 and 3.6 V. It then calibrates the model with the logic's search at 27 C, compiles it, and compares it with the transistors at that code over temperature. That difference is the row `model_agreement`.

The model covers the static output only. It has no start-up, settling, noise or supply rejection against frequency, and no mirror error that changes with temperature. The npn13G2 card states a valid Vbe range of 0.65 to 0.96 V. At 16 and 128 units and 10 uA a side, a Q1 unit sits at 0.60 V at 27 C and 0.47 V at 105 C (Q2 at 0.65 and 0.54 V), below that range though inside the card's measured forward Gummel range of 0.3 to 1.04 V (doc/core_ratio_table.md). Every figure of the core and of the model therefore rests on the card outside its stated range.

## Calibration logic

`rtl/cal_ctrl.sv` is synthesised and placed and routed with the kit's stock OpenROAD flow (`make flow`, `flow/`) at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate on a 1 MHz clock. The auto-zero is released at a rising edge, the swap and the strobe rise at falling edges, and the trial code and the half unit come from falling-edge copies, which the flow builds from rising-edge flip-flops behind a clock inverter. `cmp` is timed from the falling edge that raises the strobe. The routed logic takes 8,491 um^2 of core area in a die of 16,671 um^2, with no route violation and a worst slack of 0.326 ns at slow and 0.107 ns at fast, both hold (CI run of 12:43 UTC). Its power in that flow is 5.74 uW at the typical corner with an input activity of 0.1, 4.782 pC from 1.2 V a cycle. The logic runs as events in d_cosim and draws no current, so the powerup bench draws that charge per cycle from DVDD as a pulse at each rising clock edge (`benches/logic_supply.inc`).

## Layout

The core is drawn by `layout/core.py` in 267.1 by 121.8 um. The HBT array holds Q2's 16 units in its two middle columns and Q1's 128 units in eight columns on either side, inside a ring of dummies. R1 and R2 are interdigitated rsil units with dummies at each end, and Ma and Mb sit as ABBA with their cascodes.

![core layout](core_layout.png)
