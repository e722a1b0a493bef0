powerup bench: power-up, calibration by mirror swapping and the check phase, whole circuit with its logic

.include ../spice/norcab.spice

* xtrtol: ngspice drops trtol to 1 with xspice devices, which tripled the time points.
* klu took a third less time but stalled three of 66 calibration runs in an hbt
* (doc/notes/powerup_runtime.md), so the default solver stays
.options method=gear xtrtol=7 reltol=1e-5 abstol=1e-12

* supplies: dvdd present from the start, avdd ramped 0 to vdd from 1 us to 11 us
vavdd avdd_s 0 pwl(0 0 1u 0 11u {vdd})
ravdd avdd_s avdd 2
cavdd avdd 0 100p
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 2
cdvdd dvdd 0 100p

* the clock stops after 92 us, some microseconds after done at slow, as a system may stop it
* once calibrated, because each edge costs time points
.param clock_cycles = 92
.include clock.inc

* reset released once avdd has reached 3.0 V
.param trst = {1u + 10u*min(3.0/vdd, 1)}
vrst rst_s 0 pwl(0 0 {trst} 0 {trst + 5n} {dvdd})
rrst rst_s rst_n 1k

.include logic_supply.inc

xdut avdd dvdd 0 clk rst_n vbg done error norcab

* reference buffer of the adc
cload vbg 0 10p

.control
save v(vbg) v(clk) v(done) v(error) v(xdut.swap) v(xdut.az) v(xdut.strobe) v(xdut.rdy) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.half) v(xdut.xcore.c1) v(xdut.xcore.c2) v(avdd) i(vavdd) i(vdvdd)
tran 50n 105u uic
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vbg) v(clk) v(done) v(error) v(xdut.swap) v(xdut.az) v(xdut.strobe) v(xdut.rdy) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.half) v(xdut.xcore.c1) v(xdut.xcore.c2) v(avdd) i(vavdd) i(vdvdd)
.endc

.end
