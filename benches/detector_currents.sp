QUOSAM supply current of the bias and of each detector and replica stage at zero input

* SEPARATE SUPPLIES
vbias vddb 0 {vdd}
vdet vddd 0 {vdd}
vpre vddp 0 {vdd}
rsrc tap 0 50

* BIAS, DETECTOR AND LOADS
xbias vddb 0 vb ntail start quosam_bias
xdet vddd 0 tap vb ntail start det_out rep_out quosam_det
xpre vddp 0 det_out rep_out ntail pre_p pre_n quosam_preamp

.control
set num_threads=1
op

* CURRENTS IN UA
let bias_ua = -i(vbias) * 1e6
echo "bias_ua = $&bias_ua"
let detector_ua = -i(vdet) * 1e6
let first_ua = abs(@r.xdet.xr3.rbody[i]) * 1e6
let first_replica_ua = (abs(@r.xdet.xr3r.rbody[i]) + abs(@r.xdet.xr3r2.rbody[i])) * 1e6
let second_ua = abs(@r.xdet.xr4.rbody[i]) * 1e6
let second_replica_ua = abs(@r.xdet.xr4r.rbody[i]) * 1e6
let follower_ua = abs(@m.xdet.xm6.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let follower_replica_ua = abs(@m.xdet.xm6r.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "detector_ua = $&detector_ua"
echo "first_ua = $&first_ua"
echo "first_replica_ua = $&first_replica_ua"
echo "second_ua = $&second_ua"
echo "second_replica_ua = $&second_replica_ua"
echo "follower_ua = $&follower_ua"
echo "follower_replica_ua = $&follower_replica_ua"
.endc

.end
