QUOSAM operating point of the chain and the range H ladder at zero input

* SUPPLY AND RANGE PIN
vdd vdd 0 {vdd}
vrange range_l 0 0

* CHAIN AND LADDER
xbias vdd 0 vb ntail start quosam_bias
xdet vdd 0 tap vb ntail start det_out rep_out quosam_det
xpre vdd 0 det_out rep_out ntail pre_p pre_n quosam_preamp
xlad vdd 0 range_l ntail rep_out p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 quosam_ladder
rsrc tap 0 50

.control
set num_threads=1

* THIS SAMPLE
op
let chain = (v(pre_p) - v(pre_n)) * 1000
let detector = (v(det_out) - v(rep_out)) * 1000
let tap0 = (v(p0) - v(n0)) * 1000
let common = (v(pre_p) + v(pre_n)) / 2
echo "chain = $&chain"
echo "detector = $&detector"
echo "tap0 = $&tap0"
echo "common = $&common"

* WITHOUT MISMATCH
* The same circuit with the kit's mismatch switched off is the reference for each block's offset.
alterparam MC_MM_SWITCH = 0
reset
op
let chain_nominal = (v(pre_p) - v(pre_n)) * 1000
let detector_nominal = (v(det_out) - v(rep_out)) * 1000
let tap0_nominal = (v(p0) - v(n0)) * 1000
echo "chain_nominal = $&chain_nominal"
echo "detector_nominal = $&detector_nominal"
echo "tap0_nominal = $&tap0_nominal"
.endc

.end
