# Multitone, THD and noise measurements
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, read_columns  # noqa: E402,F401

GRID_HZ = 4312.5
SAMPLES_PER_SYMBOL = 8192
SAMPLE_RATE = GRID_HZ * SAMPLES_PER_SYMBOL
FIRST_BIN = 8
LAST_BIN = 256
EMPTY_BINS = (16, 64, 128, 192, 240)


# tone grid

def tone_plan(seed, first=FIRST_BIN, last=LAST_BIN, empty=EMPTY_BINS):
    loaded = np.array([b for b in range(first, last + 1) if b not in empty])
    for b in empty:
        if not first < b < last:
            raise MeasureError(f"empty bin {b} outside the loaded band {first}..{last}")
    phases = np.random.default_rng(seed).uniform(0, 2 * math.pi, len(loaded))
    return loaded, phases


def multitone(time, bins, phases, amplitudes=1.0, grid=GRID_HZ):
    amplitudes = np.broadcast_to(np.asarray(amplitudes, dtype=float), np.shape(bins))
    signal = np.zeros_like(np.asarray(time, dtype=float))
    for b, phase, amplitude in zip(bins, phases, amplitudes):
        signal += amplitude * np.cos(2 * math.pi * b * grid * time + phase)
    return signal


# spectra on a rectangular window of whole periods

def amplitudes(signal):
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or len(signal) < 8:
        raise MeasureError(f"record of {signal.size} samples is too short")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("record holds values that are not finite")
    spectrum = np.abs(np.fft.rfft(signal)) * 2 / len(signal)
    spectrum[0] /= 2
    return spectrum


def mtpr_db(signal, periods, loaded_bins, empty_bins):
    # Compare each empty bin with the mean power of the loaded bins on either side of it
    spectrum = amplitudes(signal)
    loaded = np.sort(np.asarray(loaded_bins))
    ratios = {}
    for b in empty_bins:
        below = loaded[loaded < b]
        above = loaded[loaded > b]
        if len(below) == 0 or len(above) == 0:
            raise MeasureError(f"empty bin {b} has no loaded bin on both sides")
        if b * periods >= len(spectrum):
            raise MeasureError(f"empty bin {b} above the Nyquist frequency of the record")
        tone_power = np.mean(spectrum[[below[-1] * periods, above[0] * periods]] ** 2)
        gap_power = max(spectrum[b * periods] ** 2, 1e-40)
        ratios[b] = 10 * math.log10(tone_power / gap_power)
    return ratios


def thd_db(signal, cycles, harmonics=9):
    spectrum = amplitudes(signal)
    if cycles < 1 or cycles != int(cycles):
        raise MeasureError(f"{cycles} cycles in the record, need a whole number")
    cycles = int(cycles)
    indices = [h * cycles for h in range(2, harmonics + 1) if h * cycles < len(spectrum) - 1]
    if cycles >= len(spectrum) - 1 or not indices:
        raise MeasureError("no harmonic below the Nyquist frequency of the record")
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    distortion = max(np.sum(spectrum[indices] ** 2), 1e-40)
    return 10 * math.log10(distortion / fundamental ** 2)


def fundamental(signal, cycles):
    return amplitudes(signal)[int(cycles)]


# noise

def noise_record(white, flicker, count, step, seed):
    # Gaussian bins of a periodic record, one-sided density white + flicker/f (V^2/Hz)
    if white < 0 or flicker < 0 or not math.isfinite(white + flicker):
        raise MeasureError(f"noise density white={white} flicker={flicker} is not usable")
    if count < 8 or count % 2:
        raise MeasureError(f"noise record of {count} samples, need an even count of at least 8")
    frequency = np.fft.rfftfreq(count, step)
    density = np.zeros_like(frequency)
    density[1:-1] = white + flicker / frequency[1:-1]
    rng = np.random.default_rng(seed)
    sigma = np.sqrt(density * count / step / 4)
    bins = sigma * (rng.standard_normal(len(frequency)) + 1j * rng.standard_normal(len(frequency)))
    return np.fft.irfft(bins, count)


def noise_density(signal, step):
    signal = np.asarray(signal, dtype=float)
    if not np.all(np.isfinite(signal)):
        raise MeasureError("record holds values that are not finite")
    count = len(signal)
    frequency = np.fft.rfftfreq(count, step)
    density = 2 * np.abs(np.fft.rfft(signal)) ** 2 / count ** 2 * (count * step)
    return frequency[1:-1], density[1:-1]


# distortion of the model's polynomial

def polynomial_thd_db(k2, k3, peak):
    # u + k2 u^2 + k3 u^3 with u = peak cos(wt), harmonics in closed form
    first = peak + 0.75 * k3 * peak ** 3
    second = 0.5 * k2 * peak ** 2
    third = 0.25 * k3 * peak ** 3
    if first <= 0:
        raise MeasureError("no fundamental")
    return 10 * math.log10(max(second ** 2 + third ** 2, 1e-40) / first ** 2)


def worst_corner(figures):
    if not figures:
        raise MeasureError("no corner to choose from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"corner {name}: figure {value} is not finite")
    return max(figures, key=lambda name: figures[name])


def level_crossing(levels, thd, limit):
    # First rise through the limit, interpolated in log level
    for k in range(1, len(levels)):
        if thd[k - 1] < limit <= thd[k]:
            share = (limit - thd[k - 1]) / (thd[k] - thd[k - 1])
            low, high = math.log10(levels[k - 1]), math.log10(levels[k])
            return 10 ** (low + share * (high - low))
    return None


# ngspice output

def sample_on_grid(time, values, start, step, count):
    # Read the record at its grid points, which the simulator must have landed on
    grid = start + step * np.arange(count)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if time[0] > grid[0] + 1e-3 * step or time[-1] < grid[-1] - 1e-3 * step:
        raise MeasureError(f"output covers {time[0]:.6g} to {time[-1]:.6g} s, "
                           f"record needs {grid[0]:.6g} to {grid[-1]:.6g} s")
    after = np.clip(np.searchsorted(time, grid), 1, len(time) - 1)
    miss = np.minimum(np.abs(time[after] - grid), np.abs(time[after - 1] - grid))
    if np.max(miss) > 1e-3 * step:
        raise MeasureError(f"simulator missed a grid point by {np.max(miss) / step:.3g} steps")
    return np.interp(grid, time, values)
