#!/usr/bin/env python3
# Compensation of the gain stage on each step
import argparse
import cmath
import math
import pathlib
import re
import subprocess
import tempfile

from tables import MODELS, OSDI, at_density, load

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ff_hot, where GBW is highest: bias against typical as simulated with pga_bias, rppd and cmim
CORNER = "ff_hot"
BIAS_SCALE = 1.43
RES_SCALE = 0.92
CAP_SCALE = 0.9

UNIT_CURRENT = 10e-6
UNIT_SIDE_UM = 23.475
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18
UNITS = 4
RZ_OHM = 720.0

# nodes of the op-amp at its real loads
C1_F = 1.5e-12  # x: gate of m6, drains of m2 and m4, Rz's body
C2_F = 3.0e-12  # OUT: 2 pF load, drains of m6 and m7, wiring, the inverter's input
CZ_F = 0.1e-12  # COMP: three switch drains and the wire to the units
SUM_F = 0.25e-12  # SUM: op-amp input, four tap switches and wiring
LOAD_OHM = 3.9e3

# ladder against the 100 ohm source: input section and string, ohm at typical
STRING_OHM = 20e3
SOURCE_OHM = 100.0
STEPS = {0: 13.3e3, 10: 7.69e3, 20: 3.25e3, 30: 1.10e3}
TAP_SWITCH_OHM = 250.0  # closed tap switch at ff_hot
UNIT_SWITCH_OHM = 108.0  # closed unit switch at ff_hot, from --check

# design target
# The budget reads about 5 degrees above the simulated loop (78.3 against 72.9 degrees on the
# 0 dB step at ff_hot), so a step takes the fewest units whose budget reaches 65 degrees. The
# 0 dB step keeps all four, because it sets the supply-rejection residue.
TARGET_DEG = 60.0
ALLOWANCE_DEG = 5.0


def unit_farad():
    return (CMIM_F_PER_UM2 * UNIT_SIDE_UM ** 2) * CAP_SCALE + CMIM_F_PER_UM * 4 * UNIT_SIDE_UM


def devices():
    pmos, nmos = load("pmos", CORNER), load("nmos", CORNER)
    found = {}
    for name, rows, width, length, units in (("pair", pmos, 180, 0.7, 14), ("mirror", nmos, 100, 2.0, 14),
                                             ("second", nmos, 360, 1.0, 100)):
        current = units * UNIT_CURRENT * BIAS_SCALE
        point = at_density(rows, length, current / width)
        point["gm"] = point["gm_id"] * current
        point["gds"] = point["gm"] / point["gm_gds"]
        found[name] = point
    return found


def loop_gain(frequency, step, units, dev):
    # nodal solution of x, COMP and OUT with the summing node's pole and the mirror's doublet
    s = 2j * math.pi * frequency
    gm1, gm6 = dev["pair"]["gm"], dev["second"]["gm"]
    g1 = dev["pair"]["gds"] + dev["mirror"]["gds"]
    rin = (STEPS[step] + SOURCE_OHM) * RES_SCALE
    rf = (STRING_OHM - STEPS[step]) * RES_SCALE
    g2 = dev["second"]["gds"] + 1 / LOAD_OHM + 1 / (rin + rf)
    mirror = dev["mirror"]["gm"] / (2 * dev["mirror"]["gm"] / (2 * math.pi * dev["mirror"]["ft_mhz"] * 1e6))
    fold = 0.5 * gm1 * (1 + 1 / (1 + s / mirror))
    unit = unit_farad()
    rz = RZ_OHM * RES_SCALE
    # Miller path from COMP to OUT: the op-amp's own unit, then the switched ones
    miller = s * unit + (units - 1) / (UNIT_SWITCH_OHM + 1 / (s * unit))
    # rows x, COMP, OUT; input is SUM at 1 V
    a = [[g1 + s * C1_F + 1 / rz, -1 / rz, 0],
         [-1 / rz, 1 / rz + s * CZ_F + miller, -miller],
         [gm6, -miller, g2 + s * C2_F + miller]]
    b = [fold, 0, 0]
    out = solve(a, b)[2]
    beta = rin / (rin + rf) / (1 + s * SUM_F * (rin * rf / (rin + rf) + TAP_SWITCH_OHM))
    return -out * beta


def solve(a, b):
    # Cramer's rule on three rows
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(a)
    result = []
    for column in range(3):
        m = [row[:] for row in a]
        for row in range(3):
            m[row][column] = b[row]
        result.append(det(m) / whole)
    return result


def margin(step, units, dev):
    # crossover by bisection on a log scale, then the phase there
    low, high = 1e5, 1e10
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, step, units, dev)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    phase = math.degrees(cmath.phase(loop_gain(crossover, step, units, dev)))
    return crossover, 180 + phase if phase < 0 else phase


