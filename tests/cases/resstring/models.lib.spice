* a res_high_po card with round numbers, in the kit's form
.lib tt
.param corner_factor = 1
.param mc_switch = 0
.param sheet = {300.0+corner_factor*0.0} + mc_switch*AGAUSS(0,0.05,1)
.include "resistor.spice"
.endl tt
