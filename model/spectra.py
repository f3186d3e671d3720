#!/usr/bin/env python3
# Long spectra on the rx_pga model
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import multitone as mt  # noqa: E402

BUILD = ROOT / "build" / "spectra"
CONFIG = "signoff/pga.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = (0, 1, 2, 3)
NOMINAL_DB = (0, 10, 20, 30)
SOURCE_OHM = 100.0
WORKERS = 2

STEP = 1 / mt.SAMPLE_RATE
PHASE_SEED = 4312
NOISE_SEED = 1104
SYMBOLS = 2
RECORD = SYMBOLS * mt.SAMPLES_PER_SYMBOL
SETTLE = 1024
PEAK_V = 0.5

THD_BINS = (8, 24, 48, 96, 128, 192, 256)
THD_SAMPLES = mt.SAMPLES_PER_SYMBOL // 8
SHORT_SETTLE = 512

SWEEP_HZ = 200e3
SWEEP_CYCLES = 10
SWEEP_SAMPLES = 2048
# The sweep has a grid of its own, so its record holds whole cycles of 200 kHz
SWEEP_STEP = SWEEP_CYCLES / SWEEP_HZ / SWEEP_SAMPLES
SWEEP_PERCENT = (2, 5, 10, 20, 40, 60, 80, 90, 95, 98, 100, 102, 105, 110, 120, 140)
THD_LIMIT_DBC = -40

# Harmonics 90 dB down need a tighter tolerance than the benches use, or the solver's own error shows.
SPECTRA_OPTIONS = "method=gear maxord=2 reltol=1e-6 vntol=1e-9 abstol=1e-15"

# The timed runs share the transistor benches' tolerance (header.spice sets the rest).
WINDOW = 20e-6
TIMED_CODE = 2
TIMED_OPTIONS = "method=gear maxord=2 reltol=1e-4"

PER_CODE = ("gain", "pole", "rin", "white", "flicker", "k2_", "k3_", "d2_", "d3_", "tap_share")
SHARED = ("headroom_high", "headroom_low", "vmid_ratio", "inverter_gain", "inverter_pole", "inverter_k2",
          "inverter_k3", "inverter_d2", "inverter_d3", "inverter_headroom_high", "inverter_headroom_low",
          "vmid_source", "vmid_sink", "junction_current", "junction_slope")

# The tap junction is taken to bite where it draws this current.
JUNCTION_BITE_A = 10e-6


class Failure(Exception):
    pass


def say(text):
    print(text, flush=True)


FIGURES = []


def figure(name, value):
    say(f"{name} = {value:.4g}")
    FIGURES.append(f"{name} = {value:.6g}")


# model parameters of one corner

