* supply: current of the whole circuit clocked at 10 MHz, no input and 400 mV at 1 GHz
.include $ROOT/spice/quosam_front.spice
.include $ROOT/spice/quosam.spice
.include $ROOT/build/logic/quosam_logic.spice
.param ampl=0
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vckin ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
xckbuf ckin 0 0 bench bench clk sky130_fd_sc_hd__inv_4
vrst rst_n 0 pwl(0 0 200n 0 200.2n {vdd})
vrange range_l 0 0
bsig src 0 v = {ampl}*sin(6.283185307e9*time)
rsrc src tap 50
xquosam vdd 0 tap clk range_l rst_n code0 code1 code2 los quosam
cl0 code0 0 5f
cl1 code1 0 5f
cl2 code2 0 5f
cl3 los 0 5f
* The supply current is no rectified average, so the default reltol and 10 steps a carrier
* period serve: they read 93.9 uA against 94.05 uA with reltol=1e-4 and 50 ps, in a quarter of the time.
.option reltol=1e-3 klu
.control
set num_threads=1
save i(vdd) v(code0) v(code1) v(code2) v(los)
tran 1n 1.5u 0
meas tran idle avg i(vdd) from=1u to=1.5u
meas tran los_idle find v(los) at=1.49u
alterparam ampl=0.4
reset
tran 100p 1.5u 0
meas tran full avg i(vdd) from=1u to=1.5u
meas tran code_full find v(code2) at=1.49u
let noinput = -1e6*tran1.idle
let signal = -1e6*tran2.full
let worst = (noinput + signal + abs(noinput - signal))/2
echo "idd_ua = $&worst"
echo "idd_noinput_ua = $&noinput"
echo "idd_400mv_ua = $&signal"
.endc
.end
