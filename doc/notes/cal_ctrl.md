# cal_ctrl notes

## Reset state at time zero under d_cosim

Icarus sees no falling edge on `rst_n` at time zero, because d_cosim sets the inputs to 0 before any process waits on them. The asynchronous reset therefore takes effect at the first rising clock edge, and until then d_cosim drives every output low (code 0 and `az` low instead of code 16 and `az` high). A bench must run the clock while `rst_n` is low, with at least one rising edge before release. The Icarus testbench asserts reset with a real falling edge between clock edges, so the asynchronous path itself is checked there.

## Unknown levels on the input bridges

An adc_bridge passes x while its input lies between `in_low` and `in_high`. In Verilog a change from 0 to x and then from x to 1 counts as two rising edges, so one slow clock edge would clock the logic twice. Both thresholds are set to half of DVDD to avoid the x state.

## Comparison in ngspice control

In a `let` line of a `.control` block, `>` is taken as output redirection, so the vector is not made. Comparisons use `gt`.

## Run time of the smoke deck

Every clock edge through the kit buffers costs about 26 time points, and each point about 1.5 ms of CPU, so the deck runs at about 0.2 s per simulated microsecond. The late-`rdy` case (220 us) takes about 40 s. A `tran` step of 10 ns added 70% more points with no change in the result, so the deck uses 100 ns.

## Icarus version

The d_cosim shim loads the libvvp of Icarus 13 from the ngspice library folder, which refuses an image compiled by another version. An older Icarus 12 is also on the path at `/usr/bin`, so `mk/logic.mk` takes `iverilog` from the path order, in which Icarus 13 comes first. Icarus 12 also rejects `return` in a task, which the testbench therefore avoids.

## Unused state encodings under synthesis

The state register has six used encodings out of eight, and the `default` branch sends the other two to `WAIT_RDY` with the reset values. Yosys (slang front end) extracts the state machine from the register and re-encodes it from the table of reachable states, so nothing keeps the decode of the unused encodings in the gates. The register is therefore declared as plain bits with `fsm_encoding = "none"`, which the FSM pass skips. Without the attribute the log of `fsm_detect` shows `Found FSM state register cal_ctrl.state`, and with it the register is left alone.

The plain register costs power in the flow's estimate. The flow bench (`signoff sim signoff/norcab.toml flow`, 2026-12-26) gave 10.53 uW at the typical corner for this RTL, and 7.10 uW for a copy without the attribute, whose state machine yosys re-encoded one-hot. Most of the difference is in the combinational group (3.74 against 0.85 uW), where the vectorless activity is propagated through the decode of the binary state.

## Bracket with one LSB of slack

A bracket that decides the final code and the code plus one again sits on the same thresholds as the search, so a good part whose balance lies near a code boundary fails it about half the time at 50 uV of decision noise. The bracket therefore tries the code minus one, which must read too low, and the code plus two, which must read too high. A correct search is then about one LSB from both thresholds, and a search that ends two or more LSB from the balance fails one side. A side outside 0 to 31 is skipped. The testbench flips every search decision in turn at 1/8 LSB either side of every code boundary and checks that a search one LSB off keeps its code while one further off reruns to the right code.

## Calibration clock of 1 MHz

The calibration clock was lowered from 2 MHz to 1 MHz with every phase kept at its time. A decision, search bit or bracket side, now takes 7 cycles. The auto-zero closes at the rising edge that starts cycle 0, and the auto-zero is released at the rising edge of cycle 3. The mirror swaps to state B at the falling edge half a cycle later, and the strobe rises at the falling edge in cycle 6. The rising edge that ends cycle 6 takes `cmp` into the code, drops the strobe, returns the mirror to state A and closes the auto-zero; the next trial code follows half a cycle later (last section). The tail after `rdy` is 10 cycles, the time-out 128 cycles and the check phase 3 cycles in each state.

The time from the release to state B is the high time of the clock and the strobe width is its low time, so both depend on the duty cycle, which must stay within 40 to 60%. The testbench runs at 50, 40 and 60% duty and checks both times against the high and low times of its clock at every decision. Outputs are read in the middle of each half cycle.

`swap` and `strobe` are each the AND of a window register on the rising edge and its copy on the falling edge. Only one input of each gate changes at any edge, so the gates cannot glitch. In the check phase `swap` comes from a rising-edge register that is ORed in and changes only while the AND term is low. The kit has no falling-edge flip-flop, so the flow places a rising-edge flip-flop (sg13g2_dfrbpq_1) behind a clock inverter for the two copies.

`cmp` is taken at the same rising edge that drops the strobe. The latch keeps its decision until the strobe has fallen, which comes a clock-to-output delay after that edge. The SDC times `cmp` from the falling edge that raises the strobe, with a budget of 300 ns that still leaves 100 ns at 60% duty, and its hold from the rising edge with 0.1 ns.

The logic bench (`signoff sim signoff/norcab.toml logic`, 2026-12-26, RTL in Icarus) and the flow bench (`signoff sim signoff/norcab.toml flow`, 2026-12-26, routed layout with its extracted parasitics) gave the following figures.

| Figure | Value |
|---|---|
| failures at 50, 40 and 60% duty | 0 |
| calibrations checked, each duty | 551 |
| reruns, each duty | 194 |
| bracket errors, each duty | 3 |
| unused state encodings recovered | 4 of 4 |
| rdy to done, one search (us) | 70.15 |
| rdy to done, with a rerun (us) | 119.15 |
| unknown outputs in the reset test | 0 |
| route violations | 0 |
| worst slack, slow corner (ns) | 0.3199 |
| worst slack, fast corner (ns) | 0.1044 |
| logic power at the typical corner (uW) | 5.70 |
| charge from DVDD per clock cycle (pC) | 4.75 |
| core area (um^2) | 7,887 in a die of 15,942 |

Both times from `rdy` to `done` include 0.15 us from `rdy` to the next rising edge, so a search with a rerun takes at most 120 us. The worst slacks are hold. The worst setup slack is 197.45 ns at the slow corner and 198.79 ns at the fast one, both on `cmp`. The charge per cycle is above the 4.39 pC of the 2 MHz logic, whose power was 10.53 uW, and the current pulse of `benches/logic_supply.inc` must follow it.

## Trial code on the falling edge

The code applied at the same edge as the swap back to A stopped drift calibrations at slow in an HBT of the core (doc/notes/calibration_stall.md). The trial code and the half unit now come from falling-edge copies of their registers, half a cycle after the swap back, as in the 2 MHz logic, so a new code settles 2.5 us in state A before the release. The testbench checks the previous code in the first half of every decision and of the check phase. On this logic the logic bench gave the same figures as above, with failures 0 at every duty, and the flow in the CI run of 2026-12-26 (12:43 UTC) gave a slack of 0.326 and 0.107 ns, no route violation, 5.74 uW and 4.782 pC a cycle, on 8,491 um^2 of core in a die of 16,671 um^2.
