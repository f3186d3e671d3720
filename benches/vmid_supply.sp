* VMID over VDD with 10 pF on the pin
.include ../circuits/rx_pga.spice
.include harness.spice
.param code=0

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
vsrc src vmid dc 0

* The ripple reaches every block through vdd. The harness's midb return is a DC source
* and carries none.
vdd vdd 0 dc {vdd} ac 1

.control
save v(vmid) v(vdd) v(xdut.ibias_vmid) v(xdut.xvmid.tap)

* operating point and bias check
op
let vsg_vmid = v(vdd)-v(xdut.ibias_vmid)

* ripple at the two band frequencies
ac lin 1 138e3 138e3
ac lin 1 1.104e6 1.104e6
let tap_vdd_138k_db = db(ac1.v(xdut.xvmid.tap))
let tap_vdd_1m_db = db(ac2.v(xdut.xvmid.tap))
let vmid_vdd_138k_db = db(ac1.v(vmid))
let vmid_vdd_1m_db = db(ac2.v(vmid))

* a dead bias passes no ripple, so no figure is given then
let vsg_check = op1.vsg_vmid
if vsg_check > 0.5
  echo "tap_vdd_138k_db = $&tap_vdd_138k_db"
  echo "tap_vdd_1m_db = $&tap_vdd_1m_db"
  echo "vmid_vdd_138k_db = $&vmid_vdd_138k_db"
  echo "vmid_vdd_1m_db = $&vmid_vdd_1m_db"
else
  echo "bias not started: buffer reference VSG $&vsg_check V"
end
.endc
.end
