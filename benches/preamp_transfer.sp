QUOSAM preamplifier differential transfer at its real input level and load

.param top = 0.5
.csparam top = {top}

* SUPPLY AND NEIGHBOURS
vdd vdd 0 {vdd}
xbias vdd 0 vb ntail start quosam_bias
xdet vdd 0 tap vb ntail start det_idle rep_idle quosam_det
rsrc tap 0 50

* DIFFERENTIAL DRIVE
* The detector output moves and the replica output stays, as with a signal at the tap.
vdet det_out det_idle dc 0
vrep rep_out rep_idle dc 0

* PREAMPLIFIER
xpre vdd 0 det_out rep_out ntail pre_p pre_n quosam_preamp

* COMPARATOR LOAD
eref ref 0 vol = '(v(pre_p) + v(pre_n)) / 2'
xcmp1 vdd 0 0 pre_p pre_n ref ref q1 quosam_cmp_code1
xcmp2 vdd 0 0 pre_p pre_n ref ref q2 quosam_cmp
xcmp3 vdd 0 0 pre_p pre_n ref ref q3 quosam_cmp
xcmp4 vdd 0 0 pre_p pre_n ref ref q4 quosam_cmp
xcmp5 vdd 0 0 pre_p pre_n ref ref q5 quosam_cmp
xcmp6 vdd 0 0 pre_p pre_n ref ref q6 quosam_cmp
xcmp7 vdd 0 0 pre_p pre_n ref ref q7 quosam_cmp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdet 0 $&top 0.005
let out = v(pre_p) - v(pre_n)
wrdata transfer.txt out
.endc

.end
