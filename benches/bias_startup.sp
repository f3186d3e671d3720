* Drawn bias start-up on a supply ramp
* pga_bias is the configuration's only cell, so signoff supplies its extraction. The other
* blocks are their schematics.
.include ../circuits/pga_core.spice
.include ../circuits/pga_inverter.spice
.include ../circuits/pga_vmid.spice
.include ../circuits/pga_decoder.spice

.include supply_ramp.spice
.end
