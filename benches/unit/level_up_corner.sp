level_up unit bench at the corner's temperature

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
* no .temp of its own, so that signoff's corner temperature holds
.param vdd=3.3
.param dvdd=1.2

.include ../../spice/level_up.spice
.include sg13g2_stdcell.spice

* edges and static current
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vdrive drive 0 pulse(0 {dvdd} 2u 1n 1n 3u 6u)
XBUF in drive dvdd 0 sg13g2_buf_2
XDUT dvdd avdd 0 in out outb level_up
Cout out 0 50f
Coutb outb 0 50f

* dvdd absent, avdd ramped to 3.6 V
Vavdd2 avdd2 0 pwl(0 0 10u 3.6)
Vdvdd2 dvdd2 0 0
XBUF2 in2 0 dvdd2 0 sg13g2_buf_2
XDUT2 dvdd2 avdd2 0 in2 out2 outb2 level_up
Cout2 out2 0 50f
Coutb2 outb2 0 50f

.options method=gear reltol=1e-4

.control
tran 0.2n 14u
let iavdd = -i(Vavdd) * 1e9
let idvdd = -i(Vdvdd) * 1e9
let iavdd2 = -i(Vavdd2) * 1e9
let mid_in = v(dvdd) / 2
let mid_out = v(avdd) / 2
let lo_out = v(avdd) * 0.1
let hi_out = v(avdd) * 0.9

* propagation and edges
meas tran t_in_rise when v(in)=mid_in rise=1
meas tran t_out_rise when v(out)=mid_out rise=1
meas tran t_in_fall when v(in)=mid_in fall=1
meas tran t_out_fall when v(out)=mid_out fall=1
meas tran t_r10 when v(out)=lo_out rise=1
meas tran t_r90 when v(out)=hi_out rise=1
meas tran t_f90 when v(out)=hi_out fall=1
meas tran t_f10 when v(out)=lo_out fall=1
let delay_rise_ns = (t_out_rise - t_in_rise) * 1e9
let delay_fall_ns = (t_out_fall - t_in_fall) * 1e9
let rise_ns = (t_r90 - t_r10) * 1e9
let fall_ns = (t_f10 - t_f90) * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"

* static currents
meas tran iavdd_low_na avg iavdd from=1.5u to=1.9u
meas tran iavdd_high_na avg iavdd from=4.5u to=4.9u
meas tran idvdd_low_na avg idvdd from=1.5u to=1.9u
meas tran idvdd_high_na avg idvdd from=4.5u to=4.9u
meas tran out_high_v min v(out) from=4.5u to=4.9u
meas tran outb_low_v max v(outb) from=4.5u to=4.9u

* without dvdd
meas tran out_nodvdd_v find v(out2) at=14u
meas tran out_nodvdd_max_v max v(out2) from=0 to=14u
meas tran outb_nodvdd_v find v(outb2) at=14u
meas tran iavdd_nodvdd_na avg iavdd2 from=12u to=14u
.endc

.end
