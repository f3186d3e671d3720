#!/usr/bin/env python3
# Datasheet plots from signoff runs
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt"
CODES = range(4)
CORNERS = ("tt", "ss_cold", "ff_hot")
THD_FREQUENCIES = (34.5e3, 69e3, 138e3, 276e3, 552e3, 1.104e6)
OUTPUT_PEAK = 0.5
NOISE_LIMIT = (500e3, 30e-9)
SUPPLY_SPOTS = (138e3, 1.104e6)
SUPPLY_LIMITS = ((138e3, 60), (1.104e6, 50))
VMID_NOISE_SPOT = 500e3
IMPEDANCE_SPOTS = (1e3, 100e3, 1e6)
VMID_PINS = (10e-12, 100e-9)
WAKE_PINS = (10e-12, 1e-9, 100e-9)
THD_CORNERS = ("tt", "ss_cold")
SUPPLY_CORNERS = ("tt", "ss_cold")
JOBS = 3

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


class PlotError(Exception):
    pass


def fail(message):
    sys.exit(f"plots: {message}")


def check_tools():
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set; signoff takes the kit's models from it")
    if shutil.which("signoff") is None:
        fail("the signoff command is not on the PATH")


def simulate(config, bench, data_name, options=()):
    # try the drawn core first, and the schematic only when signoff finds no layout
    for fallback in ([], ["--schematic"]):
        command = ["signoff", "sim", config, bench, "--corner", CORNER, *options, *fallback]
        print(f"plots: {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = result.stdout + result.stderr
        folder = re.search(r"runs in (\S+)\s*$", output, re.M)
        data = sorted((ROOT / folder.group(1) / bench).glob(f"*/{data_name}")) if folder else []
        if data and data[0].stat().st_size > 0:
            return command, data[0], netlist_of(output)
        if not fallback and "layout" in output.lower():
            print("plots: signoff found no layout of the core, running the schematic", flush=True)
            continue
        break
    fail(f"'{' '.join(command)}' wrote no {data_name}\n{output[-2000:]}")


def netlist_of(output):
    # name the core's netlist from signoff's closing line
    schematic = re.search(r"Schematic of ([^;]*);", output)
    if schematic and "pga_core" in schematic.group(1).split(", "):
        return "schematic"
    if schematic or re.search(r"(Extracted|Configured) netlists", output):
        return "extracted core"
    fail("signoff printed neither 'Schematic of' nor 'Extracted' for its netlists")


def conditions(data):
    # read the corner's supply and temperature from the run's own deck
    title = (data.parent / "run.sp").read_text().splitlines()[0]
    return title.removeprefix("* run at ").strip()


def sweep_gains():
    curves, commands, netlists, where = {}, [], set(), ""
    for code in CODES:
        command, data, netlist = simulate("doc/plots.toml", "gain_sweep", "gain_sweep.txt", ["--at", f"code={code}"])
        table = np.loadtxt(data, ndmin=2)
        if table.shape[0] < 2:
            fail(f"{data} holds fewer than two points")
        curves[code] = (table[:, 0], table[:, 1])
        commands.append(command)
        netlists.add(netlist)
        where = conditions(data)
    if len(netlists) > 1:
        fail("the codes ran on different netlists of the core")
    command = " ".join(commands[0]).replace(f"code={CODES[0]}", "code=N") + f" (N = {CODES[0]} to {CODES[-1]})"
    return curves, command, netlists.pop(), where


def gain_axis(axis, title):
    # band edges, labels and scale shared by the gain plots
    for edge in (138e3, 1.104e6):
        axis.axvline(edge, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUTP - OUTN over source (dB)")
    axis.set_title(title)
    axis.set_ylim(-20, 40)
    axis.grid(True, which="both", linewidth=0.3)


def plot_gain(curves, command, netlist, where, path):
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    for code, (frequency, gain) in curves.items():
        axis.semilogx(frequency, gain, label=f"code {code:02b}")
    gain_axis(axis, f"Gain, {netlist}, {where}")
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, command, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    print(f"plots: wrote {path}", flush=True)


def plot_function(path):
    command, data, netlist = simulate("signoff/pga.toml", "function", "function.txt")
    table = np.loadtxt(data, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] < 4:
        fail(f"{data} does not hold a source and an output column")
    time, source, output = table[:, 0], table[:, 1], table[:, 3]
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    axis.plot(time * 1e6, output, linewidth=0.6, label="OUTP - OUTN")
    axis.plot(time * 1e6, source, linewidth=0.6, label="source")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Codes 00, 01, 10, 11 in one run, {netlist}, {conditions(data)}")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.text(0.01, 0.01, " ".join(command), fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    print(f"plots: wrote {path}", flush=True)


# named sweeps, extracted core only

def sweep(bench, data_name, corners, at=()):
    # one signoff command for every corner and parameter, in a folder of its own
    out = f"build/plots/{bench}"
    command = ["signoff", "sim", "doc/plots.toml", bench, "--corner", ",".join(corners)]
    for name, values in at:
        command += ["--at", f"{name}=" + ",".join(number_text(value) for value in values)]
    command += ["-j", str(JOBS), "--out", out]
    print(f"plots: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise PlotError(f"'{' '.join(command)}' exited with {result.returncode}\n{output[-2000:]}")
    folder = re.search(r"runs in (\S+)\s*$", output, re.M)
    if not folder:
        raise PlotError(f"'{' '.join(command)}' named no folder for its runs\n{output[-2000:]}")
    runs = collect_runs(ROOT / folder.group(1) / bench, data_name, corners, [name for name, _ in at])
    expected = len(corners)
    for _, values in at:
        expected *= len(values)
    if len(runs) != expected:
        raise PlotError(f"'{' '.join(command)}' left {len(runs)} runs, expected {expected}")
    netlist = core_netlist(output, [data.parent for data in runs.values()])
    return " ".join(command), runs, netlist


def number_text(value):
    # whole numbers in full, so 1.104 MHz reads 1104000 on the command line
    return str(int(value)) if float(value).is_integer() else f"{value:g}"


def run_parameters(deck):
    # the last numeric .param of each name is the one the run used
    values = {}
    for line in deck.read_text().splitlines():
        if not line.startswith(".param "):
            continue
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            # skip expressions and suffixed numbers such as 200k, which signoff's own lines follow
            try:
                values[name] = float(value)
            except ValueError:
                continue
    return values


def corner_of(folder_name, corners):
    matches = [corner for corner in corners if folder_name == corner or folder_name.startswith(corner + "_")]
    if not matches:
        raise PlotError(f"run folder {folder_name} belongs to none of the corners {', '.join(corners)}")
    return max(matches, key=len)


def collect_runs(bench_folder, data_name, corners, names):
    # key each run by its corner and the swept parameters, and require its data
    runs = {}
    folders = sorted(path.parent for path in bench_folder.glob("*/run.sp"))
    if not folders:
        raise PlotError(f"{bench_folder} holds no runs")
    for folder in folders:
        parameters = run_parameters(folder / "run.sp")
        missing = [name for name in names if name not in parameters]
        if missing:
            raise PlotError(f"{folder / 'run.sp'} sets no {', '.join(missing)}")
        key = (corner_of(folder.name, corners), *(parameters[name] for name in names))
        data = folder / data_name
        if not data.is_file() or data.stat().st_size == 0:
            log = folder / "run.log"
            tail = log.read_text()[-1500:] if log.is_file() else "no run.log"
            raise PlotError(f"run {folder} wrote no {data_name}\n{tail}")
        runs[key] = data
    return runs


def core_netlist(output, folders):
    # the new plots are drawn from the extracted core or not at all
    schematic = re.search(r"Schematic of ([^;]*);", output)
    if schematic and "pga_core" in [name.strip() for name in schematic.group(1).split(",")]:
        raise PlotError("signoff simulated the schematic of pga_core; run make layout first")
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells} is missing, so the core's netlist is not known")
        if "* pga_core, extracted by Magic" not in cells.read_text().splitlines():
            raise PlotError(f"{cells} does not hold the extracted pga_core")
    return "extracted pga_core"


def read_vectors(path, count):
    # wrdata writes the scale before every vector, and the scales must agree
    try:
        data = measure.read_columns(path, 2 * count)
    except measure.MeasureError as error:
        raise PlotError(str(error))
    scale = data[:, 0]
    for index in range(1, count):
        if not np.allclose(data[:, 2 * index], scale, rtol=1e-9, atol=0):
            raise PlotError(f"{path}: vector {index + 1} has a scale of its own")
    return scale, [data[:, 2 * index + 1] for index in range(count)]


def corner_conditions(data):
    # process, supply and temperature from the title of the run's deck
    return ", ".join(conditions(data).split(", ")[:3])


def footer(figure, command, netlist, where):
    lines = textwrap.wrap(command, 118) + [f"{netlist}, other blocks from their schematics. {where}"]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="dimgrey", va="bottom")
    return 0.025 * len(lines) + 0.01


def corner_list(runs):
    seen = {}
    for (corner, *_), data in runs.items():
        seen.setdefault(corner, corner_conditions(data))
    order = [corner for corner in CORNERS if corner in seen]
    return "; ".join(f"{corner}: {seen[corner]}" for corner in order) + "."


def save(figure, path, bottom):
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def plot_gain_corners(path):
    command, runs, netlist = sweep("gain_sweep", "gain_sweep.txt", CORNERS, [("code", CODES)])
    figure, axis = plt.subplots(figsize=(6, 4.2), dpi=100)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for (corner, code), data in sorted(runs.items(), key=lambda item: (item[0][1], CORNERS.index(item[0][0]))):
        frequency, (gain,) = read_vectors(data, 1)
        label = f"code {int(code):02b}, {corner}"
        axis.semilogx(frequency, gain, styles[corner], color=f"C{int(code)}", linewidth=0.9, label=label)
    gain_axis(axis, f"Gain at three corners, {netlist}")
    axis.legend(fontsize=6, ncol=4, loc="lower left")
    save(figure, path, footer(figure, command, netlist, corner_list(runs)))


def thd_of(time, signal, frequency):
    # check the window and the 1 Vpp differential level before taking THD
    periods = (time[-1] - time[0]) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 2:
        raise PlotError(f"window of {periods:.4g} periods, not a whole number of two or more")
    peak = measure.tone_fit(time, signal, frequency)[0]
    if abs(peak / OUTPUT_PEAK - 1) > 0.1:
        raise PlotError(f"fundamental of {peak:.4g} V peak, not {OUTPUT_PEAK} V")
    return measure.thd_db(time, signal, frequency)


def thd_point(data, frequency):
    time, (signal,) = read_vectors(data, 1)
    try:
        return thd_of(time, signal, frequency)
    except (PlotError, measure.MeasureError) as error:
        raise PlotError(f"{data}: {error}")


def plot_thd(path):
    command, runs, netlist = sweep("plot_thd_sweep", "plot_thd_sweep.txt", THD_CORNERS,
                                   [("code", CODES), ("frequency", THD_FREQUENCIES)])
    figure, axis = plt.subplots(figsize=(6, 4.4), dpi=100)
    styles = {"tt": "o-", "ss_cold": "s--"}
    for corner in THD_CORNERS:
        for code in CODES:
            points = sorted((frequency, data) for (run_corner, run_code, frequency), data in runs.items()
                            if run_corner == corner and run_code == code)
            frequencies = [frequency for frequency, _ in points]
            values = [thd_point(data, frequency) for frequency, data in points]
            print(f"plots: THD {corner} code {code:02b}: " + ", ".join(f"{value:.1f}" for value in values) + " dBc",
                  flush=True)
            axis.semilogx(frequencies, values, styles[corner], color=f"C{code}", markersize=3, linewidth=0.9,
                          label=f"code {code:02b} ({10 * code} dB), {corner}")
    axis.plot([200e3], [-60], "v", color="black", markersize=6, label="limit, 20 dB step at 200 kHz")
    axis.plot([550e3], [-70], "v", color="dimgrey", markersize=6, label="limit, every step at 550 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("THD, harmonics 2 to 7 (dBc)")
    axis.set_ylim(top=-55)
    axis.set_title(f"THD at 1 Vpp differential output, 10 pF on VMID\n{netlist}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(figure, path, footer(figure, command, netlist, corner_list(runs)))


def density_at(frequency, density, target):
    # interpolate a noise density in log frequency and log density
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise PlotError("noise sweep is not rising in frequency with positive densities")
    if not frequency[0] <= target <= frequency[-1]:
        raise PlotError(f"{target:g} Hz lies outside the sweep")
    return 10 ** np.interp(math.log10(target), np.log10(frequency), np.log10(density))


def plot_noise(path):
    command, runs, netlist = sweep("plot_noise_sweep", "plot_noise_sweep.txt", CORNERS, [("code", (3,))])
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    spot, limit = NOISE_LIMIT
    for corner in CORNERS:
        frequency, (density,) = read_vectors(runs[(corner, 3)], 1)
        at_spot = density_at(frequency, density, spot)
        print(f"plots: noise at 500 kHz, {corner}: {at_spot * 1e9:.2f} nV/rtHz", flush=True)
        axis.loglog(frequency, density * 1e9, linewidth=1, label=f"{corner}, {at_spot * 1e9:.1f} nV/rtHz at 500 kHz")
    axis.plot([spot], [limit * 1e9], "v", color="black", markersize=6, label="limit, 30 nV/rtHz at 500 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title(f"Noise at the 30 dB step, {netlist}")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, path, footer(figure, command, netlist, corner_list(runs)))


def plot_startup(path):
    command, runs, netlist = sweep("plot_startup_wave", "plot_startup_wave.txt", CORNERS)
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=100)
    for index, corner in enumerate(CORNERS):
        time, (vdd, bias, outp, outn) = read_vectors(runs[(corner,)], 4)
        settle, final, reason = measure.settle_time(time, vdd, bias)
        if reason:
            raise PlotError(f"{corner}: bias not settled: {reason}")
        print(f"plots: start-up {corner}: bias within 1 % of {final * 1e6:.2f} uA "
              f"{settle * 1e6:.2f} us after VDD crosses 3.0 V", flush=True)
        colour = f"C{index}"
        axes[0].plot(time * 1e6, vdd, color=colour, linewidth=1, label=corner)
        axes[1].plot(time * 1e6, bias * 1e6, color=colour, linewidth=1,
                     label=f"{corner}, settled {settle * 1e6:.2f} us after 3.0 V")
        axes[2].plot(time * 1e6, outp, color=colour, linewidth=1)
        axes[2].plot(time * 1e6, outn, color=colour, linewidth=1, linestyle="--")
    axes[0].set_ylabel("VDD (V)")
    axes[0].legend(fontsize=7, loc="lower right")
    axes[1].set_ylabel("core bias (uA)")
    axes[1].legend(fontsize=7, loc="lower right")
    axes[2].plot([], [], color="black", linewidth=1, label="OUTP")
    axes[2].plot([], [], color="black", linewidth=1, linestyle="--", label="OUTN")
    axes[2].legend(fontsize=7, loc="lower right")
    axes[2].set_ylabel("outputs (V)")
    axes[2].set_xlabel("time (us)")
    axes[2].set_xlim(0, 16)
    axes[0].set_title(f"Start-up on a 10 us supply ramp, code 00, {netlist}")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, path, footer(figure, command, netlist, corner_list(runs)))


def plot_wake(path):
    command, runs, netlist = sweep("wake", "wake.txt", ["tt"], [("cpin", WAKE_PINS)])
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=100)
    for index, ((corner, cpin), data) in enumerate(sorted(runs.items(), key=lambda item: item[0][1])):
        time, (enable, bias, vmid, output, source) = read_vectors(data, 5)
        first = measure.wake_times(time, enable, bias, vmid, output, source, 138e3, 0.5)[0]
        if first["reasons"]:
            raise PlotError(f"{corner} with {capacitance_text(cpin)} on VMID: {'; '.join(first['reasons'])}")
        print(f"plots: wake-up {corner}, {capacitance_text(cpin)} on VMID: bias {first['bias'] * 1e6:.2f} us, "
              f"VMID {first['vmid'] * 1e6:.2f} us, gain {first['gain'] * 1e6:.2f} us", flush=True)
        shown = time <= first["rise"] + 20e-6
        since = (time[shown] - first["rise"]) * 1e6
        colour = f"C{index}"
        label = f"{capacitance_text(cpin)} on VMID, VMID within 1 % at {first['vmid'] * 1e6:.2f} us"
        axes[0].plot(since, bias[shown] * 1e6, color=colour, linewidth=1,
                     label=f"{capacitance_text(cpin)}, within 1 % at {first['bias'] * 1e6:.2f} us")
        axes[1].plot(since, vmid[shown], color=colour, linewidth=1, label=label)
        axes[2].plot(since, output[shown], color=colour, linewidth=0.8,
                     label=f"{capacitance_text(cpin)}, gain within 0.1 dB at {first['gain'] * 1e6:.2f} us")
    axes[0].set_ylabel("core bias (uA)")
    axes[1].set_ylabel("VMID (V)")
    axes[2].set_ylabel("OUTP - OUTN (V)")
    axes[2].set_xlabel("time after EN rises (us)")
    for axis in axes:
        axis.legend(fontsize=6.5, loc="lower right")
        axis.grid(True, linewidth=0.3)
    axes[2].set_xlim(-2, 20)
    axes[0].set_title(f"Wake-up from EN, supply up, code 11 to 00 as EN rises, {netlist}", fontsize=9)
    save(figure, path, footer(figure, command, netlist, corner_list(runs)))

def value_at(frequency, values, target):
    # take a figure at a point of the sweep itself, never between points
    nearest = int(np.argmin(np.abs(frequency / target - 1)))
    if abs(frequency[nearest] / target - 1) > 1e-6:
        raise PlotError(f"the sweep holds no point at {target:g} Hz")
    return float(values[nearest])


def supply_figures(data):
    # rejection of VDD and of VSS ripple at the band edges, and VMID over each supply
    frequency, (vdd, vss, vmid_vdd, vmid_vss) = read_vectors(data, 4)
    if np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{data}: the sweep is not rising in frequency")
    curves = {"vdd": vdd, "vss": vss, "vmid_vdd": vmid_vdd, "vmid_vss": vmid_vss}
    try:
        spots = {name: [value_at(frequency, curve, spot) for spot in SUPPLY_SPOTS] for name, curve in curves.items()}
    except PlotError as error:
        raise PlotError(f"{data}: {error}")
    return frequency, curves, spots


def plot_supply(path):
    command, runs, netlist = sweep("plot_supply_sweep", "plot_supply_sweep.txt", SUPPLY_CORNERS, [("code", CODES)])
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 8.5), dpi=100)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}

    # rejection of each supply, every code and corner
    for (corner, code), data in sorted(runs.items(), key=lambda item: (item[0][1], CORNERS.index(item[0][0]))):
        frequency, curves, spots = supply_figures(data)
        print(f"plots: supply rejection {corner} code {int(code):02b}: "
              f"VDD {spots['vdd'][0]:.1f} dB at 138 kHz and {spots['vdd'][1]:.1f} dB at 1.104 MHz, "
              f"VSS {spots['vss'][0]:.1f} and {spots['vss'][1]:.1f} dB, "
              f"VMID over VDD {spots['vmid_vdd'][0]:.1f} and {spots['vmid_vdd'][1]:.1f} dB, "
              f"over VSS {spots['vmid_vss'][0]:.1f} and {spots['vmid_vss'][1]:.1f} dB", flush=True)
        label = f"code {int(code):02b}, {corner}"
        axes[0].semilogx(frequency, curves["vdd"], styles[corner], color=f"C{int(code)}", linewidth=0.9, label=label)
        axes[1].semilogx(frequency, curves["vss"], styles[corner], color=f"C{int(code)}", linewidth=0.9)

        # VMID barely moves with the code, so the 0 dB step stands for all four
        if code == 0:
            colour = f"C{CORNERS.index(corner) + 4}"
            axes[2].semilogx(frequency, curves["vmid_vdd"], "-", color=colour, linewidth=0.9,
                             label=f"over VDD, {corner}")
            axes[2].semilogx(frequency, curves["vmid_vss"], "--", color=colour, linewidth=0.9,
                             label=f"over VSS, {corner}")

    # limits of the VDD rows
    for spot, limit in SUPPLY_LIMITS:
        axes[0].plot([spot], [limit], "^", color="black", markersize=6)
    axes[0].plot([], [], "^", color="black", label="limits at 138 kHz and 1.104 MHz")

    axes[0].set_ylabel("VDD rejection (dB)")
    axes[0].set_title(f"Input-referred supply rejection, 10 pF on VMID\n{netlist}")
    axes[0].legend(fontsize=5.5, ncol=3, loc="lower left")
    axes[1].set_ylabel("VSS rejection (dB)")
    axes[2].set_ylabel("VMID over supply (dB)")
    axes[2].set_xlabel("frequency (Hz)")
    axes[2].legend(fontsize=6, ncol=3, loc="lower left")
    for axis in axes:
        for spot in SUPPLY_SPOTS:
            axis.axvline(spot, color="grey", linewidth=0.8, linestyle=":")
        axis.grid(True, which="both", linewidth=0.3)
    axes[2].set_xlim(10e3, 10e6)
    save(figure, path, footer(figure, command, netlist, corner_list(runs)))


