QUOSAM replica filter and its bypass at power-up, no input

* SUPPLY RAMP AND SOURCE
vdd vdd 0 pwl(0 0 1u {vdd})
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
save v(vdd) v(start) v(rep_out) v(det_out) v(pre_p) v(pre_n) v(p0) v(n0) v(vb) v(ntail) v(xdet.fsr)
tran 10n 40u 0 uic

* BYPASS RELEASE
* start falls once both start-ups have let go and run has charged
let half = v(vdd)[length(v(vdd)) - 1] / 2
let released = -1
meas tran released when v(start)=half fall=last
if released < 0
  echo "replica_start: the bypass never opened"
  quit 1
end
let released_us = released * 1e6
echo "released_us = $&released_us"

* REPLICA AT THE RELEASE
* rep_out against its value at the end of the run, and against its follower just before the release
let rep_final = v(rep_out)[length(v(rep_out)) - 1]
let rep_at = -1
let follower_at = -1
let before = released - 20n
meas tran rep_at find v(rep_out) at=released
meas tran follower_at find v(xdet.fsr) at=before
let rep_error_mv = (rep_at - rep_final) * 1000
let follower_error_mv = (follower_at - rep_final) * 1000
echo "rep_error_mv = $&rep_error_mv"
echo "follower_error_mv = $&follower_error_mv"

* CHAIN AFTER THE RELEASE
let chain_mv = (v(pre_p) - v(pre_n)) * 1000
let tap0_mv = (v(p0) - v(n0)) * 1000
let chain_peak = -1
let tap0_end = -1
meas tran chain_peak max chain_mv from=released to=40u
meas tran tap0_end find tap0_mv at=40u
echo "chain_peak_mv = $&chain_peak"
echo "tap0_mv = $&tap0_end"
let vb_end = v(vb)[length(v(vb)) - 1]
echo "vb_final = $&vb_end"
echo "rep_final = $&rep_final"
.endc

.end
