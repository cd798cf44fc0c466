* PROBES
* Nodes and devices inside the cells that benches read, by their names within each cell.
* Benches reach them only through these variables, so a renamed node is changed here.

* quosam_cmp: outputs of the continuous stage ahead of the latch
set comparator_stage_p = gain_p
set comparator_stage_n = gain_n

* quosam_cmp: the four devices of its signal and reference input pairs
set comparator_inputs = ( xm_inp xm_inn xm_refp xm_refn )

* quosam_det: resistor that carries the whole current of the detector's first stage
set detector_load = xr3

* quosam_bias: resistor that sets the tail-branch current
set bias_branch = xr6
