# Tests of the Verilog-A model against its own parameters
import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CARD = """.model pga rx_pga
+ gain0=0.5 gain1=1.6 gain2=5.1 gain3=17.25
+ pole0=22e6 pole1=15e6 pole2=8e6 pole3=2.9e6
+ rin0=13e3 rin1=7.4e3 rin2=3.2e3 rin3=1.07e3
+ vos3=1e-3 white3=1e-16 flicker3=1e-11
+ k2_2=-2e-3 k3_2=16e-3 d2_1=16e-3
+ inverter_gain=1 inverter_pole=1e12
+ headroom_high=0.1 headroom_low=0.05 inverter_headroom_high=0.1 inverter_headroom_low=0.05
+ vmid_ratio=0.5 tap_pole=1e12 rvmid=10 iq=2.7e-3
"""

# The stage's terms reach OUTP minus OUTN through an ideal inverter as k2/2, k3/4 and d2/2.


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


def run(folder, g1, g2, control, source="dc 0 ac 1", card="", extra="", supply="3.3", enable="3.3"):
    deck = f"""* model test
{CARD}{card}
{extra}
vdd vdd 0 {supply}
vg1 g1 0 {g1}
vg2 g2 0 {g2}
ven end 0 {enable}
ren end en 1k
vsrc src vmid {source}
rsrc src in 100 noisy=0
cvmid vmid 0 10p
ndut vdd 0 in vmid outp outn g1 g2 en pga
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


# VMID, supply, inverter and tap switch

def test_vmid_sags_past_its_source_limit(osdi):
    card = "+ vmid_source=50e-6 vmid_sink=1 vmid_knee=1e-6 vmid_rlimit=1e4\n"
    levels = []
    for load in ("40u", "60u"):
        log = run(osdi, 0, 0, "op\necho \"vmid = $&v(vmid)\"", card=card, extra=f"iload vmid 0 dc {load}")
        levels.append(value(log, "vmid"))
    assert levels[0] == pytest.approx(1.65 - 40e-6 * 10, abs=2e-3)
    assert levels[1] == pytest.approx(1.65 - 10e-6 * 1e4, abs=0.01)


def test_vmid_sinks_up_to_its_own_limit(osdi):
    card = "+ vmid_source=1 vmid_sink=80e-6 vmid_knee=1e-6 vmid_rlimit=1e4\n"
    log = run(osdi, 0, 0, "op\necho \"vmid = $&v(vmid)\"", card=card, extra="iload 0 vmid dc 100u")
    assert value(log, "vmid") == pytest.approx(1.65 + 20e-6 * 1e4, abs=0.01)


def test_supply_path_sign_and_size(osdi):
    # 0.01 s from VDD and -0.1 s from VMID, with half of VDD on VMID: -0.004 j at 100 kHz
    card = "+ supply_first3=0.01 vmid_first3=-0.1\n"
    log = run(osdi, 3.3, 3.3, "ac lin 1 100k 100k\nlet h = (v(outp)-v(outn))/v(vdd)\n"
              "let re = real(h)\nlet im = imag(h)\necho \"re = $&re\"\necho \"im = $&im\"",
              source="dc 0 ac 0", card=card, supply="dc 3.3 ac 1")
    assert value(log, "im") == pytest.approx(-0.004, rel=0.02)
    assert abs(value(log, "re")) < 1e-4


def test_vmid_follows_vdd_through_the_tap_filter(osdi):
    card = "+ tap_pole=60e3\n"
    log = run(osdi, 0, 0, "ac lin 1 60k 60k\nlet h = mag(v(vmid)/v(vdd))\necho \"h = $&h\"",
              source="dc 0 ac 0", card=card, supply="dc 3.3 ac 1")
    assert value(log, "h") == pytest.approx(0.5 / math.sqrt(2), rel=0.01)


def test_outn_lags_outp_by_the_inverter_pole(osdi):
    card = "+ inverter_pole=1e6\n"
    log = run(osdi, 3.3, 3.3, "ac lin 1 1meg 1meg\nlet h = -v(outn)/v(outp)\nlet m = mag(h)\n"
              "let p = 180 * cph(h) / pi\necho \"m = $&m\"\necho \"p = $&p\"", card=card)
    assert value(log, "m") == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert value(log, "p") == pytest.approx(-45, abs=1)


def test_inverter_even_order_cancels_the_stage(osdi):
    # An inverter term of twice the stage's cancels HD2 between the outputs, as 2 k2 - k2i = 0.
    import numpy as np
    amplitude = 0.5 / (10.2 * 3200 / 3300)
    card = "+ k3_2=0 inverter_k2=-4e-3\n"
    run(osdi, 3.3, 0, "tran 5n 25u 0 5n\nlinearize v(outp) v(outn)\nlet d = v(outp)-v(outn)\n"
        "wrdata wave.txt d", source=f"dc 0 sin(0 {amplitude} 200k)", card=card)
    data = np.loadtxt(osdi / "wave.txt")
    keep = data[:, 0] >= 5e-6
    time, signal = data[keep, 0], data[keep, 1]
    columns = [np.ones_like(time)]
    for k in (1, 2):
        columns += [np.cos(2 * math.pi * k * 200e3 * time), np.sin(2 * math.pi * k * 200e3 * time)]
    c, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    assert math.hypot(c[3], c[4]) / math.hypot(c[1], c[2]) < 1e-3 * 0.5 / 2 / 20


def test_tap_switch_raises_the_drive_below_vss(osdi):
    # Drawn from SUM, the switch's current raises the stage's drive, so OUTP runs into its swing
    # sooner than the straight line would take it, and only on the negative side of the pin.
    card = "+ tap_share0=0.918 junction_current=6e-11 junction_slope=0.04 junction_channel=1\n"
    control = ("dc vsrc -2.6 2.6 0.02\nlet p = v(outp) - v(vmid)\n"
               "meas dc low find p at=-2.4\nmeas dc mid find p at=-1.0\nmeas dc high find p at=2.4\n"
               "echo \"low = $&low\"\necho \"mid = $&mid\"\necho \"high = $&high\"")
    freed = run(osdi, 0, 0, control, card=card.replace("junction_current=6e-11", "junction_current=0"))
    log = run(osdi, 0, 0, control, card=card)
    divider = 13e3 / 13.1e3
    assert value(freed, "low") == pytest.approx(0.5 * 2.4 * divider, rel=0.01)
    assert value(log, "mid") == pytest.approx(0.5 * 1.0 * divider, rel=0.01)
    assert value(log, "low") > 1.1 * value(freed, "low")
    assert value(log, "high") == pytest.approx(value(freed, "high"), rel=0.01)


def test_source_current_returns_through_vmid(osdi):
    # 1 V on the 0 dB step draws 1/13.1k = 76 uA from VMID, 26 uA past a 50 uA limit, so VMID
    # sags by 10 kohm times that. A source current that closed inside the model would leave VMID still.
    card = "+ vmid_source=50e-6 vmid_sink=1 vmid_knee=1e-6 vmid_rlimit=1e4\n"
    log = run(osdi, 0, 0, "op\necho \"vmid = $&v(vmid)\"", card=card, source="dc 1.0")
    assert value(log, "vmid") == pytest.approx(1.65 - (1.0 / 13.1e3 - 50e-6) * 1e4, abs=0.02)


# power-down and wake-up

POWER = "+ off_current=40e-9 bias_delay=3e-6 bias_tau=0.3e-6 tap_tau=2e-6 pulldown_current=1e-6\n"


def test_off_current_with_en_low(osdi):
    control = "op\nlet i = -i(vdd)\nlet g = -i(vg1)\necho \"idd = $&i\"\necho \"ig1 = $&g\""
    log = run(osdi, 3.3, 0, control, card=POWER, enable="0")
    assert value(log, "idd") == pytest.approx(40e-9, rel=0.03)
    assert abs(value(log, "ig1")) < 1e-11


def test_gain_collapses_with_en_low(osdi):
    control = "ac lin 1 138k 138k\nlet g = mag((v(outp)-v(outn))/(v(src)-v(vmid)))\necho \"gain = $&g\""
    on = value(run(osdi, 0, 0, control, card=POWER), "gain")
    off = value(run(osdi, 0, 0, control, card=POWER, enable="0"), "gain")
    assert on == pytest.approx(13e3 / 13.1e3, rel=0.01)
    assert off < 1e-4 * on


def test_outputs_and_vmid_let_go_with_en_low(osdi):
    # 1 Mohm from each pin to a level of its own moves the pin only when the model lets go of it
    extra = "rhold_m vmid hold_m 1meg\nvhold_m hold_m 0 1.0\nrhold_p outp hold_p 1meg\nvhold_p hold_p 0 0.5\n"
    control = "op\necho \"vmid = $&v(vmid)\"\necho \"outp = $&v(outp)\""
    on = run(osdi, 0, 0, control, card=POWER, extra=extra)
    off = run(osdi, 0, 0, control, card=POWER, extra=extra, enable="0")
    assert value(on, "vmid") == pytest.approx(1.65, abs=1e-3)
    assert value(on, "outp") == pytest.approx(1.65, abs=1e-2)
    assert value(off, "vmid") == pytest.approx(1.0, abs=1e-3)
    assert value(off, "outp") == pytest.approx(0.5, abs=1e-3)


def test_pulldowns_and_their_release(osdi):
    control = "op\nlet e = -i(ven)\nlet g = -i(vg1)\necho \"ien = $&e\"\necho \"ig1 = $&g\""
    on = run(osdi, 3.3, 0, control, card=POWER)
    off = run(osdi, 3.3, 0, control, card=POWER, enable="0")
    assert value(on, "ien") == pytest.approx(1e-6 * math.tanh(3.3 / 1.4), rel=0.01)
    assert value(on, "ig1") == pytest.approx(1e-6 * math.tanh(3.3 / 1.4), rel=0.01)
    assert abs(value(off, "ig1")) < 1e-11


def wake_run(osdi, card, source):
    run(osdi, 0, 0, "tran 10n 30u 0 10n\nlet d = v(outp)-v(outn)\nwrdata wake.txt v(vmid) d",
        source=source, card=card, enable="pwl(0 0 1u 0 1.001u 3.3)")
    data = np.loadtxt(osdi / "wake.txt")
    return data[:, 0] - 1.0005e-6, data[:, 1], data[:, 3]


def last_exit(time, signal, band):
    outside = np.nonzero(np.abs(signal - signal[-1]) > band * abs(signal[-1]))[0]
    return time[outside[-1] + 1]


def test_vmid_wakes_with_its_tap(osdi):
    # the tap from VSS: 1 % at tap_tau ln 100
    for tau in (2e-6, 4e-6):
        time, vmid, _ = wake_run(osdi, POWER.replace("tap_tau=2e-6", f"tap_tau={tau}"), "dc 0")
        assert vmid[time < 0].max() < 0.01
        assert last_exit(time, vmid, 0.01) == pytest.approx(tau * math.log(100), rel=0.03)


def test_gain_wakes_after_the_bias(osdi):
    # The stage's gain follows the bias, half of it near bias_delay + bias_tau ln 2. The start's
    # step is 0.05 of the timer's swing wide, so that the operating point converges at every
    # corner, and that puts the half point about 5 % later.
    time, _, output = wake_run(osdi, POWER, "dc 0.1")
    assert abs(output[time < 0]).max() < 1e-3
    assert output[-1] == pytest.approx(-0.1 * 13e3 / 13.1e3, rel=0.01)
    half = time[np.argmax(np.abs(output) > 0.5 * abs(output[-1]))]
    assert half == pytest.approx(3e-6 + 0.3e-6 * math.log(2), rel=0.07)
