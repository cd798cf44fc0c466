* cin: input capacitance of the tap at 1 GHz
* A configuration that lists only the detector takes the bias and preamplifier schematics from these files.
.include $ROOT/build/netlist/quosam_bias.spice
.include $ROOT/build/netlist/quosam_preamp.spice
vdd vdd 0 {vdd}
xbias vdd 0 vb ntail start quosam_bias
xdet vdd 0 tap vb ntail start det_out rep_out quosam_det
xpre vdd 0 det_out rep_out ntail pre_p pre_n quosam_preamp
vtap tap 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1e9 1e9
let cin = -imag(i(vtap))/(2*pi*1e9)*1e15
echo "cin_ff = $&cin"
.endc
.end
