cal_ctrl through d_cosim, typical corner, comparator from the trim code

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/spice/cal_ctrl.spice

.temp 27
.param dvdd=1.2
.param rdy_time=5u
.param stop_time=80u
.param target_code=21
.csparam stop_time={stop_time}

Vdvdd dvdd 0 {dvdd}

* bench drive through 1 kohm
Vclk clk_src 0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
Vrst rst_src 0 PWL(0 0 1u 0 1.005u {dvdd})
Rrst rst_src rst_n 1k
Vrdy rdy_src 0 PWL(0 0 {rdy_time} 0 {rdy_time+5n} {dvdd})
Rrdy rdy_src rdy 1k

* the comparator says the code is too low while the trial code is at or
* below the target, so the search ends exactly on target_code.
Bcmp cmp_src 0 V = {dvdd} * u({target_code} + 0.5 - (16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)) / {dvdd})
Rcmp cmp_src cmp 1k

Xdut dvdd 0 clk rst_n rdy cmp t4 t3 t2 t1 t0 half swap az strobe pre_en done error cal_ctrl

* wire loads
Cw_t4 t4 0 5f
Cw_t3 t3 0 5f
Cw_t2 t2 0 5f
Cw_t1 t1 0 5f
Cw_t0 t0 0 5f
Cw_half half 0 5f
Cw_swap swap 0 5f
Cw_az az 0 5f
Cw_strobe strobe 0 5f
Cw_pre_en pre_en 0 5f
Cw_done done 0 5f
Cw_error error 0 5f

.control
save dvdd t4 t3 t2 t1 t0 half swap az strobe pre_en done error rdy rst_n
tran 100n $&stop_time
let final = length(time) - 1
let level = v(dvdd)[final]
let threshold = level / 2
let code = 16*(v(t4)[final] gt threshold) + 8*(v(t3)[final] gt threshold) + 4*(v(t2)[final] gt threshold) + 2*(v(t1)[final] gt threshold) + (v(t0)[final] gt threshold)
let done_level = v(done)[final] / level
let error_level = v(error)[final] / level
let half_level = v(half)[final] / level
meas tran done_time when v(done)=0.6 rise=1
meas tran error_time when v(error)=0.6 rise=1
echo "final_code = $&code"
echo "done = $&done_level"
echo "error = $&error_level"
echo "half = $&half_level"
.endc

.end