class Corner:
    def __init__(self, name, folder):
        self.name = name
        self.folder = pathlib.Path(folder)
        data = self.folder / "spec" / "model" / name
        files = {key: data / file for key, file in (
            ("params", "model_params.json"), ("card", "rx_pga_model.spice"),
            ("header", "header.spice"), ("cells", "cells.spice"))}
        for key, path in files.items():
            if not path.is_file():
                raise Failure(f"{name}: the model run gave no {path.name} (looked in {data})")
        self.card = files["card"]
        self.header = files["header"]
        self.cells = files["cells"]
        self.spiceinit = self.folder / "spice" / ".spiceinit"
        if not self.spiceinit.is_file():
            raise Failure(f"{name}: no .spiceinit in {self.spiceinit.parent}")

        try:
            record = json.loads(files["params"].read_text())
            self.params = {key: float(value) for key, value in record["params"].items()}
            self.vdd = float(record["vdd"])
            self.temp = float(record["temp"])
            corner = record["corner"]
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise Failure(f"{name}: {files['params']} cannot be read ({error!r})")
        if corner != name:
            raise Failure(f"{name}: {files['params']} is for corner {corner}")
        needed = [f"{prefix}{k}" for prefix in PER_CODE for k in CODES] + list(SHARED)
        missing = [key for key in needed if key not in self.params]
        if missing:
            raise Failure(f"{name}: {files['params']} lacks {', '.join(missing)}")
        bad = [key for key, value in self.params.items() if not math.isfinite(value)]
        if bad:
            raise Failure(f"{name}: parameters that are not finite: {', '.join(bad)}")

        self.check_card()
        self.vlogic = self.header_param("vlogic")
        if abs(self.header_param("vdd") - self.vdd) > 1e-9:
            raise Failure(f"{name}: header.spice and model_params.json disagree on vdd")

    def check_card(self):
        text = self.card.read_text()
        if not re.search(r"^\s*\.model\s+rx_pga_fitted\s+rx_pga\b", text, re.I | re.M):
            raise Failure(f"{self.card}: no .model rx_pga_fitted rx_pga card")
        card = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", text)}
        for key, value in self.params.items():
            if key.lower() in card:
                written = float(card[key.lower()])
                if not math.isclose(written, value, rel_tol=1e-4, abs_tol=1e-30):
                    raise Failure(f"{self.card}: {key}={written} but model_params.json has {value}")

    def header_param(self, key):
        match = re.search(rf"^\s*\.param\s+{key}\s*=\s*([-+0-9.eE]+)", self.header.read_text(), re.I | re.M)
        if not match:
            raise Failure(f"{self.header}: no .param {key}")
        return float(match.group(1))

    def value(self, prefix, code):
        return self.params[f"{prefix}{code}"]

    def response(self, code, frequency):
        # source to differential output, through the 100 ohm divider
        rin = self.value("rin", code)
        return rin / (rin + SOURCE_OHM) * self.pin_response(code, frequency)

    def pin_response(self, code, frequency):
        # the stage's pole, then OUTP less its inverted copy through the inverter's pole
        frequency = np.asarray(frequency)
        stage = self.value("gain", code) / (1 + 1j * frequency / self.value("pole", code))
        return stage * (1 + self.params["inverter_gain"] / (1 + 1j * frequency / self.params["inverter_pole"]))

    def clip_peak(self, code):
        # differential peak where the first limit bites: an output's swing, VMID's current or the tap junction
        vmid = self.params["vmid_ratio"] * self.vdd
        swing = min(self.vdd - self.params["headroom_high"] - vmid, vmid - self.params["headroom_low"],
                    self.vdd - self.params["inverter_headroom_high"] - vmid,
                    vmid - self.params["inverter_headroom_low"])
        if swing <= 0:
            raise Failure(f"{self.name}: headroom leaves no output swing")
        gain = abs(self.response(code, SWEEP_HZ))
        peaks = [2 * swing]
        current = min(self.params["vmid_source"], self.params["vmid_sink"])
        peaks.append(current * (self.value("rin", code) + SOURCE_OHM) * gain)
        share = self.value("tap_share", code)
        if share > 0 and self.params["junction_current"] > 0:
            drop = self.params["junction_slope"] * math.log(JUNCTION_BITE_A / self.params["junction_current"])
            pin = (vmid + drop) / share
            peaks.append(pin * (self.value("rin", code) + SOURCE_OHM) / self.value("rin", code) * gain)
        return min(peaks)

    def thd_at_band_edge(self):
        # Compose the differential terms from the stage's and the inverter's, with m = 1 + g. At
        # 1.104 MHz the terms on the output's rate add to the others as k - d.
        g = self.params["inverter_gain"]
        m = 1 + g
        k2 = self.value("k2_", 2) - self.value("d2_", 2)
        k3 = self.value("k3_", 2) - self.value("d3_", 2)
        inverter_k2 = self.params["inverter_k2"] - self.params["inverter_d2"]
        inverter_k3 = self.params["inverter_k3"] - self.params["inverter_d3"]
        return mt.polynomial_thd_db((m * k2 - g ** 2 * inverter_k2) / m ** 2,
                                    (m * k3 + g ** 3 * inverter_k3) / m ** 3, PEAK_V)


