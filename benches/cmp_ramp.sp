QUOSAM comparator offset ramp, decision time and supply current

.param vcm = {vdd - 0.4}
.param level = 0
.param clk_period = 100n
.param ramp_on = 1
.param center = 0
.param overdrive = 4m
.param ref_length = 150
.param ref_side = 22
.param decide = 1
.csparam level_given = {level}
.csparam decide = {decide}

* SUPPLIES
Vdd_cmp vdd_cmp 0 {vdd}
Vdd_aux vdd_aux 0 {vdd}

* CLOCK THROUGH AN INVERTER
Vclk_in clk_in 0 PULSE({vdd} 0 {clk_period/2} 0.2n 0.2n {clk_period/2 - 0.2n} {clk_period})
XMN_CLK clk clk_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=2 ad=0.19 as=0.38 pd=1.88 ps=3.76 nrd=0.22 nrs=0.22 sa=0 sb=0 sd=0 mult=1
XMP_CLK clk clk_in vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.15 nrs=0.15 sa=0 sb=0 sd=0 mult=1

* DIFFERENTIAL STIMULUS
* Ten clocks settle the source RCs, then 64 rising edges fall inside the ramp up and 64 inside the ramp down.
Vramp ramp 0 PWL(0 -15m 1u -15m 7.4u 15m 13.8u -15m)
Vstep step 0 PULSE({-overdrive} {overdrive} 2u 1n 1n {2u - 1n} 4u)
Bdiff diff 0 V = ramp_on * v(ramp) + (1 - ramp_on) * (center + v(step))
Binp inp_src 0 V = vcm + (level + v(diff)) / 2
Binn inn_src 0 V = vcm - (level + v(diff)) / 2
Vrefp refp_src 0 {vcm + level / 2}
Vrefn refn_src 0 {vcm - level / 2}

* SOURCE IMPEDANCES
* Preamplifier output RC on the signal pair, 100 kohm and 0.5 pF a side
XR_INP inp_src inp 0 sky130_fd_pr__res_high_po W=0.35 L=100 mult=1
XR_INN inn_src inn 0 sky130_fd_pr__res_high_po W=0.35 L=100 mult=1
XC_INP inp 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XC_INN inn 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
* Ladder taps at the high end of their source resistance, 150 kohm and 1 pF
XR_REFP refp_src refp 0 sky130_fd_pr__res_high_po W=0.35 L={ref_length} mult=1
XR_REFN refn_src refn 0 sky130_fd_pr__res_high_po W=0.35 L={ref_length} mult=1
XC_REFP refp 0 sky130_fd_pr__cap_mim_m3_1 W={ref_side} L={ref_side} MF=1
XC_REFN refn 0 sky130_fd_pr__cap_mim_m3_1 W={ref_side} L={ref_side} MF=1

* DEVICE UNDER TEST
XDUT vdd_cmp 0 clk inp inn refp refn q quosam_cmp_code1

* FLIP-FLOP INPUT LOAD, ABOUT 2 FF
XMN_LOAD q_load q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1
XMP_LOAD q_load q vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
option reltol=1e-4
save v(vdd_cmp) v(clk) v(q) v(diff) v(inp) v(inn) v(refp) v(refn) i(vdd_cmp)

* RAMP
tran 0.1n 13.9u 0 0.5n
let half = v(vdd_cmp)[0] / 2
let input = v(inp) - v(inn) - v(refp) + v(refn)

let q_start = -100
let q_top = -100
let q_end = -100
meas tran q_start find v(q) at=990n
meas tran q_top find v(q) at=7.39u
meas tran q_end find v(q) at=13.79u
if q_start < -10 | q_top < -10 | q_end < -10
  echo "cmp_ramp: q was not read at the ends of the ramps"
  quit 1
end
if q_start > half
  echo "cmp_ramp: q is high at -15 mV, offset below the ramp"
  quit 1
end
if q_top < half
  echo "cmp_ramp: q is low at +15 mV, offset above the ramp"
  quit 1
end
if q_end > half
  echo "cmp_ramp: q is high at the end of the ramp down"
  quit 1
end

