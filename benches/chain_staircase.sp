QUOSAM chain staircase, bias, detector and preamplifier driven by a sine from 50 ohm

.param frequency = 1e9
.param step = 50p
.param stop = 1.225u
.csparam step = {step}
.csparam stop = {stop}

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* staircase.inc drives node amp with the open-circuit peak amplitude in volts.
.include staircase.inc
bsig src 0 v = v(amp) * sin({2 * pi * frequency} * time)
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
