* pga_core, extracted by Magic
.subckt pga_core IN FB OUT VMID S1 S2 S3 S4 IBIAS VDD VSS
.ends pga_core
