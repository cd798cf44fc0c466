QUOSAM detector offset at zero input, split into the mismatch of each group of devices

* SUPPLY AND RANGE PIN
vdd vdd 0 {vdd}
vrange range_l 0 0

* CHAIN AND LADDER
* The same instances as the operating-point deck of the offsets bench, so a seed draws the same sample.
xbias vdd 0 vb ntail start quosam_bias
xdet vdd 0 tap vb ntail start det_out rep_out quosam_det
xpre vdd 0 det_out rep_out ntail pre_p pre_n quosam_preamp
xlad vdd 0 range_l ntail rep_out p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 quosam_ladder
rsrc tap 0 50

.control
set num_threads=1
.include $ROOT/benches/probes.inc
set groups = ( rectifier first_stage second_stage follower )
set devices = ( $detector_rectifier $detector_first_stage $detector_second_stage $detector_follower )

* STORE
* Vectors of the const plot stay visible after each new operating point, and only their
* elements are assigned below: a whole assignment would make a new vector in the current plot.
setplot const
let count = $#devices
let mismatched = vector(count)
let nominal = vector(count)
let first = vector(4)
let last = vector(4)
let last[0] = $#detector_rectifier
let first[1] = last[0]
let last[1] = first[1] + $#detector_first_stage
let first[2] = last[1]
let last[2] = first[2] + $#detector_second_stage
let first[3] = last[2]
let last[3] = count
let offset = vector(3) * 0
let k = 0
let g = 0

* THIS SAMPLE
op
let offset[0] = (v(det_out) - v(rep_out)) * 1000
let k[0] = 0
foreach device $devices
  let mismatched[k] = $device
  let k[0] = k + 1
end

* WITHOUT MISMATCH
alterparam MC_MM_SWITCH = 0
reset
op
let offset[1] = (v(det_out) - v(rep_out)) * 1000
let k[0] = 0
foreach device $devices
  let nominal[k] = $device
  let k[0] = k + 1
end
let total = offset[0] - offset[1]
echo "detector_mv = $&total"

* EACH GROUP ALONE
* Only the group's own devices get this sample's values, the rest of the chain has none.
let g[0] = 0
foreach group $groups
  let k[0] = 0
  foreach device $devices
    if (k >= first[g]) & (k < last[g])
      let value = mismatched[k]
      alter $device = $&value
    end
    let k[0] = k + 1
  end
  op
  let part = (v(det_out) - v(rep_out)) * 1000 - offset[1]
  echo "{$group}_mv = $&part"
  let offset[2] = offset[2] + part
  let k[0] = 0
  foreach device $devices
    if (k >= first[g]) & (k < last[g])
      let value = nominal[k]
      alter $device = $&value
    end
    let k[0] = k + 1
  end
  let g[0] = g + 1
end

* BIAS AND THE REST ALONE
alterparam MC_MM_SWITCH = 1
reset
let k[0] = 0
foreach device $devices
  let value = nominal[k]
  alter $device = $&value
  let k[0] = k + 1
end
op
let part = (v(det_out) - v(rep_out)) * 1000 - offset[1]
echo "bias_mv = $&part"
let offset[2] = offset[2] + part
let sum = offset[2]
echo "sum_mv = $&sum"
.endc

.end
