* Drawn unity inverter loop
* pga_inverter is the configuration's only cell, so signoff supplies its extraction. Its
* neighbours are the schematics, so the bias follows the corner and the inverter sees its loads.
.include ../circuits/pga_core.spice
.include ../circuits/pga_vmid.spice
.include ../circuits/pga_bias.spice
.include ../circuits/pga_decoder.spice
.include unity_inverter_loop.spice
.end
