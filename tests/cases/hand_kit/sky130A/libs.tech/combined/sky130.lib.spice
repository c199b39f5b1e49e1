* Stand-in model library for the hand calculation of Gm

.lib tt
.param corner_factor=1
.param MC_PR_SWITCH=0
.param process_mc_factor=1
.include continuous/parameters_fet_tt.spice
.include "continuous/models_fet.spice"
.endl tt

.lib ss
.param corner_factor=1
.param MC_PR_SWITCH=0
.param process_mc_factor=1
.include continuous/parameters_fet_ss.spice
.include "continuous/models_fet.spice"
.endl ss
