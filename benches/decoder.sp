* Gain decoder through the four codes
.include ../circuits/rx_pga.spice
.include harness.spice

vdd vdd 0 dc {vdd}
vsrc src vmid dc 0

* codes 00, 01, 10, 11 and back to 00, 1 us each, 1 ns edges
.param tc=1u
vg1 g1d 0 pwl(0 0 {2*tc} 0 {2*tc+1n} {vlogic} {4*tc} {vlogic} {4*tc+1n} 0)
vg2 g2d 0 pwl(0 0 {tc} 0 {tc+1n} {vlogic} {2*tc} {vlogic} {2*tc+1n} 0 {3*tc} 0 {3*tc+1n} {vlogic} {4*tc} {vlogic} {4*tc+1n} 0)

* supply and switch threshold for the control block
* A switch conducts once its gate is a threshold above VMID, where its channel sits.
* 1.0 V is the largest sg13_hv NMOS threshold over the corners with the body 1.5 V below the source.
.csparam supply={vdd}
.csparam code_time={tc}
.csparam switch_vth=1.0

.control
save xdut.s1 xdut.s2 xdut.s3 xdut.s4 vmid xdut.ibias_core vdd
let stop_time = 5 * code_time
tran 0.2n $&stop_time

* check that the bias started
let vsg_reference = v(vdd) - v(xdut.ibias_core)
let settled = 0.9 * code_time
meas tran vsg_core find vsg_reference at=$&settled
if vsg_core lt 0.5
  echo "bias not started: core reference VSG $&vsg_core V"
end

* read the switch gates near the end of each code
let on_level = supply - 0.2
let off_level = 0.2
let codes_ok = 0
let code = 0
while code lt 4
  let read_time = (code + 0.95) * code_time
  meas tran s1_gate find v(xdut.s1) at=$&read_time
  meas tran s2_gate find v(xdut.s2) at=$&read_time
  meas tran s3_gate find v(xdut.s3) at=$&read_time
  meas tran s4_gate find v(xdut.s4) at=$&read_time
  let gates = vector(4)
  let gates[0] = s1_gate
  let gates[1] = s2_gate
  let gates[2] = s3_gate
  let gates[3] = s4_gate
  let good = 1
  let switch = 0
  while switch lt 4
    if switch eq code
      if gates[switch] lt on_level
        let good = 0
      end
    else
      if gates[switch] gt off_level
        let good = 0
      end
    end
    let switch = switch + 1
  end
  echo "code $&code gates $&s1_gate $&s2_gate $&s3_gate $&s4_gate V"
  let codes_ok = codes_ok + good
  let code = code + 1
end
echo "codes_ok = $&codes_ok"

* make-before-break at each code change
* The overlap is the time from the new switch turning on until the old one turns off.
* Measure it only when every code closes its own switch, because a missing crossing would void
* the run and hide the count printed above.
if codes_ok lt 4
  echo "make-before-break not measured: $&codes_ok of 4 codes close their own switch"
else
  let quiet = 0.5 * code_time
  meas tran vmid_level avg v(vmid) from=$&quiet to=$&settled
  let switch_level = vmid_level + switch_vth
  let change = 1 * code_time
  meas tran on_01 when v(xdut.s2)=$&switch_level rise=1 td=$&change
  meas tran off_01 when v(xdut.s1)=$&switch_level fall=1 td=$&change
  let change = 2 * code_time
  meas tran on_12 when v(xdut.s3)=$&switch_level rise=1 td=$&change
  meas tran off_12 when v(xdut.s2)=$&switch_level fall=1 td=$&change
  let change = 3 * code_time
  meas tran on_23 when v(xdut.s4)=$&switch_level rise=1 td=$&change
  meas tran off_23 when v(xdut.s3)=$&switch_level fall=1 td=$&change
  let change = 4 * code_time
  meas tran on_30 when v(xdut.s1)=$&switch_level rise=1 td=$&change
  meas tran off_30 when v(xdut.s4)=$&switch_level fall=1 td=$&change
  let overlaps = vector(4)
  let overlaps[0] = off_01 - on_01
  let overlaps[1] = off_12 - on_12
  let overlaps[2] = off_23 - on_23
  let overlaps[3] = off_30 - on_30
  let overlap_ns = 1e9 * vecmin(overlaps)
  echo "overlap_ns = $&overlap_ns"
end
.endc
.end
