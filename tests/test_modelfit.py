# Tests of the model fit and its comparison
import math
import pathlib
import sys
import time

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import modelfit  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(4, 7, 31)


def single_pole(gain, pole, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / pole)


# pole fit

def test_single_pole_recovered_within_one_percent():
    gain, pole = modelfit.fit_pole(FREQUENCY[:21], single_pole(-34.5, 2.9e6)[:21])
    assert gain == pytest.approx(-34.5, rel=0.01)
    assert pole == pytest.approx(2.9e6, rel=0.01)


def test_pole_fit_tells_a_pole_from_twice_it():
    _, pole = modelfit.fit_pole(FREQUENCY[:21], single_pole(-10, 8e6)[:21])
    assert pole != pytest.approx(16e6, rel=0.1)
    assert pole == pytest.approx(8e6, rel=0.01)


def test_pole_fit_refuses_a_rising_response():
    rising = -10 * (1 + 1j * FREQUENCY[:21] / 5e6)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_pole(FREQUENCY[:21], rising)


# second- and third-order terms

def polynomial_wave(b2, b3, amplitude=0.25, phase=0.7, frequency=200e3):
    time = np.arange(0, 5 / frequency, 5e-9)
    linear = amplitude * np.cos(2 * math.pi * frequency * time + phase)
    return time, linear + b2 * linear ** 2 + b3 * linear ** 3


def test_known_second_and_third_order_terms_recovered():
    time, signal = polynomial_wave(-2e-3, 5e-3)
    b2, b3 = modelfit.polynomial_terms(time, signal, 200e3)
    assert b2 == pytest.approx(-2e-3, rel=0.01)
    assert b3 == pytest.approx(5e-3, rel=0.01)


def test_terms_keep_their_signs():
    time, signal = polynomial_wave(3e-3, -4e-3)
    b2, b3 = modelfit.polynomial_terms(time, signal, 200e3)
    assert b2 == pytest.approx(3e-3, rel=0.01)
    assert b3 == pytest.approx(-4e-3, rel=0.01)


def test_terms_of_a_clean_sine_are_nil():
    time, signal = polynomial_wave(0, 0)
    b2, b3 = modelfit.polynomial_terms(time, signal, 200e3)
    assert abs(b2) < 1e-9 and abs(b3) < 1e-9


def dynamic_wave(k2, k3, d2, d3, frequency, amplitude=0.25, phase=0.3):
    time = np.arange(0, 5 / frequency, 1 / frequency / 400)
    theta = 2 * math.pi * frequency * time + phase
    linear = amplitude * np.cos(theta)
    rate = -amplitude * frequency / 1.104e6 * np.sin(theta)
    return time, linear + k2 * linear ** 2 + k3 * linear ** 3 + d2 * rate ** 2 + d3 * rate ** 2 * linear


def test_terms_on_the_rate_recovered_from_two_frequencies():
    low = modelfit.polynomial_terms(*dynamic_wave(-1e-3, 2e-3, 6e-3, -8e-3, 200e3), 200e3)
    high = modelfit.polynomial_terms(*dynamic_wave(-1e-3, 2e-3, 6e-3, -8e-3, 1.104e6), 1.104e6)
    k2, d2 = modelfit.split_terms(low[0], high[0], 200e3, 1.104e6)
    k3, d3 = modelfit.split_terms(low[1], high[1], 200e3, 1.104e6)
    assert (k2, d2) == (pytest.approx(-1e-3, rel=0.02), pytest.approx(6e-3, rel=0.02))
    assert (k3, d3) == (pytest.approx(2e-3, rel=0.02), pytest.approx(-8e-3, rel=0.02))


def test_split_refuses_frequencies_out_of_order():
    with pytest.raises(modelfit.FitError):
        modelfit.split_terms(1e-3, 2e-3, 1.104e6, 200e3)


# noise fit

def test_white_and_flicker_recovered():
    frequency = np.logspace(3, 7, 41)
    density = np.sqrt(1e-16 + 1e-11 / frequency)
    white, flicker = modelfit.fit_noise(frequency, density)
    assert white == pytest.approx(1e-16, rel=0.01)
    assert flicker == pytest.approx(1e-11, rel=0.01)


# worst step, in both orders

