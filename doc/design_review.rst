Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the
specification followed. Each failing case below was closed by a change to the plan or the
circuit, or stays open and is listed in ``signoff/pending``. Severity is the reviewers'.
Later findings from simulation of the first cut are added at the end of the table. Rows K1 to K5 come
from a review of the move of the calibration clock to 1 MHz, made from the specification and the
changed plan alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test that covers it
   * - 1
     - The search truncates: a mirror error of -0.45 LSB ended at code 15 with -0.95 LSB left.
     - serious
     - Half unit on side a, off during the search and on with the final code; balance of 16 units.
     - logic bench (``logic_bench``): 125 mismatch values from -15.5 to +15.5 LSB in quarter-LSB steps against a behavioural core that follows the Verilog-A model's equations, every final residual within 0.5 LSB; powerup ``state_difference`` rows.
   * - 2
     - kT/C on Cin, loop noise in each decision and charge injection were missing from the difference budget.
     - serious
     - Cin 2 pF, hv switches with half-size dummies, matched hold capacitor on the non-inverting input.
     - noise bench prints ``decision_noise_uv`` with every term of the budget in quadrature (finding 25), missed at every corner and out of reach after three attempts; preamp_az prints ``release_offset_uv`` and ``decision_offset_uv``.
   * - 3
     - The final code was seen in state B only when the LSB was kept.
     - serious
     - Check phase in cal_ctrl: 6 cycles in A, 6 in B, then A and done.
     - powerup reads ``difference_mv`` in the check phase; the logic bench checks the A, B, A order in every case, and the planted fault ``logic_half_late`` (half unit switched on with ``done`` instead of the check phase) is caught by it.
   * - 4
     - ``pre_en`` went from 1.2 V logic straight to an AVDD switch.
     - serious
     - Nine level_up instances, ``pre_en`` and ``az`` among them.
     - powerup at every corner.
   * - 5
     - The sign of the comparison was not stated; a wrong sign runs the code to 31.
     - serious
     - Cin on the inverting input, ``out`` on the latch's positive input, ``cmp`` = 1 when vbg(B) < vbg(A).
     - logic bench cases at +5 and -5 LSB, which end on either side of code 16; powerup at tt converges to code 15 with the bits kept and cleared as the trial differences say.
   * - 6
     - A thin-oxide auto-zero switch at 105 C loses the held difference within microseconds.
     - serious
     - hv NMOS auto-zero and hold switches driven through level_up.
     - preamp_az prints ``hold_tau_us`` at every corner (goal at least 100 us).
   * - 7
     - The start-up tail moved vbg by 12.7 mV during the MSB trial.
     - serious
     - 40 cycles after ``rdy`` before the search.
     - powerup prints ``msb_drift_mv`` (goal at most 0.05 mV).
   * - 8
     - A 256-cycle time-out on ``rdy`` ended calibration without a trial during a 1 ms ramp.
     - serious
     - The time-out sets ``error`` only; calibration runs whenever ``rdy`` arrives.
     - logic bench case with ``rdy`` 44 cycles after the time-out (``error`` set, code still found) and ``tests/test_cosim.py``; ``make long`` runs the 1 ms ramp with DVDD first (``runs/long.log``).
   * - 9
     - With AVDD before DVDD, the level shifters opened all swap switches and vbg floated to 2.1 to 2.6 V.
     - serious
     - level_up holds its outputs low while DVDD is absent.
     - startup bench, case ``avdd_first``, prints ``vbg_max_avdd_first_v``.
   * - 10
     - 46.5 DAC units on the mirror gate put 4.3 pF on ``g``.
     - serious
     - One small copy device on ``g`` feeds a DAC diode of its own (33 fF on ``g``).
     - loop bench at codes 0, 16 and 31 in both states; ``make dac_transfer`` (``runs/dac_transfer.log``, tt, extracted core): largest DNL 0.008 LSB, INL 0.06 LSB of the state difference over all codes.
   * - 11
     - The expected output ignored the HBT card's TNF.
     - serious
     - R2/R1 = 3.22 (9 and 29 units) from a Vbe(T) study on the full model.
     - ``scripts/core_ratio.py``; drift bench.
   * - 12
     - gm/ID rises at -40 C, so the mirror sigma and the returning threshold mismatch grow.
     - minor
     - Mirror devices of 32/10 um (320 um^2), trim range of +-15.5 LSB.
     - ``state_difference_mismatch`` at the slow corner.
   * - 13
     - At the default reltol the output is read to about 1 mV.
     - minor
     - powerup at reltol 1e-5.
     - powerup deck; its run time is in ``doc/notes/powerup_runtime.md``.
   * - B1
     - Calibration can run during a 1 ms ramp with AVDD near 2 V and keep a wrong code.
     - serious
     - Not fixed in the circuit. The interface rule is stated: ``rst_n`` stays low until AVDD has reached 3.0 V. Released at 1 us against the rule, the search ran at 542 us with AVDD near 1.8 V, ended at code 0 and raised ``error``.
     - ``make long`` (``runs/long.log``, tt, schematic): with the rule, code 15 and 0.193 mV between the states; against it, code 0, ``error`` high, 139.8 mV in the check phase.
   * - B2
     - From a settled off state the bias block gets no current from ``g``, so the collector cascodes stay off.
     - serious
     - The start-up branch draws a limited current from ``g`` as well as from ``x``.
     - startup bench, case ``settled_off``.
   * - B3
     - No bench printed a collector voltage, and the overshoot bound allowed collectors near 1.49 V.
     - serious
     - startup and powerup print ``collector_max_v``; rows of the project's own bound it at 1.45 V (``collector_startup``, ``collector_powerup``) and the output at 1.35 V (``vbg_overshoot``). A gate clamp on x and a 16 uA output limit brought the 10 us ramp from 1.426 V (collectors 1.545 V) to 1.336 V (1.439 V) at tt.
     - startup and powerup at every corner; ``doc/notes/startup_overshoot.md``.
   * - S1
     - The core latched with both HBTs saturated at vbg near AVDD - 1 V during the supply ramp.
     - serious
     - Driver current limit and a latch guard on ``x``.
     - startup bench, all four cases; ``doc/notes/core_latch.md``.
   * - S2
     - The level shifter's fast fall closed all four swap switches together and shorted ``x`` to ``g``; the 24 mV glitch turned a decision.
     - serious
     - Break-before-make gate drivers in the core and smaller PMOS cascodes.
     - powerup at every corner; ``doc/notes/swap_glitch.md``.
   * - S3
     - ``.op`` of the reference converged to the latch or to a near-zero state.
     - minor
     - Operating points from a settled transient.
     - loop, psrr, noise and drift benches; ``doc/notes/operating_point.md``.
   * - S4
     - A powerup run stopped with ``Timestep too small`` at a trial edge, where an ideal bridge edge landed on a kit buffer's input.
     - serious
     - Each logic output reaches its buffer through 1 kohm, the output resistance of the logic cell.
     - powerup at every corner and its mismatch runs; ``doc/notes/bridge_edge.md``.
   * - S5
     - The startup bench stopped on a NaN in the HBT self-heating while DVDD rose (case ``avdd_first``, reltol 1e-4).
     - minor
     - The startup bench runs at reltol 1e-5.
     - startup at every corner; ``doc/notes/startup_nan.md``.
   * - 14
     - The swap removes only the mirror's error. With 2 and 16 HBT units the kit's 10% area draw per instance spread ``vbg`` by about 14 mV sigma, PTAT, and roughly one part in twenty missed 80 ppm/C after calibration. The drift row ran on the nominal draw only.
     - serious
     - 16 and 128 units (finding 17); the locked row ``drift_mismatch`` holds each of 10 seeds at every corner.
     - drift bench with 10 seeds at tt, slow and fast (``drift_mismatch``); ``make model_yield`` draws a thousand parts through the Verilog-A model at each corner and sets them beside the seeds (``runs/model_yield.log``).
   * - 15
     - Three quarters of a powerup run's time points came from clock edges in the transistor-level input buffer of ``clk``, and CI was near 30 minutes before the drift seeds were added.
     - serious
     - ``clk`` and ``rst_n`` enter the logic bridge directly, each pin loaded by 8 fF; the clock stops after 180 cycles (8 us after ``done``) and the run ends at 130 us; the drift bench stops its calibration run at 95 us.
     - powerup at tt before the HBT change: 110 s instead of about 228 s, every figure the same to the last digit; the README gives the CI wall time and the sum of CPU time.
   * - 16
     - With 8 and 64 units every Vbe falls by NF Vt ln 4, so R2/R1 = 3.22 leaves a PTAT tilt of 18.5 mV on every part.
     - serious
     - R2/R1 refitted at the final array: 3.74 for the smallest box, built as 12 and 45 rsil units (3.75).
     - ``scripts/core_ratio.py`` (``doc/core_ratio_table.md``); drift rows.
   * - 17
     - With 8 and 64 units a seed fails past 2.4 to 3.1 sigma of HBT tilt.
     - serious
     - 16 and 128 units, each its own instance; 3.0 mV of tilt per sigma with the resistor strings, so a seed reaches 80 ppm/C only past about 3.2 to 3.5 sigma.
     - ``doc/notes/hbt_array.md``; ``drift_mismatch``; ``make model_yield`` (``runs/model_yield.log``): no part of a thousand model draws over 80 ppm/C at any corner, mean plus three sigma 43.3 to 55.1 ppm/C.
   * - 18
     - The x-side PMOS cascode had 2 mV beyond Vdsat at tt and was in triode at fast, because the driver's Vsg left the mirror stack too little room.
     - serious
     - Output device 10/1 um for a higher Vsg, a wider vcp diode for less mirror Vds, wider cascodes and swap switches; rows of the project's own ``saturation`` (at least 50 mV) and ``switch_drop`` (at most 30 mV).
     - loop bench at every corner, both states, codes 0, 16 and 31; ``doc/notes/saturation.md``.
   * - 19
     - Without the input buffer the bench's 1 kohm on ``clk`` and ``rst_n`` would drive no load.
     - minor
     - 8 fF on each pin inside ``cal_ctrl.spice``.
     - powerup deck.
   * - 20
     - d_cosim draws no current, so ``supply_ua`` leaves out the logic.
     - minor
     - The datasheet adds the logic's current from the flow's power report as an estimate.
     - flow bench prints ``logic_power_uw`` from OpenROAD's report on the routed logic; ``scripts/datasheet.py`` adds it to ``supply_ua`` in the datasheet's supply table.
   * - 21
     - Seed residuals reached 1.1 LSB at fast, about 0.3 mV beyond the rounding.
     - minor
     - Kept inside the 0.76 mV budget; the README gives the state difference before the search and after calibration for every seed.
     - powerup mismatch runs; ``doc/difference.png``.
   * - 22
     - An extraction that merges unit HBTs or resistor units gives one mismatch draw per merged device.
     - minor
     - The drawn core keeps one instance per unit; the extracted netlist holds 144 HBTs and 57 rsil units, one instance each, after the shorted dummies are dropped.
     - extracted netlist (``layout/extracted.py`` counts); the README gives the 10-seed spread of ``vbg`` on the extracted core beside the schematic's.
   * - 23
     - At 16 and 128 units Q1's Vbe falls to about 0.47 V at 105 C, below the card's stated range of 0.65 to 0.96 V.
     - minor
     - Stated as a model limit in ``doc/notes/core_ratio.md`` and in the datasheet's model section.
     - ``scripts/core_ratio.py`` prints Vbe of both units over temperature.
   * - E1
     - With the drawn core every ``.op`` failed: rsil body nets tied to ground through 1e15 ohm only, and 56 dummy HBTs at exactly zero current in the kit's model.
     - serious
     - ``rshunt=1e12`` in the reference fixture; the simulated copy of the extraction drops the shorted dummies, as LVS does.
     - loop, noise, supply rejection and drift on the extracted core at every corner; ``doc/notes/extracted_dummies.md``.
   * - E2
     - The startup bench's settled-off case stopped at its first time point on the extracted core.
     - minor
     - The case starts with AVDD up and every bench net at its own level.
     - startup bench, case ``settled_off``, at every corner.
   * - E3
     - The drift bench's calibration run at ss, 27 C and 3.0 V stopped with a timestep too small in a Q2 unit, nominal and two seeds.
     - serious
     - Cause not found. The simulated copy of the extraction turns the HBTs' self-heating off (about 10 mK at under 1 uW per unit), and the bench runs a stopped calibration again with a 40 ns, then a 30 ns largest step.
     - drift bench at every corner with its seeds; ``doc/notes/calibration_stall.md``.
   * - M1
     - The first fit of the model let R2/R1 float. It traded against vbe0 and the LSB (fitted 5.83 with vbe0 at 0.44 V at tt) and still matched the transistors, but it put the HBT mismatch response 55% too high, so a thousand draws spread the output by 9 mV sigma instead of about 6.
     - serious
     - The gain is fixed at the drawn 3.75, and the LSB and vbe0 are fitted.
     - ``tests/test_model.py`` (fit of a known parameter set); model bench at every corner; ``doc/notes/model.md``.
   * - M2
     - The model bench's first operating points at code 31 and at 3.6 V landed in wrong states (output kinks of up to 5.6 mV, or 0.21 V), from nodesets taken at code 16 or at the corner's temperature.
     - serious
     - Each code and supply of the bench settles from its own ramp at 27 C, and a sweep with a kink over 1 mV stops the bench.
     - model bench at every corner; ``doc/notes/model.md``.
   * - F1
     - ``rst_n`` reaches every flip-flop of the logic asynchronously, with no reset synchroniser. A release close to a rising clock edge can leave some flip-flops one cycle behind the others.
     - minor
     - Not changed in the logic. The datasheet states that the release must meet the flip-flops' recovery and removal times, and the flow times ``rst_n`` as a synchronous input with its input delays.
     - flow bench (``slack_slow_ns`` and ``slack_fast_ns`` include the paths from ``rst_n``).
   * - 24
     - The comparison chain read about +0.25 mV of state difference that was not there, so nearly every powerup run ended with vbg(B) below vbg(A). At the auto-zero release ``out`` took charge from two switches with no dummy and ``ref`` from one, and ``ninv`` took more charge than ``inv``. The preamp_az bench had read the offset 0.95 us after the release.
     - serious
     - A full-size dummy on ``out`` and 1 pF on ``ipre``, so both input switches split their charge alike (``doc/notes/preamp.md``). The bench drives the auto-zero through a level_up and reads ``out`` minus ``ref`` at the strobe instant of the sequence. About 0.1 mV at the input is left from the mirror swap's glitch on ``vbg``, which the preamplifier still carries at the strobe.
     - preamp_az bench, row ``decision_offset`` (at most 100 uV): 17.6, 18.8 and 20.8 uV at tt, slow and fast; powerup seeds, row ``residual_mean`` (mean of ten seeds within 0.12 mV of zero): -0.055, -0.044 and -0.110 mV (CI run of 2026-12-26, 03:36 UTC).
   * - 25
     - The decision-noise figure held only the reference's output noise.
     - serious
     - The noise bench adds every term in quadrature: kT/C on the hold, input and ref capacitors, the preamplifier's noise sampled at the release and in the amplifying phase, and the latch's input noise over the gain at the strobe. A third attempt (core current, 4 and 8 pF input and hold capacitors) is recorded and not kept. The row stays unmet and listed as out of reach.
     - noise bench, row ``decision_noise`` with ``out_of_reach`` in ``signoff/norcab.toml``: 105.5, 86.8 and 129.7 uV at tt, slow and fast against 50 (CI run); ``make noisy_seeds`` (``runs/noisy_seeds.log``: ten of eleven runs at fast ended 0.032 to 0.968 mV apart, seed 3 two codes from its noiseless code with its bracket passed, seed 8 started a rerun that the deck's clock did not let finish); ``doc/notes/decision_noise.md``.
   * - 26
     - A 2 mV AVDD sine near 400 kHz can move a decision by an LSB, and the search then ends on a wrong code with ``done`` high and ``error`` low.
     - serious
     - A bracket after the search (row 28), one rerun, then ``error``. The ripple bench applies a 2 mV sine at the harmonic of the decision rate with the largest weight (400 kHz at fast), in the phase that moves every decision the most, and a 20 mV step in the third decision. A sine locked to the decision rate moves the bracket's decisions as far as the search's, so a code one LSB off passes, and its state difference is the figure.
     - ripple bench at fast, row ``undetected`` (at most 1 mV): 0.276 mV, both cases on code 15 with ``error`` low (CI run); logic bench cases with flipped decisions.
   * - 27
     - Comments on the simulated extraction were wrong, ``rst_n`` was released with AVDD at 0 V, unused state encodings held with ``done`` low, the model's yield showed no state difference only because it has no comparator offset or noise, and DVDD carried no logic current.
     - minor
     - Comments say what ``layout/extracted.py`` does. The powerup deck releases ``rst_n`` at AVDD = 3.0 V. Unused encodings go back to the wait for ``rdy`` with reset values (the state register is kept out of yosys's FSM recoding). The README and datasheet say the model's state difference cannot exceed half an LSB. A pulse source on DVDD draws the flow's charge per cycle at each rising clock edge.
     - logic bench (forced unused states, ``illegal_states_recovered``); powerup deck; ``benches/logic_supply.inc``; flow bench power report.
   * - 28
     - A bracket at the final code and the code plus one decides at the search's own threshold, so a good part near a code boundary fails it about half the time.
     - serious
     - One LSB of slack: the code minus one must read low and the code plus two high. A side outside 0 to 31 is skipped.
     - logic bench: balance points on and near every code boundary, every decision flipped in turn 1/8 LSB either side of each boundary; a bracket without slack in a copy of the RTL gave 25,443 failures.
   * - 29
     - Two more decisions add 15 us; a rerun and a majority vote cost more.
     - serious
     - The wait after ``rdy`` went from 40 to 20 cycles, which ``msb_drift`` allows at every corner (0.0042 mV at slow); no majority vote. One calibration takes 72.5 us from ``rdy`` to ``done`` and 125 us with a rerun, and the datasheet's phase table gives every phase.
     - powerup bench, rows ``calibration_time`` (77.8, 79.5 and 75.9 us) and ``msb_drift`` (0.0037, 0.0040 and 0.0031 mV) at tt, slow and fast (CI run); logic bench (``rdy_to_done_one_search_us`` 72.65, ``rdy_to_done_rerun_us`` 125.15).
   * - 30
     - Taking each decision in both orders cannot remove the offset and doubles the decision time.
     - serious
     - Struck from the plan. The chain was made symmetric instead (row 24).
     - preamp_az bench, row ``decision_offset``.
   * - 31
     - In power-down the routed logic's clock tree and flip-flops draw about 4 uA, and with DVDD off the power-down level shifter reads "on".
     - serious
     - Belongs to the modes, which are not built yet.
     - none yet; power-down is not built.
   * - 32
     - A static search for the drift bench's code contradicts the locked row and saves no time.
     - serious
     - The drift bench keeps its calibration transient. Starting it from the settled reference failed to converge (nodesets, ``.ic`` with and without ``uic``), so it powers the reference up on a 1 us ramp and ends when ``done`` rises (``doc/notes/powerup_runtime.md``).
     - drift bench at every corner with its seeds; CI wall and CPU time in the README (35 min 20 s and 227.4 min of CPU, against 28 and 185, listed in ``signoff/pending``).
   * - 33
     - The swap puts about 1.4 mV on ``vbg`` for 0.6 us, and the preamplifier still carries about -0.1 mV of it at the strobe. The signed state difference averaged -0.110 mV over the seeds at fast, and ten draws never run before averaged -0.090 mV with the worst 0.406 mV off.
     - serious
     - Each swap to state B left ``x`` about 20 fC short, which a proxy bench of one decision located. A 5/0.5 um PMOS dummy on ```x```, gated by the switch driver ``gsw``, returns that charge and nulls the error at the strobe (141, 117 and 151 uV before at tt, slow and fast). The tt mean is the rounding of ten draws, whose spread for one set of ten is about 0.04 mV, so the 0.05 mV aim is missed there after three recorded attempts (``doc/notes/swap_glitch.md``, ``doc/records/residual_mean_1.md`` to ``_3.md``).
     - powerup bench, ten seeds at every corner: ``residual_mean`` -0.0143, +0.0039 and -0.0591 mV at tt, slow and fast (CI run of 2026-12-26, 12:43 UTC), met against 0.12 mV; the 0.05 mV aim is missed at fast and listed in ``signoff/pending``; proxy bench ``swap_glitch`` (``runs/glitch.toml``).
   * - 34
     - The decision offset row measured the preamplifier alone on the nominal draw. The latch's own offset (2.7 mV sigma at tt and 3.8 mV at fast in a trial bench of ten seeds, about 0.1 mV sigma at the input over the gain at the strobe) was measured nowhere.
     - serious
     - A bench of the preamplifier and latch together in the decision's timing finds the step on ``vbg`` that the chain reads as zero by six decisions, for every seed. The latch's input pair went from 8/0.5 to 32/1 um with a weak 0.5/2 um tail, so the pair's gain before regeneration divides the offset of the cross-coupled devices; its trip point spreads by 0.70 to 0.90 mV sigma in place of 2.2 to 2.8 (``doc/notes/chain_offset.md``).
     - ``chain_offset`` bench, ten seeds at every corner, row ``chain_offset`` at most 100 uV: largest 84.2, 71.7 and 96.7 uV at tt, slow and fast (CI run of 12:43 UTC).
   * - 35
     - A disturbance that moves every decision alike passes the bracket: 12 mV of AVDD ripple at 400 kHz at fast ended 1.960 mV off with ``error`` low, and a tone between harmonics moves alternate decisions the other way.
     - serious
     - Not built yet: the model's yield with a tone swept over frequency and phase, and the tolerated ripple in the datasheet, come with the noise and ripple yield.
     - ``signoff/pending`` (``review_35``); the ripple bench plays 2 mV at the most sensitive harmonic meanwhile.
   * - 36
     - A bracket taken in the reverse order fails good parts (its threshold sits at +b where the search's sits at -b) and passes a rerun that sees the opposite phase of a tone.
     - serious
     - Struck; the forward bracket with one LSB of slack stays.
     - logic bench (the bracket, the rerun and ``error``); the sweep with a fixed chain bias comes with row 35.
   * - 37
     - A yield with independent noise of 130 uV gives no part above 1 mV, while ``make noisy_seeds`` had seed 3 end two codes off past the bracket and seed 8 rerun in eleven runs, so either the noise sources are too large or the noise is correlated between decisions.
     - serious
     - Not built yet: settled with the noise and ripple yield.
     - ``signoff/pending`` (``review_37``).
   * - 38
     - The 66 calibration transients and the ripple bench took 192 of the CI's 228 minutes of CPU, and the clock's edges set about 13,300 of the 22,500 time points of the tt powerup run.
     - serious
     - A 1 MHz clock with the auto-zero released on a rising edge, the swap and the strobe on falling edges, and ``cmp`` taken straight into the next code at the rising edge that ends the strobe, so a decision takes 7 us and every phase keeps its time. The powerup run at tt went from 22,508 to 15,266 time points and from 6.53 to 5.37 minutes of CPU (``doc/notes/powerup_runtime.md``).
     - CI run of 12:43 UTC in the README: 72 min 47 s on a slower machine than before; ``ci_time`` in ``signoff/pending`` with three recorded cuts.
   * - 39
     - Under d_cosim the reset reaches the logic only at a clock edge while ``rst_n`` is low, so a bench clock that starts at the reset release never applies it.
     - minor
     - Every bench's clock starts at 0, at least one cycle before ``rst_n`` is released (``benches/clock.inc``; the command benches release ``rst_n`` at 1.03 to 1.2 us).
     - powerup and drift benches at every corner; logic reset test (``unknown_outputs`` 0).
   * - K1
     - The clock's duty cycle had no range, though the release-to-swap time is the high time and the strobe width the low time.
     - minor
     - The datasheet gives 40 to 60%. The logic needs about 26 ns of low time and 1 ns of high time; the swap-to-strobe time of 3 us does not depend on the duty.
     - logic bench at 40, 50 and 60% duty, every phase checked at each decision (failures 0).
   * - K2
     - The CPU saving assumed that the clock's edges set the time points; with a largest step of 10 ns the floor would take half of them.
     - minor
     - The decks keep a 50 ns largest step, so the floor is 20 points per microsecond against about 110 while the clock runs.
     - powerup at tt, time points and CPU before and after (row 38).
   * - K3
     - A rerun takes ``rdy`` to ``done`` to about 120 us, beyond the 100 us row.
     - minor
     - Stated in the datasheet; the row holds for a calibration without a rerun.
     - logic bench: ``rdy_to_done_rerun_us`` 119.15.
   * - K4
     - A bracket side outside 0 to 31 would wrap in 5-bit arithmetic.
     - minor
     - Already skipped in the logic; the bench's balance points now reach codes 0, 1, 30 and 31.
     - logic bench, balance points from 0.125 to 31.875.
   * - K5
     - The swap back to A and the next trial code now come at the same edge, so state A settles 3.0 us before the release in place of 3.5 us.
     - minor
     - None was planned. The simultaneous edge then stopped drift calibrations at slow in an HBT of the core (``doc/notes/calibration_stall.md``), so the code and the half unit now come from falling-edge copies half a cycle after the swap back, as in the 2 MHz logic, and a new code settles 2.5 us before the release.
     - drift and powerup at every corner with their seeds; logic bench (the code checked in both halves of every cycle).
