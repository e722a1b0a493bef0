# Logic supply current in the benches

d_cosim runs the logic as events and draws nothing from DVDD, so `benches/logic_supply.inc` adds a current pulse at each rising clock edge with the charge per cycle of the flow's power report (10.53 uW at 2 MHz and 1.2 V, 4.39 pC).

The first pulse source had a pulse width of 0. ngspice reads a width of 0 as the default, the whole run, so the source drew 2.43 mA from DVDD from the first edge on, and the powerup run at tt reported 2,446 uA of supply current. The pulse now has 0.5 ns rise, width and fall, which carry the charge exactly.

A behavioural source drawing the charge from the slope of `clk` was tried to save the pulse's breakpoints. It drew 1.6 times the charge, moved the state difference at tt from -0.218 to -0.305 mV and saved no time, so the pulse source stays (doc/notes/powerup_runtime.md).