def test_step_error_picks_the_worst_step_either_way():
    assert modelfit.step_errors([0.1, 10.0, 20.3, 30.0]) == (pytest.approx(0.3), 2)
    assert modelfit.step_errors([0.3, 10.0, 20.1, 30.0]) == (pytest.approx(0.3), 0)
    assert modelfit.step_errors([0.0, 9.6, 20.0, 30.2]) == (pytest.approx(0.4), 1)


def test_agreement_picks_the_worst_step_either_way():
    circuit = [0.0, 10.0, 20.0, 30.0]
    assert modelfit.agreement([0.05, 10.0, 20.0, 29.8], circuit) == (pytest.approx(0.2), 3)
    assert modelfit.agreement([0.2, 10.0, 20.0, 29.95], circuit) == (pytest.approx(0.2), 0)


def test_agreement_refuses_a_missing_step():
    with pytest.raises(modelfit.FitError):
        modelfit.agreement([0.0, 10.0, 20.0], [0.0, 10.0, 20.0, 30.0])


# composition from blocks

def blocks(pin_gain, input_ohm, source_ohm=100.0):
    # stage driven through source_ohm with an ideal inverter behind it
    source = np.ones_like(FREQUENCY, dtype=complex)
    current = source / (input_ohm + source_ohm)
    output = single_pole(pin_gain, 6e6) * current * input_ohm
    noise_frequency = np.logspace(3, 7, 41)
    stage = {"frequency": FREQUENCY, "source": source, "output": output, "current": current,
             "tap": 0.9 * current * input_ohm, "offset": 1e-3, "noise_frequency": noise_frequency,
             "noise_density": np.full_like(noise_frequency, 10e-9), "b2": 0.0, "b3": 0.0,
             "b2_edge": 0.0, "b3_edge": 0.0}
    inverter = {"frequency": FREQUENCY, "gain": single_pole(-1.0, 40e6), "offset": 0.0,
                "noise_frequency": noise_frequency, "noise_density": np.zeros_like(noise_frequency),
                "b2": 0.0, "b3": 0.0, "b2_edge": 0.0, "b3_edge": 0.0}
    return stage, inverter


def circuit_gain_db(pin_gain, input_ohm):
    return 20 * math.log10(2 * pin_gain * input_ohm / (input_ohm + 100))


def test_composition_matches_the_circuit():
    stage, inverter = blocks(-17.4, 1066.0)
    step = modelfit.compose_step(stage, inverter)
    mirror = modelfit.compose_inverter(inverter)
    assert step["gain"] == pytest.approx(17.4, rel=0.01)
    assert step["pole"] == pytest.approx(6e6, rel=0.01)
    assert step["rin"] == pytest.approx(1066.0, rel=1e-6)
    assert step["vos"] == pytest.approx(1e-3, rel=0.01)
    assert step["tap_share"] == pytest.approx(0.9, rel=1e-6)
    assert mirror["inverter_gain"] == pytest.approx(1.0, rel=0.01)
    assert mirror["inverter_pole"] == pytest.approx(40e6, rel=0.02)
    assert math.sqrt(step["white"]) == pytest.approx(10e-9 * 1066 / 1166, rel=0.02)
    model_db = modelfit.model_gain_db(step, mirror, 138e3)
    assert abs(model_db - circuit_gain_db(17.4, 1066.0)) < 0.05


def test_stage_run_without_its_source_fails_agreement():
    # Leaving the 100 ohm source out of the stage run puts the 30 dB step 0.78 dB high.
    circuit = [circuit_gain_db(gain, ohm) for gain, ohm in
               [(0.5, 12950), (1.6, 7430), (5.1, 3190), (17.4, 1066)]]
    composed = []
    for gain, ohm in [(0.5, 12950), (1.6, 7430), (5.1, 3190), (17.4, 1066)]:
        stage, inverter = blocks(-gain, ohm, source_ohm=0.0)
        step = modelfit.compose_step(stage, inverter)
        composed.append(modelfit.model_gain_db(step, modelfit.compose_inverter(inverter), 1e3))
    worst, code = modelfit.agreement(composed, circuit)
    assert worst == pytest.approx(0.78, abs=0.03)
    assert code == 3
    assert worst > 0.2


