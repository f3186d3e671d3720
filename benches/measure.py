#!/usr/bin/env python3
# Bench measurements on ngspice wrdata files
import argparse
import math
import os
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, count):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers")
        if len(values) != count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {count}")
        rows.append(values)
    if len(rows) < 8:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return data


def tone_fit(time, signal, frequency, harmonics=1):
    # Least-squares fit of DC and the first harmonics at a known frequency
    columns = [np.ones_like(time)]
    for k in range(1, harmonics + 1):
        columns.append(np.cos(2 * math.pi * k * frequency * time))
        columns.append(np.sin(2 * math.pi * k * frequency * time))
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return np.array([math.hypot(coefficients[2 * k - 1], coefficients[2 * k])
                     for k in range(1, harmonics + 1)])


def thd_db(time, signal, frequency, harmonics=7):
    if time[-1] - time[0] < 2 / frequency:
        raise MeasureError("window shorter than two periods")
    amplitudes = tone_fit(time, signal, frequency, harmonics)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return 10 * math.log10(max(np.sum(amplitudes[1:] ** 2), 1e-30) / amplitudes[0] ** 2)


def unity_crossings(frequency, loop_gain):
    # every unity crossing of the return ratio T, either way, as (frequency, margin) pairs
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no crossover above it")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, the loop is not negative feedback there")
    if magnitude[-1] >= 1:
        raise MeasureError(f"loop gain {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, the end of the sweep")
    above = magnitude >= 1
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0] + 1:
        # interpolate in log frequency and log magnitude
        x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
        y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
        share = y0 / (y0 - y1)
        crossover = 10 ** (x0 + share * (x1 - x0))
        phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
        # The phase is followed from the low end, where T is near a positive real number, so a
        # crossing past -180 deg gives a negative margin and one near +180 deg a small one.
        found.append((crossover, 180 - abs(phase_at)))
    return found


def phase_margin(frequency, loop_gain):
    # loop_gain is the return ratio T, near a positive real number at low frequency; the worst
    # margin over every unity crossing, and the crossover where it falls
    found = unity_crossings(frequency, loop_gain)
    crossover, margin = min(found, key=lambda pair: pair[1])
    return margin, crossover


def capacitance(word):
    # SPICE value with an SI suffix, as in a file name (10p, 2n)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    try:
        if word[-1] in scale:
            return float(word[:-1]) * scale[word[-1]]
        return float(word)
    except (ValueError, IndexError):
        raise MeasureError(f"{word!r} is not a capacitance")


def sweep_margins(folder, prefix, words):
    # worst margin of each file prefix_CAP.txt, one for every capacitance the bench sweeps, in
    # order of capacitance; a sweep cut short fails rather than judging the part that ran
    if not words:
        raise MeasureError("no capacitances named for the sweep")
    results = []
    for word in words:
        path = folder / f"{prefix}_{word}.txt"
        if not path.exists():
            raise MeasureError(f"{path} is missing: the sweep did not reach {word}")
        data = read_columns(path, 3)
        margin, crossover = phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])
        results.append((capacitance(word), word, margin, crossover))
    return sorted(results)


def settle_time(time, vdd, current, threshold=3.0, band=0.01, low=2.5e-6, high=30e-6):
    # A bias that never reaches a valid final current, or is still moving near the end,
    # has not settled within the run: its figure is then the whole run after the crossing,
    # a lower bound that fails the row, and the reason is returned with it.
    rising = np.nonzero((vdd[:-1] < threshold) & (vdd[1:] >= threshold))[0]
    if len(rising) == 0:
        raise MeasureError(f"supply never crosses {threshold} V")
    k = rising[0]
    start = time[k] + (threshold - vdd[k]) / (vdd[k + 1] - vdd[k]) * (time[k + 1] - time[k])
    unsettled = time[-1] - start
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    final = float(np.mean(current[tail]))
    if not low <= final <= high:
        return unsettled, final, f"final bias current {final * 1e6:.3g} uA lies outside {low * 1e6:g} to {high * 1e6:g} uA"
    outside = np.nonzero(np.abs(current - final) > band * final)[0]
    if len(outside) == 0:
        return 0.0, final, None
    last = outside[-1]
    # a run must end well after the last exit, or the final value is not known
    if time[last] > time[-1] - 0.25 * (time[-1] - start):
        return unsettled, final, "bias current still outside its band near the end of the run"
    # interpolate the exit between the last sample outside and the next
    error0 = abs(current[last] - final) - band * final
    error1 = abs(current[last + 1] - final) - band * final
    exit_time = time[last] + error0 / (error0 - error1) * (time[last + 1] - time[last])
    return max(exit_time - start, 0.0), final, None


