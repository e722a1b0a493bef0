# HBT array size

The mirror swap removes the mirror's error and nothing else. The kit's mismatch model draws the emitter area of every npn13G2 instance with a sigma of 10% (`qarea = agauss(1, 0.1, 1)` in the HBT mismatch library), whatever its Nx, so the area error of Q1 and Q2 falls only with the number of instances. That error moves the PTAT term, the swap cannot see it, and it tilts the output over temperature.

With n2 units in Q2 and n1 in Q1, the output at 27 C moves by Vt (1 + 2 R2/R1) for a relative area error of Q2 and by Vt 2 R2/R1 for one of Q1. At R2/R1 = 3.75 and Vt = 25.9 mV:

| array | sigma of Q2 area | sigma of Q1 area | output sigma at 27 C | tilt over -40 to 105 C |
|---|---|---|---|---|
| 2 and 16 units | 7.1% | 2.5% | 16.4 mV | 7.9 mV (51 ppm/C) |
| 8 and 64 units | 3.5% | 1.25% | 8.2 mV | 4.0 mV (26 ppm/C) |
| 16 and 128 units | 2.5% | 0.88% | 5.8 mV | 2.8 mV (18 ppm/C) |

The resistor strings add their own PTAT error. Each rsil unit of 1 um width draws 1.2% of sheet resistance and 0.01 um of width, 1.56% in all, so 12 and 45 units give 0.51% of ratio sigma, 2.0 mV of output at 27 C and 1.0 mV of tilt. Together with the array that is 3.0 mV (19 ppm/C) of tilt per sigma.

The drift limit of 80 ppm/C is a box of 12.4 mV at 1.066 V. The nominal box is 2 to 3 mV over the corners, so a seed reaches the limit only past about 3.2 to 3.5 sigma of tilt. Fewer units do not keep 3 sigma: at 8 and 64 units the tilt is about 4.2 mV per sigma with the resistors, and a seed fails past about 2.4 sigma. Q2 therefore has 16 units and Q1 128, 64 on either side, each its own instance, and every rsil unit of R1 and R2 is its own instance too.
