preamp_az bench: auto-zero loop stability, decision offset, step gain and hold of the preamplifier

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/preamp.spice
.include ../spice/latch.spice
.include ../spice/level_up.spice

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7

* held run, then 1 mV on vbg where the swap comes
.param vbgstep=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdvddload dvddload 0 {dvdd}
vdvddac dvddac 0 {dvdd}

* transient: auto-zero until 10 us, released through the level_up as in the chip
ipre avdd ipresrc 2u
ripre ipresrc ipre 10k
vaz azsrc 0 pwl(0 {dvdd} 10u {dvdd} 10.002u 0)
raz azsrc az_lv 1k
xlu dvddload avdd 0 az_lv az azb level_up
vvbg vbgsrc 0 pwl(0 1.07 10.5u 1.07 10.6u {1.07+vbgstep})
rvbg vbgsrc vbg 200
cvbg vbg 0 10p
xdut dvdd avdd 0 vbg ipre az azb out ref preamp
vclk clk 0 pwl(0 0 75u 0 75.002u {dvdd} 75.5u {dvdd} 75.502u 0)
xload dvddload 0 out ref clk q latch

* ac: the loop is inside the cell, so it is read from two twins held in auto-zero,
* one with a current into out and one with a voltage on vbg
ipre_a avdd ipre_a_src 2u
ripre_a ipre_a_src ipre_a 10k
ipre_b avdd ipre_b_src 2u
ripre_b ipre_b_src ipre_b 10k
vvbg_a vbg_a 0 1.07
vvbg_b vbg_b_src 0 dc 1.07 ac 1
vsense_b vbg_b_src vbg_b 0
iinj_a 0 out_a dc 0 ac 1
xa dvddac avdd 0 vbg_a ipre_a avdd 0 out_a ref_a preamp
xb dvddac avdd 0 vbg_b ipre_b avdd 0 out_b ref_b preamp
xload_a dvddac 0 out_a ref_a 0 q_a latch
xload_b dvddac 0 out_b ref_b 0 q_b latch

.control
save v(out) v(ref) v(q) i(vdvdd) v(out_a) v(xa.inv) v(out_b) v(xb.inv) i(vsense_b)

ac dec 40 1k 1g

* admittances seen at out and inv, with vbg held
let det = v(out_a)*v(xb.inv) - v(out_b)*v(xa.inv)
let inorton = i(vsense_b)/(1 - v(xb.inv))
let yoo = v(xb.inv)/det
let yov = -v(out_b)/det
let yvo = -inorton*v(xa.inv)/det
let yvv = inorton*v(out_a)/det
let loop = -(yov - yvo)*yvo/(yoo*yvv - yvo*yvo)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)

* first unity crossing, interpolated in log frequency
let points = length(loopmag)
let index = 1
let crossing = 0
let pm = 0
while index < points
  if crossing = 0
    if loopmag[index] < 1
      if loopmag[index-1] >= 1
        let share = log(loopmag[index-1])/(log(loopmag[index-1]) - log(loopmag[index]))
        let pm = 180 + loopphase[index-1] + share*(loopphase[index] - loopphase[index-1])
        let fu = real(frequency[index-1])*(real(frequency[index])/real(frequency[index-1]))^share
        let crossing = 1
      end
    end
  end
  let index = index + 1
end
let dcloop = loopmag[0]
if crossing = 1
  echo "phase_margin_deg = $&pm"
  let fu_mhz = fu/1e6
  echo "unity_gain_mhz = $&fu_mhz"
  echo "loop_gain_dc = $&dcloop"
else
  echo "no unity crossing of the auto-zero loop gain"
end

* held run, then the step run, both sampled every 10 ns: release at sample 1000, swap at
* 1050, strobe instant of the sequence at 1350, settled at 2550, strobe at 7500
* the held figures cross to the step run as variables, because vectors stay in their own plot
set held_found = 0
tran 10n 80u
linearize v(out) v(ref)
let diff = v(out) - v(ref)
if length(diff) > 7600
  let held_strobe = diff[1350]
  let held_settled = diff[2550]
  set held_strobe = "$&held_strobe"
  set held_settled = "$&held_settled"
  set held_found = 1
  let strobe_diff_mv = 1e3*held_strobe
  echo "strobe_diff_mv = $&strobe_diff_mv"
else
  echo "held run ended early"
end

alterparam vbgstep=1m
reset
tran 10n 80u
linearize v(out) v(ref) v(q) i(vdvdd)
let diff = v(out) - v(ref)
if length(diff) > 7600
  if $held_found = 1
    let held_strobe = $held_strobe
    let held_settled = $held_settled

    * gains against the held run, so the drift after the release cancels
    let gain = (held_settled - diff[2550])/1m
    let gain_strobe = (held_strobe - diff[1350])/1m
    echo "gain = $&gain"
    echo "gain_strobe = $&gain_strobe"

    * a positive offset is a vbg(B) - vbg(A) that the decision reads as zero
    let signed_uv = 1e6*held_strobe/gain_strobe
    let offset_uv = abs(signed_uv)
    echo "decision_offset_uv = $&offset_uv"
    echo "decision_offset_signed_uv = $&signed_uv"

    let before = diff[1045]
    let offset_release_uv = 1e6*abs(before)/gain
    echo "release_offset_uv = $&offset_release_uv"
  end

  * vbg rose, so out is below ref and q must be low
  let decision = v(q)
  let q_v = decision[7600]
  echo "q_v = $&q_v"

  let early = diff[3000]
  let late = diff[7000]
  let slope = abs(late - early)/40u
  let held = abs(late + early)/2
  if slope > 0
    let tau = 1e6*held/slope
    echo "hold_tau_us = $&tau"
  end

  let supply = -i(vdvdd)
  let dvdd_ua = 1e6*mean(supply[800,1000])
  echo "dvdd_ua = $&dvdd_ua"
else
  echo "step run ended early"
end
.endc

.end
