# Model notes

## R2/R1 traded against vbe0 and the LSB

The first fit let `gain` (R2/R1) float with the other parameters. At a fixed mirror ratio, vbe0 T/T0 and gain Vt ln 8 both rise in proportion to T, and the code enters only through gain times lsb, so the fit had a free direction. At tt it ended at gain 5.83, vbe0 0.44 V and lsb 3.4e-4, with 8 uV rms left against the transistors and 16 uV at the calibrated code. The figures looked right, but the response to an HBT area error scales with the gain, so a thousand draws spread the output by 9.0 mV sigma at 27 C. The gain is now fixed at the drawn 3.75 (45 and 12 rsil units). The fit at tt gives vbe0 0.663 V and lsb 5.17e-4, 12.5 uV rms, and the same draws spread by 6.1 mV sigma, near the 5.1 mV that the HBT area sigma gives by hand.

## Operating points of the block runs

The bench first took one .nodeset from the reference settled at code 16 and changed the code with `alter`. Code 31 in state A then gave a sweep with steps of up to 5.6 mV between neighbouring temperatures, and code 31 in state B an output of 0.21 V, because the DAC's steered nodes were held near their code-16 levels. Dropping those nodes from the nodeset mended code 31, but the 3.6 V case then failed its first sweep point after gmin and source stepping and ended in a wrong state. At the fast corner a nodeset settled at 105 C and a sweep that starts at 27 C disagreed in the same way (a 2.2 mV kink at 20 C).

Each code and supply of the bench now settles from its own ramp at 27 C, and its operating point and sweeps use that nodeset in full. A sweep whose second difference exceeds 1 mV stops the bench, as does an output outside 0.9 to 1.25 V. Six settling runs of 30 us cost about 20 s of CPU each, most of the bench's 2 minutes.
