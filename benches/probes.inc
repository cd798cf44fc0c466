* PROBES
* Nodes and devices inside the cells that benches read, by their names within each cell.
* Benches reach them only through these variables, so a renamed node is changed here.

* quosam_cmp_code1: outputs of the continuous stage ahead of the latch
set comparator_stage_p = gain_p
set comparator_stage_n = gain_n

* quosam_cmp_code1: the four devices of its signal and reference input pairs
set comparator_inputs = ( xm_inp xm_inn xm_refp xm_refn )

* quosam_det: resistor that carries the whole current of the detector's first stage
set detector_load = xr3

* quosam_bias: resistor that sets the tail-branch current
set bias_branch = xr6

* quosam_det: noise groups of the detector side
set noise_detector_rg = ( xr1 )
set noise_detector_m1 = ( xm1 )
set noise_detector_rs = ( xr2 )
set noise_detector_rl1 = ( xr3 )
set noise_detector_m3 = ( xm3 )
set noise_detector_m2 = ( xm2 )
set noise_detector_second_stage = ( xm4 xr4 xm5 xr5 )
set noise_detector_follower = ( xm6 xm7 xr6 xr7 )

* quosam_det: the same groups of the replica side
set noise_replica_rg = ( xr1r )
set noise_replica_m1 = ( xm1r )
set noise_replica_rs = ( xr2r xr2r2 )
set noise_replica_rl1 = ( xr3r xr3r2 )
set noise_replica_m3 = ( xm3r )
set noise_replica_m2 = ( xm2r )
set noise_replica_second_stage = ( xm4r xr4r xm5r xr5r )
set noise_replica_follower = ( xm6r xm7r xr6r xr7r xm8r )

* quosam_det: the values that carry each device's mismatch, by group, in the instance xdet.
* Every device of the cell is in one group; MIMs carry no DC offset and are left out.
set detector_rectifier = ( @m.xdet.xm1.msky130_fd_pr__nfet_01v8[delvto] @m.xdet.xm1r.msky130_fd_pr__nfet_01v8[delvto] )
set detector_first_stage = ( @m.xdet.xm2.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xdet.xm2r.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xdet.xm3.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdet.xm3r.msky130_fd_pr__nfet_01v8_lvt[delvto] @r.xdet.xr1.rbody[resistance] @r.xdet.xr1.rhead[resistance] @r.xdet.xr1r.rbody[resistance] @r.xdet.xr1r.rhead[resistance] @r.xdet.xr2.rbody[resistance] @r.xdet.xr2.rhead[resistance] @r.xdet.xr2r.rbody[resistance] @r.xdet.xr2r.rhead[resistance] @r.xdet.xr2r2.rbody[resistance] @r.xdet.xr2r2.rhead[resistance] @r.xdet.xr3.rbody[resistance] @r.xdet.xr3.rhead[resistance] @r.xdet.xr3r.rbody[resistance] @r.xdet.xr3r.rhead[resistance] @r.xdet.xr3r2.rbody[resistance] @r.xdet.xr3r2.rhead[resistance] )
set detector_second_stage = ( @m.xdet.xm4.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xdet.xm4r.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xdet.xm5.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdet.xm5r.msky130_fd_pr__nfet_01v8_lvt[delvto] @r.xdet.xr4.rbody[resistance] @r.xdet.xr4.rhead[resistance] @r.xdet.xr4r.rbody[resistance] @r.xdet.xr4r.rhead[resistance] @r.xdet.xr5.rbody[resistance] @r.xdet.xr5.rhead[resistance] @r.xdet.xr5r.rbody[resistance] @r.xdet.xr5r.rhead[resistance] )
set detector_follower = ( @m.xdet.xm6.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdet.xm6r.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdet.xm7.msky130_fd_pr__nfet_01v8[delvto] @m.xdet.xm7r.msky130_fd_pr__nfet_01v8[delvto] @r.xdet.xr6.rbody[resistance] @r.xdet.xr6.rhead[resistance] @r.xdet.xr6r.rbody[resistance] @r.xdet.xr6r.rhead[resistance] @r.xdet.xr7.rbody[resistance] @r.xdet.xr7.rhead[resistance] @r.xdet.xr7r.rbody[resistance] @r.xdet.xr7r.rhead[resistance] @m.xdet.xm8r.msky130_fd_pr__nfet_01v8_lvt[delvto] )
