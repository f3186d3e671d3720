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

# first stage
TAIL_UA = 5.0
PAIR_W_UM, PAIR_L_UM = 20.0, 1.0
DEGEN_UNITS = 2
COMP_SIDE_UM = 40.0

# class-AB output, quiescent set by the stacks against the output devices
STACK_UA = 2.0
OUTPUT_RATIO = 90
NOUT_W_UM, NOUT_L_UM = 144.0, 0.5
POUT_W_UM, POUT_L_UM = 306.0, 0.5
SMALL_UA = 2 * TAIL_UA + 4.0 + 2 * STACK_UA + STACK_UA + 10.0

# pin and drive
PIN_PF = [10.0, 100.0, 1000.0]
RETURN_UA = [50.0, 150.0]
SIGNAL_HZ = 200e3
RIPPLE_HZ = [138e3, 1.104e6]
BUDGET_UA = 500.0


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

    # loop, output impedance and current at each corner
    print("  loop and output")
    for corner in CORNERS:
        scale = SCALE[corner]
        nmos, pmos = load("nmos", corner), load("pmos", corner)

        # degenerated first stage sets GBW
        tail = TAIL_UA * 1e-6 * scale
        pair = at_density(pmos, PAIR_L_UM, tail / PAIR_W_UM)
        gm_pair = pair["gm_id"] * tail
        degen = DEGEN_UNITS * RPPD_OHM_PER_SQUARE * UNIT_L_UM / UNIT_W_UM * RES_SCALE[corner]
        gm_stage = gm_pair / (1 + gm_pair * degen / 2)
        compensation = COMP_SIDE_UM ** 2 * CMIM_F_PER_UM2 * CAP_SCALE[corner]
        gbw = gm_stage / (2 * math.pi * compensation)

        # class-AB output at its quiescent current
        quiescent = OUTPUT_RATIO * STACK_UA * 1e-6 * scale
        drive_n = at_density(nmos, NOUT_L_UM, quiescent / NOUT_W_UM)
        drive_p = at_density(pmos, POUT_L_UM, quiescent / POUT_W_UM)
        gm_out = (drive_n["gm_id"] + drive_p["gm_id"]) * quiescent
        print(f"    {corner}: pair gm/ID {pair['gm_id']:.1f}, {gm_pair * 1e6:.0f} uS degenerated to "
              f"{gm_stage * 1e6:.1f} uS, GBW {gbw / 1e3:.0f} kHz")
        print(f"      output {quiescent * 1e6:.0f} uA a side, gm/ID {drive_n['gm_id']:.1f} and "
              f"{drive_p['gm_id']:.1f}, {gm_out * 1e3:.2f} mS together")

        # output pole against GBW over the pin's range
        for pin in PIN_PF:
            pole = gm_out / (2 * math.pi * pin * 1e-12)
            margin = 90 - math.degrees(math.atan(gbw / pole))
            print(f"      {pin:.0f} pF: output pole {pole / 1e3:.0f} kHz, {pole / gbw:.1f} x GBW, "
                  f"margin about {margin:.0f} deg")

        # closed-loop impedance where the loop still has gain
        impedance = 1 / gm_out / math.hypot(1, gbw / SIGNAL_HZ)
        steps = ", ".join(f"{impedance * current * 1e-3:.1f} mV at {current:.0f} uA" for current in RETURN_UA)
        total = quiescent * 1e6 + SMALL_UA * scale + SUPPLY[corner] / tap_figures(corner)[0] * 1e6
        print(f"      |Zout| at {SIGNAL_HZ / 1e3:.0f} kHz about {impedance:.0f} ohm, {steps} if linear")
        print(f"      idle current {total:.0f} uA of {BUDGET_UA:.0f}, peak {RETURN_UA[-1]:.0f} uA is "
              f"{RETURN_UA[-1] / (quiescent * 1e6):.2f} x the quiescent")

        # input pair and its tail under VMID at the lowest supply of the corner
        tail_device = at_density(pmos, 2.0, tail / 5.0)
        headroom = SUPPLY[corner] / 2 - pair["vgs"] - tail_device["vdsat"]
        print(f"      pair VSG {pair['vgs']:.2f} V, tail VDSsat {tail_device['vdsat']:.2f} V, "
              f"headroom {headroom:.2f} V at VMID {SUPPLY[corner] / 2:.2f} V")


if __name__ == "__main__":
    main()
