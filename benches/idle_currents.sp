QUOSAM detector idle current and tail-branch current at zero input

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
rsrc tap 0 50

* BIAS AND DETECTOR
xbias vdd 0 vb ntail start quosam_bias
xdet vdd 0 tap vb ntail start det_out rep_out quosam_det

.control
set num_threads=1
.include $ROOT/benches/probes.inc
op

* CURRENTS IN UA
* rbody is the body resistor inside the kit's res_high_po.
let idle = abs(@r.xdet.{$detector_load}.rbody[i]) * 1e6
let branch = abs(@r.xbias.{$bias_branch}.rbody[i]) * 1e6
echo "idle = $&idle"
echo "branch = $&branch"
.endc

.end
