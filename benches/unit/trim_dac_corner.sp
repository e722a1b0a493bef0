trim_dac unit bench at the corner's temperature

.lib cornerMOShv.lib mos_tt
* no .temp of its own, so that signoff's corner temperature holds
.param vdd=3.3

.include ../../spice/trim_dac.spice

Vavdd avdd 0 {vdd}

* mirror diode in place of the core
XMg g g avdd avdd sg13_hv_pmos w=32u l=10u ng=4 as=9.6p ad=9.6p ps=64.6u pd=64.6u
Ibias g 0 10u

* cascode sources held 0.45 V below avdd
Vda avdd da 0.45
Vdb avdd db 0.45

Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vt4b t4b 0 {vdd}
Vt3b t3b 0 {vdd}
Vt2b t2b 0 {vdd}
Vt1b t1b 0 {vdd}
Vt0b t0b 0 {vdd}
Vhalf half 0 0
Vhalfb halfb 0 {vdd}

XDUT avdd 0 g da db t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b half halfb trim_dac

.control
op
let vhigh = v(avdd)
set vhigh = "$&vhigh"
setplot const
let ida = vector(32)
let idb = vector(32)

* all codes, half unit off
let code = 0
while code < 32
  let rest = code
  let bit = 4
  while bit >= 0
    let weight = 2 ^ bit
    let on = floor(rest / weight)
    let rest = rest - on * weight
    let level = on * $vhigh
    let levelb = (1 - on) * $vhigh
    alter vt{$&bit} dc = $&level
    alter vt{$&bit}b dc = $&levelb
    let bit = bit - 1
  end
  op
  let current_a = -i(vda) * 1e9
  let current_b = -i(vdb) * 1e9
  set opname = $curplot
  setplot const
  let ida[code] = {$opname}.current_a
  let idb[code] = {$opname}.current_b
  let value = ida[code]
  echo "code $&code: $&value nA"
  let code = code + 1
end

* code 16 with the half unit on
alter vt4 dc = $vhigh
alter vt4b dc = 0
alter vt3 dc = 0
alter vt3b dc = $vhigh
alter vt2 dc = 0
alter vt2b dc = $vhigh
alter vt1 dc = 0
alter vt1b dc = $vhigh
alter vt0 dc = 0
alter vt0b dc = $vhigh
alter vhalf dc = $vhigh
alter vhalfb dc = 0
op
let current_a = -i(vda) * 1e9
set opname = $curplot
setplot const
let da_code_16_half_na = {$opname}.current_a

* transfer figures
let lsb_na = (ida[31] - ida[0]) / 31
let step = ida[1,31] - ida[0,30]
let dnl = step / lsb_na - 1
let ideal = ida[0] + lsb_na * vector(32)
let inl = (ida - ideal) / lsb_na
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let step_min_lsb = vecmin(step) / lsb_na
let half_lsb = (da_code_16_half_na - ida[16]) / lsb_na
let db_na = mean(idb)
let db_spread_na = vecmax(idb) - vecmin(idb)
let balance_lsb = db_na / lsb_na
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "half_lsb = $&half_lsb"
echo "db_na = $&db_na"
echo "db_spread_na = $&db_spread_na"
echo "balance_lsb = $&balance_lsb"

* end and middle codes
let da_code_0_na = ida[0]
let da_code_16_na = ida[16]
let da_code_31_na = ida[31]
echo "da_code_0_na = $&da_code_0_na"
echo "da_code_16_na = $&da_code_16_na"
echo "da_code_31_na = $&da_code_31_na"
echo "da_code_16_half_na = $&da_code_16_half_na"
.endc

.end
