#!/usr/bin/env python3
# Datasheet table from a signoff run
import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
CORE = "pga_core"
BLOCKS = {"pga_inverter": "inverter", "pga_vmid": "VMID buffer", "pga_bias": "bias", "pga_decoder": "decoder"}
STATISTICS = {"3sigma": "mean minus and plus 3 sigma", "sigma": "sigma", "mean": "mean", "sigma/mean": "sigma over mean"}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    row: str
    condition: str
    parameter: str = ""
    code: int | None = None
    block: str = ""
    model: bool = False
    unit: str = ""
    stretch: str = ""


@dataclass
class Value:
    row: str
    where: str
    corner: str
    params: dict
    value: float
    unit: str
    netlist: str


STEPS = ["0 dB step", "10 dB step", "20 dB step", "30 dB step"]

LINES = [
    *(Line("gain_138k", STEPS[code], "Gain error at 138 kHz", code=code) for code in range(4)),
    *(Line("flatness", STEPS[code], "Gain at 1.104 MHz against 138 kHz", code=code) for code in range(3)),
    Line("flatness_30db", STEPS[3], "Gain at 1.104 MHz against 138 kHz", code=3),
    Line("pm_gain_stage", "worst of the runs of its bench, own loop", "Phase margin, gain stage"),
    *(Line("pm_core_steps", STEPS[code] + ", own loop", "Phase margin, gain stage", code=code) for code in range(1, 4)),
    Line("comp_order", "least over the 12 code changes, at the switch gates' thresholds",
         "Lead or lag of a compensation unit against its tap", block="pga_decoder"),
    Line("tap_overlap", "least over the code changes 00-01-10-11-00, at the switch gates' thresholds",
         "Make-before-break overlap of the tap switches", block="pga_decoder"),
    Line("pm_inverter", "own loop", "Phase margin, unity inverter", block="pga_inverter"),
    Line("pm_vmid_buffer", "own loop, 10 pF on VMID", "Phase margin, VMID buffer", block="pga_vmid"),
    Line("offset_30db", "30 dB step, untrimmed", "Input-referred offset"),
    Line("noise_30db", "30 dB step, 500 kHz", "Input-referred noise density"),
    Line("thd_20db", "20 dB step, 200 kHz, 1 Vpp differential output", "Total harmonic distortion",
         stretch="thd_20db_stretch"),
    Line("power", "idle, 0 dB step", "Supply power"),
    Line("startup", "after VDD crosses 3.0 V on a 10 us ramp", "Bias settling time", block="pga_bias"),
    Line("function_corners", "four codes in one transient, 138 kHz, 1 Vpp differential output, worst step",
         "Transient gain error"),
    Line("decoder_onehot", "of the four codes", "Codes that close exactly their own switch",
         block="pga_decoder", unit="codes"),
    Line("vmid_drive_50ua", "sourcing and sinking 50 uA at 200 kHz", "VMID deviation", block="pga_vmid"),
    Line("vmid_drive_150ua", "excursion at 150 uA over that at 50 uA, 200 kHz", "VMID drive ratio",
         block="pga_vmid", unit="times"),
    Line("pm_vmid_100p", "own loop, 100 pF on VMID", "Phase margin, VMID buffer", block="pga_vmid"),
    Line("pm_vmid_1n", "own loop, 1 nF on VMID", "Phase margin, VMID buffer", block="pga_vmid"),
    Line("pm_vmid_any", "own loop, least over 10 pF to 100 nF on VMID", "Phase margin, VMID buffer",
         block="pga_vmid"),
    Line("vmid_current", "idle, divider and reference branch included", "Supply current, VMID buffer",
         block="pga_vmid"),
    Line("thd_full_scale_0db", "0 dB step, 200 kHz, 2.4 Vpp differential output", "Total harmonic distortion"),
    *(Line("psrr_138k", STEPS[code], "VDD ripple rejection at 138 kHz, input-referred", code=code) for code in range(4)),
    *(Line("psrr_1m", STEPS[code], "VDD ripple rejection at 1.104 MHz, input-referred", code=code) for code in range(4)),
    Line("off_current", "EN low, G1 and G2 at vlogic, after EN falls during a full-scale tone",
         "Current into VSS, power-down"),
    Line("wake", "from EN's rise, supply up, 10 pF on VMID", "Wake-up time"),
    Line("open_pins", "G1 and G2 undriven, EN high, 138 kHz", "Gain error from 0 dB", block="pga_decoder"),
    Line("open_pins_level", "G1 and G2 undriven, 100 nA from vlogic", "Undriven pin level", block="pga_decoder"),
    Line("en_open", "EN undriven, G1 and G2 at vlogic", "Current into VSS, power-down", block="pga_decoder"),
    Line("en_open_level", "EN undriven, 100 nA from vlogic", "Undriven pin level", block="pga_decoder"),
    *(Line("thd_550k", STEPS[code] + ", 550 kHz, 1 Vpp differential output", "Total harmonic distortion", code=code)
      for code in range(4)),
    Line("code_settle", "worst of the 12 code changes, source quiet, to within 2 mV", "Settling after a code change"),
    Line("code_glitch", "largest of the 12 code changes, source quiet, OUTP minus OUTN",
         "Excursion after a code change"),
    Line("model_agreement", "138 kHz, worst step", "Model gain against the transistors", model=True),
    Line("model_gain_error", "138 kHz, worst step", "Model gain error from nominal", model=True),
    Line("model_overload", "0 dB step, output level where THD at 200 kHz crosses -40 dBc",
         "Model overload level over the transistors'", model=True),
]

