ramp_1ms bench: AVDD ramped in 1 ms with DVDD and the clock present from the start, rst_n released as the
* interface rule says, once AVDD has reached 3.0 V; then calibration and the check phase (long run, outside CI)

.include ../spice/norcab.spice

* xtrtol: ngspice drops trtol to 1 with xspice devices, which tripled the time points
.options method=gear xtrtol=7 reltol=1e-5 abstol=1e-12

* supplies: dvdd present from the start, avdd ramped 0 to vdd from 1 us to 1001 us
vavdd avdd_s 0 pwl(0 0 1u 0 1001u {vdd})
ravdd avdd_s avdd 2
cavdd avdd 0 100p
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 2
cdvdd dvdd 0 100p

* the clock runs for the whole run
.param clock_cycles = 1110
.include clock.inc
* rst_n released when avdd reaches 3.0 V (at 910 us for 3.3 V, at the end of the ramp for 3.0 V)
.param trst={1e-6 + 1e-3 * min(3.0 / vdd, 1)}
vrst rst_s 0 pwl(0 0 {trst} 0 {trst + 5e-9} {dvdd})
rrst rst_s rst_n 1k

.include logic_supply.inc

xdut avdd dvdd 0 clk rst_n vbg done error norcab

* reference buffer of the adc
cload vbg 0 10p

.control
save v(vbg) v(clk) v(done) v(error) v(xdut.swap) v(xdut.az) v(xdut.strobe) v(xdut.rdy) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.half) v(xdut.xcore.c1) v(xdut.xcore.c2) v(avdd) i(vavdd) i(vdvdd)
tran 50n 1110u uic
set wr_singlescale
set wr_vecnames
wrdata ramp_1ms.txt v(vbg) v(clk) v(done) v(error) v(xdut.swap) v(xdut.az) v(xdut.strobe) v(xdut.rdy) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.half) v(xdut.xcore.c1) v(xdut.xcore.c2) v(avdd) i(vavdd) i(vdvdd)
.endc

.end
