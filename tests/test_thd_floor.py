# THD bench floor: the bench's step and tolerances on a linear network
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def bench_settings(bench):
    deck = (ROOT / "benches" / bench).read_text()
    options = re.findall(r"^\.options .*$", deck, re.M)
    tran = re.findall(r"^\.tran .*$", deck, re.M)
    config = (ROOT / "signoff" / "pga.toml").read_text()
    shared = re.findall(r'^options = "(.*)"$', config, re.M)
    assert len(tran) == 1, "the THD bench must hold exactly one .tran line"
    assert len(shared) == 1, "signoff/pga.toml must hold one [spice] options line"
    return "\n".join(options + [f".options {shared[0]}"]), tran[0]


# each THD bench, its tone and the floor its rows need
BENCHES = [("thd.sp", 200e3, -80), ("thd_550k.sp", 550e3, -85)]


@pytest.mark.parametrize("bench, tone, floor", BENCHES)
def test_thd_bench_floor(tmp_path, bench, tone, floor):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    options, tran = bench_settings(bench)
    deck = (ROOT / "tests" / "cases" / "thd_floor.sp").read_text()
    deck = deck.replace("@OPTIONS@", options).replace("@TRAN@", tran).replace("@TONE@", f"{tone:g}")
    (tmp_path / "floor.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running ngspice with {tran}", flush=True)
    result = subprocess.run(["ngspice", "-b", "floor.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    measured = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "thd", "--dir", str(tmp_path),
                               "--frequency", f"{tone:g}"], capture_output=True, text=True)
    assert measured.returncode == 0, measured.stderr
    value = float(measured.stdout.split("thd_db = ")[1].split()[0])
    print(f"{bench}: floor {value:.1f} dBc", flush=True)
    assert value < floor
