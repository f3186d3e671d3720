#!/usr/bin/env python3
# Model bench: fit the Verilog-A model from the blocks and compare it with the whole PGA
import json
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, read_columns, thd_db, tone_fit  # noqa: E402
from modelfit import (BAND_HZ, DISTORTION_HZ, FitError, agreement, bisect_crossing,  # noqa: E402
                      compose_inverter, compose_step, crossing_time, first_order_tau, fit_current_limit,
                      fit_junction, fit_channel, fit_output_impedance, fit_path, fit_start, fit_swing,
                      fit_tap_filter, tap_current, model_card, model_gain_db, model_wake, path_response,
                      polynomial_terms, pulldown_current, read_complex, read_vectors, settle_time,
                      setting_limit, step_errors, tighter_side)

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CODES = range(4)
STAGE_GAIN = [10 ** ((10 * code - 6) / 20) for code in CODES]

# 0.25 V peak on OUTP is 1 Vpp between OUTP and OUTN
STAGE_PEAK = 0.25
DIFFERENTIAL_PEAK = 0.5
THD_CODE = 2
THD_BAND_HZ = 550e3
NOISE_CODE = 3
SWING_CODE = 3
JUNCTION_CODE = 0
PIN_FARAD = 10e-12
LOAD_MAX = 5e-3

# Independent runs go to a pool of this many workers, each ngspice on one thread in its own
# folder. At tt the bench took 98 s this way against 258 s with every run in sequence, with the
# same figures (signoff sim signoff/pga.toml model --corner tt, each way).
WORKERS = 4

# overload searches on the 0 dB step, bracketed on the source's peak
MODEL_STEPS = 7
CIRCUIT_STEPS = 6
CIRCUIT_BRACKET = (0.75, 1.25)
OVERLOAD_DB = -40.0

# EN rises at a fixed time, and the blocks get 30 us to wake
EN_RISE = 2e-6
WAKE_SPAN = 30e-6
WAKE_CODE = 0
WAKE_HZ = 138e3
PULLDOWN_KNEE = 1.4

# each limit and the parameters that take it away
FREED = {
    "output swing": {"headroom_high": 0.0, "headroom_low": 0.0, "inverter_headroom_high": 0.0,
                     "inverter_headroom_low": 0.0},
    # 100 mA is twenty times the fitted limit and far past what the pin carries; with 1 A the
    # operating point of the 0 dB step at ss_cold went unsolved when the inverter lost a unit.
    "VMID current": {"vmid_source": 0.1, "vmid_sink": 0.1},
    "tap junction": {"junction_current": 0.0},
}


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


