import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alosizer import benches, chopnoise
from alosizer.kit import load_kit
from alosizer.netlist import Cell, Device

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "behavioural_integrator.sp"
# a static input density of the shape that .noise gives: a floor and a flicker of exponent 0.86
WHITE = (33e-9) ** 2
FLICKER = 5e-12
EXPONENT = 0.86
# the noise bench's points, and a denser table where a test needs the interpolation exact
BENCH_POINTS = np.logspace(2, 5, 61)
DENSE_POINTS = np.logspace(2, 5, 6001)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def static_density(frequency):
    return WHITE + FLICKER / np.asarray(frequency) ** EXPONENT


def exact_samples(density, step, rng):
    """Samples whose periodogram is exactly density (unit^2/Hz) at k / (n step), k from 1 to n / 2."""
    count = 2 * density.size
    magnitude = np.sqrt(np.asarray(density) * count / (2 * step))
    spectrum = np.concatenate([[0], magnitude * np.exp(2j * np.pi * rng.random(density.size))])
    spectrum[-1] = abs(spectrum[-1])
    return np.fft.irfft(spectrum, count)


# sizing of the trnoise source from a spectrum

def test_fit_finds_the_floor_the_flicker_and_its_exponent():
    white, flicker, exponent, worst = chopnoise.fit_density(BENCH_POINTS, np.sqrt(static_density(BENCH_POINTS)))
    assert white == pytest.approx(WHITE, rel=1e-3)
    assert flicker == pytest.approx(FLICKER, rel=1e-2)
    assert exponent == pytest.approx(EXPONENT, abs=1e-3)
    assert worst < 1e-3


def test_fit_refuses_a_table_short_of_its_window():
    inside = BENCH_POINTS < 20e3
    with pytest.raises(chopnoise.ChopnoiseError, match="not the fit window"):
        chopnoise.fit_density(BENCH_POINTS[inside], np.sqrt(static_density(BENCH_POINTS[inside])))


def test_sized_trnoise_has_the_target_density():
    step = chopnoise.STATIC_STEP
    na, namp = chopnoise.trnoise_amplitudes(WHITE, FLICKER, EXPONENT, step)
    frequency = np.array(list(chopnoise.STATIC_HZ.values()))
    generated = chopnoise.trnoise_density(frequency, na, step, EXPONENT, namp)
    # linear interpolation between the samples takes 0.7 % off at 16 kHz
    assert generated == pytest.approx(static_density(frequency), rel=0.01)


@pytest.mark.parametrize("exponent", [0.0, 2.0])
def test_sizing_refuses_an_exponent_that_trnoise_cannot_make(exponent):
    with pytest.raises(chopnoise.ChopnoiseError, match="outside trnoise's range"):
        chopnoise.trnoise_amplitudes(WHITE, FLICKER, exponent, chopnoise.STATIC_STEP)


# the static check

