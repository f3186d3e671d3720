# Tests of the datasheet plot script
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

THD_SWEEP = ("code", (0, 3)), ("frequency", (34500,))


# wrdata files

def test_read_vectors_splits_pairs_on_one_scale():
    scale, (first, second) = plots.read_vectors(CASES / "plot_wrdata_two.txt", 2)
    assert scale[0] == 1e3 and scale[-1] == 10e3
    assert first[2] == pytest.approx(6.0)
    assert second[2] == pytest.approx(-9.0)


def test_read_vectors_wrong_count_fails():
    with pytest.raises(plots.PlotError):
        plots.read_vectors(CASES / "plot_wrdata_two.txt", 1)


def test_read_vectors_scale_drift_fails():
    with pytest.raises(plots.PlotError, match="scale"):
        plots.read_vectors(CASES / "plot_wrdata_drift.txt", 2)


def test_read_vectors_garbled_or_missing_fails():
    with pytest.raises(plots.PlotError):
        plots.read_vectors(CASES / "plot_wrdata_garbled.txt", 2)
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_vectors(CASES / "plot_wrdata_none.txt", 2)


# THD points

def tone(peak, periods=10, frequency=200e3, second=0.0):
    time = np.arange(0, periods * 1000 + 1) / (1000 * frequency)
    signal = peak * np.sin(2 * math.pi * frequency * time) + second * np.cos(4 * math.pi * frequency * time)
    return time, signal


def test_thd_of_known_second_harmonic():
    time, signal = tone(0.5, second=0.005)
    assert plots.thd_of(time, signal, 200e3) == pytest.approx(-40.0, abs=0.05)


def test_thd_of_wrong_level_fails():
    for peak in (0.25, 1.0):
        time, signal = tone(peak)
        with pytest.raises(plots.PlotError, match="fundamental"):
            plots.thd_of(time, signal, 200e3)


def test_thd_of_partial_period_fails():
    time, signal = tone(0.5)
    with pytest.raises(plots.PlotError, match="periods"):
        plots.thd_of(time[:-300], signal[:-300], 200e3)


# noise density

def test_density_at_interpolates_in_log():
    frequency = np.logspace(3, 7, 81)
    density = 1e-6 / np.sqrt(frequency)
    assert plots.density_at(frequency, density, 500e3) == pytest.approx(1e-6 / math.sqrt(500e3), rel=1e-9)
    assert plots.density_at(frequency, 2 * density, 500e3) == pytest.approx(2e-6 / math.sqrt(500e3), rel=1e-9)


def test_density_at_bad_sweeps_fail():
    frequency = np.logspace(3, 7, 81)
    density = 1e-6 / np.sqrt(frequency)
    with pytest.raises(plots.PlotError):
        plots.density_at(frequency[::-1], density[::-1], 500e3)
    with pytest.raises(plots.PlotError):
        plots.density_at(frequency, -density, 500e3)
    with pytest.raises(plots.PlotError, match="outside"):
        plots.density_at(frequency, density, 20e6)


# run folders

def test_corner_of_takes_the_named_corner():
    assert plots.corner_of("ss_cold_code_3.0", plots.CORNERS) == "ss_cold"
    assert plots.corner_of("tt", plots.CORNERS) == "tt"
    assert plots.corner_of("tt_x_code_1", ("tt", "tt_x")) == "tt_x"
    assert plots.corner_of("tt_x_code_1", ("tt_x", "tt")) == "tt_x"
    with pytest.raises(plots.PlotError):
        plots.corner_of("sf_code_1.0", plots.CORNERS)


def test_run_parameters_last_value_wins():
    values = plots.run_parameters(CASES / "plot_runs/plot_thd_sweep/tt_code_3.0_frequency_34500.0/run.sp")
    assert values["code"] == 3.0
    assert values["frequency"] == 34500.0
    assert "amplitude" not in values


def test_collect_runs_keys_by_corner_and_parameters():
    runs = plots.collect_runs(CASES / "plot_runs/plot_thd_sweep", "plot_thd_sweep.txt", ("tt",), ["code", "frequency"])
    assert sorted(runs) == [("tt", 0.0, 34500.0), ("tt", 3.0, 34500.0)]
    assert runs[("tt", 3.0, 34500.0)].parent.name == "tt_code_3.0_frequency_34500.0"


def test_collect_runs_missing_data_fails():
    with pytest.raises(plots.PlotError, match="wrote no"):
        plots.collect_runs(CASES / "plot_runs_missing/plot_thd_sweep", "plot_thd_sweep.txt", ("tt",),
                           ["code", "frequency"])


def test_core_netlist_accepts_only_the_extracted_core():
    extracted = sorted((CASES / "plot_runs/plot_thd_sweep").iterdir())
    schematic = sorted((CASES / "plot_runs_schematic/plot_thd_sweep").iterdir())
    closing = "Not a sign-off. Schematic of pga_inverter, pga_vmid, pga_bias, pga_decoder; runs in x"
    assert plots.core_netlist(closing, extracted) == "extracted pga_core"
    with pytest.raises(plots.PlotError, match="extracted"):
        plots.core_netlist(closing, schematic)
    with pytest.raises(plots.PlotError, match="schematic of pga_core"):
        plots.core_netlist("Schematic of pga_core, pga_bias; runs in x", extracted)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.core_netlist(closing, [CASES / "plot_runs"])


# signoff command

