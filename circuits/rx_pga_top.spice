* Receive PGA top level, the blocks wired

.subckt rx_pga VDD VSS IN VMID OUTP OUTN G1 G2 EN

* gain stage, its ladder sense end tied to the output
xcore IN OUTP OUTP VMID s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 ibias_core pd VDD VSS pga_core

* unity inverter mirrors OUTP about VMID
xinverter OUTP OUTN OUTN VMID ibias_inverter pd VDD VSS pga_inverter

* mid-supply reference and its buffer
xvmid VMID VMID drive drive ibias_vmid pd pdb VDD VSS pga_vmid

xbias ibias_core ibias_inverter ibias_vmid pd pdb VDD VSS pga_bias
xdecoder G1 G2 EN s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 pd pdb VDD VSS pga_decoder

* estimated wire loads, switch gate routing
xcw_s1 s1 VSS cparasitic c=10f
xcw_s2 s2 VSS cparasitic c=10f
xcw_s3 s3 VSS cparasitic c=10f
xcw_s4 s4 VSS cparasitic c=10f
xcw_cc2 cc2 VSS cparasitic c=10f
xcw_cc3 cc3 VSS cparasitic c=10f
xcw_cc4 cc4 VSS cparasitic c=10f
xcw_cb2 cb2 VSS cparasitic c=10f
xcw_cb3 cb3 VSS cparasitic c=10f
xcw_cb4 cb4 VSS cparasitic c=10f

* estimated wire loads, routing between blocks until the macro is drawn
xcw_outn OUTN VSS cparasitic c=40f $ the inverter's output and feedback ends
xcw_vmid VMID VSS cparasitic c=20f $ the VMID buffer's pin and sense ends
xcw_drive drive VSS cparasitic c=20f $ the buffer's output and its split
xcw_ibias_core ibias_core VSS cparasitic c=20f $ bias line to the core
xcw_ibias_inverter ibias_inverter VSS cparasitic c=20f $ bias line to the inverter
xcw_ibias_vmid ibias_vmid VSS cparasitic c=20f $ bias line to the VMID buffer

* estimated wire loads, power-down lines across the IP
xcw_pd pd VSS cparasitic c=40f
xcw_pdb pdb VSS cparasitic c=40f
.ends rx_pga
