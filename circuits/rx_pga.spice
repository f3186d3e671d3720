* Receive PGA with its blocks
.include pga_core.spice
.include pga_inverter.spice
.include pga_vmid.spice
.include pga_bias.spice
.include pga_decoder.spice
.include rx_pga_top.spice