def step_gains(time, source, output, frequency, segment, settle, count):
    gains = []
    for index in range(count):
        begin, end = index * segment + settle, (index + 1) * segment
        window = (time >= begin) & (time <= end)
        if np.count_nonzero(window) < 16 or time[-1] < end * (1 - 1e-6):
            raise MeasureError(f"segment {index} is not in the run")
        source_amplitude = tone_fit(time[window], source[window], frequency)[0]
        output_amplitude = tone_fit(time[window], output[window], frequency)[0]
        if source_amplitude <= 0 or output_amplitude <= 0:
            raise MeasureError(f"segment {index} has no tone")
        gains.append(20 * math.log10(output_amplitude / source_amplitude))
    return gains


def crossings(time, signal, level, rising):
    # interpolated times at which signal passes level in the given direction
    below = signal < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def envelope(time, signal, frequency):
    # amplitude at frequency over the period that ends at each sample, on a uniform grid
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-3, atol=0):
        raise MeasureError("samples are not evenly spaced")
    count = int(round(1 / (frequency * step)))
    if count < 16 or count >= len(time):
        raise MeasureError("run shorter than one period or too coarse for the tone")
    phase = 2 * math.pi * frequency * time
    cosine = np.concatenate(([0.0], np.cumsum(signal * np.cos(phase))))
    sine = np.concatenate(([0.0], np.cumsum(signal * np.sin(phase))))
    amplitude = 2 / count * np.hypot(cosine[count:] - cosine[:-count], sine[count:] - sine[:-count])
    return time[count - 1:], amplitude


def last_exit(time, values, final, band):
    # time of the last sample outside final +- band, or None where every sample is inside
    outside = np.nonzero(np.abs(values - final) > band)[0]
    return float(time[outside[-1]]) if len(outside) else None


def wake_times(time, enable, current, vmid, output, source, frequency, threshold,
               band=0.01, gain_band_db=0.1, low=2.5e-6, high=30e-6):
    # One entry a rise of EN: the times from the rise until the bias current is within band of
    # its final value, VMID within band of its final level and the gain within gain_band_db of
    # its final value, with the segment's length in place of any that has not settled.
    rises = crossings(time, enable, threshold, True)
    falls = crossings(time, enable, threshold, False)
    if len(rises) == 0:
        raise MeasureError(f"EN never rises through {threshold:g} V")
    envelope_time, output_amplitude = envelope(time, output, frequency)
    _, source_amplitude = envelope(time, source, frequency)
    if np.min(source_amplitude) <= 0:
        raise MeasureError("no source tone")
    gain_db = 20 * np.log10(np.maximum(output_amplitude, 1e-12) / source_amplitude)
    results = []
    for rise in rises:
        later = falls[falls > rise]
        end = float(later[0]) if len(later) else float(time[-1])
        length = end - rise
        if length < 4 / frequency:
            raise MeasureError(f"EN stays high for only {length * 1e6:.3g} us after {rise * 1e6:.3g} us")
        inside = (time >= rise) & (time <= end)
        tail = inside & (time >= end - 0.1 * length)
        window = (envelope_time >= rise) & (envelope_time <= end)
        final_current = float(np.mean(current[tail]))
        final_vmid = float(np.mean(vmid[tail]))
        final_gain = float(gain_db[window][-1])
        entry = {"rise": float(rise), "length": length, "gain_db": final_gain, "reasons": []}
        if not low <= final_current <= high:
            entry["reasons"].append(f"final bias current {final_current * 1e6:.3g} uA lies outside "
                                    f"{low * 1e6:g} to {high * 1e6:g} uA")
        parts = (("bias", time[inside], current[inside], final_current, band * abs(final_current)),
                 ("vmid", time[inside], vmid[inside], final_vmid, band * abs(final_vmid)),
                 ("gain", envelope_time[window], gain_db[window], final_gain, gain_band_db))
        for name, part_time, values, final, width in parts:
            exit_time = last_exit(part_time, values, final, width)
            if exit_time is None:
                entry[name] = 0.0
            elif exit_time > end - 0.25 * length:
                entry["reasons"].append(f"{name} still outside its band near the end of the segment")
                entry[name] = length
            else:
                entry[name] = exit_time - rise
        if entry["reasons"]:
            entry["bias"] = entry["vmid"] = entry["gain"] = length
        entry["wake"] = max(entry["bias"], entry["vmid"], entry["gain"])
        results.append(entry)
    return results


