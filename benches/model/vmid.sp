* VMID buffer apart
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
xbias ibias_core ibias_inverter ibias_vmid vdd 0 pga_bias
vsink_core vdd ibias_core dc 0
vsink_inverter vdd ibias_inverter dc 0

* buffer with its pin capacitance, probed by a current
xvmid vmid vmid ibias_vmid vdd 0 pga_vmid
cvmid vmid 0 10p
iprobe 0 vmid dc 0 ac 1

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

* output impedance in the band
ac lin 1 10k 10k
let zout = mag(v(vmid))
echo "vmid_zout = $&zout"
.endc
.end
