QUOSAM detector and bias levels under a 1 GHz sine, averaged over the last 300 ns

.param amplitude = 0

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
bsig src 0 v = {amplitude} * sin(6.283185307e9 * time)
rsrc src tap 50

* CHAIN
xbias vdd 0 vb ntail start quosam_bias
xdet vdd 0 tap vb ntail start det_out rep_out quosam_det
xpre vdd 0 det_out rep_out ntail pre_p pre_n quosam_preamp

.option reltol=1e-4

.control
set num_threads=1
save v(vb) v(ntail) v(xdet.s1) v(xdet.p1) v(xdet.p2) v(xdet.d1) v(xdet.d1r) v(xdet.p3) v(xdet.d2) v(xdet.d2r)
+ v(xdet.s4) v(det_out) v(rep_out) v(xpre.sp) v(pre_p) v(pre_n) v(xbias.y)
tran 50p 2u 0
meas tran vb avg v(vb) from=1.7u to=2u
meas tran y avg v(xbias.y) from=1.7u to=2u
meas tran s1 avg v(xdet.s1) from=1.7u to=2u
meas tran p1 avg v(xdet.p1) from=1.7u to=2u
meas tran p2 avg v(xdet.p2) from=1.7u to=2u
meas tran d1 avg v(xdet.d1) from=1.7u to=2u
meas tran d1r avg v(xdet.d1r) from=1.7u to=2u
meas tran p3 avg v(xdet.p3) from=1.7u to=2u
meas tran d2 avg v(xdet.d2) from=1.7u to=2u
meas tran d2r avg v(xdet.d2r) from=1.7u to=2u
meas tran s4 avg v(xdet.s4) from=1.7u to=2u
meas tran det avg v(det_out) from=1.7u to=2u
meas tran rep avg v(rep_out) from=1.7u to=2u
meas tran source avg v(xpre.sp) from=1.7u to=2u
meas tran prep avg v(pre_p) from=1.7u to=2u
meas tran pren avg v(pre_n) from=1.7u to=2u
let d1_shift_mv = (d1 - d1r) * 1000
let d2_shift_mv = (d2 - d2r) * 1000
let detector_mv = (det - rep) * 1000
let chain_mv = (prep - pren) * 1000
echo "d1_shift_mv = $&d1_shift_mv"
echo "d2_shift_mv = $&d2_shift_mv"
echo "detector_mv = $&detector_mv"
echo "chain_mv = $&chain_mv"
.endc

.end
