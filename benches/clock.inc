* calibration clock, 1 MHz at 50% duty with 1 ns edges through 1 kohm, from t = 0 so that the
* logic sees its reset at a clock edge; the deck sets clock_cycles
.param clock_period = 1u
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n {clock_period/2 - 1n} {clock_period} {clock_cycles})
rclk clk_s clk 1k