def static_run(source_scale=1.0, output_scale=1.0, seed=3):
    """A static run whose output, referred through the table's transfer, is exactly its gate source.

    The table's transfer is 1 / (2 sin(pi f step) sinc^2(f step)), which undoes the first difference
    and the source's interpolation, so the transfer factor is output_scale; the source alone has
    source_scale times the table's density.
    """
    rng = np.random.default_rng(seed)
    step = chopnoise.STATIC_STEP
    transfer = 1 / (2 * np.sin(np.pi * DENSE_POINTS * step) * np.sinc(DENSE_POINTS * step) ** 2)
    inoise = np.sqrt(static_density(DENSE_POINTS))
    gate = rng.normal(size=8193) * 1e-6
    output = np.concatenate([[0.0], np.cumsum(gate[1:])]) * math.sqrt(output_scale)
    count = 2 ** 18
    frequency = np.arange(1, count // 2 + 1) / (count * step)
    wanted = source_scale * static_density(frequency) / np.sinc(frequency * step) ** 4
    run = chopnoise.StaticRun(step, output, gate, [exact_samples(wanted, step, rng) for _ in range(2)])
    return chopnoise.static_ratios(run, DENSE_POINTS, inoise, inoise * transfer)


def test_static_ratios_read_a_matching_source_as_one():
    for entry in static_run().values():
        assert entry["transfer"] == pytest.approx(1, abs=1e-4)
        assert entry["source"] == pytest.approx(1, abs=1e-6)
        assert entry["ratio"] == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("scale, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_static_check_limit_on_the_source(scale, passes):
    for name, entry in static_run(source_scale=scale).items():
        assert entry["ratio"] == pytest.approx(scale, abs=2e-4), name
        assert chopnoise.judge(entry["ratio"], chopnoise.STATIC_TOLERANCE) is passes


@pytest.mark.parametrize("scale, passes", [(1.098, True), (1.102, False), (0.902, True), (0.898, False)])
def test_static_check_limit_on_the_referral(scale, passes):
    for name, entry in static_run(output_scale=scale).items():
        assert entry["transfer"] == pytest.approx(scale, abs=5e-4), name
        assert chopnoise.judge(entry["ratio"], chopnoise.STATIC_TOLERANCE) is passes


def test_static_ratios_refuse_records_of_two_lengths():
    step = chopnoise.STATIC_STEP
    run = chopnoise.StaticRun(step, np.zeros(1025), np.zeros(1024), [np.zeros(4096)])
    inoise = np.sqrt(static_density(DENSE_POINTS))
    with pytest.raises(chopnoise.ChopnoiseError, match="differ in length"):
        chopnoise.static_ratios(run, DENSE_POINTS, inoise, inoise)


def test_a_ratio_that_is_not_a_number_never_passes():
    assert not chopnoise.judge(float("nan"), chopnoise.STATIC_TOLERANCE)


@pytest.mark.parametrize("figures, expected", [
    ({"static_ratio_fch": 1.099, "band_ratio": 1.199, "white_nv": 61.0}, []),
    ({"static_ratio_fch": 1.101, "band_ratio": 1.199}, ["static_ratio_fch is 1.101, not within 0.1 of 1"]),
    ({"static_ratio_1k": 0.899, "band_ratio": 0.801}, ["static_ratio_1k is 0.899, not within 0.1 of 1"]),
    ({"static_ratio_16k": 0.901, "band_ratio": 1.201}, ["band_ratio is 1.201, not within 0.2 of 1"]),
    ({"static_ratio_fch": 1.0, "band_ratio": 0.799}, ["band_ratio is 0.799, not within 0.2 of 1"]),
    ({"static_ratio_fch": float("nan")}, ["static_ratio_fch is nan, not within 0.1 of 1"]),
])
def test_the_command_fails_on_each_ratio_past_its_tolerance(figures, expected):
    assert chopnoise.misses(figures) == expected


# the chopped comparison

def chopped_record(density, tone_scale=1.0, chops=chopnoise.CHOPS, rate=8.5e5, seed=5):
    """A chopped output whose first differences hold density (V^2/Hz, input-referred) in every bin,
    the tone at tone_scale times the amplitude that the analysis assumes, and chopper ripple."""
    rng = np.random.default_rng(seed)
    step = chopnoise.CHOPPED_STEP
    length = 32 * chops
    frequency = np.arange(1, length // 2 + 1) / (length * step)
    shape = 2 * np.sin(np.pi * frequency * step) / (2 * np.pi * frequency)
    spectrum = np.fft.rfft(exact_samples(density * (rate * shape) ** 2, step, rng))
    tone = round(chopnoise.TONE_HZ * length * step)
    spectrum[tone] = length / 2 * rate * shape[tone - 1] * chopnoise.TONE_V * tone_scale
    # the ripple of the chopper, on its harmonics
    spectrum[chops::chops] += length * 1e-4
    difference = np.fft.irfft(spectrum, length)
    start = chopnoise.chopped_start()
    # a ramp before the record, and an offset, which the differences take out
    before = np.linspace(0, 0.05, start + 1)
    return np.concatenate([before, before[-1] + np.cumsum(difference)]), start


def test_chopped_band_reads_the_density_and_the_rate():
    output, start = chopped_record(WHITE)
    density, bins, rate = chopnoise.chopped_band(output, chopnoise.CHOPPED_STEP, start, chopnoise.CHOPS)
    assert density == pytest.approx(WHITE, rel=1e-9)
    assert rate == pytest.approx(8.5e5, rel=1e-9)
    # bins from 16 to 1024 Hz at 4/3 Hz, less the tone and three of its harmonics
    assert bins == 757 - 4


@pytest.mark.parametrize("scale, passes", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_chopped_comparison_limit(scale, passes):
    output, start = chopped_record(scale * WHITE)
    density, _, _ = chopnoise.chopped_band(output, chopnoise.CHOPPED_STEP, start, chopnoise.CHOPS)
    assert chopnoise.judge(density / WHITE, chopnoise.BAND_TOLERANCE) is passes


@pytest.mark.parametrize("tone_scale", [1 / math.sqrt(2), math.sqrt(2)])
def test_chopped_comparison_fails_a_referral_off_by_two_in_power(tone_scale):
    # the tone reaches the block at another amplitude than the analysis takes, as when it drives one leg
    output, start = chopped_record(WHITE, tone_scale=tone_scale)
    density, _, _ = chopnoise.chopped_band(output, chopnoise.CHOPPED_STEP, start, chopnoise.CHOPS)
    assert density / WHITE == pytest.approx(1 / tone_scale ** 2, rel=1e-9)
    assert not chopnoise.judge(density / WHITE, chopnoise.BAND_TOLERANCE)


@pytest.mark.parametrize("fold", [0.5, 2.0])
def test_chopped_comparison_fails_a_fold_off_by_two(fold):
    output, start = chopped_record(fold * WHITE)
    density, _, _ = chopnoise.chopped_band(output, chopnoise.CHOPPED_STEP, start, chopnoise.CHOPS)
    assert not chopnoise.judge(density / WHITE, chopnoise.BAND_TOLERANCE)


def test_chopped_band_refuses_a_missing_tone():
    output, start = chopped_record(WHITE, tone_scale=0.0)
    with pytest.raises(chopnoise.ChopnoiseError, match="the tone stands only"):
        chopnoise.chopped_band(output, chopnoise.CHOPPED_STEP, start, chopnoise.CHOPS)


def test_chopped_band_refuses_a_record_that_scatters_by_five_percent():
    # 516 bins and the generator's 2.4 % scatter by 5.014 %
    output, start = chopped_record(WHITE, chops=2112)
    with pytest.raises(chopnoise.ChopnoiseError, match="516 bins .* would scatter by 5.0 %, not under 5 %"):
        chopnoise.chopped_band(output, chopnoise.CHOPPED_STEP, start, 2112)


def test_chopped_band_takes_a_record_that_scatters_just_under_five_percent():
    # 520 bins scatter by 4.9991 %
    output, start = chopped_record(WHITE, chops=2128)
    assert chopnoise.chopped_band(output, chopnoise.CHOPPED_STEP, start, 2128)[1] == 520


def test_chopped_band_refuses_a_short_record():
    output, start = chopped_record(WHITE)
    with pytest.raises(chopnoise.ChopnoiseError, match="runs past"):
        chopnoise.chopped_band(output[:-2], chopnoise.CHOPPED_STEP, start, chopnoise.CHOPS)


# the netlist copy

def small_cell():
    devices = []
    for name, role, kind, pins in (("MINA", "pair", "pmos", ("fa", "ga", "tail", "tail")),
                                   ("MINB", "pair", "pmos", ("fb", "gb", "tail", "tail")),
                                   ("MSA", "sink", "nmos", ("sa", "ibias", "vss", "vss")),
                                   ("MI1", "switch_in", "nmos", ("ga", "ph1", "inp", "vss"))):
        device = Device(name, kind, dict(zip(("d", "g", "s", "b"), pins)), {})
        device.role = role
        devices.append(device)
    return Cell(name="chopper_integrator", ports=[], devices=devices)


EXTRACTED = """* chopper_integrator, extracted
.subckt chopper_integrator vdd vss inp inn outp outn clk ibias vcm
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
X1 tail ga fa tail sky130_fd_pr__pfet_01v8 ad=1.4 w=10
+ l=4
X2 fa ga tail tail sky130_fd_pr__pfet_01v8 w=10 l=4
X3 fb gb tail tail sky130_fd_pr__pfet_01v8 w=10 l=4
X4 vss ibias sa vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=3
X5 inp ph1 ga vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Cw0 ga vss 1e-15
.ends chopper_integrator
"""


def test_groups_find_the_fingers_by_their_nets(kit):
    lines, first, end = chopnoise.subcircuit(EXTRACTED)
    found = chopnoise.groups(kit, lines, first, end, small_cell())
    assert [(group.device, [finger.name for finger in group.fingers]) for group in found] == [
        ("MINA", ["X1", "X2"]), ("MINB", ["X3"]), ("MSA", ["X4"])]
    assert found[2].fingers[0].count == 3
    assert found[0].fingers[0].l == 4


def test_the_gate_source_moves_only_the_pair_side_on_ga(kit):
    lines, first, end = chopnoise.subcircuit(EXTRACTED)
    pair = chopnoise.groups(kit, lines, first, end, small_cell())[0]
    text = chopnoise.with_lines(lines, end, ["vtrnoise ga_trnoise ga dc 0"],
                                {finger.name: "ga_trnoise" for finger in pair.fingers})
    assert re.findall(r"^X\d+ \S+ ga_trnoise", text, re.MULTILINE) == ["X1 tail ga_trnoise", "X2 fa ga_trnoise"]
    assert "X5 inp ph1 ga vss" in text and "X3 fb gb tail tail" in text
    assert text.index("vtrnoise ga_trnoise ga dc 0") < text.index(".ends chopper_integrator")


def test_groups_name_a_device_that_the_netlist_lacks(kit):
    text = EXTRACTED.replace("X3 fb gb tail", "X3 fb gc tail")
    lines, first, end = chopnoise.subcircuit(text)
    with pytest.raises(chopnoise.ChopnoiseError, match=r"gate on gb between fb and tail \(MINB, pair\)"):
        chopnoise.groups(kit, lines, first, end, small_cell())


def test_a_netlist_without_the_cell_is_refused():
    with pytest.raises(chopnoise.ChopnoiseError, match="no whole subcircuit chopper_integrator"):
        chopnoise.subcircuit(EXTRACTED.replace(".ends chopper_integrator", ""))


def test_an_instance_without_its_size_is_refused(kit):
    lines, first, end = chopnoise.subcircuit(EXTRACTED.replace("w=10 l=4\nX3", "w=10\nX3"))
    with pytest.raises(chopnoise.ChopnoiseError, match="without a readable w and l"):
        chopnoise.groups(kit, lines, first, end, small_cell())


# missing and garbled inputs

def test_a_missing_record_is_named(tmp_path):
    with pytest.raises(chopnoise.ChopnoiseError, match="chopped.raw: no such file"):
        chopnoise.read_record(tmp_path / "chopped.raw", ("vout",))


def test_a_garbled_record_is_refused(tmp_path):
    path = tmp_path / "chopped.raw"
    path.write_text("Title: chopped\nNo. Variables: 2\nBinary:\n1234")
    with pytest.raises(chopnoise.ChopnoiseError, match="not a readable raw file"):
        chopnoise.read_record(path, ("vout",))


def test_a_value_that_ngspice_did_not_print_is_named():
    with pytest.raises(chopnoise.ChopnoiseError, match="printed no chop_gm_0_1"):
        chopnoise.printed("chop_gm_0_0 = 1.7e-06\n", ["chop_gm_0_0", "chop_gm_0_1"])


def test_a_garbled_printed_value_is_refused():
    with pytest.raises(chopnoise.ChopnoiseError, match="printed chop_gm_0_0 as"):
        chopnoise.printed("chop_gm_0_0 = 1.7e-0x6\n", ["chop_gm_0_0"])


def command(environment):
    return subprocess.run([sys.executable, "-m", "alosizer.chopnoise", "--kit", "sky130"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_the_command_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = command(environment)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_the_command_fails_on_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt_27_1v80")
    result = command(environment)
    assert result.returncode == 1
    assert re.search(r"SIGNOFF_NETLIST: \S*cells.spice: no such file", result.stderr)


def test_the_command_fails_on_a_garbled_netlist(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text(".subckt chopper_integrator vdd vss\nX1 a b c\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt_27_1v80")
    result = command(environment)
    assert result.returncode == 1
    assert "chopnoise failed: " in result.stderr and result.stdout == ""


# ngspice: the generator and the chopped deck

def test_ngspice_trnoise_gives_its_sizing(tmp_path):
    # trnoise draws from a generator that ngspice seeds from its process id, so the run differs each
    # time; one second of the source gives 5793 and 23170 bins in the two upper bands (1.3 and 0.7 %),
    # and the run's shared scale adds about 2.6 %, so 10 % is over three sigma and a factor of 2 fails
    step = chopnoise.STATIC_STEP
    na, namp = chopnoise.trnoise_amplitudes(WHITE, FLICKER, EXPONENT, step)
    text = chopnoise.source_deck(chopnoise.trnoise_text(na, step, EXPONENT, namp), periods=8192)
    chopnoise.run_ngspice(tmp_path, "source", text)
    time_points, samples = chopnoise.read_record(tmp_path / "source.raw", ("vsource",))
    chopnoise.uniform(time_points, step, tmp_path / "source.raw")
    frequency, density = chopnoise.periodogram(samples[1:], step)
    density = density * np.sinc(frequency * step) ** 4
    for centre in (chopnoise.CHOPPER_HZ, 4 * chopnoise.CHOPPER_HZ):
        inside = chopnoise.band(frequency, centre)
        ratio = np.sum(density[inside]) / np.sum(static_density(frequency[inside]))
        assert ratio == pytest.approx(1, abs=chopnoise.STATIC_TOLERANCE), centre


def test_chopped_deck_reads_a_white_input_on_the_standin(kit, tmp_path):
    # the stand-in does not chop, so its band holds the white source in series with its input; the
    # pole is put at 0.5 Hz, below the band, and the clamp out of reach
    text = STANDIN.read_text()
    for name, value in (("a0_db", 110.0), ("pole_hz", 0.5), ("vsat", 1e3)):
        text, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value!r}", text, count=1)
        assert count == 1
    step = chopnoise.CHOPPED_STEP
    na, _ = chopnoise.trnoise_amplitudes(WHITE, 0.0, 0.0, step)
    lines, _, end = chopnoise.subcircuit(text.replace("rnp inp np", "rnp inp npw"))
    (tmp_path / "standin.sp").write_text(chopnoise.with_lines(
        lines, end, [f"vwhite npw np dc 0 trnoise({chopnoise.trnoise_text(na, step, 0, 0)})"]))
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    values = dict(benches._values(kit), header=str(tmp_path / "header.spice"))
    chopnoise.run_ngspice(tmp_path, "chopped", chopnoise.chopped_deck(values, tmp_path / "standin.sp",
                                                                      chopnoise.CHOPS))
    time_points, output = chopnoise.read_record(tmp_path / "chopped.raw", ("vout",))
    chopnoise.uniform(time_points, step, tmp_path / "chopped.raw")
    density, bins, rate = chopnoise.chopped_band(output, step, chopnoise.chopped_start(), chopnoise.CHOPS)
    # gm over the integrating capacitance: 50 uS over 1 / (2 pi rout pole_hz)
    assert rate == pytest.approx(50e-6 * 2 * math.pi * 10 ** (110 / 20) / 50e-6 * 0.5, rel=0.01)
    # 753 bins scatter by 3.6 %, so 20 % is 5.5 sigma
    assert density / WHITE == pytest.approx(1, abs=chopnoise.BAND_TOLERANCE)
