# Model parameters from block simulations
import math

import numpy as np

from measure import MeasureError, read_columns

SOURCE_OHM = 100.0
BAND_HZ = 1.104e6
DISTORTION_HZ = 200e3
STEPS_DB = (0.0, 10.0, 20.0, 30.0)


class FitError(Exception):
    pass


def read_vectors(path, count):
    # wrdata writes the scale before every vector
    try:
        data = read_columns(path, 2 * count)
    except MeasureError as error:
        raise FitError(str(error))
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def read_complex(path, count):
    scale, vectors = read_vectors(path, 2 * count)
    return scale, [vectors[2 * k] + 1j * vectors[2 * k + 1] for k in range(count)]


def fit_pole(frequency, response):
    # 1/H = (1 + j f/fp)/G is linear in f, so G and fp come from a least-squares line
    frequency = np.asarray(frequency, dtype=float)
    inverse = 1 / np.asarray(response, dtype=complex)
    if len(frequency) < 3 or not np.all(np.isfinite(inverse)):
        raise FitError("pole fit needs at least three finite points")
    real_part = float(np.mean(inverse.real))
    slope = float(np.sum(frequency * inverse.imag) / np.sum(frequency ** 2))
    if real_part == 0 or slope == 0:
        raise FitError("pole fit found no gain or no pole")
    gain = 1 / real_part
    pole = real_part / slope
    if not (math.isfinite(pole) and pole > 0):
        raise FitError(f"pole fit gave a pole at {pole:g} Hz")
    return gain, pole


def tone_phasors(time, signal, frequency, harmonics=3):
    # complex amplitude of each harmonic against cos(2 pi k f t)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[-1] - time[0] < 2 / frequency:
        raise FitError("window shorter than two periods")
    columns = [np.ones_like(time)]
    for k in range(1, harmonics + 1):
        columns.append(np.cos(2 * math.pi * k * frequency * time))
        columns.append(np.sin(2 * math.pi * k * frequency * time))
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    return np.array([coefficients[2 * k - 1] - 1j * coefficients[2 * k] for k in range(1, harmonics + 1)])


def polynomial_terms(time, signal, frequency):
    # For y = a + b2 a^2 + b3 a^3 with a = A cos(wt + phi), the harmonics are
    # A + 3/4 b3 A^3, b2 A^2/2 and b3 A^3/4, at phases phi, 2 phi and 3 phi.
    first, second, third = tone_phasors(time, signal, frequency, 3)
    if abs(first) == 0:
        raise FitError("no fundamental")
    phase = np.angle(first)
    second = second * np.exp(-2j * phase)
    third = third * np.exp(-3j * phase)

    # Keep each harmonic's whole level and take its sign from the in-phase part.
    second_level = math.copysign(abs(second), second.real)
    third_level = math.copysign(abs(third), third.real)
    amplitude = abs(first) - 3 * third_level
    return 2 * second_level / amplitude ** 2, 4 * third_level / amplitude ** 3


def split_terms(low, high, low_hz, high_hz, reference_hz=BAND_HZ):
    # A term fitted at two frequencies as k - d (f/reference)^2: the model's memoryless
    # term k and its term d on du/dt, which grows as the loop gain falls.
    low_share = (low_hz / reference_hz) ** 2
    high_share = (high_hz / reference_hz) ** 2
    if high_share <= low_share:
        raise FitError("the second distortion run must be at the higher frequency")
    dynamic = (low - high) / (high_share - low_share)
    return low + dynamic * low_share, dynamic


