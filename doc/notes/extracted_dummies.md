# Operating point of the extracted core

With the drawn core in the benches, every `.op` failed (loop, noise, supply rejection and the drift sweep). The loop bench at tt reported a loop gain below 1, because `.op` had fallen back through gmin and source stepping to a state with AVDD at 0 V. Two causes were found, each by removing it from a failing deck (hand runs of the loop bench's deck, tt, extracted core).

The extraction returns each rsil body as a net of its own, tied to ground through 1e15 ohm only. That conductance lies below ngspice's pivot tolerance, so the matrix was singular at those nets. The reference fixture now sets `rshunt=1e12`, which adds 1 pA per volt at every node, against 10 uA in each branch of the core.

The ring of 56 dummy HBTs has every terminal on vss. At exactly zero current the kit's npn13G2 model did not converge in `.op`. With self-heating on, the deck needed source stepping and a gmin of 1e-11 to converge, and the `.ac` that followed failed again. With `selft=0` on the dummies, their internal collector and base nodes were singular. With the dummies taken out of the deck, `.op` converged at once to the same state as the schematic (vbg 1.0698 V).

Fix: `layout/extracted.py` copies signoff's extraction for simulation without the shorted dummies (every device whose terminals are all one net), which is also what LVS drops. They carry no current and hold no charge, and their wiring capacitance stays on the nets. `signoff/norcab.toml` and `signoff/core.toml` simulate that copy through their `extracted` key. The loop bench at tt then gave 62.8 deg of phase margin against 64.1 deg on the schematic.
