latch unit bench at the corner's temperature

.lib cornerMOSlv.lib mos_tt
* no .temp of its own, so that signoff's corner temperature holds
.param dvdd=1.2 cm=0.454

.include ../../spice/latch.spice

Vdvdd dvdd 0 {dvdd}
Vclk clk 0 pulse(0 {dvdd} 0.5u 5n 5n 0.5u 4u 2)

* +1 mV then -1 mV on xpos, the reverse on xneg; the sources stand for the preamp out and ref
Vdiff diff 0 pwl(0 1m 1.2u 1m 1.25u -1m)
Bpos_p ppos 0 v={cm} + v(diff)/2
Bpos_n npos 0 v={cm} - v(diff)/2
Bneg_p pneg 0 v={cm} - v(diff)/2
Bneg_n nneg 0 v={cm} + v(diff)/2
Rpos_p ppos inp_pos 1meg
Rpos_n npos inn_pos 1meg
Rneg_p pneg inp_neg 1meg
Rneg_n nneg inn_neg 1meg
Cpos_p inp_pos 0 1p
Cpos_n inn_pos 0 1p
Cneg_p inp_neg 0 1p
Cneg_n inn_neg 0 1p
.ic v(inp_pos)={cm+0.5m} v(inn_pos)={cm-0.5m} v(inp_neg)={cm-0.5m} v(inn_neg)={cm+0.5m}

Xpos dvdd 0 inp_pos inn_pos clk q_pos latch
Xneg dvdd 0 inp_neg inn_neg clk q_neg latch
Cq_pos q_pos 0 10f
Cq_neg q_neg 0 10f

.options method=gear reltol=1e-4

.control
tran 1n 5.5u
let idd = -i(Vdvdd) * 1e6

* decisions held while clk is low
meas tran q_pos_first find v(q_pos) at=1.2u
meas tran q_neg_first find v(q_neg) at=1.2u
meas tran q_pos_second find v(q_pos) at=5.2u
meas tran q_neg_second find v(q_neg) at=5.2u

* decision time and idle current
* the target is searched from just before the second strobe, since at some corners q_pos
* dips through 0.6 V while both outputs start from mid-rail
meas tran decide_s trig v(clk) val=0.6 rise=2 targ v(q_pos) val=0.6 fall=1 td=4.4u
meas tran idle_ua avg idd from=5.3u to=5.5u
let decide_ns = decide_s * 1e9
let idle_na = idle_ua * 1e3
echo "decide_ns = $&decide_ns"
echo "idle_na = $&idle_na"
.endc

.end