def in_parallel(jobs):
    """Run each (function, arguments) of jobs on the pool and return their results in order.

    The first failure is raised once every started run has ended, and runs not yet started are
    dropped."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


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
                        SWEEP=f"{sweep:.6g}", SWEEPSTEP=f"{sweep / 250:.6g}")
    run, log = simulate(f"stage_code{code}", "stage.sp", stage_fields, folder)
    frequency, (source, output, current, tap) = read_complex(run / "stage_ac.txt", 4)
    noise_frequency, (noise_density,) = read_vectors(run / "stage_noise.txt", 1)
    drive, (pin, pin_current, tap_dc, output_dc, tap_over_vss) = read_vectors(run / "stage_dc.txt", 5)
    return {
        "frequency": frequency, "source": source, "output": output, "current": current, "tap": tap,
        "offset": printed(log, "stage_offset", run), "noise_frequency": noise_frequency,
        "noise_density": noise_density, "idd": printed(log, "idd", run),
        "dc": {"drive": drive, "pin": pin, "current": pin_current, "tap": tap_dc, "output": output_dc,
               "tap_over_vss": tap_over_vss},
        **distortion(run, "stage"),
    }


def simulate_inverter(fields, folder, vdd):
    run, log = simulate("inverter", "inverter.sp", dict(fields, SWEEP=f"{vdd:.6g}", SWEEPSTEP=f"{vdd / 500:.6g}"),
                        folder)
    frequency, (source, output) = read_complex(run / "inverter_ac.txt", 2)
    noise_frequency, (noise_density,) = read_vectors(run / "inverter_noise.txt", 1)
    _, (drive, output_dc) = read_vectors(run / "inverter_dc.txt", 2)
    return {
        "frequency": frequency, "gain": output / source, "offset": printed(log, "inverter_offset", run),
        "noise_frequency": noise_frequency, "noise_density": noise_density,
        "drive": drive, "output_dc": output_dc, **distortion(run, "inverter"),
    }


def simulate_vmid(fields, folder, vdd):
    run, log = simulate("vmid", "vmid.sp", dict(fields, PINCAP=PIN_FARAD, LOADMAX=LOAD_MAX), folder)
    ratio = printed(log, "vmid_ratio", run)
    frequency, (impedance,) = read_complex(run / "vmid_zout.txt", 1)
    supply_frequency, (supply,) = read_complex(run / "vmid_supply.txt", 1)
    resistance, inductance, zout_pole = fit_output_impedance(frequency, impedance, PIN_FARAD)
    tap_pole, feedthrough = fit_tap_filter(supply_frequency, supply, ratio)
    parameters = {"vmid_ratio": ratio, "rvmid": resistance, "vmid_inductance": inductance,
                  "vmid_zout_pole": zout_pole, "tap_pole": tap_pole, "vmid_feedthrough": feedthrough}

    # current limits, the load drawn from the pin counted positive in each direction
    for name in ("source", "sink"):
        load, (voltage,) = read_vectors(run / f"vmid_{name}.txt", 1)
        limit, knee, rlimit, found = fit_current_limit(load, voltage)
        if not found:
            print(f"model: VMID {name} limit lies beyond the sweep, held at its end", flush=True)
        parameters[f"vmid_{name}"] = limit
        parameters[f"vmid_{name}_knee"] = knee
        parameters[f"vmid_{name}_rlimit"] = rlimit
    return parameters


def simulate_supply(fields, folder):
    # supply and VMID paths to OUTP minus OUTN on each code, VMID held by an ideal source
    run, _ = simulate("supply", "supply.sp", fields, folder)
    paths = {}
    for code in CODES:
        frequency, (supply,) = read_complex(run / f"supply_code{code}.txt", 1)
        _, (vmid,) = read_complex(run / f"vmid_code{code}.txt", 1)
        paths[code] = {"frequency": frequency, "supply": supply, "vmid": vmid}
    return paths


def wake_fields(stop):
    return {"HALF": f"{EN_RISE / 2:.6g}", "RISE": f"{EN_RISE:.6g}", "EDGE": f"{EN_RISE + 1e-9:.9g}",
            "STOP": f"{stop:.6g}", "READ": f"{stop - 0.5e-6:.6g}"}


def simulate_wake(fields, folder):
    # blocks off, then the bias's start and the tap's charge after EN rises
    run, log = simulate("wake", "wake.sp", dict(fields, **wake_fields(EN_RISE + WAKE_SPAN)), folder)
    off = printed(log, "pga_off_ua", run)
    if not off > 0:
        raise BenchError(f"{run}: off current of {off:g} uA, so the meter on VSS reads no current into the IP")
    time, (enable, _, bias, vmid) = read_vectors(run / "wake.txt", 4)
    rise = crossing_time(time, enable, 0.5 * enable[-1])
    delay, tau = fit_start(time, bias, rise)
    final = float(vmid[-1])
    vmid_settle = settle_time(time, vmid, final, 0.01 * final, rise)
    bias_settle = settle_time(time, bias, float(bias[-1]), 0.01 * abs(float(bias[-1])), rise)

    # The tap is precharged and then held by the string, so no single exponential fits its
    # charge. The model's tap and bias get the first-order time constants that enter 1 % of
    # their final values when the circuit's do.
    return {
        "parameters": {"off_current": off * 1e-6, "bias_delay": delay,
                       "bias_tau": max(tau, first_order_tau(max(bias_settle - delay, 0.0))),
                       "tap_tau": max(first_order_tau(vmid_settle), 1e-9),
                       "pulldown_current": pulldown_current(printed(log, "en_pulldown", run),
                                                            printed(log, "en_pin", run), PULLDOWN_KNEE),
                       "pulldown_knee": PULLDOWN_KNEE},
        "off_ua": off,
        "vmid_us": vmid_settle * 1e6,
    }


def wake_model(parameters, fields, folder):
    # the model woken on the 0 dB step with a tone, long enough for its slower part to settle
    span = max(50e-6, parameters["bias_delay"] + 10 * parameters["bias_tau"] + 10 * parameters["tap_tau"])
    stop = EN_RISE + span + 2 / WAKE_HZ
    amplitude = DIFFERENTIAL_PEAK / 10 ** (10 * WAKE_CODE / 20)
    run, log = simulate("wake_model", "wake_model.sp",
                        dict(fields, CODE=WAKE_CODE, AMPLITUDE=f"{amplitude:.6g}", **wake_fields(stop)), folder)
    off = printed(log, "model_off_ua", run)
    expected = parameters["off_current"] * 1e6
    if abs(off - expected) > 0.02 * expected:
        raise BenchError(f"the compiled model draws {off:.6g} uA when off where its parameters give {expected:.6g} uA")
    time, (enable, vmid, output) = read_vectors(run / "wake_model.txt", 3)
    return off, model_wake(time, enable, vmid, output, WAKE_HZ)


def compose(stages, inverter, vmid, paths, wake, vdd):
    parameters = {}
    mirror = compose_inverter(inverter)
    steps = []
    for code, stage in zip(CODES, stages):
        step = compose_step(stage, inverter)
        steps.append(step)
        parameters.update({
            f"gain{code}": step["gain"], f"pole{code}": step["pole"], f"rin{code}": step["rin"],
            f"vos{code}": step["vos"], f"white{code}": step["white"], f"flicker{code}": step["flicker"],
            f"k2_{code}": step["k2"], f"k3_{code}": step["k3"], f"d2_{code}": step["d2"],
            f"d3_{code}": step["d3"], f"tap_share{code}": step["tap_share"],
        })
    parameters.update(mirror)

    # swing of each amplifier
    sweep = stages[SWING_CODE]["dc"]
    high, low, corner = fit_swing(sweep["drive"], sweep["output"])
    parameters.update(headroom_high=max(vdd - high, 0.0), headroom_low=max(low, 0.0), clip_corner=corner)
    high, low, corner = fit_swing(inverter["drive"], inverter["output_dc"])
    parameters.update(inverter_headroom_high=max(vdd - high, 0.0), inverter_headroom_low=max(low, 0.0),
                      inverter_clip_corner=corner)

    # Switch S4 on tap T4, below VMID only, since above it VMID's own limit bends the sweep. Points
    # where the stage nears its own swing are dropped, since SUM then leaves VMID.
    sweep = stages[JUNCTION_CODE]["dc"]
    flowing, resistance, share, shift = tap_current(sweep["pin"], sweep["current"], sweep["tap"], sweep["output"])
    free = ((sweep["pin"] < 0) & (sweep["output"] < vdd - parameters["headroom_high"] - 3 * parameters["clip_corner"])
            & (sweep["output"] > parameters["headroom_low"] + 3 * parameters["clip_corner"]))
    saturation, slope = fit_junction(sweep["tap_over_vss"][free], flowing[free])
    channel = fit_channel(flowing[free], shift[free], resistance, share)
    parameters.update(junction_current=saturation, junction_slope=slope, junction_channel=channel)

    # VMID, its buffer's knee and the resistance past the tighter limit
    parameters.update({key: value for key, value in vmid.items() if "_knee" not in key and "_rlimit" not in key})
    tighter = tighter_side(vmid["vmid_source"], vmid["vmid_sink"])
    parameters["vmid_knee"] = vmid[f"vmid_{tighter}_knee"]
    parameters["vmid_rlimit"] = vmid[f"vmid_{tighter}_rlimit"]

    # supply and VMID paths
    for code in CODES:
        path = paths[code]
        parameters[f"supply_first{code}"], parameters[f"supply_second{code}"] = fit_path(
            path["frequency"], path["supply"])
        parameters[f"vmid_first{code}"], parameters[f"vmid_second{code}"] = fit_path(
            path["frequency"], path["vmid"])

    # The stage run holds every block of the PGA, the inverter as its load.
    parameters["iq"] = stages[0]["idd"]
    if parameters["iq"] <= 0:
        raise BenchError(f"supply current composed to {parameters['iq']:g} A")

    # power-down and wake-up
    parameters.update(wake["parameters"])
    return parameters, steps, mirror


def expected_supply_db(parameters, code, frequency):
    # differential output over VDD from the fitted paths, VMID over VDD from the tap filter
    share = parameters["vmid_feedthrough"]
    vmid = parameters["vmid_ratio"] * (share + (1 - share) / (1 + 1j * frequency / parameters["tap_pole"]))
    supply = path_response(parameters[f"supply_first{code}"], parameters[f"supply_second{code}"], frequency)
    through_vmid = path_response(parameters[f"vmid_first{code}"], parameters[f"vmid_second{code}"], frequency)
    return float(20 * math.log10(abs(supply + through_vmid * vmid)))


def thd_of(run, name):
    # output Vpp and THD over two whole periods from the window's start
    data = read_columns(run / name, 2)
    period = 1 / DISTORTION_HZ
    keep = data[:, 0] <= data[0, 0] + 2 * period * (1 + 1e-6)
    time, signal = data[keep, 0], data[keep, 1]
    if time[-1] - time[0] < 2 * period * (1 - 1e-6):
        raise BenchError(f"{run}: {name} holds less than two periods")

    # Stretch the grid by its rounding error, since thd_db asks for at least two whole periods.
    time = time[0] + (time - time[0]) * (2 * period / (time[-1] - time[0]))
    amplitude = tone_fit(time, signal, DISTORTION_HZ, 1)[0]
    return 2 * amplitude, thd_db(time, signal, DISTORTION_HZ)


def model_run(parameters, fields, folder, label):
    # one card of the model, and THD at a given source peak on it
    card = folder / f"rx_pga_{label}.spice"
    card.write_text(f"* rx_pga model, {label}\n" + model_card(parameters))
    count = [0]

    def evaluate(peak):
        count[0] += 1
        run, _ = simulate(f"overload_{label}_{count[0]}", "overload_model.sp",
                          dict(fields, MODELCARD=card, PINCAP=PIN_FARAD, AMPLITUDE=f"{peak:.6g}"), folder)
        return thd_of(run, "overload_tran.txt")

    return evaluate


def circuit_overload(fields, folder, peak):
    count = [0]

    def evaluate(level):
        count[0] += 1
        run, _ = simulate(f"overload_pga_{count[0]}", "overload.sp", dict(fields, AMPLITUDE=f"{level:.6g}"),
                          folder)
        return thd_of(run, "overload_tran.txt")

    low, high = CIRCUIT_BRACKET
    return bisect_crossing(evaluate, low * peak, high * peak, CIRCUIT_STEPS, OVERLOAD_DB)


def main():
    try:
        env = environment()
        folder = pathlib.Path(env["dir"])
        vdd = float(env["vdd"])
        print(f"model: core netlist {core_origin(env['netlist'])}", flush=True)
        fields = {"HEADER": env["header"], "NETLIST": env["netlist"], "ROOT": ROOT}

        # The blocks apart, and the whole PGA a separate run for each code, all independent of
        # one another; the longest go first.
        whole = [(simulate, (f"whole_code{code}", "whole.sp", dict(fields, CODE=code), folder)) for code in CODES]
        results = in_parallel([(simulate_stage, (code, fields, folder)) for code in CODES]
                              + [(simulate_supply, (fields, folder)), (simulate_wake, (fields, folder)),
                                 (simulate_inverter, (fields, folder, vdd)), (simulate_vmid, (fields, folder, vdd))]
                              + whole)
        stages = results[:len(CODES)]
        paths, wake, inverter, vmid = results[len(CODES):len(CODES) + 4]
        parameters, steps, mirror = compose(stages, inverter, vmid, paths, wake, vdd)
        card = folder / "rx_pga_model.spice"
        card.write_text(f"* rx_pga model fitted at {env['corner']} by benches/model.py\n" + model_card(parameters))
        (folder / "model_params.json").write_text(json.dumps(
            {"corner": env["corner"], "vdd": vdd, "temp": float(env["temp"]),
             "core": core_origin(env["netlist"]), "params": parameters}, indent=1) + "\n")

        circuit_138k, circuit_1104k, circuit_supply = [], [], []
        for run, log in results[len(CODES) + 4:]:
            circuit_138k.append(printed(log, "pga_gain_138k_db", run))
            circuit_1104k.append(printed(log, "pga_gain_1104k_db", run))
            circuit_supply.append([printed(log, "pga_supply_138k_db", run), printed(log, "pga_supply_1104k_db", run)])

        # the model on the same harness
        model_fields = {"MODELCARD": card, "VDD": vdd, "VLOGIC": env["vlogic"], "TEMP": env["temp"]}
        checks = in_parallel([(simulate, (f"check_code{code}", "check.sp",
                                          dict(model_fields, CODE=code,
                                               AMPLITUDE=f"{DIFFERENTIAL_PEAK / 10 ** (10 * code / 20):.6g}"),
                                          folder)) for code in CODES])
        model_138k, model_1104k, model_supply, model_thd_550k = [], [], [], []
        for code, (run, log) in zip(CODES, checks):
            model_138k.append(printed(log, "model_gain_138k_db", run))
            expected = model_gain_db(steps[code], mirror, 138e3)
            if abs(model_138k[-1] - expected) > 0.02:
                raise BenchError(f"code {code}: the compiled model gives {model_138k[-1]:.4f} dB where its "
                                 f"parameters give {expected:.4f} dB")
            model_1104k.append(printed(log, "model_gain_1104k_db", run))
            model_supply.append([printed(log, "model_supply_138k_db", run),
                                 printed(log, "model_supply_1104k_db", run)])
            expected = expected_supply_db(parameters, code, 138e3)
            if abs(model_supply[-1][0] - expected) > 0.5:
                raise BenchError(f"code {code}: the compiled model's supply path gives {model_supply[-1][0]:.2f} dB "
                                 f"where its parameters give {expected:.2f} dB")
            data = read_columns(run / "model_tran_550k.txt", 2)
            model_thd_550k.append(thd_db(data[:, 0], data[:, 1], THD_BAND_HZ))
            if code == NOISE_CODE:
                model_noise = printed(log, "model_noise_500k_nv", run)
            if code == THD_CODE:
                data = read_columns(run / "model_tran.txt", 2)
                model_thd = thd_db(data[:, 0], data[:, 1], DISTORTION_HZ)
                data = read_columns(run / "model_tran_edge.txt", 2)
                model_thd_edge = thd_db(data[:, 0], data[:, 1], BAND_HZ)

        # the model off, then woken
        model_off, woken = wake_model(parameters, dict(fields, MODELCARD=card), folder)

        # overload on the 0 dB step, then the model at that peak with each limit taken away
        evaluate = model_run(parameters, model_fields, folder, "fitted")
        base = bisect_crossing(evaluate, 0.1 * vdd, 1.3 * vdd, MODEL_STEPS, OVERLOAD_DB)
        freed = in_parallel([(model_run(dict(parameters, **overrides), model_fields, folder,
                                        "without_" + name.replace(" ", "_").lower()), (base["peak"],))
                             for name, overrides in FREED.items()])
        freed = {name: thd for name, (_, thd) in zip(FREED, freed)}
        limit, _ = setting_limit(freed)

        # the transistors, bracketed about the model's source peak
        circuit = circuit_overload(fields, folder, base["peak"])

        # figures
        agree, agree_code = agreement(model_138k, circuit_138k)
        gain_error, error_code = step_errors(model_138k)
        for code in CODES:
            print(f"pga_gain_138k_code{code}_db = {circuit_138k[code]:.6g}")
            print(f"model_gain_138k_code{code}_db = {model_138k[code]:.6g}")
            print(f"pga_gain_1104k_code{code}_db = {circuit_1104k[code]:.6g}")
            print(f"model_gain_1104k_code{code}_db = {model_1104k[code]:.6g}")
        for code in CODES:
            gains = ((circuit_138k[code], circuit_1104k[code]), (model_138k[code], model_1104k[code]))
            for who, gain, supply in (("pga", gains[0], circuit_supply[code]), ("model", gains[1], model_supply[code])):
                for frequency, value, through in zip(("138k", "1104k"), gain, supply):
                    print(f"{who}_psrr_{frequency}_code{code}_db = {value - through:.6g}")
        print(f"model_noise_500k_nv = {model_noise:.6g}")
        print(f"model_thd_20db_db = {model_thd:.6g}")
        print(f"model_thd_20db_1104k_db = {model_thd_edge:.6g}")
        for code in CODES:
            print(f"model_thd_550k_code{code}_db = {model_thd_550k[code]:.6g}")
        for name, thd in freed.items():
            print(f"overload_thd_without_{name.replace(' ', '_').lower()}_db = {thd:.6g}")
        print(f"model: overload limit: {limit}")
        print(f"overload_model_vpp = {base['level']:.6g}")
        print(f"overload_pga_vpp = {circuit['level']:.6g}")
        print(f"overload_pga_runs = {circuit['runs']}")
        print(f"overload_ratio = {base['level'] / circuit['level']:.6g}")
        print(f"pga_off_ua = {wake['off_ua']:.6g}")
        print(f"bias_delay_us = {parameters['bias_delay'] * 1e6:.6g}")
        print(f"bias_tau_us = {parameters['bias_tau'] * 1e6:.6g}")
        print(f"tap_tau_us = {parameters['tap_tau'] * 1e6:.6g}")
        print(f"pulldown_ua = {parameters['pulldown_current'] * 1e6:.6g}")
        print(f"pga_vmid_wake_us = {wake['vmid_us']:.6g}")
        print(f"model_vmid_wake_us = {woken['VMID'] * 1e6:.6g}")
        print(f"model_gain_wake_us = {woken['gain'] * 1e6:.6g}")
        print(f"model: wake-up set by {woken['later']}")
        print(f"agree_code = {agree_code}")
        print(f"worst_step_code = {error_code}")
        print(f"gain_err_db = {gain_error:.6g}")
        print(f"agree_db = {agree:.6g}")
        print(f"model_off_ua = {model_off:.6g}")
        print(f"model_wake_us = {woken['wake'] * 1e6:.6g}")
    except (BenchError, FitError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
