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
set noise_replica_rs = ( xr2r )
set noise_replica_rl1 = ( xr3r )
set noise_replica_m3 = ( xm3r )
set noise_replica_m2 = ( xm2r )
set noise_replica_second_stage = ( xm4r xr4r xm5r xr5r )
set noise_replica_follower = ( xm6r xm7r xr6r xr7r )
