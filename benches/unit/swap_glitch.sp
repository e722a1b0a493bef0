swap_glitch bench: residue of the swap glitch at the strobe, static reference and preamplifier through one decision

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
* the extracted core ties each resistor body net to ground through 1e15 ohm only
.options rshunt=1e12

* swapped run, then a run that stays in state a
.param swapped=1

* supplies
vavdd avdd 0 pwl(0 0 1u 0 11u {vdd})
vdvdd dvdd 0 {dvdd}

* code 15 with the half unit, static at the avdd level and ramped with it
vt4 t4 0 0
vt4b t4b 0 pwl(0 0 1u 0 11u {vdd})
vt3 t3 0 pwl(0 0 1u 0 11u {vdd})
vt3b t3b 0 0
vt2 t2 0 pwl(0 0 1u 0 11u {vdd})
vt2b t2b 0 0
vt1 t1 0 pwl(0 0 1u 0 11u {vdd})
vt1b t1b 0 0
vt0 t0 0 pwl(0 0 1u 0 11u {vdd})
vt0b t0b 0 0
vhalf half 0 pwl(0 0 1u 0 11u {vdd})
vhalfb halfb 0 0
vpre pre_en 0 pwl(0 0 1u 0 11u {vdd})
vpreb pre_enb 0 0

* one decision in the present sequence, released at 40 us, swapped 0.5 us later, strobe instant at 43.5 us
vaz az_s 0 pwl(0 {dvdd} 40u {dvdd} 40.001u 0)
raz az_s az_in 1k
vswap swap_s 0 pwl(0 0 40.5u 0 40.501u {swapped*dvdd})
rswap swap_s swap_in 1k
xluswap dvdd avdd 0 swap_in swap swapb level_up
xluaz dvdd avdd 0 az_in az azb level_up

* reference
xcore avdd 0 vbg x g da db vcp vcn swap swapb core
xdac avdd 0 g da db t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b half halfb trim_dac
xbias avdd 0 g vbg vcp vcn vnb ipre pre_en pre_enb bias
xdrv avdd 0 x vbg vnb driver
cload vbg 0 10p

* comparison chain, latch reset
xpre dvdd avdd 0 vbg ipre az azb out ref preamp
xlatch dvdd 0 out ref 0 q latch

.control
save v(vbg) v(out) v(ref) v(xcore.gsw) v(xcore.gswb) v(swap) v(swapb) v(x) v(g)
set wr_singlescale
set wr_vecnames
tran 10n 52u uic
wrdata swapped.txt v(vbg) v(out) v(ref) v(xcore.gsw) v(xcore.gswb) v(swap) v(swapb) v(x) v(g)
alterparam swapped=0
reset
tran 10n 52u uic
wrdata held.txt v(vbg) v(out) v(ref)
.endc

.end
