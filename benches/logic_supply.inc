* logic supply current, 4.782 pC per rising clock edge (5.74 uW at 1 MHz and 1.2 V in the
* flow's power report), which d_cosim does not draw; the deck sets clock_cycles
idvdd_logic dvdd 0 pulse(0 4.782m 0 0.5n 0.5n 0.5n {clock_period} {clock_cycles})
