* Drawn gain stage loop, 0 dB step
* pga_core is the configuration's only cell, so signoff supplies its extraction. Its
* neighbours are the schematics, so the bias follows the corner and the core sees its loads.
.include ../circuits/pga_inverter.spice
.include ../circuits/pga_vmid.spice
.include ../circuits/pga_bias.spice
.include ../circuits/pga_decoder.spice
.include gain_stage_loop.spice
.end