# model bench runs

def run_model_bench(corner):
    out = BUILD / f"model_{corner}"
    log = BUILD / f"model_{corner}.log"
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out), "-j", "1"]
    say(f"run {' '.join(command)}")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise Failure(f"model bench at {corner} exited with {result.returncode}, see {log}")
    say(f"model bench at {corner} done, log {log}")
    return out


def compile_model(target=BUILD / "rx_pga.osdi"):
    command = ["openvaf", str(ROOT / "model" / "rx_pga.va"), "-o", str(target)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise Failure(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return target


# decks and sources

def pwl_lines(name, plus, minus, samples, step):
    times = step * np.arange(len(samples))
    body = "\n".join(f"+ {t:.12e} {v:.12e}" for t, v in zip(times, samples))
    return f"{name} {plus} {minus} pwl(\n{body} )\n"


def sources(signal, noise, step=STEP):
    text = pwl_lines("vsig", "src", "nsrc", signal, step) if signal is not None else "vsig src nsrc dc 0\n"
    text += pwl_lines("vnoise", "nsrc", "vmid", noise, step) if noise is not None else "vnoise nsrc vmid dc 0\n"
    return text


def periodic(record, total):
    # Repeat a periodic record so that its last whole period ends at sample total
    shift = (np.arange(total + 1) - (total - len(record))) % len(record)
    return record[shift]


CONTROL = """.control
save v(outp) v(outn){extra_save}
tran {step:.12e} {stop:.12e} 0 {step:.12e}
let vdiff = v(outp)-v(outn)
wrdata out.txt vdiff{extra}
.endc
.end
"""


def model_deck(corner, code, stop, title, step=STEP, options=SPECTRA_OPTIONS):
    return (f"* {title}\n"
            f".include {corner.card}\n"
            ".subckt rx_pga VDD VSS IN VMID OUTP OUTN G1 G2 EN\n"
            "ndut VDD VSS IN VMID OUTP OUTN G1 G2 EN rx_pga_fitted\n"
            ".ends rx_pga\n"
            f".include {ROOT / 'benches' / 'harness.spice'}\n"
            f".param vdd={corner.vdd} vlogic={corner.vlogic} code={code}\n"
            f".temp {corner.temp}\n"
            + drivers()
            + ".include sources.spice\n"
            f".option {options}\n"
            + CONTROL.format(step=step, stop=stop, extra_save="", extra=""))


def transistor_deck(corner, code, stop):
    extra = ("\nlet vsg_core = v(vdd)-v(xdut.ibias_core)\n"
             f"meas tran vsg_end find vsg_core at={stop:.12e}")
    return (f"* rx_pga transistors at {corner.name}, extracted pga_core\n"
            f".include {corner.header}\n"
            f".include {corner.cells}\n"
            f".include {ROOT / 'circuits' / 'rx_pga.spice'}\n"
            f".include {ROOT / 'benches' / 'harness.spice'}\n"
            f".param code={code}\n"
            + drivers()
            + ".include sources.spice\n"
            f".option {TIMED_OPTIONS}\n"
            + CONTROL.format(step=STEP, stop=stop, extra_save=" xdut.ibias_core vdd", extra=extra))


def drivers():
    return ("vg1 g1d 0 dc {vlogic*floor(code/2)}\n"
            "vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}\n"
            "vdd vdd 0 dc {vdd}\n")


def spiceinit(corner, osdi):
    # Drop the bench's own copy of the model so that only the one compiled here is loaded
    lines = [line for line in corner.spiceinit.read_text().splitlines()
             if not (line.strip().startswith("osdi") and "rx_pga.osdi" in line)]
    if not any(line.strip() == "set num_threads=1" for line in lines):
        lines.insert(0, "set num_threads=1")
    lines.append(f"osdi {osdi}")
    return "\n".join(lines) + "\n"


# one ngspice run in its own folder

class Run:
    def __init__(self, folder, deck, source_text, init, start, count, label, step=STEP):
        self.folder = folder
        self.step = step
        self.deck = deck
        self.source_text = source_text
        self.init = init
        self.start = start
        self.count = count
        self.label = label
        self.cpu = None
        self.samples = None
        self.log = ""

    def execute(self):
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(self.init)
        (self.folder / "sources.spice").write_text(self.source_text)
        (self.folder / "run.sp").write_text(self.deck)

        # Reap the child with wait4 to get its own CPU time even when two runs overlap
        with open(self.folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        self.log = (self.folder / "run.log").read_text(errors="replace")
        if process.returncode != 0:
            raise Failure(f"{self.label}: ngspice exited with {process.returncode}, see {self.folder}/run.log")
        for line in self.log.splitlines():
            lower = line.lower()
            if "error" in lower or "aborted" in lower or "too small" in lower:
                raise Failure(f"{self.label}: ngspice reported '{line.strip()}', see {self.folder}/run.log")
        try:
            data = mt.read_columns(self.folder / "out.txt", 2)
            self.samples = mt.sample_on_grid(data[:, 0], data[:, 1], self.start * self.step, self.step, self.count)
        except mt.MeasureError as error:
            raise Failure(f"{self.label}: {error}")
        return self


def run_all(runs):
    done = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run.execute): run for run in runs}
        try:
            for future in concurrent.futures.as_completed(futures):
                run = futures[future]
                future.result()
                done += 1
                say(f"  [{done}/{len(runs)}] {run.label}: {run.cpu:.2f} s CPU")
        except BaseException:
            # stop queued runs on the first failure
            pool.shutdown(cancel_futures=True)
            raise


# the jobs of one corner and step

def multitone_source(corner, code, bins, phases):
    # Pre-distort each tone by the model's linear response so the output tones are equal
    response = corner.response(code, bins * mt.GRID_HZ)
    unit = mt.multitone(np.arange(mt.SAMPLES_PER_SYMBOL) * STEP, bins, phases)
    level = PEAK_V / np.max(np.abs(unit))
    total = SETTLE + RECORD
    time_axis = np.arange(total + 1) * STEP
    signal = mt.multitone(time_axis, bins, phases - np.angle(response), level / np.abs(response))
    return signal, level


def noise_source(corner, code):
    rin = corner.value("rin", code)
    record = mt.noise_record(corner.value("white", code), corner.value("flicker", code),
                             RECORD, STEP, NOISE_SEED + code)
    return periodic(record * (rin + SOURCE_OHM) / rin, SETTLE + RECORD)


def tone_source(corner, code, frequency, output_peak, samples, step):
    response = corner.response(code, frequency)
    time_axis = np.arange(SHORT_SETTLE + samples + 1) * step
    return abs(output_peak / response) * np.cos(2 * math.pi * frequency * time_axis - np.angle(response))


def plan_corner(corner, osdi, bins, phases):
    init = spiceinit(corner, osdi)
    jobs, levels = {}, {}
    for code in CODES:
        base = BUILD / "runs" / corner.name / f"code{code}"
        prefix = f"{corner.name} code {code}"
        signal, level = multitone_source(corner, code, bins, phases)
        noise = noise_source(corner, code)
        stop = (SETTLE + RECORD) * STEP
        for kind, text in (("tones", sources(signal, None)), ("noise", sources(None, noise)),
                           ("both", sources(signal, noise))):
            deck = model_deck(corner, code, stop, f"rx_pga model at {corner.name}, multitone {kind}")
            jobs[(code, "mt", kind)] = Run(base / f"mt_{kind}", deck, text, init, SETTLE, RECORD,
                                           f"{prefix} multitone {kind}")
        levels[code] = level

        for b in THD_BINS:
            frequency = b * mt.GRID_HZ
            samples = THD_SAMPLES
            wave = tone_source(corner, code, frequency, PEAK_V, samples, STEP)
            deck = model_deck(corner, code, (SHORT_SETTLE + samples) * STEP,
                              f"rx_pga model at {corner.name}, tone at {frequency:g} Hz")
            jobs[(code, "thd", b)] = Run(base / f"thd_bin{b}", deck, sources(wave, None), init,
                                         SHORT_SETTLE, samples, f"{prefix} tone bin {b}")

        for percent in SWEEP_PERCENT:
            peak = corner.clip_peak(code) * percent / 100
            wave = tone_source(corner, code, SWEEP_HZ, peak, SWEEP_SAMPLES, SWEEP_STEP)
            deck = model_deck(corner, code, (SHORT_SETTLE + SWEEP_SAMPLES) * SWEEP_STEP,
                              f"rx_pga model at {corner.name}, {SWEEP_HZ:g} Hz at {percent} % of clipping",
                              SWEEP_STEP)
            jobs[(code, "sweep", percent)] = Run(base / f"sweep_{percent}pct", deck,
                                                 sources(wave, None, SWEEP_STEP), init, SHORT_SETTLE,
                                                 SWEEP_SAMPLES, f"{prefix} sweep {percent} %", SWEEP_STEP)
    return jobs, levels


# measurements of one corner

def report_corner(corner, jobs, levels, bins):
    say(f"\n== {corner.name}: vdd {corner.vdd:g} V, {corner.temp:g} C")
    summary = {"mtpr": [], "thd": [], "cross": [], "floor": []}
    for code in CODES:
        name = f"{corner.name}.code{code}"
        say(f"-- {corner.name}, code {code} ({NOMINAL_DB[code]} dB step)")
        level = levels[code]
        tone_power = level ** 2 / 2

        # distortion only, then noise and tones together
        tones = jobs[(code, "mt", "tones")].samples
        figure(f"{name}.mt_peak_v", np.max(np.abs(tones)))
        figure(f"{name}.mt_tone_mv", level * 1e3)
        clean = mt.mtpr_db(tones, SYMBOLS, bins, mt.EMPTY_BINS)
        figure(f"{name}.mtpr_tones_worst_db", min(clean.values()))
        both = mt.mtpr_db(jobs[(code, "mt", "both")].samples, SYMBOLS, bins, mt.EMPTY_BINS)
        for b, value in both.items():
            figure(f"{name}.mtpr_bin{b}_db", value)
        worst_bin = min(both, key=both.get)
        figure(f"{name}.mtpr_worst_db", both[worst_bin])
        summary["mtpr"].append((both[worst_bin], code, worst_bin))

        # noise floor in the band
        frequency, density = mt.noise_density(jobs[(code, "mt", "noise")].samples, STEP)
        band = (frequency >= mt.FIRST_BIN * mt.GRID_HZ) & (frequency <= mt.LAST_BIN * mt.GRID_HZ)
        output = np.mean(density[band])
        referred = np.mean(density[band] / np.abs(corner.pin_response(code, frequency[band])) ** 2)
        target = np.mean(corner.value("white", code) + corner.value("flicker", code) / frequency[band])
        bin_width = 1 / (RECORD * STEP)
        floor = 10 * math.log10(max(output * bin_width, 1e-40) / tone_power)
        figure(f"{name}.noise_out_nv", math.sqrt(output) * 1e9)
        figure(f"{name}.noise_in_nv", math.sqrt(referred) * 1e9)
        figure(f"{name}.noise_target_nv", math.sqrt(target) * 1e9)
        figure(f"{name}.noise_floor_dbc", floor)
        summary["floor"].append((floor, code))

        # THD against frequency at 1 Vpp differential
        for b in THD_BINS:
            value = mt.thd_db(jobs[(code, "thd", b)].samples, b * THD_SAMPLES / mt.SAMPLES_PER_SYMBOL)
            figure(f"{name}.thd_{round(b * mt.GRID_HZ)}hz_dbc", value)
            summary["thd"].append((value, code, b))

        # level sweep at 200 kHz
        clip = corner.clip_peak(code)
        outputs, thd = [], []
        for percent in SWEEP_PERCENT:
            samples = jobs[(code, "sweep", percent)].samples
            out_vpp = 2 * mt.fundamental(samples, SWEEP_CYCLES)
            value = mt.thd_db(samples, SWEEP_CYCLES)
            figure(f"{name}.sweep_{percent}pct.out_vpp", out_vpp)
            figure(f"{name}.sweep_{percent}pct.thd_dbc", value)
            outputs.append(out_vpp)
            thd.append(value)
        figure(f"{name}.clip_vpp", 2 * clip)
        cross = mt.level_crossing(outputs, thd, THD_LIMIT_DBC)
        if cross is None:
            say(f"{name}: THD never rises through {THD_LIMIT_DBC} dBc in the sweep")
        else:
            figure(f"{name}.thd40_vpp", cross)
        summary["cross"].append((cross, code))
    return summary


# speed of the model against the transistors

def timed_runs(corner, osdi, bins, phases):
    say(f"\n== speed at {corner.name}, code {TIMED_CODE}, one run at a time")
    init = spiceinit(corner, osdi)
    signal, _ = multitone_source(corner, TIMED_CODE, bins, phases)
    text = sources(signal, noise_source(corner, TIMED_CODE))
    window = int(round(WINDOW / STEP))
    total = SETTLE + RECORD
    base = BUILD / "runs" / "speed"
    runs = {
        "transistor": Run(base / "transistor", transistor_deck(corner, TIMED_CODE, window * STEP), text, init,
                          0, window, "transistors, window"),
        "model_window": Run(base / "model_window",
                            model_deck(corner, TIMED_CODE, window * STEP, "model window", options=TIMED_OPTIONS),
                            text, init, 0, window, "model, window"),
        "model_record": Run(base / "model_record",
                            model_deck(corner, TIMED_CODE, total * STEP, "model record", options=TIMED_OPTIONS),
                            text, init, SETTLE, RECORD, "model, whole record"),
    }
    for key, run in runs.items():
        say(f"run {run.label} ({run.folder})")
        run.execute()
        say(f"  {run.cpu:.2f} s CPU")

    # Check that the extracted core was kept over the schematic one
    log = runs["transistor"].log.lower()
    if "redefinition of .subckt pga_core" not in log:
        raise Failure("transistor run: the schematic pga_core did not give way to the extracted one")
    match = re.search(r"vsg_end\s*=\s*([-+0-9.eE]+)", runs["transistor"].log)
    if not match or float(match.group(1)) < 0.5:
        raise Failure("transistor run: the bias did not start (core reference VSG)")

    per_us = {}
    for key, span in (("transistor", window), ("model_window", window), ("model_record", total)):
        per_us[key] = runs[key].cpu / (span * STEP * 1e6)
        figure(f"speed.{key}_cpu_s", runs[key].cpu)
        figure(f"speed.{key}_cpu_ms_per_us", per_us[key] * 1e3)
    figure("speed.speedup_window", per_us["transistor"] / per_us["model_window"])
    figure("speed.speedup_record", per_us["transistor"] / per_us["model_record"])

    # Compare the outputs over the window after the first 5 us, the slope giving their polarity
    tail = slice(int(5e-6 / STEP), window)
    transistor = runs["transistor"].samples[tail] - np.mean(runs["transistor"].samples[tail])
    model = runs["model_window"].samples[tail] - np.mean(runs["model_window"].samples[tail])
    slope = np.dot(transistor, model) / np.dot(model, model)
    residual = np.std(transistor - slope * model) / np.std(transistor)
    figure("speed.transistor_rms_mv", np.std(transistor) * 1e3)
    figure("speed.model_rms_mv", np.std(model) * 1e3)
    figure("speed.transistor_over_model", slope)
    figure("speed.residual_db", 20 * math.log10(max(residual, 1e-12)))
    return per_us["transistor"] / per_us["model_record"]


def main():
    parser = argparse.ArgumentParser(description="Multitone, THD and noise spectra on the rx_pga model")
    parser.add_argument("--model-runs", type=pathlib.Path,
                        help="read model_<corner> folders from here instead of running the model bench")
    args = parser.parse_args()
    started = time.monotonic()

    BUILD.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(BUILD / "runs", ignore_errors=True)
    osdi = compile_model()
    say(f"model compiled to {osdi}")

    # model parameters of every corner
    say("\n== model parameters")
    if args.model_runs:
        folders = {corner: args.model_runs / f"model_{corner}" for corner in CORNERS}
        say(f"parameters read from {args.model_runs}, the model bench was not run")
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            folders = dict(zip(CORNERS, pool.map(run_model_bench, CORNERS)))
    corners = {name: Corner(name, folder) for name, folder in folders.items()}

    # worst corner by the model's THD at 1 Vpp, 1.104 MHz, on the 20 dB step
    picks = {name: corner.thd_at_band_edge() for name, corner in corners.items()}
    for name, value in picks.items():
        figure(f"{name}.thd_1vpp_20db_1104k_polynomial_dbc", value)
    worst = mt.worst_corner(picks)
    say(f"worst corner: {worst}")
    chosen = ["tt"] + ([worst] if worst != "tt" else [])

    bins, phases = mt.tone_plan(PHASE_SEED)
    say(f"multitone: {len(bins)} tones, bins {mt.FIRST_BIN} to {mt.LAST_BIN}, "
        f"empty bins {', '.join(map(str, mt.EMPTY_BINS))}, phase seed {PHASE_SEED}, "
        f"{SYMBOLS} symbols of {mt.SAMPLES_PER_SYMBOL} samples after {SETTLE}")

    summaries = {}
    for name in chosen:
        corner = corners[name]
        jobs, levels = plan_corner(corner, osdi, bins, phases)
        say(f"\n== {name}: {len(jobs)} model runs, {WORKERS} at a time")
        run_all(list(jobs.values()))
        summaries[name] = report_corner(corner, jobs, levels, bins)

    speedup = timed_runs(corners["tt"], osdi, bins, phases)

    say("\n== summary")
    for name, summary in summaries.items():
        value, code, b = min(summary["mtpr"])
        say(f"{name}: worst MTPR {value:.1f} dB (code {code}, bin {b}), "
            f"noise floor {max(summary['floor'])[0]:.1f} dBc at worst")
        value, code, b = max(summary["thd"])
        say(f"{name}: worst THD at 1 Vpp {value:.1f} dBc (code {code}, {b * mt.GRID_HZ / 1e3:g} kHz)")
        crossings = [(cross, code) for cross, code in summary["cross"] if cross is not None]
        if len(crossings) < len(CODES):
            say(f"{name}: THD stays below {THD_LIMIT_DBC} dBc over the sweep on {len(CODES) - len(crossings)} steps")
        if crossings:
            cross, code = min(crossings)
            say(f"{name}: THD reaches {THD_LIMIT_DBC} dBc at {cross:.2f} Vpp differential at the lowest (code {code}), "
                f"clipping at {2 * corners[name].clip_peak(code):.2f} Vpp")
    say(f"model speed-up over the transistors, per simulated us: {speedup:.0f}")
    (BUILD / "figures.txt").write_text("\n".join(FIGURES) + "\n")
    say(f"figures written to {BUILD / 'figures.txt'}")
    say(f"spectra done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (Failure, mt.MeasureError, OSError) as error:
        say(f"spectra failed: {error}")
        sys.exit(1)
