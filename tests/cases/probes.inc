* PROBES
* Two lists and a word, as benches/probes.inc sets them

set comparator_stage_p = gain_p
set comparator_inputs = ( xm_inp xm_inn xm_refp xm_refn )
set noise_replica_follower = ( xm6r xm7r xr6r xr7r )
