* A parameter file whose second parameter has a term other than the process Monte Carlo one
*
.param sw_tox_lv_corner = {4.148e-09+corner_factor*0.0}
.param sw_polycd = {0.0+corner_factor*5.5e-09} + 1e-09
.param sw_activecd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,5e-09,1)
