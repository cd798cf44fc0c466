QUOSAM res_high_po divider, to show that the kit's poly resistors make thermal noise in .noise

vin a 0 dc 1 ac 1
xtop a b 0 sky130_fd_pr__res_high_po w=0.35 l=100
xbottom b 0 0 sky130_fd_pr__res_high_po w=0.35 l=100

.control
set num_threads=1
option sparse
op
let resistance = 0.25 / (-i(vin))
echo "resistance = $&resistance"
noise v(b) vin lin 2 1k 2k
setplot noise1
let density = onoise_spectrum[0]
echo "density = $&density"
.endc

.end