def code_settling(time, output, codes, first, spacing, band=2e-3, rest=0.5e-6):
    # One entry a code change, the changes spaced evenly from first: the time from the change
    # until the output stays within band of the level it rests at over the segment's last
    # rest seconds, and its largest departure from that level. A change still outside the band
    # in the last quarter of its segment gets the segment's length and a reason.
    if len(codes) < 2:
        raise MeasureError("fewer than two codes")
    if not 0 < rest < 0.25 * spacing:
        raise MeasureError("rest window must lie inside the segment's last quarter")
    if time[-1] < first + (len(codes) - 1) * spacing * (1 - 1e-6):
        raise MeasureError(f"run ends at {time[-1] * 1e6:.3g} us, before the last segment ends")
    results = []
    for index in range(len(codes) - 1):
        start = first + index * spacing
        end = start + spacing
        inside = (time >= start) & (time <= end)
        tail = inside & (time >= end - rest)
        if np.count_nonzero(tail) < 8:
            raise MeasureError(f"change {index + 1} has too few samples at rest")
        level = float(np.mean(output[tail]))
        exit_time = last_exit(time[inside], output[inside], level, band)
        entry = {"from": codes[index], "to": codes[index + 1], "peak": float(np.max(np.abs(output[inside] - level))),
                 "reason": None}
        if exit_time is None:
            entry["settle"] = 0.0
        elif exit_time > end - 0.25 * spacing:
            entry["settle"] = spacing
            entry["reason"] = "still outside its band in the segment's last quarter"
        else:
            entry["settle"] = exit_time - start
        results.append(entry)
    return results