def poles(units, dev):
    # second pole, nulling zero and the Rz-C1 pole with Cc = units of cmim
    gm6 = dev["second"]["gm"]
    cc = units * unit_farad()
    rz = RZ_OHM * RES_SCALE
    second = gm6 * cc / (C1_F * C2_F + cc * (C1_F + C2_F)) / (2 * math.pi)
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm6))
    rz_pole = 1 / (2 * math.pi * rz * C1_F)
    # the resistor that would hold the four units' zero, and where its pole would fall
    follow = 1 / gm6 + (rz - 1 / gm6) * UNITS / units
    follow_pole = 1 / (2 * math.pi * follow * C1_F)
    return second, zero, rz_pole, follow, follow_pole


def budget():
    dev = devices()
    gm1, gm6 = dev["pair"]["gm"], dev["second"]["gm"]
    print(f"comp_sizing: budget at {CORNER}, gm1 {gm1 * 1e3:.2f} mS, gm6 {gm6 * 1e3:.2f} mS, "
          f"unit {unit_farad() * 1e12:.3f} pF, Rz {RZ_OHM * RES_SCALE:.0f} ohm, C1 {C1_F * 1e12:.2f} pF, "
          f"C2 {C2_F * 1e12:.2f} pF", flush=True)

    # poles against the units on COMP
    print(f"{'units':>5} {'Cc pF':>6} {'GBW MHz':>8} {'p2 MHz':>7} {'zero MHz':>9} {'Rz-C1 MHz':>10} "
          f"{'Rz to follow':>13} {'its pole MHz':>13}")
    for units in range(UNITS, 0, -1):
        second, zero, rz_pole, follow, follow_pole = poles(units, dev)
        cc = units * unit_farad()
        print(f"{units:5d} {cc * 1e12:6.2f} {gm1 / (2 * math.pi * cc) / 1e6:8.1f} {second / 1e6:7.0f} "
              f"{zero / 1e6:9.0f} {rz_pole / 1e6:10.0f} {follow:11.0f} ohm {follow_pole / 1e6:13.0f}")

    # each step's margin against its units
    print(f"{'step':>5} {'noise gain':>10} " + " ".join(f"{f'{u} units':>16}" for u in range(UNITS, 0, -1)))
    chosen = {}
    for step, rin in STEPS.items():
        noise_gain = STRING_OHM / (rin + SOURCE_OHM)
        results = {units: margin(step, units, dev) for units in range(UNITS, 0, -1)}
        enough = [units for units, (_, phase) in results.items() if phase >= TARGET_DEG + ALLOWANCE_DEG]
        chosen[step] = UNITS if step == 0 else min(enough)
        cells = [f"{crossover / 1e6:5.1f} MHz {phase:4.1f}{'*' if chosen[step] == units else ' '}"
                 for units, (crossover, phase) in results.items()]
        print(f"{step:3d}dB {noise_gain:10.2f} " + " ".join(f"{cell:>16}" for cell in cells))
    chosen_ok = all(margin(step, units, dev)[1] >= TARGET_DEG for step, units in chosen.items())
    print("comp_sizing: * marks the units chosen: " + ", ".join(f"{units} on the {step} dB step"
                                                               for step, units in chosen.items()), flush=True)
    return chosen_ok


CHECK_DECK = """* unit switch on-resistance
.lib {models}/cornerMOShv.lib {mos}
.temp {temp}
vg gate 0 {vdd}
vs comp 0 {comp}
vd plate comp 10m
xk plate gate comp 0 sg13_hv_nmos w=20u l=0.45u ng=2
.control
op
let switch_ohm = 10m / (-i(vd))
print switch_ohm
.endc
.end
"""

CORNERS = {
    "tt": (3.3, 27, "mos_tt"),
    "ss_cold": (3.0, -40, "mos_ss"),
    "ff_hot": (3.6, 125, "mos_ff"),
}


def check():
    # COMP rests at the second stage's VGS, near 0.85 V
    print("comp_sizing: ngspice check of the unit switch, gate at VDD, channel at 0.85 V", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        work = pathlib.Path(folder)
        (work / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}/psp103.osdi'\n")
        for corner, (vdd, temp, mos) in CORNERS.items():
            deck = work / f"{corner}.sp"
            deck.write_text(CHECK_DECK.format(models=MODELS, mos=mos, temp=temp, vdd=vdd, comp=0.85))
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
            found = re.search(r"^switch_ohm\s+=\s+(\S+)", result.stdout, re.M)
            if not found:
                raise SystemExit(f"comp_sizing: {corner} run failed\n{result.stdout[-1500:]}")
            ohm = float(found.group(1))
            print(f"{corner:8} switch {ohm:5.1f} ohm, {ohm / RZ_OHM * 100:4.1f} % of Rz", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Budget the compensation units of each gain step")
    parser.add_argument("--check", action="store_true", help="also simulate the unit switch at each corner")
    args = parser.parse_args()
    ok = budget()
    if args.check:
        check()
    raise SystemExit(0 if ok else 1)


if __name__ == "__main__":
    main()