# rows that the table leaves out, each shown another way
LEFT_OUT = {
    "function_typical": "function_corners holds the same figure at tt and at the other corners",
    "thd_20db_stretch": "its limit is shown beside that of thd_20db",
}


def say(message):
    print(f"datasheet_table: {message}", file=sys.stderr, flush=True)


# configuration

def load_config(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")

    # take included files first, as signoff does
    corners, specs, cells = [], {}, []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more_corners, more_specs, more_cells = load_config(ROOT / name)
        corners += more_corners
        specs.update(more_specs)
        cells += more_cells

    corners += data.get("corner", [])
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise TableError(f"{path}: a [[spec]] without name or figure")
        specs[spec["name"]] = spec
    cells += data.get("library", {}).get("cells", [])
    return corners, specs, cells


def expected_corners(spec, corners):
    if spec.get("corners"):
        return list(spec["corners"])
    if spec.get("samples"):
        return [corner["name"] for corner in corners if corner.get("process") == "tt"]
    return [corner["name"] for corner in corners]


def number_text(value):
    if value == 0:
        return "0"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}"
    if digits:
        text = text.rstrip("0").rstrip(".")
    return text


def limit_text(spec, stretch=None):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        raise TableError(f"row {spec['name']} has neither min nor max")
    if spec.get("stretch"):
        text += " (stretch)"
    if stretch:
        text += f", stretch {limit_text({**stretch, 'stretch': False})}"
    return text


# values

