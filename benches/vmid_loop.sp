* Drawn VMID buffer loop over pin capacitances from 10 pF to 100 nF, 0 dB step
* pga_vmid is the configuration's only cell, so signoff supplies its extraction. Its
* neighbours are the schematics, so the bias follows the corner and the pin sees its loads.
.include ../circuits/pga_core.spice
.include ../circuits/pga_inverter.spice
.include ../circuits/pga_bias.spice
.include ../circuits/pga_decoder.spice
.include vmid_buffer_loop.spice
.end