let t_rise = -1
let t_fall = -1
meas tran t_rise when v(q)=half rise=1 td=990n
meas tran t_fall when v(q)=half fall=1 td=7.4u
if t_rise < 0 | t_fall < 0
  echo "cmp_ramp: q did not flip within both ramps"
  quit 1
end

* The deciding edge is the last rising edge before a flip, and the input is read 1 ns ahead of each edge.
let up_decide = 50n + floor((t_rise - 50n) / 100n) * 100n - 1n
let down_decide = 50n + floor((t_fall - 50n) / 100n) * 100n - 1n
if up_decide < 1u | down_decide < 7.4u
  echo "cmp_ramp: q flipped before its ramp started"
  quit 1
end
if t_rise - up_decide > 51n | t_fall - down_decide > 51n
  echo "cmp_ramp: q flipped after its clock phase"
  quit 1
end
let up_before = up_decide - 100n
let down_before = down_decide - 100n
let v_up = 1
let v_up_before = 1
let v_down = 1
let v_down_before = 1
let s_up = 1
let s_up_before = 1
let s_down = 1
let s_down_before = 1
meas tran v_up find input at=$&up_decide
meas tran v_up_before find input at=$&up_before
meas tran v_down find input at=$&down_decide
meas tran v_down_before find input at=$&down_before
meas tran s_up find v(diff) at=$&up_decide
meas tran s_up_before find v(diff) at=$&up_before
meas tran s_down find v(diff) at=$&down_decide
meas tran s_down_before find v(diff) at=$&down_before
let readings = abs(v_up) + abs(v_up_before) + abs(v_down) + abs(v_down_before)
let sources = abs(s_up) + abs(s_up_before) + abs(s_down) + abs(s_down_before)
if readings > 0.08 | sources > 0.08
  echo "cmp_ramp: input at the deciding edges was not read"
  quit 1
end

let i_avg = 1
meas tran i_avg avg i(vdd_cmp) from=1u to=7.4u
if i_avg > 0
  echo "cmp_ramp: supply current was not read"
  quit 1
end

* The mean of the two ramps cancels the delay from the input pins to the latch, and half their difference is that delay times the ramp rate plus any hysteresis.
let up = (v_up + v_up_before) / 2
let down = (v_down + v_down_before) / 2
let offset = (up + down) / 2
let offset_mv = offset * 1000
let lag_mv = (up - down) / 2 * 1000
let offset_source = (s_up + s_up_before + s_down + s_down_before) / 4
let offset_source_mv = offset_source * 1000
let idd_ua = -i_avg * 1e6
echo "cmp_offset_mv = $&offset_mv"
echo "cmp_offset_source_mv = $&offset_source_mv"
echo "cmp_lag_mv = $&lag_mv"
echo "cmp_idd_ua = $&idd_ua"

* DECISION TIME
* Taken at zero level only, and left out where decide is 0.
if level_given <> 0 | decide = 0
  quit 0
end

* Overdrive of 4 mV about the measured offset, changed 1 us before each edge so that the source RCs settle.
alterparam ramp_on = 0
alterparam center = $&offset
alterparam clk_period = 2u
reset
tran 0.02n 5.2u 0 0.1n
let half = v(vdd_cmp)[0] / 2

let t_edge_rise = -1
let t_q_rise = -1
let t_edge_fall = -1
let t_q_fall = -1
meas tran t_edge_rise when v(clk)=half rise=1 td=2.5u
meas tran t_q_rise when v(q)=half rise=1 td=2.5u
meas tran t_edge_fall when v(clk)=half rise=1 td=4.5u
meas tran t_q_fall when v(q)=half fall=1 td=4.5u
if t_edge_rise < 0 | t_q_rise < 0 | t_edge_fall < 0 | t_q_fall < 0
  echo "cmp_ramp: q did not follow a 4 mV overdrive"
  quit 1
end
let delay_rise = t_q_rise - t_edge_rise
let delay_fall = t_q_fall - t_edge_fall
if delay_rise < 0 | delay_fall < 0 | delay_rise > 1u | delay_fall > 1u
  echo "cmp_ramp: q moved outside its clock phase"
  quit 1
end
let decision = delay_rise
if delay_fall > delay_rise
  let decision = delay_fall
end
let decision_ns = decision * 1e9
echo "cmp_decision_ns = $&decision_ns"
.endc

.end
