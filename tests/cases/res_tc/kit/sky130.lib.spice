* stand-in for the kit's model library, sections and r+c files laid out as in libs.tech/ngspice
.lib tt
.param mc_mm_switch=0
.include "models.spice"
.include "r+c/res_typical__cap_typical.spice"
.endl tt

.lib ss
.param mc_mm_switch=0
.include "models.spice"
.include "r+c/res_typical__cap_typical.spice"
.endl ss

.lib ff
.param mc_mm_switch=0
.include "models.spice"
.include "r+c/res_typical__cap_typical.spice"
.endl ff
