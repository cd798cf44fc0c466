QUOSAM detector and replica outputs after a 50 mV supply step with a 1 ns edge, no input

.param step = 0.05

* SUPPLY STEP AND SOURCE
vdd vdd 0 pwl(0 {vdd} 2u {vdd} 2.001u {vdd + step})
vrange range_l 0 0
rsrc tap 0 50

* CHAIN AND LADDER
xbias vdd 0 vb ntail start quosam_bias
xdet vdd 0 tap vb ntail start det_out rep_out quosam_det
xpre vdd 0 det_out rep_out ntail pre_p pre_n quosam_preamp
xlad vdd 0 range_l ntail rep_out p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 quosam_ladder
cw_ntail ntail 0 40f
cw_prep pre_p 0 40f
cw_pren pre_n 0 40f

.control
set num_threads=1
save v(rep_out) v(det_out) v(pre_p) v(pre_n) v(p0) v(n0)
tran 1n 30u

* EXCURSIONS AFTER THE STEP
let detector_mv = (v(det_out) - v(rep_out)) * 1000
let chain_mv = (v(pre_p) - v(pre_n)) * 1000
let tap0_mv = (v(p0) - v(n0)) * 1000
let detector_max = -1
let detector_min = 1
let chain_max = -1
let chain_min = 1
let before = -1
let tap0 = -1
meas tran detector_max max detector_mv from=2u to=30u
meas tran detector_min min detector_mv from=2u to=30u
meas tran chain_max max chain_mv from=2u to=30u
meas tran chain_min min chain_mv from=2u to=30u
meas tran before find chain_mv at=1.9u
meas tran tap0 find tap0_mv at=30u
echo "detector_max_mv = $&detector_max"
echo "detector_min_mv = $&detector_min"
echo "chain_max_mv = $&chain_max"
echo "chain_min_mv = $&chain_min"
echo "chain_before_mv = $&before"
echo "tap0_mv = $&tap0"
let margin = tap0 - chain_max
echo "code0_margin_mv = $&margin"
.endc

.end
