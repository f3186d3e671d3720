# Tests of the bench measurements
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

F_THD = 200e3


def sine_window(periods=10, step=5e-9, frequency=F_THD):
    return np.arange(0, periods / frequency, step)


# THD

def test_thd_floor_of_a_pure_sine():
    time = sine_window()
    signal = 0.5 * np.sin(2 * math.pi * F_THD * time)
    assert measure.thd_db(time, signal, F_THD) < -120


def test_thd_known_second_harmonic():
    time = sine_window()
    signal = 0.5 * np.sin(2 * math.pi * F_THD * time) + 0.005 * np.cos(4 * math.pi * F_THD * time)
    assert measure.thd_db(time, signal, F_THD) == pytest.approx(-40.0, abs=0.05)


def test_thd_sums_harmonics_in_power():
    time = sine_window()
    signal = (np.sin(2 * math.pi * F_THD * time) + 0.01 * np.sin(4 * math.pi * F_THD * time)
              + 0.01 * np.sin(6 * math.pi * F_THD * time))
    assert measure.thd_db(time, signal, F_THD) == pytest.approx(-40 + 10 * math.log10(2), abs=0.05)


def test_thd_offset_is_not_distortion():
    time = sine_window()
    signal = 1.65 + 0.5 * np.sin(2 * math.pi * F_THD * time)
    assert measure.thd_db(time, signal, F_THD) < -120


def test_thd_short_window_fails():
    time = sine_window(periods=1)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, np.sin(2 * math.pi * F_THD * time), F_THD)


# loop margin

def two_pole_loop(gain, pole1, pole2, frequency):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def reference_margin(gain, pole1, pole2):
    frequency = np.logspace(0, 10, 400001)
    loop = two_pole_loop(gain, pole1, pole2, frequency)
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    return 180 + math.degrees(np.angle(loop[k]))


@pytest.mark.parametrize("pole2", [20e6, 60e6, 200e6])
def test_margin_of_a_two_pole_loop(pole2):
    frequency = np.logspace(1, 9.5, 171)
    margin, crossover = measure.phase_margin(frequency, two_pole_loop(1e4, 1e3, pole2, frequency))
    assert margin == pytest.approx(reference_margin(1e4, 1e3, pole2), abs=0.3)
    assert 1e6 < crossover < 1e8


def test_margin_tells_apart_poles_a_factor_of_two_apart():
    frequency = np.logspace(1, 9.5, 171)
    near, _ = measure.phase_margin(frequency, two_pole_loop(1e4, 1e3, 10e6, frequency))
    far, _ = measure.phase_margin(frequency, two_pole_loop(1e4, 1e3, 20e6, frequency))
    assert far - near > 8


def test_margin_of_a_positive_feedback_loop_fails():
    frequency = np.logspace(1, 9.5, 171)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -two_pole_loop(1e4, 1e3, 60e6, frequency))


def test_margin_with_no_crossover_fails():
    frequency = np.logspace(1, 5, 41)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole_loop(1e4, 1e3, 60e6, frequency))


def notched_loop(phases, frequency):
    # T whose log magnitude and phase are straight in log frequency between the same knees, so
    # interpolation between samples is exact; it falls through 1, rises again and falls once more
    knees = [0.0, 5.53, 6.53, 9.5]
    log_magnitude = np.interp(np.log10(frequency), knees, [4.0, -0.5, 0.5, -3.0])
    phase = np.interp(np.log10(frequency), knees, phases)
    return 10 ** log_magnitude * np.exp(1j * np.radians(phase))


def notched_crossings(phases):
    # the three unity crossings of notched_loop and their margins, worked from its knees
    knees = [0.0, 5.53, 6.53, 9.5]
    levels = [4.0, -0.5, 0.5, -3.0]
    answers = []
    for k in range(3):
        x = knees[k] + levels[k] / (levels[k] - levels[k + 1]) * (knees[k + 1] - knees[k])
        answers.append((10 ** x, 180 - abs(np.interp(x, knees, phases))))
    return answers


# phases at the knees: the worst crossing first, and last
WORST_FIRST = [0.0, -165.0, -60.0, -90.0]
WORST_LAST = [0.0, -100.0, -120.0, -295.0]


