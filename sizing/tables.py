# gm/ID table look-up
import csv
import math
import os
import pathlib

TABLES = pathlib.Path(__file__).resolve().parent.parent / "build" / "gmid"

# the kit's ngspice models and compiled devices; PDK_ROOT may name the kit or the folder holding it
KIT = os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2").rstrip("/")
if not KIT.endswith("ihp-sg13g2"):
    KIT = os.path.join(KIT, "ihp-sg13g2")
MODELS = f"{KIT}/libs.tech/ngspice/models"
OSDI = f"{KIT}/libs.tech/ngspice/osdi"


def load(device, corner):
    path = TABLES / f"sg13_hv_{device}_{corner}.csv"
    if not path.exists():
        raise SystemExit(f"{path} is missing; run 'make gmid' first")
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def at_length(rows, length_um, density):
    # interpolate a table row at a current density, in log of id_per_um
    rows = sorted((r for r in rows if abs(r["l_um"] - length_um) < 1e-9), key=lambda r: r["id_per_um"])
    for low, high in zip(rows, rows[1:]):
        if low["id_per_um"] <= density <= high["id_per_um"]:
            share = math.log(density / low["id_per_um"]) / math.log(high["id_per_um"] / low["id_per_um"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise ValueError(f"density {density:.3g} A/um outside the table at L = {length_um} um")


def at_density(rows, length_um, density):
    # take a drawn length from its own sweep, else interpolate linearly between the two nearest
    lengths = sorted({r["l_um"] for r in rows})
    if any(abs(length - length_um) < 1e-9 for length in lengths):
        return at_length(rows, length_um, density)
    below = [length for length in lengths if length < length_um]
    above = [length for length in lengths if length > length_um]
    if not below or not above:
        raise ValueError(f"L = {length_um} um outside the swept lengths {lengths[0]} to {lengths[-1]} um")
    shorter, longer = below[-1], above[0]
    low = at_length(rows, shorter, density)
    high = at_length(rows, longer, density)
    share = (length_um - shorter) / (longer - shorter)
    return {key: low[key] + share * (high[key] - low[key]) for key in low}