def test_stage_and_inverter_keep_their_own_terms():
    stage, inverter = blocks(-5.1, 3190.0)
    stage.update(b2=-4e-3, b2_edge=-4e-3, b3=6e-3, b3_edge=6e-3)
    inverter.update(b2=8e-3, b2_edge=8e-3, b3=-2e-3, b3_edge=-2e-3)
    step = modelfit.compose_step(stage, inverter)
    mirror = modelfit.compose_inverter(inverter)
    assert (step["k2"], step["k3"]) == (pytest.approx(-4e-3, rel=0.01), pytest.approx(6e-3, rel=0.01))
    assert (mirror["inverter_k2"], mirror["inverter_k3"]) == (pytest.approx(8e-3, rel=0.01),
                                                              pytest.approx(-2e-3, rel=0.01))
    assert step["d2"] == pytest.approx(0, abs=1e-9)


def test_composition_refuses_a_non_inverting_stage():
    stage, inverter = blocks(17.4, 1066.0)
    with pytest.raises(modelfit.FitError):
        modelfit.compose_step(stage, inverter)


def test_composition_refuses_a_tap_outside_the_ladder():
    stage, inverter = blocks(-0.5, 12950.0)
    stage["tap"] = 1.2 * stage["tap"] / 0.9
    with pytest.raises(modelfit.FitError):
        modelfit.compose_step(stage, inverter)


def test_composition_refuses_a_non_inverting_inverter():
    _, inverter = blocks(-0.5, 12950.0)
    inverter["gain"] = -inverter["gain"]
    with pytest.raises(modelfit.FitError):
        modelfit.compose_inverter(inverter)


# output swing

def clipped(drive, gain, high, low, corner):
    line = 1.65 + gain * drive
    return (line - corner * np.logaddexp(0, (line - high) / corner)
            + corner * np.logaddexp(0, (low - line) / corner))


def test_swing_levels_and_knee_recovered():
    drive = np.linspace(-2, 2, 801)
    high, low, corner = modelfit.fit_swing(drive, clipped(drive, -1.0, 3.21, 0.07, 0.04))
    assert high == pytest.approx(3.21, abs=2e-3)
    assert low == pytest.approx(0.07, abs=2e-3)
    assert corner == pytest.approx(0.04, rel=0.05)


def test_swing_knee_tells_a_corner_from_twice_it():
    drive = np.linspace(-2, 2, 801)
    _, _, narrow = modelfit.fit_swing(drive, clipped(drive, 2.0, 3.2, 0.1, 0.02))
    _, _, wide = modelfit.fit_swing(drive, clipped(drive, 2.0, 3.2, 0.1, 0.04))
    assert wide / narrow == pytest.approx(2.0, rel=0.05)


def test_swing_sweep_short_of_a_rail_fails():
    drive = np.linspace(-0.5, 2, 501)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_swing(drive, clipped(drive, -1.0, 3.2, 0.1, 0.02))


def test_swing_sweep_with_too_few_points_fails():
    drive = np.linspace(-2, 2, 10)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_swing(drive, clipped(drive, -1.0, 3.2, 0.1, 0.02))


# switch S4 on tap T4

def ladder_sweep(channel, saturation=1e-13, slope=0.04, rin=12950.0, share=0.918, vmid=1.65, gain=-0.5):
    # the tap solved by bisection for each pin voltage, with the switch's current into it
    pins = np.linspace(-2.6, 0.5, 621)
    taps, flows = [], []
    for pin in pins:
        low, high = -5.0, 5.0
        for _ in range(80):
            tap = 0.5 * (low + high)
            flow = saturation * (math.exp(min(-(vmid + tap) / slope, 300)) - 1)
            if tap - share * (pin + (1 - share) * rin * flow) > 0:
                high = tap
            else:
                low = tap
        taps.append(tap)
        flows.append(flow)
    taps, flows = np.array(taps), np.array(flows)
    current = pins / rin - share * flows
    output = vmid + gain * (pins + rin * flows * (1 - share - channel))
    return pins, current, taps, output, flows


def test_tap_current_and_channel_share_recovered():
    for channel in (1.0, 0.0):
        pins, current, taps, output, flows = ladder_sweep(channel)
        flowing, resistance, share, shift = modelfit.tap_current(pins, current, taps, output)
        assert resistance == pytest.approx(12950.0, rel=1e-3)
        assert share == pytest.approx(0.918, rel=1e-3)
        keep = flows > 1e-6
        assert np.allclose(flowing[keep], flows[keep], rtol=0.01)
        assert modelfit.fit_channel(flowing, shift, resistance, share) == pytest.approx(channel, abs=0.02)


