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

    stage: frequency, source, output, input current and tap T4 (complex, from the stage run
    with its series source resistor), offset, noise frequency and source-referred density,
    b2 and b3 of its output at 200 kHz and at the band edge. inverter: frequency and gain
    (complex), noise frequency and output density.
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
    gain, pole = fit_pole(frequency[band], pin_gain[band])
    if gain >= 0:
        raise FitError(f"stage gain {gain:g} is not inverting")

    # share of the pin's swing at tap T4
    share = float((stage["tap"][0] / pin[0]).real)
    if not 0 <= share < 1:
        raise FitError(f"tap T4 swings {share:g} times the pin")

    # stage and inverter noise referred to the source, then to the pin
    source_gain = np.abs(stage["output"] / stage["source"] * mirror)
    noise_gain = np.interp(stage["noise_frequency"], frequency, source_gain)
    inverter_density = np.interp(stage["noise_frequency"], inverter["noise_frequency"],
                                 inverter["noise_density"])
    source_density = np.sqrt(np.asarray(stage["noise_density"]) ** 2 + (inverter_density / noise_gain) ** 2)
    pin_share = float(abs(pin[0] / stage["source"][0]))
    white, flicker = fit_noise(stage["noise_frequency"], source_density * pin_share)

    k2, d2 = split_terms(stage["b2"], stage["b2_edge"], DISTORTION_HZ, BAND_HZ)
    k3, d3 = split_terms(stage["b3"], stage["b3_edge"], DISTORTION_HZ, BAND_HZ)
    return {"gain": -gain, "pole": pole, "rin": float(abs(input_ohm[0])), "vos": float(stage["offset"]),
            "white": white, "flicker": flicker, "k2": k2, "k3": k3, "d2": d2, "d3": d3,
            "tap_share": share}


def compose_inverter(inverter):
    # the inverter's own gain, pole, offset and distortion on its output
    frequency = np.asarray(inverter["frequency"], dtype=float)
    band = frequency <= BAND_HZ * 1.05
    gain, pole = fit_pole(frequency[band], np.asarray(inverter["gain"])[band])
    if gain >= 0:
        raise FitError(f"inverter gain {gain:g} is not inverting")
    k2, d2 = split_terms(inverter["b2"], inverter["b2_edge"], DISTORTION_HZ, BAND_HZ)
    k3, d3 = split_terms(inverter["b3"], inverter["b3_edge"], DISTORTION_HZ, BAND_HZ)
    return {"inverter_gain": -gain, "inverter_pole": pole, "inverter_offset": float(inverter["offset"]),
            "inverter_k2": k2, "inverter_k3": k3, "inverter_d2": d2, "inverter_d3": d3}


def model_response(step, inverter, frequency, source_ohm=SOURCE_OHM):
    # source to OUTP minus OUTN: the stage, then OUTP less its inverted copy
    frequency = np.asarray(frequency, dtype=float)
    divider = step["rin"] / (step["rin"] + source_ohm)
    stage = -step["gain"] / (1 + 1j * frequency / step["pole"])
    mirror = 1 + inverter["inverter_gain"] / (1 + 1j * frequency / inverter["inverter_pole"])
    return divider * stage * mirror


def model_gain_db(step, inverter, frequency, source_ohm=SOURCE_OHM):
    # small-signal gain of the model from a source through source_ohm
    return float(20 * np.log10(np.abs(model_response(step, inverter, frequency, source_ohm))))


def fit_swing(drive, output):
    """Levels and knee of an output driven past both rails.

    The model clips as x - softplus(x - high) + softplus(low - x), which sits w ln 2 short of
    a rail where the straight line meets it, so the knee w comes from that gap.
    """
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(drive) < 20 or not np.all(np.isfinite(output)):
        raise FitError("swing fit needs at least twenty finite points")
    high, low = float(np.max(output)), float(np.min(output))
    middle = (output > low + 0.35 * (high - low)) & (output < high - 0.35 * (high - low))
    if high - low <= 0 or np.count_nonzero(middle) < 3:
        raise FitError("swing sweep has no linear stretch between its rails")
    slope, offset = np.polyfit(drive[middle], output[middle], 1)
    order = np.argsort(drive)
    corners = []
    ends = offset + slope * np.array([drive.min(), drive.max()])
    for level in (high, low):
        meet = (level - offset) / slope
        if not (drive.min() <= meet <= drive.max() and ends.min() + 0.2 < level < ends.max() - 0.2):
            raise FitError("the sweep does not carry the output 0.2 V past both rails")
        reached = float(np.interp(meet, drive[order], output[order]))
        corners.append(abs(level - reached) / math.log(2))
    if not all(c > 0 for c in corners):
        raise FitError("swing fit found no knee")
    return high, low, float(np.mean(corners))


