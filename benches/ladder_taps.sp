QUOSAM ladder tap pairs of both ranges, from an operating point of the bias and two ladders

* SUPPLY AND RANGE PINS
vdd vdd 0 {vdd}
vlow range_h 0 0
vhigh range_l 0 {vdd}

* BIAS, REPLICA LEVEL AND LADDERS
xbias vdd 0 vb ntail start quosam_bias
xdet vdd 0 0 vb ntail start det_out rep_out quosam_det
xlow vdd 0 range_h ntail rep_out lp0 lp1 lp2 lp3 lp4 lp5 lp6 ln0 ln1 ln2 ln3 ln4 ln5 ln6 quosam_ladder
xhigh vdd 0 range_l ntail rep_out hp0 hp1 hp2 hp3 hp4 hp5 hp6 hn0 hn1 hn2 hn3 hn4 hn5 hn6 quosam_ladder

.control
set num_threads=1
op

* PAIRS 0 TO 6, RANGE H
let pair0 = (v(lp0) - v(ln0)) * 1000
let pair1 = (v(lp1) - v(ln1)) * 1000
let pair2 = (v(lp2) - v(ln2)) * 1000
let pair3 = (v(lp3) - v(ln3)) * 1000
let pair4 = (v(lp4) - v(ln4)) * 1000
let pair5 = (v(lp5) - v(ln5)) * 1000
let pair6 = (v(lp6) - v(ln6)) * 1000

* PAIRS 7 TO 9, TOP OF RANGE L
let pair7 = (v(hp4) - v(hn4)) * 1000
let pair8 = (v(hp5) - v(hn5)) * 1000
let pair9 = (v(hp6) - v(hn6)) * 1000

echo "pair0 = $&pair0"
echo "pair1 = $&pair1"
echo "pair2 = $&pair2"
echo "pair3 = $&pair3"
echo "pair4 = $&pair4"
echo "pair5 = $&pair5"
echo "pair6 = $&pair6"
echo "pair7 = $&pair7"
echo "pair8 = $&pair8"
echo "pair9 = $&pair9"
.endc

.end
