QUOSAM preamplifier differential gain at its real input level and load

* SUPPLY AND NEIGHBOURS
vdd vdd 0 {vdd}
.include build/netlist/quosam_bias.spice
.include build/netlist/quosam_det.spice
.include build/netlist/quosam_cmp.spice
.include build/netlist/quosam_cmp_code1.spice
xbias vdd 0 vb ntail start quosam_bias
xdet vdd 0 tap vb ntail start det_idle rep_idle quosam_det
rsrc tap 0 50

* DIFFERENTIAL DRIVE
* The detector stays in the deck so that the preamplifier sits at the follower level of every corner.
vdet det_out det_idle dc 0 ac 0.5
vrep rep_out rep_idle dc 0 ac 0.5 180

* PREAMPLIFIER
xpre vdd 0 det_out rep_out ntail pre_p pre_n quosam_preamp

* COMPARATOR LOAD
* Seven comparators, held in reset, hang on each output. Their references sit at the output common mode, as the ladder midpoint does.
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

* OPERATING POINT
op
let out_cm = (v(pre_p) + v(pre_n)) / 2
let in_cm = (v(det_out) + v(rep_out)) / 2
echo "out_cm = $&out_cm"
echo "in_cm = $&in_cm"

* LOW-FREQUENCY GAIN
ac dec 10 1e3 1e9
let gain_vector = mag(v(pre_p) - v(pre_n))
let gain = gain_vector[0]
echo "gain = $&gain"
let half_power = gain / sqrt(2)
meas ac corner_hz when gain_vector = $&half_power
let corner_mhz = corner_hz / 1e6
echo "corner_mhz = $&corner_mhz"
.endc

.end