def fit_junction(tap, current, low=1e-6, high=1e-4):
    # junction current against the tap's voltage over VSS, i = i0 exp(-tap / slope)
    tap = np.asarray(tap, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (current >= low) & (current <= high)
    if np.count_nonzero(keep) < 3:
        raise FitError("junction fit needs at least three points between 1 uA and 100 uA")
    slope, intercept = np.polyfit(-tap[keep], np.log(current[keep]), 1)
    if slope <= 0:
        raise FitError("junction current does not rise as the tap falls below VSS")
    return float(math.exp(intercept)), float(1 / slope)


def tap_current(pin, current, tap, output):
    """Current let into tap T4 by switch S4 on a DC sweep of the 0 dB step, and its channel share.

    pin and tap are about VMID, current flows into IN. The ladder alone takes pin/rin, and the
    tap current i sends share times itself out through IN, so i = (pin/rin - current)/share.
    The stage's drive then moves by rin i (1 - share - channel), where channel is the part of
    i drawn from SUM, so the output gives the channel share. Returns i, rin and channel.
    """
    pin, current, tap, output = (np.asarray(x, dtype=float) for x in (pin, current, tap, output))
    small = np.abs(pin) < 0.5
    if np.count_nonzero(small) < 3:
        raise FitError("tap sweep has no points near VMID")
    conductance = np.polyfit(pin[small], current[small], 1)[0]
    share = np.polyfit(pin[small], tap[small], 1)[0]
    slope, rest = np.polyfit(pin[small], output[small], 1)
    if conductance <= 0 or not 0 < share < 1 or slope >= 0:
        raise FitError("tap sweep gives no ladder conductance, no tap share or no inverting gain")
    flowing = (conductance * pin - current) / share
    shift = (output - rest) / slope - pin
    return flowing, 1 / conductance, share, shift


def fit_channel(flowing, shift, resistance, share, low=1e-6, high=1e-4):
    # channel share from the drive's shift, rin i (1 - share - channel), over the conducting points
    flowing = np.asarray(flowing, dtype=float)
    shift = np.asarray(shift, dtype=float)
    keep = (flowing >= low) & (flowing <= high)
    if np.count_nonzero(keep) < 3:
        raise FitError("channel fit needs at least three points between 1 uA and 100 uA")
    drop = resistance * flowing[keep]
    factor = float(np.dot(shift[keep], drop) / np.dot(drop, drop))
    channel = 1 - share - factor
    if not -0.2 <= channel <= 1.2:
        raise FitError(f"channel share fitted at {channel:g}")
    return float(min(max(channel, 0.0), 1.0))


def fit_current_limit(load, voltage, start=0.1, end=0.4, onset=0.01):
    """Limit of a buffer's output current from a DC sweep of its load in one direction.

    Past the limit the deviation from the buffer's straight line grows as rlimit (load - limit),
    so the limit and rlimit come from where it passes start and end volts, the knee from where
    it passes onset. A sweep that never leaves its line gives its last load and False.
    """
    load = np.abs(np.asarray(load, dtype=float))
    voltage = np.asarray(voltage, dtype=float)
    if len(load) < 10 or not np.all(np.isfinite(voltage)) or np.any(np.diff(load) <= 0):
        raise FitError("current sweep needs ten finite points of rising load")
    near = load <= max(load[0] + 5e-6, load[4])
    resistance, rest = np.polyfit(load[near], voltage[near], 1)
    deviation = np.abs(voltage - (rest + resistance * load))

    def crossing(level):
        above = np.nonzero(deviation >= level)[0]
        if len(above) == 0:
            return None
        k = above[0]
        if k == 0:
            raise FitError("current sweep leaves its line at its first point")
        share = (level - deviation[k - 1]) / (deviation[k] - deviation[k - 1])
        return load[k - 1] + share * (load[k] - load[k - 1])

    first, last, knee_at = crossing(start), crossing(end), crossing(onset)
    if first is None or last is None:
        return float(load[-1]), float(0.01 * load[-1]), 1e9, False
    rlimit = (end - start) / max(last - first, 1e-12)
    limit = first - start / rlimit
    if limit <= 0:
        raise FitError(f"current limit fitted at {limit:g} A")
    knee = max(abs(limit - knee_at) / 2, 1e-3 * limit)
    return float(limit), float(knee), float(rlimit), True


def tighter_side(source, sink):
    # the direction whose current limit is reached first
    if not (source > 0 and sink > 0):
        raise FitError(f"current limits of {source:g} and {sink:g} A")
    return "source" if source <= sink else "sink"


def fit_output_impedance(frequency, impedance, capacitance, top=BAND_HZ * 1.05):
    """Buffer impedance Z = R + j w L / (1 + j f / fp) from a current injected on its pin.

    The pin's own capacitance is taken out first. Z (1 + j f / fp) = R + j f (R / fp + 2 pi L)
    is linear in R, R / fp + 2 pi L and 1 / fp, so all three come from a least-squares fit,
    each point weighted by 1/|Z (1 + j f / fp)| with the last pass's fp. R is not read at the lowest frequency, because a pole near it
    (a buffer whose DC loop is slow) puts part of the inductive term into the real part there.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    buffer = 1 / (1 / impedance - 2j * math.pi * frequency * capacitance)
    band = frequency <= top
    if np.count_nonzero(band) < 4:
        raise FitError("output impedance fit needs at least four points in its band")
    low = float(buffer[0].real)
    if not low > 0:
        raise FitError(f"buffer resistance {low:g} ohm")
    if np.all(np.abs(buffer[band] - low) <= 0.05 * low):
        return low, 0.0, 1e12
    f, z = frequency[band], buffer[band]

    # reweight by the last fit's denominator, so that the points above the pole do not dominate
    inverse_pole = 0.0
    for _ in range(8):
        weight = 1 / (np.abs(z) * np.abs(1 + 1j * f * inverse_pole))
        basis = np.column_stack([np.ones_like(f), 1j * f, -1j * f * z]) * weight[:, None]
        target = z * weight
        (resistance, slope, inverse_pole), *_ = np.linalg.lstsq(
            np.vstack([basis.real, basis.imag]), np.concatenate([target.real, target.imag]), rcond=None)
        inverse_pole = max(inverse_pole, 0.0)
    if not resistance > 0:
        raise FitError(f"buffer resistance {resistance:g} ohm")
    inductance = (slope - resistance * inverse_pole) / (2 * math.pi)
    if inductance <= 0:
        raise FitError("buffer impedance does not rise with frequency")
    pole = 1 / inverse_pole if inverse_pole > 1e-12 else 1e12
    return float(resistance), float(inductance), float(min(pole, 1e12))


def fit_tap_filter(frequency, response, ratio, top=2e6):
    # VMID over VDD as ratio (a + (1 - a)/(1 + j f/ft)), a the share that bypasses the filter
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex) / ratio
    band = frequency <= top
    if np.count_nonzero(band) < 4:
        raise FitError("tap filter fit needs at least four points in its band")
    best = None
    for corner in np.logspace(3, 9, 1201):
        low = 1 / (1 + 1j * frequency[band] / corner)
        rest = response[band] - low
        direction = 1 - low
        share = float(np.clip(np.real(np.vdot(direction, rest)) / np.real(np.vdot(direction, direction)), 0, 1))
        error = float(np.sum(np.abs(rest - share * direction) ** 2))
        if best is None or error < best[0]:
            best = (error, corner, share)
    _, corner, share = best
    if corner <= 1e3 or corner >= 1e9:
        raise FitError("tap filter corner at the end of its search")
    return float(corner), share


def fit_path(frequency, response, scale=1e6, bandwidth=20e6, top=1.3e6):
    # H = c1 s + c2 s^2, s = (j f / scale) / (1 + j f / bandwidth), real c, each point weighted by its level
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    band = (frequency <= top) & (np.abs(response) > 0)
    if np.count_nonzero(band) < 3 or not np.all(np.isfinite(response[band])):
        raise FitError("path fit needs at least three finite points in its band")
    s = path_response(1.0, 0.0, frequency[band], scale, bandwidth)
    weights = 1 / np.abs(response[band])
    matrix = np.column_stack([s, s ** 2]) * weights[:, None]
    target = response[band] * weights
    (first, second), *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                          np.concatenate([target.real, target.imag]), rcond=None)
    return float(first), float(second)


def path_response(first, second, frequency, scale=1e6, bandwidth=20e6):
    frequency = np.asarray(frequency, dtype=float)
    s = (1j * frequency / scale) / (1 + 1j * frequency / bandwidth)
    return first * s + second * s ** 2


def bisect_crossing(evaluate, low, high, steps, limit_db=-40.0):
    """Output level where THD rises through limit_db, by bisection on the source's peak.

    evaluate(peak) gives (output Vpp, THD dBc). Each step halves the bracket, and the level and
    the source's peak are read between the closest points on either side, against THD. An end of
    the bracket is run only when every step fell on one side, and a crossing outside it fails.
    """
    if not 0 < low < high or steps < 1:
        raise FitError("bisection needs 0 < low < high and at least one step")
    points = []
    for _ in range(steps):
        middle = 0.5 * (low + high)
        level, thd = evaluate(middle)
        if not (math.isfinite(level) and math.isfinite(thd)):
            raise FitError(f"THD at a {middle:g} V peak is not finite")
        points.append((middle, level, thd))
        if thd > limit_db:
            high = middle
        else:
            low = middle
    for end, above_limit in ((low, False), (high, True)):
        if all((thd > limit_db) != above_limit for _, _, thd in points):
            level, thd = evaluate(end)
            points.append((end, level, thd))
            if (thd > limit_db) != above_limit:
                raise FitError(f"THD crosses {limit_db:g} dBc outside the bracket "
                               f"({thd:.1f} dBc at a {end:g} V peak)")
    below = max((p for p in points if p[2] <= limit_db), key=lambda p: p[0])
    above = min((p for p in points if p[2] > limit_db), key=lambda p: p[0])
    share = (limit_db - below[2]) / (above[2] - below[2])
    return {"level": below[1] + share * (above[1] - below[1]),
            "peak": below[0] + share * (above[0] - below[0]), "runs": len(points)}


def setting_limit(freed):
    # the limit whose removal lowers THD at the model's crossing most, and that THD
    if not freed:
        raise FitError("no limits to compare")
    if not all(math.isfinite(thd) for thd in freed.values()):
        raise FitError("THD without a limit is not finite")
    name = min(freed, key=lambda key: freed[key])
    return name, freed[name]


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


# power-down and wake-up

GAIN_SHARE = 10 ** (0.1 / 20) - 1


def _waveform(time, signal, least=10):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < least:
        raise FitError(f"waveform needs at least {least} points on its own time axis")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise FitError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise FitError("waveform's time does not rise")
    return time, signal


def _settled_level(time, signal, start, share=0.01):
    # mean of the last 5 % of the record, which must have held within share of the swing over its last 20 %
    after = time >= start
    if np.count_nonzero(after) < 20:
        raise FitError("too few points after the start")
    level = float(np.mean(signal[after][-max(3, np.count_nonzero(after) // 20):]))
    initial = float(np.interp(start, time, signal))
    tail = time >= time[-1] - 0.2 * (time[-1] - start)
    if np.ptp(signal[tail]) > share * abs(level - initial):
        raise FitError("the record has not settled by its end")
    return level, initial


def crossing_time(time, signal, level):
    # first rise through level, interpolated
    time, signal = _waveform(time, signal, 2)
    if signal[0] >= level:
        raise FitError(f"the waveform starts at or above {level:g}")
    above = np.nonzero(signal >= level)[0]
    if len(above) == 0:
        raise FitError(f"the waveform never reaches {level:g}")
    k = above[0]
    share = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
    return float(time[k - 1] + share * (time[k] - time[k - 1]))


def settle_time(time, signal, final, band, start):
    """Time from start to the last exit of signal from final +- band, interpolated.

    A record that ends outside the band has not settled and fails.
    """
    time, signal = _waveform(time, signal, 2)
    if not band > 0:
        raise FitError(f"settling band of {band:g}")
    error = np.abs(signal - final)
    if error[-1] > band:
        raise FitError("the waveform ends outside its settling band")
    outside = np.nonzero((error > band) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    share = (error[k] - band) / (error[k] - error[k + 1])
    return float(time[k] + share * (time[k + 1] - time[k]) - start)


def fit_start(time, current, start):
    """Dead time and time constant of a current that starts after start, i = I (1 - exp(-(t - d)/tau)).

    Both come from the first 10 % and 90 % points, t10 = d + tau ln(10/9) and t90 = d + tau ln 10.
    """
    time, current = _waveform(time, current)
    final, initial = _settled_level(time, current, start)
    if not final > 0:
        raise FitError(f"the current settles at {final:g} A")
    if initial > 0.1 * final:
        raise FitError(f"the current does not rise from below 10 % of its final {final:g} A after the start")
    after = time >= start
    t10 = crossing_time(time[after], current[after], 0.1 * final)
    t90 = crossing_time(time[after], current[after], 0.9 * final)
    tau = (t90 - t10) / math.log(9)
    delay = t10 - start - tau * math.log(10 / 9)
    if not tau > 0:
        raise FitError("start-up time constant is not positive")
    return float(max(delay, 1e-9)), float(tau)


def first_order_tau(settle, band=0.01):
    # time constant of the first-order rise that enters a band of its final level at settle
    if not settle >= 0 or not 0 < band < 1:
        raise FitError(f"no first-order rise settles at {settle:g} s into a band of {band:g}")
    return settle / math.log(1 / band)


def tone_settle(time, signal, frequency, start, share=GAIN_SHARE, periods=2):
    """Time from start until a tone stays within share of its amplitude of its final waveform.

    The final waveform, an offset and the tone, is fitted over the last whole periods of the record.
    The error's envelope is taken as |e + j e'/w|, exact for a steady sine and never low by half a
    period as the error's own peaks would be. At the 0.1 dB share this bounds the gain's error.
    """
    time, signal = _waveform(time, signal)
    window = time >= time[-1] - periods / frequency
    if time[-1] - periods / frequency < start or np.count_nonzero(window) < 8 * periods:
        raise FitError(f"the record holds fewer than {periods} periods after the start")
    phase = 2 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis[window], signal[window], rcond=None)
    amplitude = float(math.hypot(coefficients[1], coefficients[2]))
    if not amplitude > 0:
        raise FitError("no tone at the end of the record")
    error = signal - basis @ coefficients
    envelope = np.hypot(error, np.gradient(error, time) / (2 * math.pi * frequency))
    return settle_time(time, envelope, 0.0, share * amplitude, start), amplitude


def model_wake(time, enable, vmid, output, frequency):
    """Wake-up from EN's rise: VMID within 1 % of its final level and the tone within 0.1 dB.

    Returns the time of each, the later of the two and its name.
    """
    time, enable = _waveform(time, enable)
    if not enable[-1] > 0:
        raise FitError("EN never rises")
    rise = crossing_time(time, enable, 0.5 * enable[-1])
    time, vmid = _waveform(time, vmid)
    window = time >= time[-1] - 1 / frequency
    final = float(np.mean(vmid[window]))
    if not final > 0:
        raise FitError(f"VMID settles at {final:g} V")
    times = {"VMID": settle_time(time, vmid, final, 0.01 * final, rise),
             "gain": tone_settle(time, output, frequency, rise)[0]}
    later = max(times, key=times.get)
    return {**times, "wake": times[later], "later": later}


def pulldown_current(current, pin, knee):
    # scale of i = scale tanh(pin / knee) from one point
    if not (math.isfinite(current) and math.isfinite(pin) and current > 0 and pin > 0 and knee > 0):
        raise FitError(f"pull-down of {current:g} A at {pin:g} V")
    return current / math.tanh(pin / knee)
