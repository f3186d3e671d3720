#!/usr/bin/env python3
# Sizing of pga_opamp from the gm/ID tables, with an optional check in ngspice
import argparse
import math
import pathlib
import re
import subprocess
import tempfile

from tables import MODELS, OSDI, at_density, load

ROOT = pathlib.Path(__file__).resolve().parent.parent

# corner, bias current against typical, supply, temperature, kit sections
CORNERS = {
    "tt": (1.0, 3.3, 27, "mos_tt", "res_typ", "cap_typ"),
    "ss_cold": (0.6, 3.0, -40, "mos_ss", "res_wcs", "cap_wcs"),
    "ff_hot": (1.6, 3.6, 125, "mos_ff", "res_bcs", "cap_bcs"),
}

UNIT_CURRENT = 10e-6
LOAD_OHM = 3.9e3
CMIM_F_PER_UM2 = 1.5e-15
AVT_PMOS = 4.5e-3
AVT_NMOS = 7e-3

# devices: type, W um, L um, drain current in bias units (one device of a pair)
DEVICES = {
    "pair": ("pmos", 180, 0.7, 14),
    "mirror": ("nmos", 100, 2.0, 14),
    "tail": ("pmos", 280, 1.0, 28),
    "second": ("nmos", 360, 1.0, 98),
    "source": ("pmos", 980, 1.0, 98),
    "replica": ("nmos", 7.2, 1.0, 2),
}
MILLER_SIDE_UM = 47  # four units of 23.475 um, the 0 dB step's whole Cc


def size(corner):
    scale = CORNERS[corner][0]
    tables = {"pmos": load("pmos", corner), "nmos": load("nmos", corner)}
    points = {}
    for name, (kind, width, length, units) in DEVICES.items():
        current = units * UNIT_CURRENT * scale
        point = at_density(tables[kind], length, current / width)
        point["id"] = current
        point["gm"] = point["gm_id"] * current
        point["gds"] = point["gm"] / point["gm_gds"]
        points[name] = point
    return points


def report_tables():
    print("opamp_sizing: gm/ID table estimates", flush=True)
    miller = CMIM_F_PER_UM2 * MILLER_SIDE_UM ** 2
    header = f"{'corner':8} {'gm/ID 1':>8} {'gm1 mS':>7} {'GBW MHz':>8} {'gm6 mS':>7} {'A1':>6} {'A2':>6} {'A0 dB':>6} {'VSG+VDsat':>9} {'mirror MHz':>10}"
    print(header)
    for corner in CORNERS:
        p = size(corner)
        gm1 = p["pair"]["gm"]
        gbw = gm1 / (2 * math.pi * miller)
        first = gm1 / (p["pair"]["gds"] + p["mirror"]["gds"])
        second = p["second"]["gm"] / (1 / LOAD_OHM + p["second"]["gds"] + p["source"]["gds"])
        headroom = p["pair"]["vgs"] + p["tail"]["vdsat"]
        # mirror pole from the gate capacitance of both mirror devices
        mirror_pole = p["mirror"]["ft_mhz"] / 2
        print(f"{corner:8} {p['pair']['gm_id']:8.1f} {gm1 * 1e3:7.2f} {gbw / 1e6:8.1f} "
              f"{p['second']['gm'] * 1e3:7.2f} {first:6.0f} {second:6.1f} "
              f"{20 * math.log10(first * second):6.1f} {headroom:9.2f} {mirror_pole:10.0f}")
    # the replica REP holds idle compensation units at the second stage's gate voltage
    for corner in CORNERS:
        p = size(corner)
        print(f"{corner:8} replica VGS {p['replica']['vgs']:.3f} V against the second stage's "
              f"{p['second']['vgs']:.3f} V")
    pair_area = DEVICES["pair"][1] * DEVICES["pair"][2]
    mirror_area = DEVICES["mirror"][1] * DEVICES["mirror"][2]
    p = size("tt")
    sigma = math.hypot(AVT_PMOS / math.sqrt(pair_area),
                       AVT_NMOS / math.sqrt(mirror_area) * p["mirror"]["gm"] / p["pair"]["gm"])
    print(f"pair area {pair_area:.0f} um2, mirror area {mirror_area:.0f} um2, "
          f"offset sigma {sigma * 1e3:.2f} mV, Miller capacitor {miller * 1e12:.2f} pF")


CHECK_DECK = """* pga_opamp open loop
.lib {models}/cornerMOShv.lib {mos}
.lib {models}/cornerRES.lib {res}
.lib {models}/cornerCAP.lib {cap}
.temp {temp}
.options method=gear reltol=1e-4
.include {opamp}
vdd vdd 0 {vdd}
ibias ib 0 {bias}
vin inp cm dc 0 ac 1
vcm cm 0 {mid}
xop inp inn out comp rep ib 0 vdd 0 pga_opamp
xcc2 comp out cap_cmim w=23.475u l=23.475u
xcc3 comp out cap_cmim w=23.475u l=23.475u
xcc4 comp out cap_cmim w=23.475u l=23.475u
rservo out inn 1g
cservo inn 0 1
rload out mid 3.9k
vmid mid 0 {mid}
cload out 0 2.5p
.control
op
let supply_ma = -1000*i(vdd)
let offset_mv = 1000*(v(out)-v(inp))
let gm6_ms = 1000*@n.xop.xm6.nsg13_hv_nmos[gm]
print supply_ma offset_mv gm6_ms
ac dec 20 10 1g
meas ac dc_gain_db find vdb(out) at=10
meas ac gain_1m_db find vdb(out) at=1e6
let gbw_mhz = 10^(gain_1m_db/20)
print gbw_mhz
noise v(out) vin lin 2 500e3 501e3
setplot noise1
let noise_nv = 1e9*inoise_spectrum[0]
print noise_nv
.endc
.end
"""


def check():
    print("opamp_sizing: ngspice check of circuits/pga_opamp.spice, 3.9 kohm and 2.5 pF load", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        work = pathlib.Path(folder)
        (work / ".spiceinit").write_text(
            f"set num_threads=1\nosdi '{OSDI}/psp103.osdi'\nosdi '{OSDI}/r3_cmc.osdi'\n")
        for corner, (scale, vdd, temp, mos, res, cap) in CORNERS.items():
            deck = work / f"{corner}.sp"
            deck.write_text(CHECK_DECK.format(
                models=MODELS, mos=mos, res=res, cap=cap, temp=temp, vdd=vdd, mid=vdd / 2,
                bias=UNIT_CURRENT * scale, opamp=ROOT / "circuits" / "pga_opamp.spice"))
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
            figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
            names = ["supply_ma", "dc_gain_db", "gbw_mhz", "gm6_ms", "offset_mv", "noise_nv"]
            missing = [n for n in names if n not in figures]
            if missing:
                raise SystemExit(f"opamp_sizing: {corner} run lacks {missing}\n{result.stdout[-1500:]}")
            line = "  ".join(f"{n} {float(figures[n]):.3g}" for n in names)
            print(f"{corner:8} bias x{scale}: {line}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Size pga_opamp from the gm/ID tables")
    parser.add_argument("--check", action="store_true", help="also simulate the op-amp at each corner")
    args = parser.parse_args()
    report_tables()
    if args.check:
        check()


if __name__ == "__main__":
    main()
