#!/usr/bin/env python3
# Sizing of the VMID buffer
import math

from tables import at_density, load

CORNERS = ["tt", "ss_cold", "ff_hot"]
SUPPLY = {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6}

# bias current against typical, as simulated with pga_bias; rppd and cmim corners of the kit
SCALE = {"tt": 1.0, "ss_cold": 0.76, "ff_hot": 1.43}
RES_SCALE = {"tt": 1.0, "ss_cold": 1.1, "ff_hot": 0.9}
CAP_SCALE = {"tt": 1.0, "ss_cold": 1.1, "ff_hot": 0.9}
CMIM_F_PER_UM2 = 1.5e-15
RPPD_OHM_PER_SQUARE = 260.0

# divider and tap filter
UNIT_W_UM, UNIT_L_UM = 0.5, 288.0
UNITS = 16
TAP_SIDE_UM = 70.0

# first stage, undegenerated, on one tail
TAIL_UA = 10.0
PAIR_W_UM, PAIR_L_UM = 20.0, 1.0
COMP_SIDE_UM = 40.0

# cascode that takes Cc's current into gate_n
CASCODE_W_UM, CASCODE_L_UM = 10.0, 0.5

# class-AB output, quiescent set by the stacks against the output devices
STACK_UA = 2.0
OUTPUT_RATIO = 90
NOUT_W_UM, NOUT_L_UM = 144.0, 0.5
POUT_W_UM, POUT_L_UM = 306.0, 0.5
SMALL_UA = TAIL_UA + 4.0 + 2 * STACK_UA + 2 * STACK_UA + 10.0

# isolation resistor and dual feedback
ISO_OHM = 121.0
SLOW_UNITS = 12
FAST_SIDE_UM = 115.0

# pin and drive
PIN_F = [10e-12, 100e-12, 1e-9, 10e-9, 100e-9]
RETURN_UA = [50.0, 150.0]
SIGNAL_HZ = 200e3
RIPPLE_HZ = [138e3, 1.104e6]
BUDGET_UA = 500.0
DRIVE_MV = 10.0


def tap_figures(corner):
    unit = RPPD_OHM_PER_SQUARE * UNIT_L_UM / UNIT_W_UM * RES_SCALE[corner]
    string = UNITS * unit
    tap = string / 4
    capacitance = TAP_SIDE_UM ** 2 * CMIM_F_PER_UM2 * CAP_SCALE[corner]
    corner_hz = 1 / (2 * math.pi * tap * capacitance)
    return string, tap, capacitance, corner_hz


