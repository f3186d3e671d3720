# Tests of the model spectra measurements
import json
import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import multitone as mt  # noqa: E402
import spectra  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 1 / mt.SAMPLE_RATE


def record(periods=2):
    return np.arange(periods * mt.SAMPLES_PER_SYMBOL) * STEP


# multitone and missing-tone power ratio

def test_plan_leaves_the_empty_bins_out():
    bins, phases = mt.tone_plan(7)
    assert bins[0] == mt.FIRST_BIN and bins[-1] == mt.LAST_BIN
    assert len(bins) == mt.LAST_BIN - mt.FIRST_BIN + 1 - len(mt.EMPTY_BINS)
    assert not set(mt.EMPTY_BINS) & set(bins.tolist())
    assert np.array_equal(phases, mt.tone_plan(7)[1])


def test_mtpr_recovers_a_known_empty_bin_level():
    time = record()
    bins, phases = mt.tone_plan(3)
    signal = mt.multitone(time, bins, phases, 0.01)
    # One empty bin holds a tone 60 dB below the loaded ones, another 40 dB below
    signal += mt.multitone(time, [64], [0.3], 1e-5) + mt.multitone(time, [192], [1.1], 1e-4)
    ratios = mt.mtpr_db(signal, 2, bins, mt.EMPTY_BINS)
    assert ratios[64] == pytest.approx(60.0, abs=0.01)
    assert ratios[192] == pytest.approx(40.0, abs=0.01)
    assert ratios[128] > 200


def test_mtpr_uses_the_neighbouring_tones():
    time = record()
    bins, phases = mt.tone_plan(3)
    levels = np.where(bins < 128, 0.02, 0.01)
    signal = mt.multitone(time, bins, phases, levels) + mt.multitone(time, [128], [0.0], 1e-5)
    # neighbours at 0.02 and 0.01: mean power 2.5e-4 against 5e-11
    expected = 10 * math.log10((0.02 ** 2 + 0.01 ** 2) / 2 / 1e-5 ** 2)
    assert mt.mtpr_db(signal, 2, bins, [128])[128] == pytest.approx(expected, abs=0.01)


def test_mtpr_needs_tones_on_both_sides():
    bins, phases = mt.tone_plan(3)
    signal = mt.multitone(record(), bins, phases, 0.01)
    with pytest.raises(mt.MeasureError):
        mt.mtpr_db(signal, 2, bins, [4])


# THD

def test_thd_of_known_harmonics():
    cycles = 6
    time = np.arange(1024) / 1024
    signal = (0.5 * np.cos(2 * math.pi * cycles * time) + 5e-4 * np.cos(4 * math.pi * cycles * time + 1)
              + 1e-3 * np.sin(6 * math.pi * cycles * time))
    expected = 10 * math.log10((5e-4 ** 2 + 1e-3 ** 2) / 0.5 ** 2)
    assert mt.thd_db(signal, cycles) == pytest.approx(expected, abs=0.01)
    assert mt.fundamental(signal, cycles) == pytest.approx(0.5, rel=1e-9)


def test_thd_ignores_offset():
    time = np.arange(1024) / 1024
    signal = 1.65 + 0.5 * np.cos(2 * math.pi * 8 * time)
    assert mt.thd_db(signal, 8) < -200


def test_thd_needs_whole_cycles():
    time = np.arange(1024) / 1024
    with pytest.raises(mt.MeasureError):
        mt.thd_db(np.cos(2 * math.pi * 8 * time), 7.5)


def test_thd_rejects_nan():
    signal = np.cos(2 * math.pi * 8 * np.arange(1024) / 1024)
    signal[100] = np.nan
    with pytest.raises(mt.MeasureError):
        mt.thd_db(signal, 8)


def test_polynomial_thd_matches_the_spectrum():
    k2, k3, peak = 2e-3, 5e-3, 0.5
    time = np.arange(1024) / 1024
    u = peak * np.cos(2 * math.pi * 4 * time)
    signal = u + k2 * u ** 2 + k3 * u ** 3
    assert mt.polynomial_thd_db(k2, k3, peak) == pytest.approx(mt.thd_db(signal, 4), abs=1e-6)
    # second harmonic alone: k2 peak / 2 against the fundamental
    assert mt.polynomial_thd_db(1e-2, 0, 0.5) == pytest.approx(20 * math.log10(2.5e-3), abs=1e-9)


def test_level_crossing_interpolates_in_log_level():
    assert mt.level_crossing([1, 10], [-60, -20], -40) == pytest.approx(10 ** 0.5)
    assert mt.level_crossing([1, 2, 4], [-80, -70, -60], -40) is None


