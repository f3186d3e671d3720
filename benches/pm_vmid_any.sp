* VMID buffer loop over pin capacitances from 10 pF to 100 nF, 0 dB step
.include ../circuits/pga_core.spice
.include ../circuits/pga_inverter.spice
.include ../circuits/pga_vmid.spice
.include ../circuits/pga_bias.spice
.include ../circuits/pga_decoder.spice
.include vmid_buffer_loop.spice
.end
