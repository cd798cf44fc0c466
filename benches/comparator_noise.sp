QUOSAM comparator 1 input-pair noise, integrated over the band, latch in precharge

.param common = 0.9
.param points = 40
.param start = 1k
.param stop = 6meg
.csparam points = {points}
.csparam start = {start}
.csparam stop = {stop}

* SUPPLIES
vdd vdd 0 {vdd}
vclk clk 0 0
vcm cm 0 {common}

* COMPARATOR
* The stages ahead of the latch are static, so .noise sees the path that the signal and reference
* pairs share. ngspice has no periodic noise, so the clocked latch is left out.
vin inp cm dc 0 ac 1
xcmp vdd 0 clk inp cm cm cm q quosam_cmp_code1

.control
set num_threads=1
.include $ROOT/benches/probes.inc
option sparse
* A dec sweep can stop short of its stop frequency, so the sweep runs past 5 MHz and the bench
* integrates each device's density up to the band edge.
noise v(xcmp.$comparator_stage_p,xcmp.$comparator_stage_n) vin dec $&points $&start $&stop 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata comparator_noise.txt all
.endc

.end