def test_junction_law_recovered():
    pins, current, taps, output, flows = ladder_sweep(1.0, saturation=2e-13, slope=0.035)
    saturation, slope = modelfit.fit_junction(taps + 1.65, flows)
    assert saturation == pytest.approx(2e-13, rel=0.02)
    assert slope == pytest.approx(0.035, rel=0.01)


def test_junction_without_conduction_fails():
    taps = np.linspace(-0.3, 0.3, 50)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_junction(taps, np.full_like(taps, 1e-9))


def test_tap_sweep_without_points_near_vmid_fails():
    pins, current, taps, output, _ = ladder_sweep(1.0)
    far = pins < -1.0
    with pytest.raises(modelfit.FitError):
        modelfit.tap_current(pins[far], current[far], taps[far], output[far])


# VMID buffer

def buffer_sweep(limit, resistance=9.3, rlimit=2e4, step=2e-6, top=5e-3, knee=0.5e-6):
    # output against a load drawn in one direction, straight up to the limit, then rlimit past it
    load = np.arange(0, top + step / 2, step)
    past = knee * np.logaddexp(0, (load - limit) / knee)
    return load, 1.65 - resistance * load - rlimit * past


def test_source_limit_recovered():
    load, voltage = buffer_sweep(102e-6)
    limit, knee, rlimit, found = modelfit.fit_current_limit(-load, voltage)
    assert found
    assert limit == pytest.approx(102e-6, rel=0.02)
    assert rlimit == pytest.approx(2e4, rel=0.05)
    assert knee < 10e-6


def test_limit_of_a_rising_output_recovered():
    load, voltage = buffer_sweep(150e-6)
    limit, _, _, found = modelfit.fit_current_limit(load, 3.3 - voltage)
    assert found and limit == pytest.approx(150e-6, rel=0.02)


def test_limit_beyond_the_sweep_held_at_its_end():
    load, voltage = buffer_sweep(8e-3)
    limit, _, rlimit, found = modelfit.fit_current_limit(load, voltage)
    assert not found
    assert limit == pytest.approx(5e-3)
    assert rlimit >= 1e8


def test_garbled_load_sweep_fails():
    load, voltage = buffer_sweep(100e-6)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_current_limit(load[::-1], voltage)
    voltage[30] = float("nan")
    with pytest.raises(modelfit.FitError):
        modelfit.fit_current_limit(load, voltage)


def test_tighter_side_either_way():
    assert modelfit.tighter_side(98e-6, 5e-3) == "source"
    assert modelfit.tighter_side(5e-3, 98e-6) == "sink"
    with pytest.raises(modelfit.FitError):
        modelfit.tighter_side(0.0, 1e-3)


def pin_impedance(resistance, inductance, pole, capacitance=10e-12, frequency=np.logspace(3, 7, 41)):
    omega = 2 * math.pi * frequency
    buffer = resistance + 1j * omega * inductance / (1 + 1j * frequency / pole)
    return frequency, 1 / (1 / buffer + 1j * omega * capacitance)


def test_output_impedance_recovered():
    frequency, impedance = pin_impedance(9.3, 32e-6, 4.7e6)
    resistance, inductance, pole = modelfit.fit_output_impedance(frequency, impedance, 10e-12)
    assert resistance == pytest.approx(9.3, rel=0.01)
    assert inductance == pytest.approx(32e-6, rel=0.02)
    assert pole == pytest.approx(4.7e6, rel=0.05)


def test_isolated_output_recovered():
    # An isolation resistor behind a slow DC loop: a few ohm at 1 kHz, rising to the resistor
    # above the slow loop's corner, is the same shape with the pole at that corner.
    frequency, impedance = pin_impedance(6.7, 121 / (2 * math.pi * 4.8e3), 4.8e3)
    resistance, inductance, pole = modelfit.fit_output_impedance(frequency, impedance, 10e-12)
    assert resistance == pytest.approx(6.7, rel=0.05)
    assert 2 * math.pi * inductance * pole == pytest.approx(121, rel=0.03)
    assert pole == pytest.approx(4.8e3, rel=0.05)


def test_capacitive_output_fails():
    frequency = np.logspace(3, 7, 41)
    impedance = 1 / (1 / 9.3 + 2j * math.pi * frequency * 10e-9)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_output_impedance(frequency, impedance, 10e-12)