def main():
    print("vmid buffer sizing")

    # divider and tap filter against the ripple frequencies
    print("  divider and tap filter")
    for corner in CORNERS:
        string, tap, capacitance, corner_hz = tap_figures(corner)
        ripple = [20 * math.log10(0.5 / math.hypot(1, f / corner_hz)) for f in RIPPLE_HZ]
        print(f"    {corner}: string {string / 1e6:.2f} Mohm, {SUPPLY[corner] / string * 1e6:.2f} uA, "
              f"tap {tap / 1e3:.0f} kohm with {capacitance * 1e12:.1f} pF, corner {corner_hz / 1e3:.1f} kHz, "
              f"tap over VDD {ripple[0]:.1f} dB at 138 kHz and {ripple[1]:.1f} dB at 1.104 MHz")

    # area of this filter against 30 pF on the old 100 kohm tap
    resistor_um2 = UNITS * UNIT_W_UM * UNIT_L_UM
    cap_um2 = TAP_SIDE_UM ** 2
    old_um2 = 30e-12 / CMIM_F_PER_UM2
    print(f"    drawn body {resistor_um2:.0f} um2 of rppd and {cap_um2:.0f} um2 of cmim, "
          f"against {old_um2:.0f} um2 of cmim for 30 pF on a 100 kohm tap")

    # fast loop, output resistance, pin and current at each corner
    print("  fast loop and output")
    for corner in CORNERS:
        scale = SCALE[corner]
        nmos, pmos = load("nmos", corner), load("pmos", corner)

        # input pair sets GBW on Cc
        side = TAIL_UA / 2 * 1e-6 * scale
        pair = at_density(pmos, PAIR_L_UM, side / PAIR_W_UM)
        gm_pair = pair["gm_id"] * side
        compensation = COMP_SIDE_UM ** 2 * CMIM_F_PER_UM2 * CAP_SCALE[corner]
        gbw = gm_pair / (2 * math.pi * compensation)

        # class-AB output at its quiescent current, gate capacitance from fT
        quiescent = OUTPUT_RATIO * STACK_UA * 1e-6 * scale
        drive_n = at_density(nmos, NOUT_L_UM, quiescent / NOUT_W_UM)
        drive_p = at_density(pmos, POUT_L_UM, quiescent / POUT_W_UM)
        gm_n, gm_p = drive_n["gm_id"] * quiescent, drive_p["gm_id"] * quiescent
        gm_out = gm_n + gm_p
        gates = gm_n / (2 * math.pi * drive_n["ft_mhz"] * 1e6) + gm_p / (2 * math.pi * drive_p["ft_mhz"] * 1e6)
        cascode = at_density(nmos, CASCODE_L_UM, side / CASCODE_W_UM)
        gm_cascode = cascode["gm_id"] * side

        # open-loop output resistance near crossover: plain Miller against the cascode entry
        miller = (1 + gates / compensation) / gm_out
        omega = 2 * math.pi * gbw
        resistance = abs(gates / (compensation * gm_out) + 1j * omega * gates / (gm_cascode * gm_out))
        isolation = ISO_OHM * RES_SCALE[corner]
        ratio = (isolation + resistance) / isolation
        dip = math.degrees(math.atan(math.sqrt(ratio)) - math.atan(1 / math.sqrt(ratio)))
        print(f"    {corner}: pair gm/ID {pair['gm_id']:.1f}, {gm_pair * 1e6:.0f} uS, GBW {gbw / 1e6:.2f} MHz on "
              f"{compensation * 1e12:.2f} pF")
        print(f"      output {quiescent * 1e6:.0f} uA a side, {gm_out * 1e3:.2f} mS, gates {gates * 1e12:.2f} pF, "
              f"cascode {gm_cascode * 1e6:.0f} uS")
        print(f"      DRIVE's open-loop resistance {miller:.0f} ohm with plain Miller, {resistance:.0f} ohm "
              f"through the cascode, against {isolation:.0f} ohm of isolation")
        print(f"      pole and zero of the pin {ratio:.2f} apart, at most {dip:.0f} deg of the fast loop's margin")

        # slow loop through the string, worst with 100 nF
        slow = SLOW_UNITS * RPPD_OHM_PER_SQUARE * UNIT_L_UM / UNIT_W_UM * RES_SCALE[corner]
        fast = FAST_SIDE_UM ** 2 * CMIM_F_PER_UM2 * CAP_SCALE[corner]
        tau = slow * fast
        pin_tau = isolation * PIN_F[-1]
        share = 1.0
        for _ in range(60):
            share = 1 / (tau / pin_tau * math.sqrt(1 + share ** 2))
        slow_margin = 90 - math.degrees(math.atan(share))
        print(f"      slow loop {slow / 1e6:.2f} Mohm on {fast * 1e12:.1f} pF, {tau * 1e6:.0f} us, "
              f"{tau / pin_tau:.1f} times the pin's {pin_tau * 1e6:.1f} us at 100 nF, margin about {slow_margin:.0f} deg")

        # pin impedance where the fast loop holds DRIVE
        loop = gbw / SIGNAL_HZ * isolation / (isolation + resistance)
        impedance = isolation + resistance / math.hypot(1, loop)
        steps = ", ".join(f"{impedance * current * 1e-3:.1f} mV at {current:.0f} uA" for current in RETURN_UA)
        total = quiescent * 1e6 + SMALL_UA * scale + SUPPLY[corner] / tap_figures(corner)[0] * 1e6
        print(f"      |Zout| at {SIGNAL_HZ / 1e3:.0f} kHz about {impedance:.0f} ohm, {steps} if linear "
              f"(row {DRIVE_MV:.0f} mV at 50 uA)")
        print(f"      idle current {total:.0f} uA of {BUDGET_UA:.0f}, peak {RETURN_UA[-1]:.0f} uA is "
              f"{RETURN_UA[-1] / (quiescent * 1e6):.2f} x the quiescent")

        # input pair and its tail under VMID at the lowest supply of the corner
        tail_device = at_density(pmos, 2.0, TAIL_UA * 1e-6 * scale / 10.0)
        headroom = SUPPLY[corner] / 2 - pair["vgs"] - tail_device["vdsat"]
        print(f"      pair VSG {pair['vgs']:.2f} V, tail VDSsat {tail_device['vdsat']:.2f} V, "
              f"headroom {headroom:.2f} V at VMID {SUPPLY[corner] / 2:.2f} V")


if __name__ == "__main__":
    main()