def fit_noise(frequency, density, low=1e3, high=1e6):
    # en^2 = white + flicker/f, each point weighted by its own level
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 3 or not np.all(np.isfinite(power[keep])) or np.any(power[keep] <= 0):
        raise FitError("noise fit needs at least three positive points in its range")
    frequency, power = frequency[keep], power[keep]
    basis = np.column_stack([1 / power, 1 / (frequency * power)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if white < 0:
        raise FitError(f"noise fit gave a negative white level {white:g}")
    return float(white), float(max(flicker, 0.0))


def compose_step(stage, inverter, source_ohm=SOURCE_OHM):
    """Model parameters of one code from the stage and the inverter simulated apart.

    stage: frequency, source, output and input current (complex, from the stage run with
    its series source resistor), offset, noise frequency and source-referred density,
    b2 and b3 of its output at 200 kHz and at the band edge. inverter: frequency, gain
    (complex), offset, noise frequency, output density, and b2 and b3 of its output at the
    same two frequencies.
    """
    frequency = np.asarray(stage["frequency"], dtype=float)
    if not np.allclose(frequency, inverter["frequency"], rtol=1e-6):
        raise FitError("stage and inverter runs are on different frequency grids")

    # pin voltage from the source less the drop on its resistor
    pin = stage["source"] - source_ohm * stage["current"]
    if np.any(np.abs(stage["current"]) == 0) or np.any(np.abs(pin) == 0):
        raise FitError("stage run shows no input current or no pin voltage")
    pin_gain = stage["output"] / pin
    input_ohm = pin / stage["current"]
    mirror = 1 - inverter["gain"]

    # one pole through the band
    band = frequency <= BAND_HZ * 1.05
    gain, pole = fit_pole(frequency[band], (pin_gain * mirror)[band])
    if gain >= 0:
        raise FitError(f"composed gain {gain:g} is not inverting")

    # output offset seen between OUTP and OUTN
    mirror_dc = float(mirror[0].real)
    offset = stage["offset"] * mirror_dc - inverter["offset"]

    # stage and inverter noise referred to the source, then to the pin
    source_gain = np.abs(stage["output"] / stage["source"] * mirror)
    noise_gain = np.interp(stage["noise_frequency"], frequency, source_gain)
    inverter_density = np.interp(stage["noise_frequency"], inverter["noise_frequency"],
                                 inverter["noise_density"])
    source_density = np.sqrt(np.asarray(stage["noise_density"]) ** 2 + (inverter_density / noise_gain) ** 2)
    pin_share = float(abs(pin[0] / stage["source"][0]))
    white, flicker = fit_noise(stage["noise_frequency"], source_density * pin_share)

    # The inverter's own even-order terms, on its inverted output, take away from the stage's
    # in OUTP minus OUTN, and its odd-order terms add.
    stage_k2, stage_d2 = split_terms(stage["b2"], stage["b2_edge"], DISTORTION_HZ, BAND_HZ)
    stage_k3, stage_d3 = split_terms(stage["b3"], stage["b3_edge"], DISTORTION_HZ, BAND_HZ)
    mirror_k2, mirror_d2 = split_terms(inverter["b2"], inverter["b2_edge"], DISTORTION_HZ, BAND_HZ)
    mirror_k3, mirror_d3 = split_terms(inverter["b3"], inverter["b3_edge"], DISTORTION_HZ, BAND_HZ)
    m = mirror_dc
    return {
        "gain": -gain,
        "pole": pole,
        "rin": float(abs(input_ohm[0])),
        "vos": float(offset),
        "white": white,
        "flicker": flicker,
        "k2": (m * stage_k2 - mirror_k2) / m ** 2,
        "k3": (m * stage_k3 + mirror_k3) / m ** 3,
        "d2": (m * stage_d2 - mirror_d2) / m ** 2,
        "d3": (m * stage_d3 + mirror_d3) / m ** 3,
    }


def model_gain_db(step, frequency, source_ohm=SOURCE_OHM):
    # small-signal gain of the model from a source through source_ohm
    divider = step["rin"] / (step["rin"] + source_ohm)
    return 20 * math.log10(step["gain"] * divider / abs(1 + 1j * frequency / step["pole"]))


def model_card(parameters, name="rx_pga_fitted"):
    lines = [f".model {name} rx_pga"]
    for key, value in parameters.items():
        lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines) + "\n"


def step_errors(gains_db):
    # worst gain error from nominal over the steps, and its code
    if len(gains_db) != len(STEPS_DB):
        raise FitError(f"{len(gains_db)} steps, expected {len(STEPS_DB)}")
    errors = [abs(gain - nominal) for gain, nominal in zip(gains_db, STEPS_DB)]
    worst = int(np.argmax(errors))
    return errors[worst], worst


def agreement(model_db, circuit_db):
    # worst difference of the model from the circuit over the steps, and its code
    if len(model_db) != len(circuit_db) or not model_db:
        raise FitError("model and circuit give different numbers of steps")
    differences = [abs(m - c) for m, c in zip(model_db, circuit_db)]
    if not all(math.isfinite(d) for d in differences):
        raise FitError("a gain is not finite")
    worst = int(np.argmax(differences))
    return differences[worst], worst