def pair_columns(data):
    # wrdata writes the scale before every vector
    return data[:, 0], [data[:, 2 * k + 1] for k in range(data.shape[1] // 2)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bench measurements on ngspice wrdata files")
    parser.add_argument("what", choices=["loop", "loop_sweep", "thd", "settle", "function", "wake", "code_settle"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file")
    parser.add_argument("--frequency", type=float)
    parser.add_argument("--segment", type=float, default=40e-6)
    parser.add_argument("--settle", type=float, default=20e-6)
    parser.add_argument("--steps", default="0,10,20,30")
    parser.add_argument("--threshold", type=float)
    parser.add_argument("--codes", default="0,1,2,3,0,2,1,3,2,0,3,1,0")
    parser.add_argument("--capacitances", default="",
                        help="for loop_sweep, every capacitance the bench sweeps, as its files name them")
    parser.add_argument("--second", action="append", default=[],
                        help="another break of the same loop, read from loop_NAME.txt")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)
    try:
        if args.what == "loop":
            data = read_columns(folder / (args.file or "loop.txt"), 3)
            margin, crossover = phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])
            print(f"crossover_mhz = {crossover / 1e6:.6g}")
            print(f"pm_deg = {margin:.6g}")
            for name in args.second:
                data = read_columns(folder / f"loop_{name}.txt", 3)
                margin, crossover = phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])
                print(f"crossover_{name}_khz = {crossover / 1e3:.6g}")
                print(f"pm_{name}_deg = {margin:.6g}")
        elif args.what == "loop_sweep":
            for prefix, name in [("loop", "")] + [(f"loop_{second}", f"{second}_") for second in args.second]:
                results = sweep_margins(folder, prefix, [w for w in args.capacitances.split(",") if w])
                for _, word, margin, _ in results:
                    print(f"pm_{name}cpin_{word}_deg = {margin:.6g}")
                value, word, margin, crossover = min(results, key=lambda entry: entry[2])
                print(f"crossover_{name}khz = {crossover / 1e3:.6g}")
                print(f"worst_{name}cpin_pf = {value * 1e12:.6g}")
                print(f"pm_{name}deg = {margin:.6g}")
        elif args.what == "thd":
            data = read_columns(folder / (args.file or "thd.txt"), 2)
            print(f"thd_db = {thd_db(data[:, 0], data[:, 1], args.frequency or 200e3):.6g}")
        elif args.what == "settle":
            data = read_columns(folder / (args.file or "startup.txt"), 4)
            time, (vdd, current) = pair_columns(data)
            settle, final, reason = settle_time(time, vdd, current)
            if reason:
                print(f"measure settle: not settled within the run: {reason}", file=sys.stderr)
            print(f"ibias_final_ua = {final * 1e6:.6g}")
            print(f"settle_us = {settle * 1e6:.6g}")
        elif args.what == "function":
            data = read_columns(folder / (args.file or "function.txt"), 4)
            time, (source, output) = pair_columns(data)
            nominal = [float(step) for step in args.steps.split(",")]
            gains = step_gains(time, source, output, args.frequency or 138e3,
                               args.segment, args.settle, len(nominal))
            for code, (gain, target) in enumerate(zip(gains, nominal)):
                print(f"gain_code{code}_db = {gain:.6g}")
            print(f"step_err_db = {max(abs(g - t) for g, t in zip(gains, nominal)):.6g}")
        elif args.what == "wake":
            data = read_columns(folder / (args.file or "wake.txt"), 10)
            time, (enable, current, vmid, output, source) = pair_columns(data)
            entries = wake_times(time, enable, current, vmid, output, source,
                                 args.frequency or 138e3, args.threshold or 0.5)
            for number, entry in enumerate(entries, 1):
                for reason in entry["reasons"]:
                    print(f"measure wake: rise {number} not settled: {reason}", file=sys.stderr)
                print(f"wake{number}_bias_us = {entry['bias'] * 1e6:.6g}")
                print(f"wake{number}_vmid_us = {entry['vmid'] * 1e6:.6g}")
                print(f"wake{number}_gain_us = {entry['gain'] * 1e6:.6g}")
                print(f"wake{number}_us = {entry['wake'] * 1e6:.6g}")
            if len(entries) > 1:
                shift = max(abs(entry["gain_db"] - entries[0]["gain_db"]) for entry in entries)
                print(f"rewake_gain_shift_db = {shift:.6g}")
            print(f"wake_us = {max(entry['wake'] for entry in entries) * 1e6:.6g}")
        elif args.what == "code_settle":
            data = read_columns(folder / (args.file or "code_settle.txt"), 2)
            codes = [int(code) for code in args.codes.split(",")]
            entries = code_settling(data[:, 0], data[:, 1], codes, args.settle, args.segment)
            for entry in entries:
                name = f"{entry['from']}to{entry['to']}"
                if entry["reason"]:
                    print(f"measure code_settle: change {name} not settled: {entry['reason']}", file=sys.stderr)
                print(f"settle_{name}_us = {entry['settle'] * 1e6:.6g}")
                print(f"peak_{name}_mv = {entry['peak'] * 1e3:.6g}")
            worst = max(entries, key=lambda entry: entry["settle"])
            print(f"code_settle_from = {worst['from']}")
            print(f"code_settle_to = {worst['to']}")
            print(f"code_settle_peak_mv = {worst['peak'] * 1e3:.6g}")
            print(f"code_settle_us = {worst['settle'] * 1e6:.6g}")
            largest = max(entries, key=lambda entry: entry["peak"])
            print(f"code_peak_from = {largest['from']}")
            print(f"code_peak_to = {largest['to']}")
            print(f"code_peak_mv = {largest['peak'] * 1e3:.6g}")
    except MeasureError as error:
        print(f"measure {args.what}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