def vmid_figures(data):
    # impedance at fixed points and noise at 500 kHz, from the run's two sweeps
    frequency, (impedance,) = read_vectors(data, 1)
    noise_frequency, (density,) = read_vectors(data.parent / "plot_vmid_noise.txt", 1)
    try:
        spots = [value_at(frequency, impedance, spot) for spot in IMPEDANCE_SPOTS]
        noise = density_at(noise_frequency, density, VMID_NOISE_SPOT)
    except PlotError as error:
        raise PlotError(f"{data.parent}: {error}")
    return (frequency, impedance), (noise_frequency, density), spots, noise


def plot_vmid(path):
    command, runs, netlist = sweep("plot_vmid_sweep", "plot_vmid_impedance.txt", CORNERS, [("cpin", VMID_PINS)])
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 6), dpi=100)
    for (corner, cpin), data in sorted(runs.items(), key=lambda item: (item[0][1], CORNERS.index(item[0][0]))):
        (frequency, impedance), (noise_frequency, density), spots, noise = vmid_figures(data)
        pin = capacitance_text(cpin)
        print(f"plots: VMID impedance {corner}, {pin} on the pin: " + ", ".join(
            f"{value:.4g} ohm at {spot:g} Hz" for spot, value in zip(IMPEDANCE_SPOTS, spots)), flush=True)
        print(f"plots: VMID noise at 500 kHz, {corner}, {pin} on the pin: {noise * 1e9:.2f} nV/rtHz", flush=True)

        colour = f"C{CORNERS.index(corner)}"
        style = "-" if cpin < 1e-9 else "--"
        axes[0].loglog(frequency, impedance, style, color=colour, linewidth=1, label=f"{corner}, {pin}")
        axes[1].loglog(noise_frequency, density * 1e9, style, color=colour, linewidth=1,
                       label=f"{corner}, {pin}, {noise * 1e9:.1f} nV/rtHz at 500 kHz")
    axes[0].set_ylabel("VMID impedance (ohm)")
    axes[0].set_title(f"VMID pin with {capacitance_text(VMID_PINS[0])} and with "
                      f"{capacitance_text(VMID_PINS[1])}, code 00\n{netlist}", fontsize=9)
    axes[0].legend(fontsize=6.5, ncol=2)
    axes[1].axvline(VMID_NOISE_SPOT, color="grey", linewidth=0.8, linestyle=":")
    axes[1].set_ylabel("VMID noise (nV/rtHz)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[1].legend(fontsize=6.5)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, path, footer(figure, command, netlist, corner_list(runs)))


def capacitance_text(value):
    # a pin capacitance as a designer writes it
    for scale, unit in ((1e-9, "nF"), (1e-12, "pF")):
        if value >= scale * 0.999:
            return f"{value / scale:.3g} {unit}"
    raise PlotError(f"pin capacitance {value:g} F is below 1 pF")


# each named plot and its picture
PLOTS = {
    "gain": lambda: plot_gain(*sweep_gains(), ROOT / "doc/gain_tt.png"),
    "function": lambda: plot_function(ROOT / "doc/function_tt.png"),
    "gain_corners": lambda: plot_gain_corners(ROOT / "doc/gain_corners.png"),
    "noise": lambda: plot_noise(ROOT / "doc/noise_30db.png"),
    "startup": lambda: plot_startup(ROOT / "doc/startup.png"),
    "thd": lambda: plot_thd(ROOT / "doc/thd_frequency.png"),
    "supply": lambda: plot_supply(ROOT / "doc/psrr.png"),
    "vmid": lambda: plot_vmid(ROOT / "doc/vmid_impedance.png"),
    "wake": lambda: plot_wake(ROOT / "doc/wake.png"),
}


def main(argv=None):
    global JOBS
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff runs")
    parser.add_argument("names", nargs="*", metavar="NAME",
                        help=f"plots to make, of {', '.join(PLOTS)} (every one by default)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="signoff's -j for the named sweeps")
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    JOBS = args.jobs
    check_tools()
    try:
        for name in args.names or PLOTS:
            PLOTS[name]()
    except (PlotError, measure.MeasureError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
