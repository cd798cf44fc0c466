QUOSAM chain staircase, bias, detector and preamplifier driven by PRBS7 from 50 ohm

.param step = 80p
.param stop = 1.225u
.csparam step = {step}
.csparam stop = {stop}

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* staircase.inc drives node amp with the open-circuit peak amplitude in volts, and
* pattern.inc drives node bits with the repeating pattern between -1 and 1.
.include staircase.inc
.include pattern.inc
bsig src 0 v = v(amp) * v(bits)
rsrc src tap 50

* CHAIN
xbias vdd 0 vb ntail start quosam_bias
xdet vdd 0 tap vb ntail start det_out rep_out quosam_det
xpre vdd 0 det_out rep_out ntail pre_p pre_n quosam_preamp

.option reltol=1e-4

.control
set num_threads=1
save v(pre_p) v(pre_n) v(det_out) v(rep_out)
tran $&step $&stop 0
let out = v(pre_p) - v(pre_n)
let detector = v(det_out) - v(rep_out)
.include measures.inc
.endc

.end
