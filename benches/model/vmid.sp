* VMID buffer apart
.include @HEADER@
.include @NETLIST@

vdd vdd 0 dc {vdd} ac 0
xbias ibias_core ibias_inverter ibias_vmid 0 vdd vdd 0 pga_bias
vsink_core vdd ibias_core dc 0
vsink_inverter vdd ibias_inverter dc 0

* buffer with its pin capacitance, loaded by a current into the pin
xvmid vmid vmid drive drive ibias_vmid 0 vdd vdd 0 pga_vmid
cvmid vmid 0 @PINCAP@
iload 0 vmid dc 0 ac 1

.nodeset v(vmid)={vdd/2}

.control
save v(vmid) v(vdd) v(ibias_vmid)

* operating point and bias check
op
let vsg_vmid = v(vdd) - v(ibias_vmid)
if vsg_vmid < 0.5
  echo "model vmid: bias not started, reference VSG $&vsg_vmid V"
  quit 1
end
let ratio = v(vmid) / v(vdd)
echo "vmid_ratio = $&ratio"

* output impedance
ac dec 10 1k 10meg
let z_re = real(v(vmid))
let z_im = imag(v(vmid))
wrdata vmid_zout.txt z_re z_im

* VMID over VDD, the load held still
alter @iload[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1k 10meg
let s_re = real(v(vmid))
let s_im = imag(v(vmid))
wrdata vmid_supply.txt s_re s_im

* Sweep each way from zero, so that each sweep starts from the quiet operating point.
dc iload 0 -@LOADMAX@ -2u
wrdata vmid_source.txt v(vmid)
dc iload 0 @LOADMAX@ 2u
wrdata vmid_sink.txt v(vmid)
.endc
.end
