QUOSAM comparator 1 gain ratio against the common-mode difference between its signal and reference pairs

* SUPPLY
vdd vdd 0 {vdd}
vclk clk 0 0
vrange range_l 0 0

* CHAIN AND LADDER
* The detector stays in the deck so that the preamplifier and the ladder sit at the levels of this
* corner. A source in series with det_out sets the chain's differential, as a signal would. The
* comparators draw no DC current from these nodes, so only comparator 1 is in the deck, alone.
xbias vdd 0 vb ntail quosam_bias
xdet vdd 0 tap vb ntail det_idle rep_out quosam_det
rsrc tap 0 50
vdet det_out det_idle dc 0
xpre vdd 0 det_out rep_out ntail pre_p pre_n quosam_preamp
xlad vdd 0 range_l ntail rep_out refp0 refp1 refp2 refp3 refp4 refp5 refp6
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 quosam_ladder

* COMPARATOR 1 ALONE
* Its reference pair sits at the ladder's common mode and level, and its signal pair at that
* common mode plus vshift. vsignal is swept to find the balance of the static stages.
vcentre centre 0 1
vlevel level 0 0.02
vshift shift 0 0
vsignal signal 0 0.02
brefp refp 0 v = v(centre) + v(level) / 2
brefn refn 0 v = v(centre) - v(level) / 2
binp inp 0 v = v(centre) + v(shift) + v(signal) / 2
binn inn 0 v = v(centre) + v(shift) - v(signal) / 2
xdut vdd 0 clk inp inn refp refn q quosam_cmp_code1

.option reltol=1e-5

.control
set num_threads=1
.include $ROOT/benches/probes.inc

* FRONT COMMON MODES
* The chain is swept up to each tap pair of comparator 1, pair 0 in range H and pair 3 in range L,
* and both common modes are read where its differential equals the pair's. Values that later
* analyses need are kept in variables, because each analysis starts a new plot.
op
let tap0 = v(refp0) - v(refn0)
let tap3 = v(refp3) - v(refn3)
let rest_difference_mv = ((v(pre_p) + v(pre_n)) - (v(refp0) + v(refn0))) / 2 * 1000
if tap0 < 0.002 | tap3 < tap0
  echo "cmp_common_mode: ladder taps not found"
  quit 1
end
set tap0 = $&tap0
set tap3 = $&tap3
echo "rest_difference_mv = $&rest_difference_mv"

dc vdet 0 0.1 0.2m
let chain = v(pre_p) - v(pre_n)
let cm = (v(pre_p) + v(pre_n)) / 2
let ladder0 = (v(refp0) + v(refn0)) / 2
let ladder3 = (v(refp3) + v(refn3)) / 2
let signal_cm_h = -1
let signal_cm_l = -1
let reference_cm_h = -1
let reference_cm_l = -1
meas dc signal_cm_h find cm when chain = $tap0
meas dc signal_cm_l find cm when chain = $tap3
meas dc reference_cm_h find ladder0 when chain = $tap0
meas dc reference_cm_l find ladder3 when chain = $tap3
if signal_cm_h < 0 | signal_cm_l < 0 | reference_cm_h < 0 | reference_cm_l < 0
  echo "cmp_common_mode: the chain did not reach both tap pairs"
  quit 1
end
let tap0_mv = $tap0 * 1000
let tap3_mv = $tap3 * 1000
let difference_h_mv = (signal_cm_h - reference_cm_h) * 1000
let difference_l_mv = (signal_cm_l - reference_cm_l) * 1000
echo "tap0_mv = $&tap0_mv"
echo "tap3_mv = $&tap3_mv"
echo "difference_h_mv = $&difference_h_mv"
echo "difference_l_mv = $&difference_l_mv"
set centre_h = $&reference_cm_h
set centre_l = $&reference_cm_l
let shift = signal_cm_h - reference_cm_h
set shift_h = $&shift
let shift = signal_cm_l - reference_cm_l
set shift_l = $&shift

* GAIN RATIO
* At balance the signal pair's gain times its differential equals the reference pair's times its
* own, so the balance point over the tap level is the gain ratio, reference over signal.
alter vcentre dc = $centre_h
alter vlevel dc = $tap0
let low = $tap0 * 0.7
let high = $tap0 * 1.4
let step = $tap0 * 0.01
set low = $&low
set high = $&high
set step = $&step
set labels = ( m10 m5 m2 m1 0 p1 p2 p5 p10 )
set index = 0
foreach shift -0.010 -0.005 -0.002 -0.001 0 0.001 0.002 0.005 0.010
  let next = $index + 1
  set index = $&next
  alter vshift dc = $shift
  dc vsignal $low $high $step
  let stage = v(xdut.$comparator_stage_p) - v(xdut.$comparator_stage_n)
  let balance = -1
  meas dc balance when stage = 0
  if balance < 0
    echo "cmp_common_mode: no balance at a shift of $shift V"
    quit 1
  end
  let ratio = balance / $tap0
  echo "ratio_h_$labels[$index] = $&ratio"
end

* AT THE FRONT'S OWN DIFFERENCES
alter vshift dc = $shift_h
dc vsignal $low $high $step
let stage = v(xdut.$comparator_stage_p) - v(xdut.$comparator_stage_n)
let balance = -1
meas dc balance when stage = 0
if balance < 0
  echo "cmp_common_mode: no balance at the range H difference"
  quit 1
end
let ratio_h = balance / $tap0
echo "ratio_h = $&ratio_h"

alter vcentre dc = $centre_l
alter vlevel dc = $tap3
alter vshift dc = $shift_l
let low = $tap3 * 0.7
let high = $tap3 * 1.4
let step = $tap3 * 0.01
dc vsignal $&low $&high $&step
let stage = v(xdut.$comparator_stage_p) - v(xdut.$comparator_stage_n)
let balance = -1
meas dc balance when stage = 0
if balance < 0
  echo "cmp_common_mode: no balance at the range L difference"
  quit 1
end
let ratio_l = balance / $tap3
echo "ratio_l = $&ratio_l"
.endc

.end
