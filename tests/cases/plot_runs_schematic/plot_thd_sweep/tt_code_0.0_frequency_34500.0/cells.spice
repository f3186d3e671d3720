* The cells of bench plot_thd_sweep
* pga_core
.subckt pga_core IN FB OUT VMID S1 S2 S3 S4 IBIAS VDD VSS
.ends