@pytest.mark.parametrize("phases, worst", [(WORST_FIRST, 0), (WORST_LAST, 2)])
def test_margin_is_the_worst_of_every_crossing(phases, worst):
    frequency = np.logspace(0, 9.5, 191)
    answers = notched_crossings(phases)
    found = measure.unity_crossings(frequency, notched_loop(phases, frequency))
    assert len(found) == 3
    for (crossover, margin), (expected_crossover, expected_margin) in zip(found, answers):
        assert crossover == pytest.approx(expected_crossover, rel=1e-6)
        assert margin == pytest.approx(expected_margin, abs=1e-6)
    margin, crossover = measure.phase_margin(frequency, notched_loop(phases, frequency))
    assert margin == pytest.approx(answers[worst][1], abs=1e-6)
    assert crossover == pytest.approx(answers[worst][0], rel=1e-6)
    assert margin < min(answer[1] for index, answer in enumerate(answers) if index != worst) - 10


@pytest.mark.parametrize("phases", [WORST_FIRST, WORST_LAST])
def test_worst_crossing_catches_a_factor_of_two_or_a_sign_slip(phases):
    # A return ratio taken twice too large, or with its sign reversed, must not pass as the
    # right one: the first moves the worst margin by several degrees, the second is refused.
    frequency = np.logspace(0, 9.5, 191)
    loop = notched_loop(phases, frequency)
    right, _ = measure.phase_margin(frequency, loop)
    doubled, _ = measure.phase_margin(frequency, 2 * loop)
    halved, _ = measure.phase_margin(frequency, loop / 2)
    assert abs(doubled - right) > 3
    assert abs(halved - right) > 3
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -loop)


def test_margin_past_minus_180_is_negative():
    frequency = np.logspace(0, 9.5, 191)
    phases = [0.0, -100.0, -150.0, -500.0]
    margin, _ = measure.phase_margin(frequency, notched_loop(phases, frequency))
    assert margin == pytest.approx(notched_crossings(phases)[2][1], abs=1e-6)
    assert margin < 0


def test_margin_of_a_loop_above_unity_at_the_end_fails():
    frequency = np.logspace(0, 6.53, 132)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, notched_loop(WORST_FIRST, frequency))