def fake_signoff(monkeypatch, returncode, stdout):
    calls = []

    def run(command, **_):
        calls.append(command)
        return subprocess.CompletedProcess(command, returncode, stdout, "")

    monkeypatch.setattr(plots.subprocess, "run", run)
    return calls


def test_sweep_reads_every_run(monkeypatch):
    calls = fake_signoff(monkeypatch, 0, "Schematic of pga_bias; runs in tests/cases/plot_runs\n")
    command, runs, netlist = plots.sweep("plot_thd_sweep", "plot_thd_sweep.txt", ("tt",), THD_SWEEP)
    assert "--at code=0,3 --at frequency=34500 -j 3" in command
    assert calls[0][:4] == ["signoff", "sim", "doc/plots.toml", "plot_thd_sweep"]
    assert len(runs) == 2 and netlist == "extracted pga_core"


def test_sweep_with_a_run_short_fails(monkeypatch):
    fake_signoff(monkeypatch, 0, "Schematic of pga_bias; runs in tests/cases/plot_runs\n")
    with pytest.raises(plots.PlotError, match="expected 3"):
        plots.sweep("plot_thd_sweep", "plot_thd_sweep.txt", ("tt",), [("code", (0, 1, 3)), ("frequency", (34500,))])


def test_sweep_failed_or_silent_signoff_fails(monkeypatch):
    fake_signoff(monkeypatch, 1, "SIGNOFF ERROR: deck of bench plot_thd_sweep\n")
    with pytest.raises(plots.PlotError, match="exited with 1"):
        plots.sweep("plot_thd_sweep", "plot_thd_sweep.txt", ("tt",), THD_SWEEP)
    fake_signoff(monkeypatch, 0, "")
    with pytest.raises(plots.PlotError, match="no folder"):
        plots.sweep("plot_thd_sweep", "plot_thd_sweep.txt", ("tt",), THD_SWEEP)


def test_missing_signoff_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setattr(plots.shutil, "which", lambda name: None)
    with pytest.raises(SystemExit, match="signoff"):
        plots.check_tools()


def test_number_text_keeps_whole_numbers_whole():
    assert plots.number_text(1.104e6) == "1104000"
    assert plots.number_text(3) == "3"
    assert plots.number_text(34.5e3) == "34500"
    assert plots.number_text(0.25) == "0.25"


def test_capacitance_text_names_the_unit():
    assert plots.capacitance_text(10e-12) == "10 pF"
    assert plots.capacitance_text(1e-9) == "1 nF"
    assert plots.capacitance_text(100e-9) == "100 nF"
    assert plots.capacitance_text(500e-12) == "500 pF"
    with pytest.raises(plots.PlotError, match="below 1 pF"):
        plots.capacitance_text(0.5e-12)


# supply and VMID sweeps

def test_value_at_takes_the_sweep_point():
    frequency = np.array([69e3, 138e3 * (1 + 1e-12), 276e3])
    assert plots.value_at(frequency, np.array([1.0, 2.0, 3.0]), 138e3) == 2.0
    with pytest.raises(plots.PlotError, match="no point"):
        plots.value_at(frequency, np.array([1.0, 2.0, 3.0]), 140e3)


def test_supply_figures_known_answers():
    frequency, curves, spots = plots.supply_figures(CASES / "plot_supply_known.txt")
    assert frequency[0] == pytest.approx(34.5e3)
    assert spots["vdd"] == pytest.approx([61.0, 52.5], abs=1e-4)
    assert spots["vss"] == pytest.approx([75.0, 60.0], abs=1e-4)
    assert spots["vmid_vdd"] == pytest.approx([-14.5, -22.5], abs=1e-4)
    assert spots["vmid_vss"] == pytest.approx([-6.0, -6.1], abs=1e-4)
    assert len(curves["vdd"]) == len(frequency)


def test_supply_figures_bad_sweeps_fail():
    with pytest.raises(plots.PlotError):
        plots.supply_figures(CASES / "plot_supply_garbled.txt")
    with pytest.raises(plots.PlotError, match="no point at 138000"):
        plots.supply_figures(CASES / "plot_supply_off_grid.txt")
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.supply_figures(CASES / "plot_supply_none.txt")
    with pytest.raises(plots.PlotError):
        plots.supply_figures(CASES / "plot_wrdata_two.txt")


def test_vmid_figures_known_answers():
    (frequency, impedance), _, spots, noise = plots.vmid_figures(CASES / "plot_vmid_runs/tt/plot_vmid_impedance.txt")
    assert spots == pytest.approx([2.0, 20.0, 2 * math.sqrt(1000)], rel=1e-5)
    assert noise == pytest.approx(40e-9, rel=1e-5)
    assert len(impedance) == len(frequency)


def test_vmid_figures_without_noise_fail():
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.vmid_figures(CASES / "plot_vmid_runs/no_noise/plot_vmid_impedance.txt")


def test_main_runs_only_the_named_plots(monkeypatch):
    made = []
    monkeypatch.setattr(plots, "check_tools", lambda: None)
    monkeypatch.setattr(plots, "JOBS", 3)
    monkeypatch.setattr(plots, "PLOTS", {"supply": lambda: made.append(("supply", plots.JOBS)),
                                         "vmid": lambda: made.append(("vmid", plots.JOBS))})
    plots.main(["--jobs", "2", "vmid"])
    assert made == [("vmid", 2)]
    with pytest.raises(SystemExit):
        plots.main(["nonexistent"])
    assert made == [("vmid", 2)]