def test_tap_filter_recovered():
    frequency = np.logspace(3, 7, 41)
    response = 0.5 * (0.05 + 0.95 / (1 + 1j * frequency / 60e3))
    corner, share = modelfit.fit_tap_filter(frequency, response, 0.5)
    assert corner == pytest.approx(60e3, rel=0.02)
    assert share == pytest.approx(0.05, abs=0.005)
    corner, _ = modelfit.fit_tap_filter(frequency, 0.5 / (1 + 1j * frequency / 120e3), 0.5)
    assert corner == pytest.approx(120e3, rel=0.02)


# supply paths

def test_path_terms_recovered_with_their_signs():
    frequency = np.logspace(4, 6.3, 24)
    for first, second in ((-2.1e-3, 3.1e-4), (0.5, -0.15)):
        response = modelfit.path_response(first, second, frequency)
        fitted = modelfit.fit_path(frequency, response)
        assert fitted == (pytest.approx(first, rel=0.01), pytest.approx(second, rel=0.01))


def test_path_with_a_missing_band_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_path(np.array([2e6, 5e6]), np.array([1e-3j, 2e-3j]))


def test_expected_supply_adds_the_vmid_path():
    # 0.01 s from VDD and -0.1 s from VMID, half of VDD on VMID: -0.004 at 100 kHz
    parameters = {"vmid_feedthrough": 0.0, "vmid_ratio": 0.5, "tap_pole": 1e12,
                  "supply_first0": 0.01, "supply_second0": 0.0, "vmid_first0": -0.1, "vmid_second0": 0.0}
    assert model.expected_supply_db(parameters, 0, 1e5) == pytest.approx(20 * math.log10(0.004), abs=0.01)


# overload level

def soft_thd(level, crossing=4.6, width=0.3):
    # THD rising smoothly through -40 dBc at the crossing
    return -40 + 30 * math.tanh((level - crossing) / width)


def test_bisection_finds_a_known_crossing():
    calls = []

    def evaluate(peak):
        calls.append(peak)
        return 2 * peak, soft_thd(2 * peak)

    result = modelfit.bisect_crossing(evaluate, 1.5, 3.0, 6)
    assert result["level"] == pytest.approx(4.6, rel=0.005)
    assert result["peak"] == pytest.approx(2.3, rel=0.005)
    assert result["runs"] == len(calls) == 6


def test_bisection_tells_a_crossing_from_twice_it():
    result = modelfit.bisect_crossing(lambda peak: (2 * peak, soft_thd(2 * peak, crossing=2.3)), 0.5, 3.0, 6)
    assert result["level"] == pytest.approx(2.3, rel=0.01)


def test_bisection_runs_the_bracket_end_once_every_step_falls_one_side():
    calls = []

    def evaluate(peak):
        calls.append(peak)
        return 2 * peak, soft_thd(2 * peak, crossing=5.9)

    result = modelfit.bisect_crossing(evaluate, 1.5, 3.0, 4)
    assert calls[-1] == pytest.approx(3.0)
    assert result["runs"] == 5
    assert result["level"] == pytest.approx(5.9, rel=0.02)


def test_crossing_outside_the_bracket_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.bisect_crossing(lambda peak: (2 * peak, soft_thd(2 * peak, crossing=8.0)), 1.5, 3.0, 6)
    with pytest.raises(modelfit.FitError):
        modelfit.bisect_crossing(lambda peak: (2 * peak, soft_thd(2 * peak, crossing=1.0)), 1.5, 3.0, 6)


def test_bisection_refuses_a_run_without_a_figure():
    with pytest.raises(modelfit.FitError):
        modelfit.bisect_crossing(lambda peak: (2 * peak, float("nan")), 1.5, 3.0, 6)


def test_setting_limit_picks_the_largest_drop_either_way():
    assert modelfit.setting_limit({"tap junction": -72.0, "output swing": -41.0}) == ("tap junction", -72.0)
    assert modelfit.setting_limit({"tap junction": -41.0, "output swing": -72.0}) == ("output swing", -72.0)


def test_setting_limit_refuses_missing_figures():
    with pytest.raises(modelfit.FitError):
        modelfit.setting_limit({})
    with pytest.raises(modelfit.FitError):
        modelfit.setting_limit({"VMID current": float("nan")})


