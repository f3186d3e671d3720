#!/usr/bin/env python3
# Model bench: fit the Verilog-A model from the blocks and compare it with the whole PGA
import json
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, read_columns, thd_db  # noqa: E402
from modelfit import (BAND_HZ, DISTORTION_HZ, FitError, agreement, compose_step,  # noqa: E402
                      model_card, model_gain_db, polynomial_terms, read_complex, read_vectors,
                      step_errors)

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CODES = range(4)
STAGE_GAIN = [10 ** ((10 * code - 6) / 20) for code in CODES]

# 0.25 V peak on OUTP is 1 Vpp between OUTP and OUTN
STAGE_PEAK = 0.25
DIFFERENTIAL_PEAK = 0.5
THD_CODE = 2
NOISE_CODE = 3


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_VLOGIC", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in names}


def core_origin(netlist):
    # name the netlist that pga_core comes from, as signoff labels it
    for line in pathlib.Path(netlist).read_text().splitlines()[:5]:
        if line.startswith("* pga_core"):
            return line[2:].strip()
    raise BenchError(f"{netlist} does not say where pga_core comes from")


def simulate(name, deck, fields, folder):
    # fill a deck from benches/model and run it in its own folder
    text = (DECKS / deck).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{deck}: fields left unfilled: {', '.join(sorted(set(left)))}")
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    print(f"model: {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error)\b", line)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-8:])
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}) in {folder}\n{tail}")
    return folder, log


def printed(log, name, where):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{where}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{where}: {name} = {found[0]} is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{where}: {name} is not finite")
    return value


def distortion(run, prefix):
    # terms at 200 kHz and at the band edge from the two transients of a run
    terms = {}
    for suffix, frequency in (("", DISTORTION_HZ), ("_edge", BAND_HZ)):
        time, (signal,) = read_vectors(run / f"{prefix}_tran{suffix}.txt", 1)
        terms[f"b2{suffix}"], terms[f"b3{suffix}"] = polynomial_terms(time, signal, frequency)
    return terms


def simulate_stage(code, fields, folder):
    sweep = 2.5 / STAGE_GAIN[code]
    stage_fields = dict(fields, CODE=code, AMPLITUDE=f"{STAGE_PEAK / STAGE_GAIN[code]:.6g}",
                        SWEEP=f"{sweep:.6g}", SWEEPSTEP=f"{sweep / 100:.6g}")
    run, log = simulate(f"stage_code{code}", "stage.sp", stage_fields, folder)
    frequency, (source, output, current) = read_complex(run / "stage_ac.txt", 3)
    noise_frequency, (noise_density,) = read_vectors(run / "stage_noise.txt", 1)
    return {
        "frequency": frequency, "source": source, "output": output, "current": current,
        "offset": printed(log, "stage_offset", run), "noise_frequency": noise_frequency,
        "noise_density": noise_density, "swing_high": printed(log, "swing_high", run),
        "swing_low": printed(log, "swing_low", run), "idd": printed(log, "idd", run),
        **distortion(run, "stage"),
    }


def simulate_inverter(fields, folder):
    run, log = simulate("inverter", "inverter.sp", fields, folder)
    frequency, (source, output) = read_complex(run / "inverter_ac.txt", 2)
    noise_frequency, (noise_density,) = read_vectors(run / "inverter_noise.txt", 1)
    return {
        "frequency": frequency, "gain": output / source, "offset": printed(log, "inverter_offset", run),
        "noise_frequency": noise_frequency, "noise_density": noise_density,
        **distortion(run, "inverter"),
    }


def simulate_vmid(fields, folder):
    run, log = simulate("vmid", "vmid.sp", fields, folder)
    return {name: printed(log, name, run) for name in ("vmid_ratio", "vmid_zout")}


