# Tests of the model fit and its comparison
import math
import pathlib
import sys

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
             "offset": 1e-3, "noise_frequency": noise_frequency,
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
    assert step["gain"] == pytest.approx(34.8, rel=0.01)
    assert step["rin"] == pytest.approx(1066.0, rel=1e-6)
    assert step["vos"] == pytest.approx(2e-3, rel=0.01)
    assert math.sqrt(step["white"]) == pytest.approx(10e-9 * 1066 / 1166, rel=0.02)
    model_db = modelfit.model_gain_db(step, 138e3)
    assert abs(model_db - circuit_gain_db(17.4, 1066.0)) < 0.05


def test_stage_run_without_its_source_fails_agreement():
    # Leaving the 100 ohm source out of the stage run puts the 30 dB step 0.78 dB high.
    circuit = [circuit_gain_db(gain, ohm) for gain, ohm in
               [(0.5, 12950), (1.6, 7430), (5.1, 3190), (17.4, 1066)]]
    composed = []
    for gain, ohm in [(0.5, 12950), (1.6, 7430), (5.1, 3190), (17.4, 1066)]:
        stage, inverter = blocks(-gain, ohm, source_ohm=0.0)
        composed.append(modelfit.model_gain_db(modelfit.compose_step(stage, inverter), 1e3))
    worst, code = modelfit.agreement(composed, circuit)
    assert worst == pytest.approx(0.78, abs=0.03)
    assert code == 3
    assert worst > 0.2


def test_stage_distortion_carried_to_the_difference():
    stage, inverter = blocks(-5.1, 3190.0)
    stage.update(b2=-4e-3, b2_edge=-4e-3, b3=6e-3, b3_edge=6e-3)
    step = modelfit.compose_step(stage, inverter)
    assert step["k2"] == pytest.approx(-2e-3, rel=0.01)
    assert step["k3"] == pytest.approx(1.5e-3, rel=0.01)
    assert step["d2"] == pytest.approx(0, abs=1e-9)


def test_inverter_even_order_cancels_and_odd_order_adds():
    # The inverter's output is the stage's inverted, so a second-order term of its own at
    # twice the stage's cancels b2 in OUTP minus OUTN, and a third-order one doubles b3.
    stage, inverter = blocks(-5.1, 3190.0)
    stage.update(b2=-4e-3, b2_edge=-4e-3, b3=6e-3, b3_edge=6e-3)
    inverter.update(b2=-8e-3, b2_edge=-8e-3, b3=12e-3, b3_edge=12e-3)
    step = modelfit.compose_step(stage, inverter)
    assert step["k2"] == pytest.approx(0, abs=1e-6)
    assert step["k3"] == pytest.approx(3e-3, rel=0.01)


def test_composition_refuses_a_non_inverting_stage():
    stage, inverter = blocks(17.4, 1066.0)
    with pytest.raises(modelfit.FitError):
        modelfit.compose_step(stage, inverter)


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
