* Gain decoder through every code change
.include ../circuits/rx_pga.spice
.include harness.spice
.include decoder_steps.spice
.end
