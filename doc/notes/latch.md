# latch notes

## Offset from the sr latch

With a NOR SR latch driven straight from `op` and `on`, the two outputs saw gate loads that depended on the stored state, and 1 mV inputs were decided wrongly at the typical corner. Each output now drives one equal inverter, and a NAND SR latch follows.

## Unequal input capacitance

Kickback from the input pair is common mode only when `inp` and `inn` carry equal capacitance. With 1 pF and 2 pF it appeared as a differential step of about 3 mV. The preamp now has 1 pF on both `out` and `ref`.

## Metastable operating point

The operating point leaves the SR latch at half supply (`q` and `qb` at 0.65 V), where it draws about 27 uA until the first strobe. Idle current is taken from a transient after a decision, and the preamp bench feeds the latch from its own supply.

## Offset at the input

The first sizes tripped at up to 5 mV at the latch's input, which the preamplifier's gain of about 40 at the strobe left at up to 165 uV at the chain's input. A weak tail now keeps the input pair in weak inversion, so the pair's gain before regeneration divides the offset of the short cross-coupled devices, and the pair itself is 32/1 um. The trip point spreads by 0.70 to 0.90 mV sigma over the corners. The measurement, the devices' shares and the sizes tried are in the note "Offset of the comparison chain".
