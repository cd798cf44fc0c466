QUOSAM supply current of each block at zero input, clocked at 10 MHz

* ONE SUPPLY A BLOCK
vbias vdd_bias 0 {vdd}
vdet vdd_det 0 {vdd}
vpre vdd_pre 0 {vdd}
vlad vdd_lad 0 {vdd}
vcmp1 vdd_cmp1 0 {vdd}
vcmps vdd_cmps 0 {vdd}
vrange range_l 0 0
vclk clk 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rsrc tap 0 50

* FRONT
xbias vdd_bias 0 vb ntail start quosam_bias
xdet vdd_det 0 tap vb ntail start det_out rep_out quosam_det
xpre vdd_pre 0 det_out rep_out ntail pre_p pre_n quosam_preamp
xlad vdd_lad 0 range_l ntail rep_out p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 quosam_ladder
xcmp0 vdd_cmp1 0 clk pre_p pre_n p0 n0 q0 quosam_cmp_code1
xcmp1 vdd_cmps 0 clk pre_p pre_n p1 n1 q1 quosam_cmp
xcmp2 vdd_cmps 0 clk pre_p pre_n p2 n2 q2 quosam_cmp
xcmp3 vdd_cmps 0 clk pre_p pre_n p3 n3 q3 quosam_cmp
xcmp4 vdd_cmps 0 clk pre_p pre_n p4 n4 q4 quosam_cmp
xcmp5 vdd_cmps 0 clk pre_p pre_n p5 n5 q5 quosam_cmp
xcmp6 vdd_cmps 0 clk pre_p pre_n p6 n6 q6 quosam_cmp

.control
set num_threads=1
save i(vbias) i(vdet) i(vpre) i(vlad) i(vcmp1) i(vcmps)
tran 0.2n 3u

* AVERAGE CURRENTS IN UA OVER THE LAST 2 US
meas tran bias_avg avg i(vbias) from=1u to=3u
let bias_ua = -bias_avg * 1e6
meas tran detector_avg avg i(vdet) from=1u to=3u
let detector_ua = -detector_avg * 1e6
meas tran preamp_avg avg i(vpre) from=1u to=3u
let preamp_ua = -preamp_avg * 1e6
meas tran ladder_avg avg i(vlad) from=1u to=3u
let ladder_ua = -ladder_avg * 1e6
meas tran comparator1_avg avg i(vcmp1) from=1u to=3u
let comparator1_ua = -comparator1_avg * 1e6
meas tran comparators_avg avg i(vcmps) from=1u to=3u
let comparators_ua = -comparators_avg * 1e6
let total_ua = bias_ua + detector_ua + preamp_ua + ladder_ua + comparator1_ua + comparators_ua
echo "bias_ua = $&bias_ua"
echo "detector_ua = $&detector_ua"
echo "preamp_ua = $&preamp_ua"
echo "ladder_ua = $&ladder_ua"
echo "comparator1_ua = $&comparator1_ua"
echo "comparators_ua = $&comparators_ua"
echo "total_ua = $&total_ua"

* DETECTOR AND REPLICA STAGES
* Taken from an operating point, which the detector reaches alone; the latches' state does not
* reach it.
op
let first_ua = abs(@r.xdet.xr3.rbody[i]) * 1e6
let first_replica_ua = (abs(@r.xdet.xr3r.rbody[i]) + abs(@r.xdet.xr3r2.rbody[i])) * 1e6
let second_ua = abs(@r.xdet.xr4.rbody[i]) * 1e6
let second_replica_ua = abs(@r.xdet.xr4r.rbody[i]) * 1e6
let follower_ua = abs(@m.xdet.xm6.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let follower_replica_ua = abs(@m.xdet.xm6r.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "first_ua = $&first_ua"
echo "first_replica_ua = $&first_replica_ua"
echo "second_ua = $&second_ua"
echo "second_replica_ua = $&second_replica_ua"
echo "follower_ua = $&follower_ua"
echo "follower_replica_ua = $&follower_replica_ua"
.endc

.end
