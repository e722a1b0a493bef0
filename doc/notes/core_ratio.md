# Core resistor ratio

R2/R1 is chosen from a temperature sweep of the Brokaw pair on the kit's full npn13G2 model (`scripts/core_ratio.py`, tt models, -40 to 105 C) at the final array of 16 units for Q2 and 128 for Q1. The bench forces equal collector currents through an ideal loop and uses rsil for R1 (5.4 kohm) and R2. Its output is `doc/core_ratio_table.md`.

At the first array (2 and 16 units) the smallest box was near R2/R1 = 3.22. The eightfold lower current density of the final array lowers every Vbe by NF Vt ln 8, so the PTAT term must grow, and the smallest box moved to R2/R1 = 3.74 (1.79 mV, 11.6 ppm/C, 1.0651 V at 27 C). The core uses 12 units of 448 ohm for R1 and 45 for R2, a ratio of 3.75. The powerup run at tt (signoff sim, schematic) settles at 1.0664 V, and the drift bench at tt gave 13.6 ppm/C.

At this density Vbe of one unit is 0.75 to 0.54 V for Q2 and 0.71 to 0.47 V for Q1 from -40 to 105 C. Above about 27 C for Q1 and 65 C for Q2 that is below the range over which the card states its fit (0.65 to 0.96 V), though inside its measured forward Gummel range (0.3 to 1.04 V). The datasheet states this as a limit of the model.
