import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alosizer import benches, measure
from alosizer.kit import KitError, load_kit
from alosizer.spice import SimulationError, run

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "behavioural_integrator.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
SUPPLY = 1.8


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def standin(**values):
    """The stand-in's text with some of its default parameters replaced."""
    text = STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value!r}", text, count=1)
        assert count == 1, name
    return text


def simulate(kit, folder, name, model=None, **options):
    """Run one rendered bench on the stand-in; return the figures printed and the run folder."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "standin.sp").write_text(model if model is not None else standin())
    title, _, body = benches.render_text(kit, name, **options).partition("\n")
    deck = f"{title}\n.param vdd={SUPPLY}\n.include {folder / 'standin.sp'}\n{body}"
    output, _ = run(kit, folder, deck, name=name)
    figures = {}
    for line in output.splitlines():
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures, folder


def post(folder, measure_name):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "alosizer.measure", measure_name], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def swing_of_tanh(vsat):
    # the gain of a tanh, sech^2, falls 6 dB where tanh^2 = 1 - 10^(-6/20)
    return 2 * vsat * math.sqrt(1 - 10 ** (-6 / 20))


# rendering

def test_render_writes_every_bench(kit, tmp_path):
    paths = benches.render(kit, tmp_path / "benches", ibias=2e-6, extra=[".nodeset v(xdut.q)=1.8"])
    assert [path.name for path in paths] == [f"{name}.sp" for name in benches.BENCHES]
    for path in paths:
        text = path.read_text()
        assert text.startswith(f"chopper_integrator {path.stem} bench, sky130\n")
        assert "xdut vdd 0 inp inn outp outn clk ibias vcm chopper_integrator\n" in text
        assert "vdd vdd 0 dc {vdd} ac 0\n" in text
        assert "iref vdd ibias dc 2e-06\n" in text
        assert "vicm cm 0 dc 0.3 ac 0\n" in text
        assert "vcmref vcm 0 dc 0.85\n" in text
        assert ".nodeset v(xdut.q)=1.8\n" in text
        assert "{{" not in text and "{%" not in text


@pytest.mark.parametrize("ibias", [0.0, -1e-6, float("nan"), True, "1u"])
def test_render_refuses_a_bad_reference_current(kit, tmp_path, ibias):
    with pytest.raises(benches.BenchError, match="ibias"):
        benches.render(kit, tmp_path, ibias=ibias)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("extra", [".nodeset v(a)=0", [".nodeset v(a)=0\n.nodeset v(b)=0"], [""], [None]])
def test_render_refuses_bad_extra_lines(kit, tmp_path, extra):
    with pytest.raises(benches.BenchError, match="extra"):
        benches.render(kit, tmp_path, extra=extra)
    assert not list(tmp_path.iterdir())


def test_render_refuses_an_unknown_bench(kit, tmp_path):
    with pytest.raises(benches.BenchError, match="unknown bench 'offest'"):
        benches.render(kit, tmp_path, names=["ac", "offest"])
    assert not list(tmp_path.iterdir())


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


# ac

def test_ac_reads_72_db(kit, tmp_path):
    figures, folder = simulate(kit, tmp_path, "ac")
    assert figures["gain_db"] == pytest.approx(72.0, abs=0.1)
    assert figures["servo_loop_gain"] <= benches.SERVO_LOOP_LIMIT
    # the symmetric stand-in leaks nothing, so both ratios stand at the cap
    assert figures["cmrr_db"] == benches.RATIO_CAP_DB
    assert figures["psrr_db"] == benches.RATIO_CAP_DB
    log = (folder / "ac.out").read_text()
    assert "note: cmrr_db is capped at 200 dB" in log
    assert "note: psrr_db is capped at 200 dB" in log


def test_ac_reads_known_leaks(kit, tmp_path):
    model = standin(cm_leak=10 ** (-80 / 20), supply_leak=10 ** (-65 / 20))
    figures, _ = simulate(kit, tmp_path, "ac", model)
    assert figures["gain_db"] == pytest.approx(72.0, abs=0.1)
    assert figures["cmrr_db"] == pytest.approx(80.0, abs=0.1)
    assert figures["psrr_db"] == pytest.approx(65.0, abs=0.1)


@pytest.mark.parametrize("cmrr, psrr", [(199.0, 201.0), (201.0, 199.0)])
def test_ac_ratio_cap_just_past(kit, tmp_path, cmrr, psrr):
    model = standin(cm_leak=10 ** (-cmrr / 20), supply_leak=10 ** (-psrr / 20))
    figures, _ = simulate(kit, tmp_path, "ac", model)
    assert figures["cmrr_db"] == pytest.approx(min(cmrr, benches.RATIO_CAP_DB), abs=0.1)
    assert figures["psrr_db"] == pytest.approx(min(psrr, benches.RATIO_CAP_DB), abs=0.1)


def _corner_for_loop_gain(loop_gain):
    # loop gain = A(f) K |1 / (1 + j f / fc)| at the reading frequency, with the stand-in's 72 dB and 33.6 Hz
    frequency = benches.READ_HZ
    gain = 10 ** (72.0 / 20) / math.hypot(1, frequency / 33.6)
    share = loop_gain / (gain * benches.SERVO_GAIN)
    return frequency * share / math.sqrt(1 - share ** 2)


def test_ac_reads_just_under_the_servo_limit(kit, tmp_path):
    figures, _ = simulate(kit, tmp_path, "ac", servo_corner_hz=_corner_for_loop_gain(0.0099))
    assert figures["servo_loop_gain"] == pytest.approx(0.0099, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(72.0, abs=0.1)


def test_ac_refuses_just_over_the_servo_limit(kit, tmp_path):
    with pytest.raises(SimulationError, match="servo loop gain at 0.001 Hz is over 0.01 and no ratio is read"):
        simulate(kit, tmp_path, "ac", servo_corner_hz=_corner_for_loop_gain(0.0101))
    log = (tmp_path / "ac" / "ac.out").read_text()
    assert not re.search(r"^(gain|cmrr|psrr)_db =", log, re.MULTILINE)


# noise

def test_noise_reads_the_band_after_chopping(kit, tmp_path):
    # 4kT rnoise in each leg, and a flicker corner at 30 kHz, above the chopper frequency
    rnoise = 12e3
    white = 8 * BOLTZMANN * KELVIN * rnoise
    kf = white * 30e3 / (2 * rnoise ** 2)
    _, folder = simulate(kit, tmp_path, "noise", standin(rnoise=rnoise, kf=kf))
    result = post(folder, "noise")
    assert result.returncode == 0, result.stderr
    found = re.fullmatch(r"white_nv = (\S+)\nfloor_nv = (\S+)\n", result.stdout)
    assert found, result.stdout
    # odd harmonics k of 4096 Hz weighted 8 / (pi^2 k^2) up to the 21st, the floor beyond
    orders = range(1, 22, 2)
    weights = [8 / (math.pi ** 2 * order ** 2) for order in orders]
    band = sum(weight * white * (1 + 30e3 / (order * 4096)) for weight, order in zip(weights, orders))
    band += (1 - sum(weights)) * white
    assert float(found.group(1)) == pytest.approx(math.sqrt(band) * 1e9, rel=0.01)
    assert float(found.group(2)) == pytest.approx(math.sqrt(white) * 1e9, rel=0.01)


def test_noise_servo_leaves_the_transfer(kit, tmp_path):
    # onoise / inoise is the stand-in's own gm Z(f) at every point of the window
    _, folder = simulate(kit, tmp_path, "noise")
    columns = measure.read_columns(folder / "noise.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    frequency = columns["frequency"]
    resistance = 10 ** (72.0 / 20) / 50e-6
    capacitance = 1 / (2 * math.pi * resistance * 33.6)
    transfer = 50e-6 * np.abs(resistance / (1 + 2j * math.pi * frequency * resistance * capacitance))
    assert len(frequency) == 61
    assert frequency[0] == pytest.approx(100.0) and frequency[-1] == pytest.approx(100e3)
    assert columns["onoise_spectrum"] / columns["inoise_spectrum"] == pytest.approx(transfer, rel=1e-4)


# swing

@pytest.mark.parametrize("gain_db, offset", [(60.0, 3e-3), (110.0, -3e-3), (72.0, 0.0)])
def test_swing_over_gain_and_offset(kit, tmp_path, gain_db, offset):
    figures, folder = simulate(kit, tmp_path, "swing", standin(a0_db=gain_db, vos=offset))
    assert figures["balance"] == pytest.approx(-offset, abs=1e-9)
    result = post(folder, "swing")
    assert result.returncode == 0, result.stderr
    found = re.fullmatch(r"vpp = (\S+)\n", result.stdout)
    assert found, result.stdout
    assert float(found.group(1)) == pytest.approx(swing_of_tanh(0.5), rel=0.005)


def test_swing_pwl_holds_each_step(kit):
    text = benches.render_text(kit, "swing")
    body = text.split("vx x 0 dc 0 pwl(\n", 1)[1].split("+ )\n", 1)[0]
    numbers = [float(value) for line in body.splitlines() for value in line.removeprefix("+ ").split()]
    times, xs = np.array(numbers[0::2]), np.array(numbers[1::2])
    steps = round(benches.SWING_STOP / benches.SWING_STEP)
    assert len(times) == len(xs) == steps + 1
    assert times == pytest.approx(np.arange(steps + 1) * benches.SWING_HOLD, rel=1e-12)
    assert xs == pytest.approx(np.arange(steps + 1) * benches.SWING_STEP, rel=1e-9, abs=1e-12)
    assert xs[-1] == pytest.approx(benches.SWING_STOP)
    # each transient ends on the last step, read at every hold
    tran = f"tran {benches.SWING_HOLD:.10g} {steps * benches.SWING_HOLD:.10g} 0 {benches.SWING_HOLD:.10g}\n"
    assert text.count(tran) == 2


def test_swing_fails_where_the_output_never_compresses(kit, tmp_path):
    _, folder = simulate(kit, tmp_path, "swing", standin(vsat=1000.0))
    result = post(folder, "swing")
    assert result.returncode != 0
    assert "gain falls 6 dB" in result.stderr
    assert "vpp" not in result.stdout


# supply

@pytest.mark.parametrize("ibias, expected", [(1e-6, 19.0), (2.5e-6, 20.5)])
def test_supply_counts_the_reference(kit, tmp_path, ibias, expected):
    figures, _ = simulate(kit, tmp_path, "supply", ibias=ibias)
    assert figures["idd_ua"] == pytest.approx(expected, rel=1e-6)
