* Drawn gain decoder through every code change
* pga_decoder is the configuration's only cell, so signoff simulates its extraction in place of
* the schematic that rx_pga.spice includes, and the other blocks stay schematics.
.include ../circuits/rx_pga.spice
.include harness.spice
.include decoder_steps.spice
.end