def compose(stages, inverter, vmid, vdd):
    parameters = {}
    for code, stage in zip(CODES, stages):
        step = compose_step(stage, inverter)
        parameters.update({
            f"gain{code}": step["gain"], f"pole{code}": step["pole"], f"rin{code}": step["rin"],
            f"vos{code}": step["vos"], f"white{code}": step["white"], f"flicker{code}": step["flicker"],
            f"k2_{code}": step["k2"], f"k3_{code}": step["k3"], f"d2_{code}": step["d2"],
            f"d3_{code}": step["d3"],
        })

    # swing of the stage output at its tightest code
    parameters["headroom_high"] = max(vdd - min(stage["swing_high"] for stage in stages), 0.0)
    parameters["headroom_low"] = max(max(stage["swing_low"] for stage in stages), 0.0)
    parameters["vmid_ratio"] = vmid["vmid_ratio"]
    parameters["rvmid"] = vmid["vmid_zout"]

    # The stage run holds every block of the PGA, the inverter as its load.
    parameters["iq"] = stages[0]["idd"]
    if parameters["iq"] <= 0:
        raise BenchError(f"supply current composed to {parameters['iq']:g} A")
    return parameters


def main():
    try:
        env = environment()
        folder = pathlib.Path(env["dir"])
        vdd = float(env["vdd"])
        print(f"model: core netlist {core_origin(env['netlist'])}", flush=True)
        fields = {"HEADER": env["header"], "NETLIST": env["netlist"], "ROOT": ROOT}

        # blocks apart
        stages = [simulate_stage(code, fields, folder) for code in CODES]
        inverter = simulate_inverter(fields, folder)
        vmid = simulate_vmid(fields, folder)
        parameters = compose(stages, inverter, vmid, vdd)
        card = folder / "rx_pga_model.spice"
        card.write_text(f"* rx_pga model fitted at {env['corner']} by benches/model.py\n" + model_card(parameters))
        (folder / "model_params.json").write_text(json.dumps(
            {"corner": env["corner"], "vdd": vdd, "temp": float(env["temp"]),
             "core": core_origin(env["netlist"]), "params": parameters}, indent=1) + "\n")

        # whole PGA, a separate run for each code
        circuit_138k, circuit_1104k = [], []
        for code in CODES:
            run, log = simulate(f"whole_code{code}", "whole.sp", dict(fields, CODE=code), folder)
            circuit_138k.append(printed(log, "pga_gain_138k_db", run))
            circuit_1104k.append(printed(log, "pga_gain_1104k_db", run))

        # the model on the same harness
        model_138k, model_1104k = [], []
        for code in CODES:
            amplitude = DIFFERENTIAL_PEAK / 10 ** (10 * code / 20)
            run, log = simulate(f"check_code{code}", "check.sp", {
                "MODELCARD": card, "VDD": vdd, "VLOGIC": env["vlogic"], "TEMP": env["temp"],
                "CODE": code, "AMPLITUDE": f"{amplitude:.6g}"}, folder)
            model_138k.append(printed(log, "model_gain_138k_db", run))
            expected = model_gain_db({name: parameters[f"{name}{code}"] for name in ("gain", "rin", "pole")}, 138e3)
            if abs(model_138k[-1] - expected) > 0.02:
                raise BenchError(f"code {code}: the compiled model gives {model_138k[-1]:.4f} dB where its "
                                 f"parameters give {expected:.4f} dB")
            model_1104k.append(printed(log, "model_gain_1104k_db", run))
            if code == NOISE_CODE:
                model_noise = printed(log, "model_noise_500k_nv", run)
            if code == THD_CODE:
                data = read_columns(run / "model_tran.txt", 2)
                model_thd = thd_db(data[:, 0], data[:, 1], DISTORTION_HZ)
                data = read_columns(run / "model_tran_edge.txt", 2)
                model_thd_edge = thd_db(data[:, 0], data[:, 1], BAND_HZ)

        # figures
        agree, agree_code = agreement(model_138k, circuit_138k)
        gain_error, error_code = step_errors(model_138k)
        for code in CODES:
            print(f"pga_gain_138k_code{code}_db = {circuit_138k[code]:.6g}")
            print(f"model_gain_138k_code{code}_db = {model_138k[code]:.6g}")
            print(f"pga_gain_1104k_code{code}_db = {circuit_1104k[code]:.6g}")
            print(f"model_gain_1104k_code{code}_db = {model_1104k[code]:.6g}")
        print(f"model_noise_500k_nv = {model_noise:.6g}")
        print(f"model_thd_20db_db = {model_thd:.6g}")
        print(f"model_thd_20db_1104k_db = {model_thd_edge:.6g}")
        print(f"agree_code = {agree_code}")
        print(f"worst_step_code = {error_code}")
        print(f"gain_err_db = {gain_error:.6g}")
        print(f"agree_db = {agree:.6g}")
    except (BenchError, FitError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
