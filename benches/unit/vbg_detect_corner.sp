vbg_detect unit bench at the corner's temperature

.lib cornerMOSlv.lib mos_tt
* no .temp of its own, so that signoff's corner temperature holds
.param dvdd=1.2

.include ../../spice/vbg_detect.spice

Vdvdd dvdd 0 {dvdd}
* vbg through the reference's output resistance and its 10 pF load; driven straight from an
* ideal source, the falling ramp stalled at the detector's snap at ss, -40 C, 3.0 V
Vvbg vbg_s 0 pwl(0 0 100u 0 1.1m 1.4 1.2m 1.4 1.3m 1.07 1.5m 1.07 2.5m 0 2.6m 0)
Rvbg vbg_s vbg 1k
Cvbg vbg 0 10p
XDUT dvdd 0 vbg rdy vbg_detect
Cload rdy 0 20f

.options method=gear reltol=1e-4

.control
tran 1u 2.6m
let half = v(dvdd) / 2
let idd = -i(Vdvdd) * 1e6

* thresholds, 1.4 mV/us ramps
meas tran rise_v find v(vbg) when v(rdy)=half rise=1
meas tran fall_v find v(vbg) when v(rdy)=half fall=1
let hyst_mv = (rise_v - fall_v) * 1000
echo "hyst_mv = $&hyst_mv"

* static current and output levels
meas tran iq_low_ua avg idd from=50u to=100u
meas tran iq_top_ua avg idd from=1.15m to=1.2m
meas tran iq_ua avg idd from=1.45m to=1.5m
meas tran rdy_low_v max v(rdy) from=50u to=100u
meas tran rdy_high_v min v(rdy) from=1.45m to=1.5m
.endc

.end
