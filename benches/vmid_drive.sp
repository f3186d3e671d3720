* VMID buffer driving 50 uA and 150 uA peak
.include ../circuits/rx_pga.spice
.include harness.spice
.param code=0 ipeak=50u

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
vdd vdd 0 dc {vdd}
vsrc src vmid dc 0

* the source's return current, sourced and sunk
idrive 0 vmid dc 0 sin(0 {ipeak} 200k)

.control
save v(vmid) v(xdut.ibias_core) vdd

* run at the 50 uA budget
tran 5n 30u 0 5n
let vsg = v(vdd)-v(xdut.ibias_core)
meas tran vsg_core find vsg at=30u

* quiet level at t = 0, where the drive is still zero
meas tran vmid_quiet find v(vmid) at=0

* four whole periods after two of settling, the larger excursion either way
meas tran vmid_max max v(vmid) from=10u to=30u
meas tran vmid_min min v(vmid) from=10u to=30u
let vmid_up = vmid_max-vmid_quiet
let vmid_down = vmid_quiet-vmid_min
let vmid_dev_mv = vmid_up*1e3
if vmid_down > vmid_up
  let vmid_dev_mv = vmid_down*1e3
end

* run again at full scale, 150 uA
alterparam ipeak=150u
reset
tran 5n 30u 0 5n
let vsg150 = v(vdd)-v(xdut.ibias_core)
meas tran vsg_core150 find vsg150 at=30u
meas tran vmid_quiet150 find v(vmid) at=0
meas tran vmid_max150 max v(vmid) from=10u to=30u
meas tran vmid_min150 min v(vmid) from=10u to=30u
let vmid_up150 = vmid_max150-vmid_quiet150
let vmid_down150 = vmid_quiet150-vmid_min150
let vmid_dev150_mv = vmid_up150*1e3
if vmid_down150 > vmid_up150
  let vmid_dev150_mv = vmid_down150*1e3
end
let vmid_dev50_mv = tran1.vmid_dev_mv
let vmid_drive_ratio = vmid_dev150_mv/vmid_dev50_mv

* both runs need a started bias
let vsg_low = tran1.vsg_core
if vsg_core150 < vsg_low
  let vsg_low = vsg_core150
end
if vsg_low > 0.5
  echo "vmid_dev_mv = $&vmid_dev50_mv"
  echo "vmid_dev150_mv = $&vmid_dev150_mv"
  echo "vmid_drive_ratio = $&vmid_drive_ratio"
else
  echo "bias not started: core reference VSG $&vsg_low V"
end
.endc
.end