def read_values(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or [word.strip() for word in rows[0]] != HEADER:
        raise TableError(f"{path}: the first line is not {','.join(HEADER)}")

    values = []
    for number, fields in enumerate(rows[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, text, unit, netlist = (word.strip() for word in fields)
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value '{text}' is not a number")
        corner = re.match(r"[A-Za-z]\w*", where)
        if not math.isfinite(value) or not row or not corner or not netlist:
            raise TableError(f"{path}:{number}: garbled line")
        params = dict(re.findall(r"(\w+)=([^\s,]+)", where[corner.end():]))
        values.append(Value(row, where, corner.group(0), params, value, unit, netlist))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def matches_code(entry, code):
    if code is None:
        return True
    try:
        return "code" in entry.params and float(entry.params["code"]) == code
    except ValueError:
        raise TableError(f"row {entry.row} at '{entry.where}': code is not a number")


def figures(line, spec, entries, corners):
    # group by corner, each corner judged apart
    by_corner = {}
    for entry in entries:
        by_corner.setdefault(entry.corner, []).append(entry.value)
    expected = expected_corners(spec, corners)
    missing = [name for name in expected if name not in by_corner]
    if missing:
        raise TableError(f"row {line.row}{code_words(line)} has no value at {', '.join(missing)}")
    extra = sorted(set(by_corner) - set(expected))
    if extra:
        raise TableError(f"row {line.row} has values at {', '.join(extra)}, which its configuration does not name")

    # two limits: the extremes of every entry
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        everything = [value for name in expected for value in by_corner[name]]
        typical = by_corner.get(TYPICAL, [])
        typ = typical[0] if len(typical) == 1 else None
        if len(everything) < 2:
            return None, typ, None
        return min(everything), typ, max(everything)

    # one limit: each corner's worst entry, then their spread
    pick = max if low is None else min
    worst = {name: pick(by_corner[name]) for name in expected}
    typ = worst.get(TYPICAL)
    if len(worst) < 2:
        return None, typ, None
    return min(worst.values()), typ, max(worst.values())


def code_words(line):
    return "" if line.code is None else f" at code {line.code}"


# netlists of the runs

def origins(text, cells):
    found = {}
    for name, tool in re.findall(r"^\* (\w+)(?:, extracted by (\w+))?[ \t]*$", text, re.M):
        if name in cells:
            found.setdefault(name, "extracted" if tool else "schematic")
    return found


def source(line, spec, folder, cells):
    if line.model:
        return "model"
    bench = spec["figure"].split(".")[0]
    files = sorted(folder.glob(f"{bench}/*/cells.spice"))
    if not files:
        raise TableError(f"no run of bench {bench} under {folder}, so the netlist of row {line.row} is unknown")

    # every run of the bench must agree
    wanted = [CORE, *([line.block] if line.block else [])]
    kinds = set()
    for file in files:
        found = origins(file.read_text(), cells)
        absent = [name for name in wanted if name not in found]
        if absent:
            raise TableError(f"{file}: no netlist of {', '.join(absent)}")
        kinds.add(tuple(found[name] for name in wanted))
    if len(kinds) != 1:
        raise TableError(f"the runs of bench {bench} differ in their netlists")

    core, *block = kinds.pop()
    if core == "schematic" and all(kind == "schematic" for kind in block):
        return "schematic"
    words = f"{core} core"
    if block:
        words = f"{block[0]} {BLOCKS.get(line.block, line.block)}, {words}"
    return words


# table

def build(values_path, config_path, run, lines=LINES, left_out=LEFT_OUT):
    values_path = pathlib.Path(values_path)
    corners, specs, cells = load_config(config_path)
    if not corners:
        raise TableError(f"{config_path}: no [[corner]]")
    cells = cells or [CORE, *BLOCKS]
    values = read_values(values_path)
    say(f"read {len(values)} values of {len({entry.row for entry in values})} rows from {values_path}")

    # the run, the configuration and the table must name the same rows
    unknown = sorted({entry.row for entry in values} - set(specs))
    if unknown:
        raise TableError(f"{values_path} holds rows that {config_path} does not: {', '.join(unknown)}")
    unmapped = sorted(set(specs) - {line.row for line in lines} - set(left_out))
    if unmapped:
        raise TableError(f"rows of {config_path} with no line in the table: {', '.join(unmapped)}")

    table = []
    for line in lines:
        spec = specs.get(line.row)
        if spec is None:
            raise TableError(f"row {line.row} is not in {config_path}")
        entries = [entry for entry in values if entry.row == line.row and matches_code(entry, line.code)]
        if not entries:
            raise TableError(f"row {line.row}{code_words(line)} is not in {values_path}")

        # unit as printed, checked against the configuration
        units = {entry.unit for entry in entries}
        if len(units) != 1 or units != {spec.get("unit", "")}:
            raise TableError(f"row {line.row} is in {', '.join(sorted(units))!r}, its configuration in {spec.get('unit', '')!r}")
        unit = units.pop() or line.unit

        # condition, with the samples or the lone corner
        condition = line.condition
        if spec.get("samples"):
            statistic = spec.get("statistic", "")
            extra = f"{STATISTICS.get(statistic, statistic)} of {spec['samples']} samples"
            condition = ", ".join(part for part in (condition, extra) if part)
            condition += f" at {', '.join(expected_corners(spec, corners))}"
        elif len(expected_corners(spec, corners)) == 1:
            condition = ", ".join(part for part in (condition, f"{expected_corners(spec, corners)[0]} only") if part)

        stretch = None
        if line.stretch:
            stretch = specs.get(line.stretch)
            if stretch is None:
                raise TableError(f"stretch row {line.stretch} is not in {config_path}")

        low, typ, high = figures(line, spec, entries, corners)
        table.append([line.parameter or spec.get("about", line.row), condition,
                      *("" if value is None else number_text(value) for value in (low, typ, high)),
                      unit, limit_text(spec, stretch), source(line, spec, values_path.parent, cells)])
    say(f"{len(table)} lines")
    return render(table, run, values_path)


def render(table, run, values_path):
    try:
        shown = values_path.resolve().relative_to(ROOT)
    except ValueError:
        shown = values_path
    text = [
        f".. Generated by doc/datasheet_table.py from {shown} of the run below. Run the script again to change it.",
        f".. Run: {run}",
        "",
        f"These figures come from {run}. doc/datasheet_table.py wrote this table from the run's values.csv.",
        "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "   :widths: 24 26 8 8 8 8 14 16",
        "",
    ]
    for cells in [["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source"], *table]:
        for index, cell in enumerate(cells):
            bullet = "   * -" if index == 0 else "     -"
            text.append(f"{bullet} {cell}".rstrip())
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of electrical characteristics")
    parser.add_argument("values", help="values.csv of one signoff run of signoff/pga.toml")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it (command and date)")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "pga.toml"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet_table.rst"))
    args = parser.parse_args(argv)
    if not args.run.strip():
        say("--run must name the run")
        return 1

    try:
        text = build(args.values, args.config, args.run.strip(), LINES, LEFT_OUT)
    except TableError as error:
        say(str(error))
        return 1

    # write only a whole table
    output = pathlib.Path(args.output)
    output.write_text(text)
    say(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
