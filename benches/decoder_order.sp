* Drawn gain decoder through every code change
* pga_decoder is the configuration's only cell, so signoff supplies its extraction. The other
* blocks are their schematics.
.include ../circuits/pga_core.spice
.include ../circuits/pga_inverter.spice
.include ../circuits/pga_vmid.spice
.include ../circuits/pga_bias.spice
.include ../circuits/rx_pga_top.spice
.include harness.spice
.include decoder_steps.spice
.end
