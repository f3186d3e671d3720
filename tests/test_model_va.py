# Tests of the Verilog-A model against its own parameters
import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CARD = """.model pga rx_pga
+ gain0=1.0 gain1=3.2 gain2=10.2 gain3=34.5
+ pole0=22e6 pole1=15e6 pole2=8e6 pole3=2.9e6
+ rin0=13e3 rin1=7.4e3 rin2=3.2e3 rin3=1.07e3
+ vos3=2e-3 white3=1e-16 flicker3=1e-11
+ k2_2=-1e-3 k3_2=4e-3 d2_1=8e-3
+ headroom_high=0.1 headroom_low=0.05 vmid_ratio=0.5 rvmid=10 iq=2.7e-3
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    folder = tmp_path_factory.mktemp("model")
    print("test: compiling model/rx_pga.va", flush=True)
    subprocess.run(["openvaf", str(ROOT / "model" / "rx_pga.va"), "-o", str(folder / "rx_pga.osdi")],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'rx_pga.osdi'}\n")
    return folder


def run(folder, g1, g2, control, source="dc 0 ac 1"):
    deck = f"""* model test
{CARD}
vdd vdd 0 3.3
vg1 g1 0 {g1}
vg2 g2 0 {g2}
vsrc src vmid {source}
rsrc src in 100 noisy=0
cvmid vmid 0 10p
ndut vdd 0 in vmid outp outn g1 g2 pga
cp outp 0 2p
cn outn 0 2p
.control
{control}
.endc
.end
"""
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def value(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    assert len(found) == 1, log[-2000:]
    return float(found[0])


def test_gain_of_each_code(osdi):
    for code, (gain, ohm) in enumerate([(1.0, 13e3), (3.2, 7.4e3), (10.2, 3.2e3), (34.5, 1.07e3)]):
        log = run(osdi, 3.3 * (code // 2), 3.3 * (code % 2),
                  "ac lin 1 1k 1k\nlet g = db((v(outp)-v(outn))/(v(src)-v(vmid)))\necho \"gain = $&g\"")
        assert value(log, "gain") == pytest.approx(20 * math.log10(gain * ohm / (ohm + 100)), abs=0.005)


def test_output_inverts(osdi):
    log = run(osdi, 3.3, 3.3, "ac lin 1 1k 1k\nlet p = real((v(outp)-v(outn))/(v(src)-v(vmid)))\necho \"re = $&p\"")
    assert value(log, "re") < -30


def test_pole_of_the_30db_step(osdi):
    log = run(osdi, 3.3, 3.3, "ac lin 1 2.9meg 2.9meg\nlet g = db((v(outp)-v(outn))/(v(src)-v(vmid)))\n"
              "echo \"gain = $&g\"")
    assert value(log, "gain") == pytest.approx(20 * math.log10(34.5 * 1070 / 1170) - 3.01, abs=0.02)


def test_offset_and_vmid(osdi):
    log = run(osdi, 3.3, 3.3, "op\nlet d = v(outp)-v(outn)\necho \"offset = $&d\"\necho \"vmid = $&v(vmid)\"")
    assert value(log, "offset") == pytest.approx(2e-3, rel=0.01)
    assert value(log, "vmid") == pytest.approx(1.65, abs=1e-3)


def test_noise_at_the_pin(osdi):
    log = run(osdi, 3.3, 3.3, "noise v(outp,outn) vsrc lin 2 10k 1meg\nsetplot noise1\n"
              "let low = inoise_spectrum[0]\nlet high = inoise_spectrum[1]\n"
              "echo \"low = $&low\"\necho \"high = $&high\"")
    share = 1170 / 1070
    assert value(log, "high") == pytest.approx(math.sqrt(1e-16 + 1e-11 / 1e6) * share, rel=0.02)
    assert value(log, "low") == pytest.approx(math.sqrt(1e-16 + 1e-11 / 1e4) * share, rel=0.02)


def test_distortion_of_the_20db_step(osdi):
    # 0.5 V peak between the outputs: HD2 = k2 A/2 and HD3 = k3 A^2/4
    amplitude = 0.5 / (10.2 * 3200 / 3300)
    log = run(osdi, 3.3, 0, "tran 5n 25u 0 5n\nlinearize v(outp) v(outn)\nlet d = v(outp)-v(outn)\n"
              "wrdata wave.txt d", source=f"dc 0 sin(0 {amplitude} 200k)")
    data = [[float(word) for word in line.split()] for line in (osdi / "wave.txt").read_text().splitlines()]
    time = [row[0] for row in data]
    signal = [row[1] for row in data]
    import numpy as np
    start = np.searchsorted(time, 5e-6)
    time, signal = np.array(time[start:]), np.array(signal[start:])
    columns = [np.ones_like(time)]
    for k in (1, 2, 3):
        columns += [np.cos(2 * math.pi * k * 200e3 * time), np.sin(2 * math.pi * k * 200e3 * time)]
    c, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    first, second, third = (math.hypot(c[2 * k - 1], c[2 * k]) for k in (1, 2, 3))
    assert second / first == pytest.approx(1e-3 * 0.5 / 2, rel=0.05)
    assert third / first == pytest.approx(4e-3 * 0.25 / 4, rel=0.05)


def test_clips_short_of_the_rails(osdi):
    log = run(osdi, 3.3, 3.3, "dc vsrc -0.5 0.5 0.01\nlet top = maximum(v(outp))\nlet bottom = minimum(v(outp))\n"
              "echo \"top = $&top\"\necho \"bottom = $&bottom\"")
    assert value(log, "top") == pytest.approx(3.2, abs=0.02)
    assert value(log, "bottom") == pytest.approx(0.05, abs=0.02)


def test_supply_current(osdi):
    log = run(osdi, 0, 0, "op\nlet i = -i(vdd)\necho \"idd = $&i\"")
    assert value(log, "idd") == pytest.approx(2.7e-3, rel=0.01)


def test_second_order_term_on_the_rate_grows_with_frequency(osdi):
    # On the 10 dB step only d2 is set, so HD2 = d2 A (f/1.104 MHz)^2 / 2.
    import numpy as np
    levels = []
    for frequency in (276e3, 1.104e6):
        amplitude = 0.5 / (3.2 * 7400 / 7500)
        run(osdi, 0, 3.3, f"tran 1n {6 / frequency} 0 1n\nlinearize v(outp) v(outn)\nlet d = v(outp)-v(outn)\n"
            "wrdata wave.txt d", source=f"dc 0 sin(0 {amplitude} {frequency})")
        data = np.loadtxt(osdi / "wave.txt")
        keep = data[:, 0] >= 1 / frequency
        time, signal = data[keep, 0], data[keep, 1]
        columns = [np.ones_like(time)]
        for k in (1, 2):
            columns += [np.cos(2 * math.pi * k * frequency * time), np.sin(2 * math.pi * k * frequency * time)]
        c, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
        levels.append(math.hypot(c[3], c[4]) / math.hypot(c[1], c[2]))
    assert levels[1] == pytest.approx(8e-3 * 0.5 / 2, rel=0.05)
    assert levels[0] == pytest.approx(8e-3 * 0.5 / 2 / 16, rel=0.05)
