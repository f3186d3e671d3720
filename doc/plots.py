#!/usr/bin/env python3
# Datasheet plots from signoff runs
import os
import pathlib
import re
import shutil
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt"
CODES = range(4)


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


def plot_gain(curves, command, netlist, where, path):
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    for code, (frequency, gain) in curves.items():
        axis.semilogx(frequency, gain, label=f"code {code:02b}")
    for edge in (138e3, 1.104e6):
        axis.axvline(edge, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUTP - OUTN over source (dB)")
    axis.set_title(f"Gain, {netlist}, {where}")
    axis.set_ylim(-20, 40)
    axis.grid(True, which="both", linewidth=0.3)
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


def main():
    check_tools()
    plot_gain(*sweep_gains(), ROOT / "doc/gain_tt.png")
    plot_function(ROOT / "doc/function_tt.png")


if __name__ == "__main__":
    main()