# noise synthesis

@pytest.mark.parametrize("white, flicker", [(1e-16, 0.0), (4e-16, 0.0), (0.0, 1e-13)])
def test_noise_density_meets_its_target(white, flicker):
    count = 16384
    noise = mt.noise_record(white, flicker, count, STEP, seed=11)
    frequency, density = mt.noise_density(noise, STEP)
    band = slice(100, 8000)
    target = white + flicker / frequency[band]
    assert np.mean(density[band] / target) == pytest.approx(1.0, abs=0.04)


def test_noise_white_total_power():
    count = 16384
    noise = mt.noise_record(1e-16, 0.0, count, STEP, seed=5)
    # white over 1/(N step) .. fs/2 less one bin at each end
    expected = 1e-16 * (count / 2 - 1) / (count * STEP)
    assert np.mean(noise ** 2) == pytest.approx(expected, rel=0.04)


def test_noise_repeats_with_its_seed():
    first = mt.noise_record(1e-16, 1e-13, 4096, STEP, seed=3)
    assert np.array_equal(first, mt.noise_record(1e-16, 1e-13, 4096, STEP, seed=3))
    assert not np.array_equal(first, mt.noise_record(1e-16, 1e-13, 4096, STEP, seed=4))


def test_noise_rejects_a_negative_density():
    with pytest.raises(mt.MeasureError):
        mt.noise_record(-1e-16, 0.0, 4096, STEP, seed=1)


# worst corner

def test_worst_corner_in_both_orders():
    assert mt.worst_corner({"tt": -72.0, "ss_cold": -65.0, "ff_hot": -70.0}) == "ss_cold"
    assert mt.worst_corner({"tt": -72.0, "ss_cold": -70.0, "ff_hot": -65.0}) == "ff_hot"
    assert mt.worst_corner({"ff_hot": -65.0, "ss_cold": -70.0}) == "ff_hot"


def test_worst_corner_rejects_nan_and_nothing():
    with pytest.raises(mt.MeasureError):
        mt.worst_corner({"tt": -72.0, "ss_cold": math.nan})
    with pytest.raises(mt.MeasureError):
        mt.worst_corner({})


# ngspice output

def test_grid_read_from_simulator_points():
    step = 1e-8
    time = np.sort(np.concatenate([np.arange(40) * step, np.arange(39) * step + 0.37 * step]))
    values = np.sin(time * 1e6)
    samples = mt.sample_on_grid(time, values, 5 * step, step, 30)
    assert np.allclose(samples, np.sin((5 + np.arange(30)) * step * 1e6))


def test_grid_point_missed_fails():
    step = 1e-8
    time = np.arange(40) * step + 0.2 * step
    with pytest.raises(mt.MeasureError):
        mt.sample_on_grid(time, np.zeros(40), 5 * step, step, 30)


def test_short_output_fails():
    step = 1e-8
    time = np.arange(20) * step
    with pytest.raises(mt.MeasureError):
        mt.sample_on_grid(time, np.zeros(20), 5 * step, step, 30)


def test_garbled_output_fails():
    with pytest.raises(mt.MeasureError):
        mt.read_columns(CASES / "spectra_garbled.txt", 2)


def test_missing_output_fails(tmp_path):
    with pytest.raises(mt.MeasureError):
        mt.read_columns(tmp_path / "out.txt", 2)


def test_nan_output_fails():
    with pytest.raises(mt.MeasureError):
        mt.read_columns(CASES / "spectra_nan.txt", 2)


# model parameters from a run folder

def corner_folder(tmp_path, name="tt"):
    folder = tmp_path / f"model_{name}"
    shutil.copytree(CASES / "spectra_model_tt", folder)
    return folder


def test_corner_reads_its_run_folder(tmp_path):
    corner = spectra.Corner("tt", corner_folder(tmp_path))
    assert corner.value("gain", 2) == pytest.approx(5.0)
    assert corner.vlogic == pytest.approx(3.3)
    assert corner.clip_peak(2) == pytest.approx(2 * (1.65 - 0.3))
    # 20 dB step at low frequency: the stage's 5 doubled by the inverter, through the 3k to 100 ohm divider
    assert abs(corner.response(2, 1.0)) == pytest.approx(10 * 3000 / 3100, rel=1e-6)


