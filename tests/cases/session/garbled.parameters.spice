* A parameter file whose third parameter has lost its braces
*
.param sw_tox_lv_corner = {4.148e-09+corner_factor*0.0}
.param sw_tox_hv_corner = {1.16e-08+corner_factor*0.0}
.param sw_polycd = 0.0+corner_factor*5.5e-09 + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_activecd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,5e-09,1)