def test_loop_sweep_reports_the_worst_capacitance(tmp_path, capsys):
    frequency = np.logspace(0, 9.5, 191)
    for word, phases in [("10p", WORST_LAST), ("2n", WORST_FIRST), ("100n", [0.0, -90.0, -90.0, -90.0])]:
        loop = notched_loop(phases, frequency)
        np.savetxt(tmp_path / f"loop_{word}.txt", np.column_stack([frequency, loop.real, loop.imag]))
        second = two_pole_loop(1e4, 1e3, 60e6, frequency)
        np.savetxt(tmp_path / f"loop_fb_{word}.txt", np.column_stack([frequency, second.real, second.imag]))
    assert measure.main(["loop_sweep", "--dir", str(tmp_path), "--second", "fb", "--capacitances", "10p,2n,100n"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    worst = min(notched_crossings(WORST_FIRST)[0][1], notched_crossings(WORST_LAST)[2][1])
    assert float(printed["pm_deg"]) == pytest.approx(worst, abs=1e-4)
    assert float(printed["worst_cpin_pf"]) == pytest.approx(2000)
    assert float(printed["pm_fb_deg"]) == pytest.approx(reference_margin(1e4, 1e3, 60e6), abs=0.3)
    assert "pm_cpin_100n_deg" in printed


def test_loop_sweep_cut_short_or_unnamed_fails(tmp_path):
    frequency = np.logspace(0, 9.5, 191)
    for word in ("10p", "20p"):
        loop = notched_loop(WORST_FIRST, frequency)
        np.savetxt(tmp_path / f"loop_{word}.txt", np.column_stack([frequency, loop.real, loop.imag]))
    assert measure.main(["loop_sweep", "--dir", str(tmp_path), "--capacitances", "10p,20p"]) == 0
    assert measure.main(["loop_sweep", "--dir", str(tmp_path), "--capacitances", "10p,20p,50p"]) == 1
    assert measure.main(["loop_sweep", "--dir", str(tmp_path)]) == 1


# start-up settling

def ramp_supply(time):
    return np.clip(time / 10e-6 * 3.3, 0, 3.3)


def test_settle_of_a_first_order_start():
    time = np.linspace(0, 60e-6, 6001)
    start = 3.0 / 3.3 * 10e-6
    current = np.where(time < start, 0.0, 10e-6 * (1 - np.exp(-(time - start) / 2e-6)))
    settle, final, reason = measure.settle_time(time, ramp_supply(time), current)
    assert reason is None
    assert settle == pytest.approx(2e-6 * math.log(100), rel=0.01)
    assert final == pytest.approx(10e-6, rel=1e-3)


def test_settle_takes_the_last_exit_of_an_overshoot():
    time = np.linspace(0, 60e-6, 6001)
    start = 3.0 / 3.3 * 10e-6
    current = np.where(time < start, 0.0,
                       10e-6 * (1 + 0.3 * np.exp(-(time - start) / 5e-6) * (time > start + 1e-6)))
    settle, _, reason = measure.settle_time(time, ramp_supply(time), current)
    assert reason is None
    assert settle == pytest.approx(5e-6 * math.log(30), rel=0.01)


RUN_AFTER_CROSSING = 60e-6 - 3.0 / 3.3 * 10e-6


def test_settle_of_a_dead_bias_is_the_whole_run():
    time = np.linspace(0, 60e-6, 6001)
    leakage = 1e-9 * ramp_supply(time)
    settle, _, reason = measure.settle_time(time, ramp_supply(time), leakage)
    assert "outside" in reason
    assert settle == pytest.approx(RUN_AFTER_CROSSING, rel=1e-3)


def test_settle_of_a_reversed_current_is_the_whole_run():
    time = np.linspace(0, 60e-6, 6001)
    settle, _, reason = measure.settle_time(time, ramp_supply(time), np.full_like(time, -10e-6))
    assert "outside" in reason
    assert settle == pytest.approx(RUN_AFTER_CROSSING, rel=1e-3)


def test_settle_of_an_unsettled_current_is_the_whole_run():
    time = np.linspace(0, 60e-6, 6001)
    current = 10e-6 * (1 + 0.05 * np.sin(2 * math.pi * time / 3e-6))
    settle, _, reason = measure.settle_time(time, ramp_supply(time), current)
    assert "still outside" in reason
    assert settle == pytest.approx(RUN_AFTER_CROSSING, rel=1e-3)


def test_settle_of_a_dead_bias_prints_a_failing_figure(tmp_path, capsys):
    time = np.linspace(0, 60e-6, 6001)
    rows = np.column_stack([time, ramp_supply(time), time, 1e-9 * ramp_supply(time)])
    np.savetxt(tmp_path / "startup.txt", rows)
    assert measure.main(["settle", "--dir", str(tmp_path)]) == 0
    value = float(capsys.readouterr().out.split("settle_us = ")[1].split()[0])
    assert value > 20


def test_settle_without_a_supply_crossing_fails(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    rows = np.column_stack([time, np.full_like(time, 2.5), time, np.full_like(time, 10e-6)])
    np.savetxt(tmp_path / "startup.txt", rows)
    assert measure.main(["settle", "--dir", str(tmp_path)]) == 1


# gain steps

def stepped_tone(gains_db, frequency=138e3, segment=40e-6):
    time = np.arange(0, segment * len(gains_db), 10e-9)
    index = np.minimum((time // segment).astype(int), len(gains_db) - 1)
    source_amplitude = 0.5 / 10 ** (np.array([0, 10, 20, 30])[index] / 20)
    source = source_amplitude * np.sin(2 * math.pi * frequency * time)
    output = source * 10 ** (np.array(gains_db)[index] / 20)
    return time, source, output


def test_step_gains_known_answer():
    time, source, output = stepped_tone([0.2, 10.0, 19.4, 30.9])
    gains = measure.step_gains(time, source, output, 138e3, 40e-6, 20e-6, 4)
    assert gains == pytest.approx([0.2, 10.0, 19.4, 30.9], abs=0.01)


def test_step_gains_inverted_output_keeps_its_magnitude():
    time, source, output = stepped_tone([0, 10, 20, 30])
    gains = measure.step_gains(time, source, -output, 138e3, 40e-6, 20e-6, 4)
    assert gains == pytest.approx([0, 10, 20, 30], abs=0.01)


def test_step_gains_short_run_fails():
    time, source, output = stepped_tone([0, 10, 20])
    with pytest.raises(measure.MeasureError):
        measure.step_gains(time, source, output, 138e3, 40e-6, 20e-6, 4)


def test_worst_step_error_in_both_orders(tmp_path, capsys):
    for gains in ([0.1, 10.0, 20.0, 30.7], [0.7, 10.0, 20.0, 30.1]):
        time, source, output = stepped_tone(gains)
        rows = np.column_stack([time, source, time, output])
        np.savetxt(tmp_path / "function.txt", rows)
        assert measure.main(["function", "--dir", str(tmp_path)]) == 0
        printed = capsys.readouterr().out
        assert "step_err_db = 0.7" in printed


# input files

def test_missing_file_fails(tmp_path):
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "thd.txt").write_text("0 1\n" * 10 + "1e-6 nan?\n")
    assert measure.main(["thd", "--dir", str(tmp_path)]) == 1


def test_wrong_column_count_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("0 1 2\n" * 20)
    assert measure.main(["settle", "--dir", str(tmp_path)]) == 1


def test_loop_second_break_is_printed_apart(tmp_path, capsys):
    frequency = np.logspace(-1, 9.5, 211)
    fast = two_pole_loop(1e4, 1e3, 60e6, frequency)
    slow = two_pole_loop(1e2, 1e1, 1e5, frequency)
    np.savetxt(tmp_path / "loop.txt", np.column_stack([frequency, fast.real, fast.imag]))
    np.savetxt(tmp_path / "loop_fb.txt", np.column_stack([frequency, slow.real, slow.imag]))
    assert measure.main(["loop", "--dir", str(tmp_path), "--second", "fb"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(reference_margin(1e4, 1e3, 60e6), abs=0.3)
    assert float(printed["pm_fb_deg"]) == pytest.approx(reference_margin(1e2, 1e1, 1e5), abs=0.3)


def test_loop_file_round_trip(tmp_path, capsys):
    frequency = np.logspace(1, 9.5, 171)
    loop = two_pole_loop(1e4, 1e3, 60e6, frequency)
    np.savetxt(tmp_path / "loop.txt", np.column_stack([frequency, loop.real, loop.imag]))
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("pm_deg = ")[1].split()[0])
    assert value == pytest.approx(reference_margin(1e4, 1e3, 60e6), abs=0.3)


# wake-up from EN

WAKE_STEP = 5e-9
WAKE_HZ = 138e3


def wake_record(rises=(5e-6,), falls=(), stop=60e-6, bias_tau=0.1e-6, vmid_tau=0.5e-6,
                gain_tau=0.2e-6, bias_final=10e-6, vmid_final=1.65, amplitude=0.5):
    # EN as a share of vlogic, the bias, VMID and a tone whose envelope rises after each rise
    time = np.arange(0, stop, WAKE_STEP)
    enable = np.zeros_like(time)
    bias, vmid, envelope = np.zeros_like(time), np.full_like(time, 2.0), np.zeros_like(time)
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    for index, (edge, level) in enumerate(edges):
        later = time >= edge
        enable[later] = level
        if level:
            since = time[later] - edge
            bias[later] = bias_final * (1 - np.exp(-since / bias_tau))
            vmid[later] = vmid_final + (2.0 - vmid_final) * np.exp(-since / vmid_tau)
            envelope[later] = 1 - np.exp(-since / gain_tau)
        else:
            bias[later] = 0
            envelope[later] = 0
    source = amplitude * np.sin(2 * math.pi * WAKE_HZ * time)
    output = -2 * amplitude * envelope * np.sin(2 * math.pi * WAKE_HZ * time)
    return time, enable, bias, vmid, output, source


def test_envelope_of_a_steady_tone():
    time = np.arange(0, 30e-6, WAKE_STEP)
    signal = 0.3 + 0.5 * np.sin(2 * math.pi * WAKE_HZ * time + 0.7)
    _, amplitude = measure.envelope(time, signal, WAKE_HZ)
    assert np.allclose(amplitude, 0.5, rtol=2e-3)


def test_envelope_refuses_uneven_steps_and_short_runs():
    time = np.concatenate([np.arange(0, 10e-6, 5e-9), np.arange(10e-6, 20e-6, 7e-9)])
    with pytest.raises(measure.MeasureError):
        measure.envelope(time, np.sin(time), WAKE_HZ)
    with pytest.raises(measure.MeasureError):
        measure.envelope(np.arange(0, 3e-6, WAKE_STEP), np.zeros(600), WAKE_HZ)


def test_wake_parts_known_answers():
    # bias enters 1 % at tau ln 100, VMID (0.35 V away from 1.65 V) at tau ln(35),
    # and the gain is read over the period ending at each instant
    entry = measure.wake_times(*wake_record(), WAKE_HZ, 0.5)[0]
    assert entry["bias"] == pytest.approx(0.1e-6 * math.log(100), rel=0.03)
    assert entry["vmid"] == pytest.approx(0.5e-6 * math.log(0.35 / 0.0165), rel=0.03)
    period = 1 / WAKE_HZ
    assert period < entry["gain"] < period + 1.5e-6
    assert entry["wake"] == pytest.approx(entry["gain"])
    assert entry["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_wake_catches_a_vmid_twice_as_slow():
    fast = measure.wake_times(*wake_record(vmid_tau=2e-6), WAKE_HZ, 0.5)[0]
    slow = measure.wake_times(*wake_record(vmid_tau=4e-6), WAKE_HZ, 0.5)[0]
    assert slow["vmid"] == pytest.approx(2 * fast["vmid"], rel=0.03)
    assert slow["wake"] == pytest.approx(slow["vmid"])


def test_wake_takes_each_rise_in_both_orders():
    slow_first = wake_record(rises=(5e-6,), vmid_tau=3e-6)
    entries = measure.wake_times(*slow_first, WAKE_HZ, 0.5)
    assert len(entries) == 1
    time, enable, bias, vmid, output, source = wake_record(rises=(5e-6, 70e-6), falls=(40e-6,), stop=110e-6)
    entries = measure.wake_times(time, enable, bias, vmid, output, source, WAKE_HZ, 0.5)
    assert [round(entry["rise"] * 1e6, 2) for entry in entries] == [5.0, 70.0]
    assert entries[0]["length"] == pytest.approx(35e-6, rel=1e-3)


def test_wake_main_reports_the_slower_rise(tmp_path, capsys):
    # the second rise has the slower VMID in one record and the first in the other
    for first_tau, second_tau in ((1e-6, 3e-6), (3e-6, 1e-6)):
        time, enable, bias, vmid, output, source = wake_record(rises=(5e-6, 60e-6), falls=(40e-6,), stop=100e-6,
                                                               vmid_tau=first_tau)
        _, _, _, vmid_second, _, _ = wake_record(rises=(5e-6, 60e-6), falls=(40e-6,), stop=100e-6,
                                                 vmid_tau=second_tau)
        vmid = np.where(time >= 60e-6, vmid_second, vmid)
        columns = [time, enable, time, bias, time, vmid, time, output, time, source]
        np.savetxt(tmp_path / "wake.txt", np.column_stack(columns))
        assert measure.main(["wake", "--dir", str(tmp_path)]) == 0
        printed = capsys.readouterr().out
        wake = float(printed.split("wake_us = ")[1].split()[0])
        assert wake == pytest.approx(3 * math.log(0.35 / 0.0165), rel=0.03)


def test_wake_dead_bias_gives_a_failing_figure():
    time, enable, bias, vmid, output, source = wake_record(bias_final=0.2e-6)
    entry = measure.wake_times(time, enable, bias, vmid, output, source, WAKE_HZ, 0.5)[0]
    assert entry["reasons"]
    assert entry["wake"] == pytest.approx(55e-6, rel=1e-3)


def test_wake_reversed_bias_meter_fails():
    time, enable, bias, vmid, output, source = wake_record()
    entry = measure.wake_times(time, enable, -bias, vmid, output, source, WAKE_HZ, 0.5)[0]
    assert entry["reasons"] and entry["wake"] == pytest.approx(55e-6, rel=1e-3)


def test_wake_without_a_rise_or_a_tone_fails():
    time, enable, bias, vmid, output, source = wake_record()
    with pytest.raises(measure.MeasureError):
        measure.wake_times(time, np.zeros_like(time), bias, vmid, output, source, WAKE_HZ, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.wake_times(time, enable, bias, vmid, output, np.zeros_like(time), WAKE_HZ, 0.5)


def test_wake_garbled_file_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("0 0 0 1 0 2 0 3 0 4\n" * 20 + "1e-9 0 1e-9 x 1e-9 2 1e-9 3 1e-9 4\n")
    assert measure.main(["wake", "--dir", str(tmp_path)]) == 1
    (tmp_path / "wake.txt").write_text("0 0 0 1\n" * 20)
    assert measure.main(["wake", "--dir", str(tmp_path)]) == 1


# settling after code changes
def code_steps(levels, taus, first=1e-6, spacing=5e-6, step=2e-9):
    # output resting at levels[0], then moving to each next level with its time constant
    time = np.arange(0, first + (len(levels) - 1) * spacing + step / 2, step)
    output = np.full_like(time, levels[0])
    for index, tau in enumerate(taus):
        start = first + index * spacing
        after = time >= start
        output[after] = levels[index + 1] + (levels[index] - levels[index + 1]) * np.exp(-(time[after] - start) / tau)
    return time, output


def test_code_settling_known_answer():
    time, output = code_steps([0.0, 0.1, -0.05], [0.2e-6, 0.1e-6])
    entries = measure.code_settling(time, output, [0, 3, 1], 1e-6, 5e-6)
    assert entries[0]["settle"] == pytest.approx(0.2e-6 * math.log(0.1 / 2e-3), rel=0.02)
    assert entries[1]["settle"] == pytest.approx(0.1e-6 * math.log(0.15 / 2e-3), rel=0.02)
    assert entries[0]["peak"] == pytest.approx(0.1, rel=0.01)
    assert (entries[1]["from"], entries[1]["to"]) == (3, 1)


def test_code_settling_catches_twice_the_time_constant():
    time, output = code_steps([0.0, 0.1], [0.4e-6])
    settle = measure.code_settling(time, output, [0, 1], 1e-6, 5e-6)[0]["settle"]
    assert settle == pytest.approx(0.4e-6 * math.log(0.1 / 2e-3), rel=0.02)


def test_code_settling_unsettled_change_gets_its_segment():
    time, output = code_steps([0.0, 0.1], [0.2e-6])
    output[(time > 5.2e-6) & (time < 5.3e-6)] += 0.01
    entry = measure.code_settling(time, output, [0, 1], 1e-6, 5e-6)[0]
    assert entry["settle"] == 5e-6 and entry["reason"]


@pytest.mark.parametrize("taus, worst", [((0.5e-6, 0.1e-6), "0to2"), ((0.1e-6, 0.5e-6), "2to1")])
def test_code_settle_main_reports_the_slower_change_in_both_orders(tmp_path, capsys, taus, worst):
    time, output = code_steps([0.0, 0.1, -0.05], taus)
    np.savetxt(tmp_path / "code_settle.txt", np.column_stack([time, output]))
    assert measure.main(["code_settle", "--dir", str(tmp_path), "--codes", "0,2,1", "--settle", "1e-6",
                         "--segment", "5e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert f"{printed['code_settle_from']}to{printed['code_settle_to']}" == worst
    assert float(printed["code_settle_us"]) == pytest.approx(0.5 * math.log((0.1 if worst == "0to2" else 0.15) / 2e-3),
                                                             rel=0.02)


@pytest.mark.parametrize("levels, largest, peak", [((0.0, 0.1, -0.05), "2to1", 150), ((0.0, 0.15, 0.05), "0to2", 150),
                                                   ((0.0, -0.02, 0.06), "2to1", 80)])
def test_code_settle_main_reports_the_largest_excursion_in_both_orders(tmp_path, capsys, levels, largest, peak):
    time, output = code_steps(list(levels), (0.2e-6, 0.2e-6))
    np.savetxt(tmp_path / "code_settle.txt", np.column_stack([time, output]))
    assert measure.main(["code_settle", "--dir", str(tmp_path), "--codes", "0,2,1", "--settle", "1e-6",
                         "--segment", "5e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert f"{printed['code_peak_from']}to{printed['code_peak_to']}" == largest
    assert float(printed["code_peak_mv"]) == pytest.approx(peak, rel=0.01)


def test_code_settle_short_or_garbled_run_fails(tmp_path):
    time, output = code_steps([0.0, 0.1], [0.2e-6])
    np.savetxt(tmp_path / "code_settle.txt", np.column_stack([time, output]))
    assert measure.main(["code_settle", "--dir", str(tmp_path), "--codes", "0,2,1", "--settle", "1e-6",
                         "--segment", "5e-6"]) == 1
    (tmp_path / "code_settle.txt").write_text("0 0.1\n1e-9 garbled\n")
    assert measure.main(["code_settle", "--dir", str(tmp_path)]) == 1
    (tmp_path / "code_settle.txt").unlink()
    assert measure.main(["code_settle", "--dir", str(tmp_path)]) == 1
