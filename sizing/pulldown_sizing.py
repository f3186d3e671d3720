#!/usr/bin/env python3
# Sizing of the logic pins' pull-downs
import os
import pathlib
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"

# corner: model section, temperature, VDD on the gate, vlogic on the pin
CORNERS = {
    "tt": ("mos_tt", 27, 3.3, 3.3),
    "ss_cold": ("mos_ss", -40, 3.0, 3.6),
    "ff_hot": ("mos_ff", 125, 3.6, 3.0),
}
WIDTH_UM, LENGTH_UM = 0.3, 80.0
LEAKAGE_A = 100e-9
LOW_V = 0.5
LIMIT_A = 2e-6
MARGIN = 3.0


def sweep(corner, folder):
    lib, temp, gate, pin = CORNERS[corner]
    deck = folder / f"pulldown_{corner}.sp"
    deck.write_text(f"""* pull-down sweep {corner}
.lib {MODELS}/cornerMOShv.lib {lib}
.temp {temp}
vg g 0 {gate}
vd d 0 0
xm d g 0 0 sg13_hv_nmos w={WIDTH_UM}u l={LENGTH_UM}u ng=1
.control
dc vd 0 {pin + 0.1:.2f} 0.05
let current = -i(vd)
meas dc pull_low find current at={LOW_V}
meas dc pull_high find current at={pin}
echo "result $&pull_low $&pull_high"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("result "):
            low, high = (float(word) for word in line.split()[1:])
            return low, high
    sys.exit(f"pulldown: ngspice gave no result at {corner}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def main():
    print(f"pull-down sg13_hv_nmos {WIDTH_UM:g}/{LENGTH_UM:g} um, gate on VDD", flush=True)
    worst_low, worst_high = float("inf"), 0.0
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}/psp103.osdi'\n")
        for corner in CORNERS:
            low, high = sweep(corner, folder)
            print(f"  {corner:8s} {low * 1e6:.3f} uA at {LOW_V:g} V, {high * 1e6:.3f} uA at vlogic")
            worst_low, worst_high = min(worst_low, low), max(worst_high, high)

    # hold the pin low against the leakage with margin, and draw little from a driven pin
    print(f"  least pull at {LOW_V:g} V: {worst_low / LEAKAGE_A:.2f} times the {LEAKAGE_A * 1e9:g} nA leakage")
    print(f"  most current from a high pin: {worst_high * 1e6:.2f} uA of {LIMIT_A * 1e6:g} uA")
    if worst_low < MARGIN * LEAKAGE_A or worst_high > LIMIT_A:
        sys.exit("pulldown: the size misses its budget")


if __name__ == "__main__":
    main()
