* Supply rejection of VDD ripple
.include ../circuits/rx_pga.spice
.include harness.spice

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}

* Ripple is applied at the VDD pin alone, which feeds every block. The harness's midb load
* supply and the G drivers return to ground and carry none, and the source rides on VMID.
vdd vdd 0 dc {vdd} ac 1
vsrc src vmid dc 0 ac 0

.control
save v(vdd) v(src) v(vmid) v(outp) v(outn) xdut.ibias_core

* check the bias has started
op
let vsg_core = op1.v(vdd)-op1.v(xdut.ibias_core)
echo "vsg_core = $&vsg_core"

* ripple on VDD, source at zero
ac lin 1 138e3 138e3
ac lin 1 1.104e6 1.104e6

* gain from the source, supply quiet
alter @vdd[acmag] = 0
alter @vsrc[acmag] = 1
ac lin 1 138e3 138e3
ac lin 1 1.104e6 1.104e6

* rejection referred to the input
let gain_138k = (ac3.v(outp)-ac3.v(outn))/(ac3.v(src)-ac3.v(vmid))
let gain_1m = (ac4.v(outp)-ac4.v(outn))/(ac4.v(src)-ac4.v(vmid))
let ripple_138k = (ac1.v(outp)-ac1.v(outn))/ac1.v(vdd)
let ripple_1m = (ac2.v(outp)-ac2.v(outn))/ac2.v(vdd)
let psrr_138k = db(gain_138k)-db(ripple_138k)
let psrr_1m = db(gain_1m)-db(ripple_1m)
let vmid_138k = db(ac1.v(vmid)/ac1.v(vdd))
let vmid_1m = db(ac2.v(vmid)/ac2.v(vdd))
let gain_138k_db = db(gain_138k)
let gain_1m_db = db(gain_1m)

* figures only from a running bias
let vsg_check = op1.vsg_core
if vsg_check > 0.5
  echo "gain_138k_db = $&gain_138k_db"
  echo "gain_1m_db = $&gain_1m_db"
  echo "psrr_138k_db = $&psrr_138k"
  echo "psrr_1m_db = $&psrr_1m"
  echo "vmid_vdd_138k_db = $&vmid_138k"
  echo "vmid_vdd_1m_db = $&vmid_1m"
else
  echo "bias not started: core reference VSG $&vsg_check V"
end
.endc
.end
