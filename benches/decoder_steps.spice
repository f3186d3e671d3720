* Gain decoder stepped through every code change, around rx_pga and its harness
vdd vdd 0 dc {vdd}
vsrc src vmid dc 0

* codes 00, 01, 10, 11 and back to 00, 1 us each, then 10, 01, 11, 01, 00, 11, 10 and 00,
* 0.25 us each, so that every one of the 12 code changes is made once; 1 ns edges
.param tc=1u tq=0.25u
vg1 g1d 0 pwl(0 0 {2*tc} 0 {2*tc+1n} {vlogic} {4*tc} {vlogic} {4*tc+1n} 0
+ {4*tc+tq} 0 {4*tc+tq+1n} {vlogic} {4*tc+2*tq} {vlogic} {4*tc+2*tq+1n} 0
+ {4*tc+3*tq} 0 {4*tc+3*tq+1n} {vlogic} {4*tc+4*tq} {vlogic} {4*tc+4*tq+1n} 0
+ {4*tc+6*tq} 0 {4*tc+6*tq+1n} {vlogic} {4*tc+8*tq} {vlogic} {4*tc+8*tq+1n} 0)
vg2 g2d 0 pwl(0 0 {tc} 0 {tc+1n} {vlogic} {2*tc} {vlogic} {2*tc+1n} 0 {3*tc} 0 {3*tc+1n} {vlogic} {4*tc} {vlogic} {4*tc+1n} 0
+ {4*tc+2*tq} 0 {4*tc+2*tq+1n} {vlogic} {4*tc+5*tq} {vlogic} {4*tc+5*tq+1n} 0
+ {4*tc+6*tq} 0 {4*tc+6*tq+1n} {vlogic} {4*tc+7*tq} {vlogic} {4*tc+7*tq+1n} 0)

* supply and switch threshold for the control block
* A switch conducts once its gate is a threshold above VMID, where its channel sits.
* 1.0 V is the largest sg13_hv NMOS threshold over the corners with the body 1.5 V below the source.
.csparam supply={vdd}
.csparam code_time={tc}
.csparam quick_time={tq}
.csparam switch_vth=1.0

.control
save xdut.s1 xdut.s2 xdut.s3 xdut.s4 xdut.cc2 xdut.cc3 xdut.cc4 xdut.xcore.comp vmid xdut.ibias_core vdd
let stop_time = 4 * code_time + 9 * quick_time
* Bound the step at 5 ns, not at the print step. The edges take short steps of their own, and a
* 0.2 ns bound over the quiet codes took four times the CPU and moved no figure by 0.02 ns.
tran 0.2n $&stop_time 0 5n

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

* order of the compensation units against the taps, on every code change
* A unit switch conducts once its gate is a threshold above COMP, where its channel sits, and a
* tap switch once its gate is a threshold above VMID, as for the overlap. Moving down the gain,
* the advance is from each added unit's gate crossing up to the new tap's gate crossing up. Moving
* up, the lag is from the old tap's gate crossing down to each removed unit's gate crossing down.
* Line CCk is on for the codes up to 4 - k.
if codes_ok lt 4
  echo "compensation order not measured: $&codes_ok of 4 codes close their own switch"
else
  meas tran comp_level avg v(xdut.xcore.comp) from=$&quiet to=$&settled
  let unit_level = comp_level + switch_vth
  compose sequence values 0 1 2 3 0 2 1 3 1 0 3 2 0
  let comp_order = 1
  let index = 1
  while index lt 13
    let before = sequence[index - 1]
    let after = sequence[index]
    let change = index * code_time
    if index gt 4
      let change = 4 * code_time + (index - 4) * quick_time
    end
    let tap = before
    if after lt before
      let tap = after
    end
    set tap_node = xdut.s1
    if tap eq 1
      set tap_node = xdut.s2
    end
    if tap eq 2
      set tap_node = xdut.s3
    end
    if tap eq 3
      set tap_node = xdut.s4
    end
    if after lt before
      meas tran tap_edge when v($tap_node)=$&switch_level rise=1 td=$&change
    else
      meas tran tap_edge when v($tap_node)=$&switch_level fall=1 td=$&change
    end
    foreach unit 2 3 4
      let limit = 4 - $unit
      if (before gt limit) and (after le limit)
        meas tran unit_edge when v(xdut.cc$unit)=$&unit_level rise=1 td=$&change
        let margin = tap_edge - unit_edge
        echo "code $&before to $&after: CC$unit is ahead of the tap by $&margin s"
        if margin lt comp_order
          let comp_order = margin
        end
      end
      if (before le limit) and (after gt limit)
        meas tran unit_edge when v(xdut.cc$unit)=$&unit_level fall=1 td=$&change
        let margin = unit_edge - tap_edge
        echo "code $&before to $&after: CC$unit lags the tap by $&margin s"
        if margin lt comp_order
          let comp_order = margin
        end
      end
    end
    let index = index + 1
  end
  let comp_order_ns = 1e9 * comp_order
  echo "comp_order_ns = $&comp_order_ns"
end
.endc
