QUOSAM chain noise at zero input, with the seven comparators in precharge as its load

.param points = 40
.param start = 1k
.param stop = 6meg
.csparam points = {points}
.csparam start = {start}
.csparam stop = {stop}

* SUPPLIES
vdd vdd 0 {vdd}
vclk clk 0 0
vref ref 0 {vdd - 0.5}

* SOURCE
vsrc src 0 dc 0 ac 1
rsrc src tap 50

* CHAIN
xbias vdd 0 vb ntail start quosam_bias
xdet vdd 0 tap vb ntail start det_out rep_out quosam_det
xpre vdd 0 det_out rep_out ntail pre_p pre_n quosam_preamp

* COMPARATOR LOAD
xload0 vdd 0 clk pre_p pre_n ref ref q0 quosam_cmp_code1
xload1 vdd 0 clk pre_p pre_n ref ref q1 quosam_cmp
xload2 vdd 0 clk pre_p pre_n ref ref q2 quosam_cmp
xload3 vdd 0 clk pre_p pre_n ref ref q3 quosam_cmp
xload4 vdd 0 clk pre_p pre_n ref ref q4 quosam_cmp
xload5 vdd 0 clk pre_p pre_n ref ref q5 quosam_cmp
xload6 vdd 0 clk pre_p pre_n ref ref q6 quosam_cmp

.control
set num_threads=1
* KLU gives wrong .noise results here, so the sparse solver is forced.
option sparse
op
let common = (v(pre_p) + v(pre_n)) / 2
echo "common = $&common"
* The last argument adds each device's output noise density to the noise1 plot.
noise v(pre_p,pre_n) vsrc dec $&points $&start $&stop 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata chain_noise.txt all
.endc

.end