def test_corner_without_parameter_file_fails(tmp_path):
    folder = corner_folder(tmp_path)
    (folder / "spec" / "model" / "tt" / "model_params.json").unlink()
    with pytest.raises(spectra.Failure, match="model_params.json"):
        spectra.Corner("tt", folder)


def test_corner_with_a_missing_parameter_fails(tmp_path):
    folder = corner_folder(tmp_path)
    path = folder / "spec" / "model" / "tt" / "model_params.json"
    record = json.loads(path.read_text())
    del record["params"]["k3_2"]
    path.write_text(json.dumps(record))
    with pytest.raises(spectra.Failure, match="k3_2"):
        spectra.Corner("tt", folder)


def test_corner_with_a_card_that_disagrees_fails(tmp_path):
    folder = corner_folder(tmp_path)
    card = folder / "spec" / "model" / "tt" / "rx_pga_model.spice"
    card.write_text(card.read_text().replace("gain2=5", "gain2=7"))
    with pytest.raises(spectra.Failure, match="gain2"):
        spectra.Corner("tt", folder)


def test_spiceinit_loads_one_copy_of_the_model(tmp_path):
    folder = corner_folder(tmp_path)
    init = folder / "spice" / ".spiceinit"
    init.write_text(init.read_text() + "osdi '/elsewhere/build/rx_pga.osdi'\n")
    text = spectra.spiceinit(spectra.Corner("tt", folder), "/here/rx_pga.osdi")
    assert [line for line in text.splitlines() if "rx_pga.osdi" in line] == ["osdi /here/rx_pga.osdi"]
    assert "set num_threads=1" in text.splitlines()


# ngspice runs

def ngspice_needed():
    for tool in ("ngspice", "openvaf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def divider_deck(control):
    return ("* divider\n"
            ".include sources.spice\n"
            "vmid vmid 0 dc 0\n"
            "r1 src out 1k\n"
            "r2 out 0 1k\n"
            f".control\n{control}\n.endc\n.end\n")


def test_run_reads_its_grid(tmp_path):
    ngspice_needed()
    wave = np.sin(2 * math.pi * np.arange(41) / 16)
    control = f"tran {STEP:.12e} {40 * STEP:.12e} 0 {STEP:.12e}\nlet vdiff = v(out)\nwrdata out.txt vdiff"
    run = spectra.Run(tmp_path / "run", divider_deck(control), spectra.sources(wave, None),
                      "set num_threads=1\n", 8, 32, "divider").execute()
    assert np.allclose(run.samples, wave[8:40] / 2, atol=1e-6)
    assert run.cpu > 0


def test_run_without_output_fails(tmp_path):
    ngspice_needed()
    control = f"tran {STEP:.12e} {40 * STEP:.12e} 0 {STEP:.12e}"
    run = spectra.Run(tmp_path / "run", divider_deck(control), spectra.sources(np.zeros(41), None),
                      "set num_threads=1\n", 8, 32, "divider")
    with pytest.raises(spectra.Failure, match="out.txt"):
        run.execute()


def test_run_with_an_ngspice_error_fails(tmp_path):
    ngspice_needed()
    control = f"tran {STEP:.12e} {40 * STEP:.12e} 0 {STEP:.12e}\nwrdata out.txt v(nowhere)"
    run = spectra.Run(tmp_path / "run", divider_deck(control), spectra.sources(np.zeros(41), None),
                      "set num_threads=1\n", 8, 32, "divider")
    with pytest.raises(spectra.Failure):
        run.execute()


def test_model_tone_meets_its_output_level(tmp_path):
    # 20 dB step of the case card: 1 Vpp differential out, THD from k2/2 and k3/4 through the inverter
    ngspice_needed()
    osdi = spectra.compile_model(tmp_path / "rx_pga.osdi")
    corner = spectra.Corner("tt", corner_folder(tmp_path))
    frequency = 48 * mt.GRID_HZ
    samples = spectra.THD_SAMPLES
    wave = spectra.tone_source(corner, 2, frequency, spectra.PEAK_V, samples, STEP)
    deck = spectra.model_deck(corner, 2, (spectra.SHORT_SETTLE + samples) * STEP, "tone")
    run = spectra.Run(tmp_path / "run", deck, spectra.sources(wave, None), spectra.spiceinit(corner, osdi),
                      spectra.SHORT_SETTLE, samples, "model tone").execute()
    assert mt.fundamental(run.samples, 6) == pytest.approx(spectra.PEAK_V, rel=2e-3)
    assert mt.thd_db(run.samples, 6) == pytest.approx(mt.polynomial_thd_db(1e-3, 1e-3, 0.5), abs=0.1)
