chain_offset bench: input-referred trip point of the preamplifier and latch in the decision sequence

.include ../spice/preamp.spice
.include ../spice/latch.spice
.include ../spice/level_up.spice

* reltol 3e-4 moved the trip point by 50 uV at fast, so it stays at 1e-4
.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* preamplifier and latch
ipre avdd ipresrc 2u
ripre ipresrc ipre 10k
xpre dvdd avdd 0 vbg ipre az azb out ref preamp
xlatch dvdd 0 out ref strobe cmp latch

* decisions 7 us apart, auto-zero released at 6 us, swap 0.5 us and strobe 3.5 us later
vaz azsrc 0 pulse({dvdd} 0 6u 2n 2n 4u 7u)
raz azsrc az_lv 1k
xlu dvdd avdd 0 az_lv az azb level_up
vstrobe strobe 0 pulse(0 {dvdd} 9.5u 1n 1n 0.5u 7u)

* vbg steps by 1 mV per volt of acc from the swap to the end of the strobe
vwindow window 0 pulse(0 1 6.5u 100n 100n 3.4u 7u)
bvbg vbgsrc 0 v = 1.07 + 1m*v(acc)*v(window)
rvbg vbgsrc vbg 200
cvbg vbg 0 10p

* successive approximation of the step, 100 uV first and half as far after each strobe
* cmp high means out above ref, so the step must rise
vupdate update 0 pulse(0 1 10.1u 50n 50n 250n 7u)
bacc 0 acc i = 1u*v(update)*((v(cmp) > {dvdd/2}) ? 1 : -1)*0.1/0.3u*pow(0.5, floor((time - 6u)/7u))
cacc acc 0 1u
racc acc 0 1g

.control
save v(out) v(ref) v(cmp) v(acc) v(xlatch.op) v(xlatch.on)
tran 200n 46u

set wr_singlescale
set wr_vecnames
wrdata chain.txt v(out) v(ref) v(cmp) v(acc) v(xlatch.op) v(xlatch.on)
.endc

.end