# simulation output

def test_missing_output_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.read_complex(CASES / "no_such_file.txt", 3)


def test_garbled_output_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.read_vectors(CASES / "model_garbled.txt", 1)


def test_wrong_column_count_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.read_complex(CASES / "model_two_vectors.txt", 3)


def test_printed_figure_must_be_there_once():
    assert model.printed("idd = 2.7e-3\n", "idd", "log") == pytest.approx(2.7e-3)
    with pytest.raises(model.BenchError):
        model.printed("iq = 1\n", "idd", "log")
    with pytest.raises(model.BenchError):
        model.printed("idd = 1\nidd = 2\n", "idd", "log")
    with pytest.raises(model.BenchError):
        model.printed("idd = nan\n", "idd", "log")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


# power-down and wake-up

WAKE_TIME = np.arange(0, 62e-6, 10e-9)


def started(delay, tau, start=2e-6, level=10e-6):
    # first-order start after a dead time
    late = np.clip(WAKE_TIME - start - delay, 0, None)
    return level * (1 - np.exp(-late / tau))


def charged(tau, start=2e-6, level=1.65, initial=0.0):
    late = np.clip(WAKE_TIME - start, 0, None)
    return level + (initial - level) * np.exp(-late / tau)


def test_crossing_time_interpolated():
    time = np.linspace(0, 1e-6, 11)
    assert modelfit.crossing_time(time, time * 3e6, 1.65) == pytest.approx(0.55e-6)


def test_crossing_time_refuses_a_waveform_that_never_crosses():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(modelfit.FitError):
        modelfit.crossing_time(time, np.zeros_like(time), 1.65)
    with pytest.raises(modelfit.FitError):
        modelfit.crossing_time(time, np.full_like(time, 3.3), 1.65)


def test_settle_time_of_a_known_exponential():
    settle = modelfit.settle_time(WAKE_TIME, charged(4.4e-6), 1.65, 0.0165, 2e-6)
    assert settle == pytest.approx(4.4e-6 * math.log(100), rel=0.002)
    settle = modelfit.settle_time(WAKE_TIME, charged(2.2e-6, initial=3.3), 1.65, 0.0165, 2e-6)
    assert settle == pytest.approx(2.2e-6 * math.log(100), rel=0.002)


def test_settle_time_refuses_a_record_that_ends_outside():
    with pytest.raises(modelfit.FitError):
        modelfit.settle_time(WAKE_TIME, charged(20e-6), 1.65, 0.0165, 2e-6)
    wave = charged(4.4e-6)
    wave[3000] = float("nan")
    with pytest.raises(modelfit.FitError):
        modelfit.settle_time(WAKE_TIME, wave, 1.65, 0.0165, 2e-6)


def test_start_delay_and_time_constant_recovered():
    for delay, tau in ((3.4e-6, 0.15e-6), (6.8e-6, 0.3e-6)):
        fitted = modelfit.fit_start(WAKE_TIME, started(delay, tau), 2e-6)
        assert fitted == (pytest.approx(delay, rel=0.01), pytest.approx(tau, rel=0.05))


def test_start_refuses_a_bias_that_never_starts_or_reads_reversed():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_start(WAKE_TIME, np.full_like(WAKE_TIME, 1e-12), 2e-6)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_start(WAKE_TIME, -started(3.4e-6, 0.15e-6), 2e-6)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_start(WAKE_TIME, started(0.1e-6, 0.15e-6, start=0.0), 2e-6)


def test_first_order_tau_from_its_settling_time():
    assert modelfit.first_order_tau(4.6052e-6) == pytest.approx(1e-6, rel=1e-4)
    assert modelfit.first_order_tau(2 * 4.6052e-6) == pytest.approx(2e-6, rel=1e-4)
    assert modelfit.first_order_tau(2.3026e-6, band=0.1) == pytest.approx(1e-6, rel=1e-4)


def test_first_order_tau_refuses_a_negative_time_or_a_bad_band():
    with pytest.raises(modelfit.FitError):
        modelfit.first_order_tau(-1e-6)
    with pytest.raises(modelfit.FitError):
        modelfit.first_order_tau(1e-6, band=0)
    with pytest.raises(modelfit.FitError):
        modelfit.first_order_tau(float("nan"))


def waking_tone(delay, tau, frequency=138e3, start=2e-6, amplitude=0.5):
    envelope = started(delay, tau, start, 1.0)
    return amplitude * envelope * np.sin(2 * math.pi * frequency * WAKE_TIME + 0.4)


def test_tone_settles_within_its_gain_share():
    # A slow envelope at 1.104 MHz settles at delay + tau ln(1/share), the 0.1 dB share.
    expected = 3.4e-6 + 1e-6 * math.log(1 / modelfit.GAIN_SHARE)
    settle, amplitude = modelfit.tone_settle(WAKE_TIME, waking_tone(3.4e-6, 1e-6, 1.104e6), 1.104e6, 2e-6)
    assert amplitude == pytest.approx(0.5, rel=1e-3)
    assert settle == pytest.approx(expected, rel=0.03)
    slow, _ = modelfit.tone_settle(WAKE_TIME, waking_tone(3.4e-6, 2e-6, 1.104e6), 1.104e6, 2e-6)
    assert slow == pytest.approx(3.4e-6 + 2e-6 * math.log(1 / modelfit.GAIN_SHARE), rel=0.03)


def test_tone_settle_is_not_early_by_part_of_a_period():
    # At 138 kHz the error's own peaks come 3.6 us apart, and the envelope must not end at one of them.
    expected = 3.4e-6 + 1e-6 * math.log(1 / modelfit.GAIN_SHARE)
    settle, _ = modelfit.tone_settle(WAKE_TIME, waking_tone(3.4e-6, 1e-6), 138e3, 2e-6)
    assert expected - 0.2e-6 < settle < expected + 1.5e-6


def test_tone_settle_refuses_a_short_record():
    with pytest.raises(modelfit.FitError):
        modelfit.tone_settle(WAKE_TIME[:1000], waking_tone(3.4e-6, 1e-6)[:1000], 138e3, 2e-6)


def test_wake_takes_the_later_of_vmid_and_gain_either_way():
    enable = np.where(WAKE_TIME >= 2e-6, 3.3, 0.0)
    fast_vmid = charged(1e-6)
    slow_vmid = charged(4.4e-6)
    fast_gain = waking_tone(0.5e-6, 0.1e-6)
    slow_gain = waking_tone(8e-6, 1e-6)
    first = modelfit.model_wake(WAKE_TIME, enable, slow_vmid, fast_gain, 138e3)
    assert first["later"] == "VMID"
    assert first["wake"] == pytest.approx(4.4e-6 * math.log(100), rel=0.01)
    assert first["gain"] < 3e-6
    second = modelfit.model_wake(WAKE_TIME, enable, fast_vmid, slow_gain, 138e3)
    assert second["later"] == "gain"
    assert second["wake"] == second["gain"] > 8e-6
    assert second["VMID"] == pytest.approx(1e-6 * math.log(100), rel=0.01)


def test_wake_refuses_an_en_that_never_rises():
    with pytest.raises(modelfit.FitError):
        modelfit.model_wake(WAKE_TIME, np.zeros_like(WAKE_TIME), charged(4.4e-6), waking_tone(1e-6, 0.1e-6), 138e3)


def test_pulldown_scale_from_one_point():
    assert modelfit.pulldown_current(1.24e-6, 3.3, 1.4) == pytest.approx(1.24e-6 / math.tanh(3.3 / 1.4))
    assert modelfit.pulldown_current(0.43e-6, 0.5, 1.4) == pytest.approx(1.25e-6, rel=0.02)


def test_pulldown_refuses_a_reversed_or_missing_reading():
    with pytest.raises(modelfit.FitError):
        modelfit.pulldown_current(-1.24e-6, 3.3, 1.4)
    with pytest.raises(modelfit.FitError):
        modelfit.pulldown_current(float("nan"), 3.3, 1.4)


def test_in_parallel_keeps_order_and_raises():
    # results come back in the order the jobs were given, whatever order they end in
    def late(value, pause):
        time.sleep(pause)
        return value

    assert model.in_parallel([(late, (1, 0.2)), (late, (2, 0.0)), (late, (3, 0.1))]) == [1, 2, 3]

    def broken(value):
        raise model.BenchError(f"run {value} failed")

    with pytest.raises(model.BenchError, match="run 2 failed"):
        model.in_parallel([(late, (1, 0.0)), (broken, (2,)), (late, (3, 0.0))])
