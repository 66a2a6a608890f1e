import math
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.signal import welch

from alosizer import loop
from alosizer.cli import main
from alosizer.kit import KitError, load_kit

KITS = ("sky130", "sg13g2")

# hand figures, written out here rather than taken from the module; densities are compared as
# ratios, because pytest.approx passes any two numbers closer than 1e-12
BOLTZMANN = 1.380649e-23
KTR = 4 * BOLTZMANN * 300.0 * 168e3
TABLE = 2 * 64e-6**2 / 8192
SECTION = 0.1e-3 / (148.0 * 4e-3 * 675e-6)
LADDER_DC = 10 * SECTION
VOLTS_PER_FULL_SCALE = 12e-3 * LADDER_DC * 25e-3
K_TYPICAL = 0.0036

SHORT = loop.Counts(seeds=tuple(range(1, 9)), inputs=(-0.8, -0.4, 0.0, 0.4, 0.8), periods=2**15, segment=2**15)

# the offset study's open-loop ramp at the typical corner: 100 uV in, 84.6 V/s out
MEASURED_RATE = 8.46e5

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).parent / "faults"


def band():
    return np.linspace(0.25, 1.0, 400)


def integrator_text(kit_name):
    return (loop.DESIGNS / f"integrator_{kit_name}.toml").read_text()


def hand_rate(kit_name):
    """gm_in / (2 N (C_int + C_grounded / 2)) at the fastest crossing, from the file's own entries."""
    data = tomllib.loads(integrator_text(kit_name))
    capacitance = (data["c_int_pf"] + data["c_grounded_pf"] / 2) * 1e-12 * data["mim_low_ratio"]
    return data["fastest_gm_in_us"] * 1e-6 / (2 * data["attenuation"] * capacitance)


def welch_density(samples, low, high):
    frequencies, density = welch(samples, fs=8192, nperseg=2**14)
    inside = (frequencies >= low) & (frequencies <= high)
    return frequencies[inside], density[inside]


# hand calculations

def test_quantization_noise_density():
    # 2^2 / (12 * 8192) = 4.0690e-5 per Hz
    assert loop.quantization_noise_density(2.0, 8192.0) == pytest.approx(4.0690e-5, rel=1e-4)


def test_k_is_read_from_the_quantizer_input():
    # K = E|y| / E[y^2] with y the preamplifier's output, 1000 times the integrator's
    integrator = loop.Integrator(rate=1e6, gain_db=80.0)
    series = np.zeros((loop.SETTLE + loop.RECORD, 1))
    trace = loop.simulate(loop.thermal_ladder(), integrator, series, [0.0])
    quantizer = 1000 * trace.output
    assert trace.k[0] == pytest.approx(np.mean(np.abs(quantizer)) / np.mean(quantizer**2), rel=1e-9)


def test_oxide_time_constant_by_hand():
    # t^2 rho c_p / k = (1 um)^2 x 2220 x 745 / 1.38 = 1.198 us
    assert loop.oxide_time_constant() == pytest.approx(1.198e-6, rel=1e-3)


def test_loop_crossing_of_a_near_ideal_integrator_is_the_ladders_minus_90_point():
    ladder = loop.thermal_ladder()
    integrator = loop.Integrator(rate=1e6, gain_db=140.0)
    minus_90 = loop.phase_crossing(lambda frequencies: loop.thermal_response(ladder, frequencies), -90)
    assert loop.loop_crossing(ladder, integrator) == pytest.approx(minus_90, rel=0.01)


def test_ladder_dc_by_hand():
    # all heater power flows through the sections from the junction at node 10 to the grounded centre
    assert loop.thermal_ladder().dc == pytest.approx(LADDER_DC, rel=1e-6)


@pytest.mark.parametrize("density", [KTR, TABLE], ids=["4kTR", "table 3-2"])
@pytest.mark.parametrize("kit_name", KITS)
def test_thermopile_in_band_by_hand(kit_name, density):
    # in band the loop gain is large, so NTF_en is 1 / (S H_th(0) P_ref)
    integrator, _ = loop.load_integrator(kit_name)
    terms = loop.in_band(loop.thermal_ladder(), integrator, K_TYPICAL, density, band())
    assert terms["thermopile"] == pytest.approx(math.sqrt(density) / VOLTS_PER_FULL_SCALE, rel=0.10)


def test_thermopile_densities_by_hand():
    # 4kTR of 168 kOhm at 300 K is 52.7 nV/rtHz; 64 uV rms per period at 8192 Hz is 1.0 uV/rtHz
    assert math.sqrt(loop.KTR_DENSITY) == pytest.approx(52.7e-9, rel=0.01)
    assert math.sqrt(loop.TABLE_DENSITY) == pytest.approx(1.0e-6, rel=0.01)


@pytest.mark.parametrize("corner", [0.0, 1.0])
def test_amplifier_in_band_by_hand(corner):
    # the mean of 1 + corner / f over 0.25 to 1 Hz is 1 + corner ln(4) / 0.75
    integrator = loop.Integrator(rate=1e6, gain_db=80.0, white=32e-9, flicker_corner=corner)
    terms = loop.in_band(loop.thermal_ladder(), integrator, K_TYPICAL, KTR, band())
    hand = 32e-9 * math.sqrt(1 + corner * math.log(4) / 0.75) / VOLTS_PER_FULL_SCALE
    assert terms["amplifier"] == pytest.approx(hand, rel=0.10)


def test_first_order_quantization_in_band_by_hand():
    # with K = 12 the first-order loop gain in band is 12 x 1000 x S H_th(0) P_ref, and the
    # two-sided 2^2 / (12 f_s) counts twice in a one-sided band of 1 Hz
    loop_dc = 12.0 * 1000 * VOLTS_PER_FULL_SCALE
    hand = math.sqrt(2 * 4 / (12 * 8192)) / (1 + loop_dc)
    terms = loop.in_band(loop.thermal_ladder(), None, 12.0, TABLE, band())
    assert terms["quantization"] == pytest.approx(hand, rel=0.10)


def test_first_order_ntf_against_closed_form():
    # one section: H_th = R / (1 + s R C/2); at f = 1/(2 pi R C/2) the NTF is (1 + j) / (1 + j + K G S P R)
    resistance, capacitance, k = 2.5, 4e-3, 0.5
    ladder = loop.Ladder(conductance=np.array([[1 / resistance]]), capacitance=np.array([capacitance / 2]),
                         pick=np.array([1.0]), junction="at node 0")
    frequency = 1 / (2 * math.pi * resistance * capacitance / 2)
    dc = k * 1000 * 12e-3 * 25e-3 * resistance
    expected = (1 + 1j) / (1 + 1j + dc)
    assert loop.ntf_quantization([frequency], ladder, None, k)[0] == pytest.approx(expected, rel=1e-9)


def test_ladder_phase_against_product_of_sections():
    ladder = loop.thermal_ladder()
    omega = 2 * math.pi * 50.0
    capacitance = 2330.0 * 712.0 * 4e-3 * 675e-6 * 0.1e-3

    # impedance of each node looking away from the heater, from the grounded centre line back
    shunt = [capacitance / 2] + [capacitance] * 19
    node = [0j] * 21
    for index in range(19, -1, -1):
        node[index] = 1 / (1j * omega * shunt[index] + 1 / (SECTION + node[index + 1]))
    hand = node[0]
    for index in range(10):
        hand *= node[index + 1] / (SECTION + node[index + 1])

    model = loop.thermal_response(ladder, [50.0])[0]
    assert math.degrees(np.angle(model)) == pytest.approx(math.degrees(np.angle(hand)), abs=0.01)
    assert abs(model) == pytest.approx(abs(hand), rel=1e-9)


def test_integrator_pole_and_step_by_hand():
    # pole rate / (2 pi A) = 1e6 / (2 pi 1e4) = 15.92 Hz; over one period the state decays by
    # exp(-2 pi f_p / f_s) and a held input v adds v A (1 - that)
    integrator = loop.Integrator(rate=1e6, gain_db=80.0)
    pole = 1e6 / (2 * math.pi * 1e4)
    assert integrator.pole == pytest.approx(pole, rel=1e-9)
    far = loop.Ladder(conductance=np.array([[1.0]]), capacitance=np.array([1.0]), pick=np.array([0.0]),
                      junction="none")
    step = loop.discrete_loop(far, integrator)
    decay = math.exp(-2 * math.pi * pole / 8192)
    assert step[1, 1] == pytest.approx(decay, rel=1e-9)
    assert step[1, -1] == pytest.approx(1e4 * (1 - decay), rel=1e-6)


def test_ripple_and_clamp_by_hand():
    # gm_in 50 uS puts 25 uS into 50 pF, 5e5 rad/s; times 3 mV for one 122 us half period of the
    # 4096 Hz chopper that is 0.1831 Vpp
    rate = loop.integrating_rate(50e-6, 50e-12)
    integrator = loop.Integrator(rate=rate, gain_db=80.0, swing=1.0, raw_offset=3e-3)
    assert integrator.ripple == pytest.approx(0.18311, rel=1e-4)
    assert integrator.clamp == pytest.approx((1.0 - 0.18311) / 2, rel=1e-4)


def test_ripple_past_the_swing_is_refused():
    just_inside = loop.Integrator(rate=1e6, gain_db=80.0, swing=1.0, raw_offset=8.19e-3)
    assert just_inside.clamp > 0
    past = replace(just_inside, raw_offset=8.20e-3)
    with pytest.raises(loop.LoopError, match="takes the whole 1 Vpp swing"):
        past.clamp


# integrating rate

def test_integrating_rate_by_hand():
    # 87.1 uS over 2 (50 pF + 2 pF / 2) is 8.539e5 rad/s, and an attenuation of 4 leaves a quarter
    assert loop.integrating_rate(87.1e-6, 50e-12, 1, 2e-12) == pytest.approx(8.539e5, rel=1e-4)
    assert loop.integrating_rate(87.1e-6, 50e-12, 4, 2e-12) == pytest.approx(8.539e5 / 4, rel=1e-4)


def test_model_rate_holds_the_measured_ramp():
    integrator, _ = loop.load_integrator("sky130")
    assert integrator.block.typical_rate == pytest.approx(MEASURED_RATE, rel=0.03)


def test_rate_test_fails_on_a_model_without_the_half(tmp_path):
    # the test above runs on a copy of the package, first as it is and then with the planted patch;
    # the copy's folder is the working directory, so that it is imported before the installed one
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "alosizer", copy / "alosizer", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "designs", copy / "designs")
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    where = subprocess.run([sys.executable, "-c", "import alosizer.loop; print(alosizer.loop.__file__)"],
                           cwd=copy, env=environment, capture_output=True, text=True)
    assert Path(where.stdout.strip()) == copy / "alosizer" / "loop.py", where.stdout + where.stderr

    def rate_test():
        return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                               f"{Path(__file__)}::test_model_rate_holds_the_measured_ramp"],
                              cwd=copy, env=environment, capture_output=True, text=True)

    clean = rate_test()
    assert clean.returncode == 0, clean.stdout + clean.stderr
    fault = FAULTS / "loop_rate_without_half.patch"
    patched = subprocess.run(["patch", "-p1", "--batch", "-d", str(copy), "-i", str(fault)],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    faulty = rate_test()
    assert faulty.returncode == 1 and "1 failed" in faulty.stdout, faulty.stdout + faulty.stderr
    assert "1707843" in faulty.stdout, faulty.stdout


def test_runs_take_the_rate_at_the_fastest_crossing():
    # 110.1 uS over 2 x 51 pF x 0.88 is 1.2266e6 rad/s, 1.44 times the typical corner's
    integrator, _ = loop.load_integrator("sky130")
    assert integrator.rate == pytest.approx(1.2266e6, rel=1e-4)
    # 1.80 mV of raw offset at 3 sigma, the file's, ramps for one clock period
    assert integrator.ripple == pytest.approx(1.2266e6 * 1.80e-3 / 8192, rel=1e-4)
    for kit_name in KITS:
        integrator, _ = loop.load_integrator(kit_name)
        assert integrator.rate == pytest.approx(hand_rate(kit_name), rel=1e-9)
        assert integrator.rate > integrator.block.typical_rate


def test_rate_at_another_capacitance():
    integrator, _ = loop.load_integrator("sky130")
    smaller = integrator.at_capacitance(40e-12)
    assert smaller.rate == pytest.approx(integrator.rate * 51 / 41, rel=1e-9)
    assert "C_int 40 pF" in smaller.basis
    with pytest.raises(loop.LoopError, match="no block figures"):
        loop.THESIS_INTEGRATOR.at_capacitance(40e-12)


def test_sky130_report_names_the_built_rate():
    integrator, _ = loop.load_integrator("sky130")
    text = "\n".join(loop.rate_lines(integrator))
    assert "1.227e+06 rad/s at the fastest crossing (gm_in 110.1 uS, C_int 50 pF" in text
    assert "8.539e+05 rad/s at the typical corner (gm_in 87.1 uS" in text


# noise sequences

def test_white_sequence_density():
    samples = loop.white_sequence(np.random.default_rng(5), 2**18, (32e-9) ** 2)
    _, density = welch_density(samples, 10, 4000)
    assert np.mean(density) / (32e-9) ** 2 == pytest.approx(1.0, rel=0.10)


def test_flicker_sequence_density():
    samples = loop.flicker_sequence(np.random.default_rng(5), 2**18, (32e-9) ** 2, 10.0)
    frequencies, density = welch_density(samples, 2, 200)
    assert np.mean(density * frequencies) / ((32e-9) ** 2 * 10.0) == pytest.approx(1.0, rel=0.10)


@pytest.mark.parametrize("kit_name", KITS)
def test_series_noise_density_in_each_setting(kit_name):
    integrator, _ = loop.load_integrator(kit_name)
    quiet = replace(integrator, offset=0.0)
    for density, electrical, hand in ((loop.KTR_DENSITY, quiet, KTR + integrator.white**2),
                                      (loop.TABLE_DENSITY, None, TABLE)):
        samples = loop.series_noise(3, 2**18, density, electrical)
        _, estimate = welch_density(samples, 50, 4000)
        assert np.mean(estimate) / hand == pytest.approx(1.0, rel=0.10)


def test_series_carries_the_residual_offset():
    integrator = loop.Integrator(rate=1e6, gain_db=80.0, offset=5e-6)
    assert np.all(loop.series_noise(1, 100, 0.0, integrator) == 5e-6)
    assert np.all(loop.series_noise(1, 100, 0.0, None) == 0.0)


# loop behaviour

def test_clamp_bounds_the_integrator():
    integrator = loop.Integrator(rate=1e6, gain_db=80.0)
    series = np.zeros((loop.SETTLE + 2**13, 1))
    inputs = [0.0, 0.6]
    free = loop.simulate(loop.thermal_ladder(), integrator, series, inputs)
    clamped = loop.simulate(loop.thermal_ladder(), integrator, series, inputs, clamp=0.1)
    assert np.all(free.peak > 0.2)
    assert np.all(clamped.peak <= 0.1 + 1e-12)
    assert np.max(np.abs(clamped.output)) <= 0.1 + 1e-12
    assert np.all(clamped.railed > 0)


def test_run_keeps_the_file_integrator_on_its_clamp():
    integrator, _ = loop.load_integrator("sky130")
    result = loop.run_loop("design", loop.thermal_ladder(), integrator, loop.KTR_DENSITY, SHORT)
    assert np.max(result.peak) <= integrator.clamp + 1e-12
    assert result.free_peak > integrator.clamp
    assert result.railed_worst == np.max(result.railed) > np.mean(result.railed)


def test_mean_follows_a_dc_input_within_the_fitted_gain():
    result = loop.run_loop("reproduction", loop.thermal_ladder(), loop.THESIS_INTEGRATOR, loop.KTR_DENSITY, SHORT)
    assert np.mean(result.gain) == pytest.approx(result.quasi_gain, rel=0.01)
    fitted = np.outer(result.gain, SHORT.inputs)
    offsets = np.mean(result.means - fitted, axis=1, keepdims=True)
    assert np.max(np.abs(result.means - fitted - offsets)) < 3e-3
    assert np.all(np.diff(result.means, axis=1) > 0)


def test_noiseless_hand_peak_of_design_review_r4():
    # unclamped and noiseless, so the output is the integral of the thermopile tone
    integrator, _ = loop.load_integrator("sky130")
    integrator = replace(integrator, offset=0.0, swing=None)
    series = np.zeros((loop.SETTLE + 2**15, 1))
    trace = loop.simulate(loop.thermal_ladder(), integrator, series, [0.0])
    tone = loop.peak_tone(trace.bits[:, 0], 2**15)
    plain = loop.tone_amplitude(trace.junction) * 12e-3 * hand_rate("sky130") / (2 * math.pi * tone)
    pole = hand_rate("sky130") / (2 * math.pi * 10 ** (integrator.gain_db / 20))
    hand = plain / math.hypot(1, pole / tone)
    assert trace.peak[0] == pytest.approx(hand, rel=0.10)


@pytest.mark.parametrize("kit_name", KITS)
def test_verdict_flips_when_the_amplifier_density_rises_100_times(kit_name):
    integrator, _ = loop.load_integrator(kit_name)
    ladder = loop.thermal_ladder()
    terms = loop.in_band(ladder, integrator, K_TYPICAL, KTR, band())
    assert loop.stays_below(terms["amplifier"], terms["quantization"])
    louder = replace(integrator, white=integrator.white * 10)
    terms = loop.in_band(ladder, louder, K_TYPICAL, KTR, band())
    assert not loop.stays_below(terms["amplifier"], terms["quantization"])


@pytest.mark.parametrize("kit_name", KITS)
def test_verdict_flips_from_under_the_crossing_when_the_density_rises_100_times(kit_name):
    # the amplifier's term grows as its white noise, so it meets the quantization term at the file's
    # white noise times quantization over amplifier; both kits start 10 dB under that point
    integrator, _ = loop.load_integrator(kit_name)
    ladder = loop.thermal_ladder()
    terms = loop.in_band(ladder, integrator, K_TYPICAL, KTR, band())
    quiet = replace(integrator, white=integrator.white * terms["quantization"] / terms["amplifier"] / math.sqrt(10))
    terms = loop.in_band(ladder, quiet, K_TYPICAL, KTR, band())
    assert loop.stays_below(terms["amplifier"], terms["quantization"])
    louder = replace(quiet, white=quiet.white * 10)
    terms = loop.in_band(ladder, louder, K_TYPICAL, KTR, band())
    assert not loop.stays_below(terms["amplifier"], terms["quantization"])


def test_verdict_in_both_orders_and_on_bad_figures():
    assert loop.stays_below(1e-5, 1e-4)
    assert not loop.stays_below(1e-4, 1e-5)
    assert not loop.stays_below(1e-4, 1e-4)
    for electronic, quantization in ((math.nan, 1e-4), (1e-4, 0.0), (None, 1e-4)):
        with pytest.raises(loop.LoopError, match="no verdict"):
            loop.stays_below(electronic, quantization)


def test_linearity_finds_the_largest_residual_of_either_sign():
    # the pattern is orthogonal to a straight line, so the fit leaves it whole
    inputs = np.array([-0.8, -0.4, 0.0, 0.4, 0.8])
    pattern = np.array([1.0, -2.0, 1.0, 0.0, 0.0])
    for scale in (5e-4, -5e-4):
        gain, offset, residual = loop.linearity(inputs, 0.95 * inputs + 0.01 + scale * pattern)
        assert gain == pytest.approx(0.95, rel=1e-9)
        assert offset == pytest.approx(0.01, rel=1e-9)
        assert residual == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(loop.LoopError, match="three or more distinct inputs"):
        loop.linearity([0.0, 0.0, 0.5], [0.0, 0.0, 0.5])
    with pytest.raises(loop.LoopError, match="finite means"):
        loop.linearity(inputs, [0.0, math.nan, 0.0, 0.0, 0.0])


def test_windowed_mean_is_not_biased_by_a_tone():
    times = np.arange(2**16) / 8192
    samples = 0.3 + np.sin(2 * math.pi * 37.3 * times + 0.4)
    assert abs(np.mean(samples) - 0.3) > 1e-4
    assert loop.windowed_mean(samples) == pytest.approx(0.3, abs=1e-5)


def test_peak_tone_picks_the_larger_tone_in_either_order():
    times = np.arange(2**15) / 8192
    for strong, weak in ((30.0, 60.0), (60.0, 30.0)):
        samples = np.sin(2 * math.pi * strong * times) + 0.5 * np.sin(2 * math.pi * weak * times)
        assert loop.peak_tone(samples, 2**14) == pytest.approx(strong, abs=0.5)


# thermal ladder

def test_off_grid_junction_is_interpolated_and_reported():
    ladder = loop.thermal_ladder(junction=0.75e-3)
    assert "between nodes 7 and 8, weights 0.50 and 0.50" in ladder.junction
    seven = loop.thermal_response(replace(ladder, pick=np.eye(ladder.nodes)[7]), [40.0])[0]
    eight = loop.thermal_response(replace(ladder, pick=np.eye(ladder.nodes)[8]), [40.0])[0]
    assert loop.thermal_response(ladder, [40.0])[0] == pytest.approx((seven + eight) / 2, rel=1e-12)
    assert "at node 10" in loop.thermal_ladder(junction=1.0e-3).junction


@pytest.mark.parametrize("position", [0.0, 2.0e-3, 2.5e-3, -0.1e-3])
def test_junction_outside_the_ladder_fails(position):
    with pytest.raises(loop.LoopError, match="lies outside the ladder"):
        loop.thermal_ladder(junction=position)


def test_junction_just_inside_the_ladder():
    ladder = loop.thermal_ladder(junction=1.95e-3)
    assert ladder.pick[19] == pytest.approx(0.5)
    assert loop.thermal_ladder(junction=0.05e-3).pick[0] == pytest.approx(0.5)


def test_package_lowers_the_dc_transfer():
    # the alumina conducts beside the silicon; joined without any glue it would add 36 x 0.25 over
    # 148 x 0.675 to the lateral conductance, 9 %, and the glue leaves it between that and nothing
    joined = LADDER_DC / (1 + 36.0 * 0.25 / (148.0 * 0.675))
    assert joined <= loop.thermal_ladder(package=loop.PACKAGE).dc <= 0.98 * LADDER_DC


# files

def test_missing_integrator_file(tmp_path):
    with pytest.raises(loop.LoopError, match="integrator_sky130.toml: no integrator file"):
        loop.load_integrator("sky130", tmp_path)


def test_garbled_integrator_file(tmp_path):
    (tmp_path / "integrator_sky130.toml").write_text("gm_us = = 50\n")
    with pytest.raises(loop.LoopError, match="integrator_sky130.toml: not readable as TOML"):
        loop.load_integrator("sky130", tmp_path)


@pytest.mark.parametrize("key, value, message", [
    ("c_int_pf", '"50 pF"', "entry 'c_int_pf' must be a number"),
    ("c_int_pf", "-50.0", "entry 'c_int_pf' must be positive"),
    ("c_int_pf", "0.0", "entry 'c_int_pf' must be positive"),
    ("gain_target_db", "nan", "entry 'gain_target_db' must be a number"),
    ("swing_vpp", "true", "entry 'swing_vpp' must be a number"),
    ("raw_offset_mv", "-1.0", "entry 'raw_offset_mv' must be positive"),
    ("source", '""', "entry 'source' must name the run"),
    ("gm_in_us", '"87.1 uS"', "entry 'gm_in_us' must be a number"),
    ("c_grounded_pf", "-2.0", "entry 'c_grounded_pf' must be positive"),
    ("attenuation", "0", "entry 'attenuation' must be positive"),
    ("attenuation", "1.5", "entry 'attenuation' must be a whole number"),
    ("mim_low_ratio", "1.01", "entry 'mim_low_ratio' must be at most 1"),
    ("fastest_gm_in_us", "76.6", "the fastest crossing integrates at .* slower than the typical corner"),
])
def test_bad_integrator_entry(tmp_path, key, value, message):
    lines = [line for line in integrator_text("sky130").splitlines() if not line.startswith(f"{key} =")]
    (tmp_path / "integrator_sky130.toml").write_text("\n".join(lines + [f"{key} = {value}"]) + "\n")
    with pytest.raises(loop.LoopError, match=message):
        loop.load_integrator("sky130", tmp_path)


@pytest.mark.parametrize("key, value", [("mim_low_ratio", "1.0"), ("fastest_gm_in_us", "76.7"),
                                        ("attenuation", "2"), ("c_grounded_pf", "0.0")])
def test_integrator_entry_just_inside(tmp_path, key, value):
    lines = [line for line in integrator_text("sky130").splitlines() if not line.startswith(f"{key} =")]
    (tmp_path / "integrator_sky130.toml").write_text("\n".join(lines + [f"{key} = {value}"]) + "\n")
    integrator, _ = loop.load_integrator("sky130", tmp_path)
    assert integrator.rate >= integrator.block.typical_rate > 0


@pytest.mark.parametrize("key", loop.INTEGRATOR_KEYS)
def test_missing_integrator_entry(tmp_path, key):
    lines = [line for line in integrator_text("sky130").splitlines() if not line.startswith(f"{key} =")]
    (tmp_path / "integrator_sky130.toml").write_text("\n".join(lines) + "\n")
    with pytest.raises(loop.LoopError, match=f"missing entry '{key}'"):
        loop.load_integrator("sky130", tmp_path)


def test_integrator_whose_ripple_takes_the_swing(tmp_path):
    text = integrator_text("sg13g2").replace("raw_offset_mv = 3.0", "raw_offset_mv = 30.0")
    (tmp_path / "integrator_sg13g2.toml").write_text(text)
    with pytest.raises(loop.LoopError, match="integrator_sg13g2.toml: the chopper ripple of .* takes the whole"):
        loop.load_integrator("sg13g2", tmp_path)


@pytest.mark.parametrize("kit_name", KITS)
def test_integrator_file_feeds_the_sizer_keys(kit_name):
    integrator, target = loop.load_integrator(kit_name)
    assert integrator.source
    assert integrator.block.c_int > 0 and target >= loop.spec_gain(kit_name)


@pytest.mark.parametrize("key, value, message", [
    ("seeds", "[1, 2, 3, 4, 5, 6, 7]", "entry 'seeds' must be a list of at least 8"),
    ("seeds", "[1, 2, 3, 4, 5, 6, 7, 7]", "repeats a seed"),
    ("inputs", "[-0.8, -0.4, 0.0, 0.4]", "entry 'inputs' must be a list of at least 5"),
    ("inputs", "[-1.0, -0.4, 0.0, 0.4, 0.8]", "must lie between -1 and 1"),
    ("periods", "65536", "at least two segments"),
    ("inputs", "[-0.8, -0.4, 0.1, 0.4, 0.8]", "must include zero"),
    ("segment", "8192", "must resolve the band"),
    ("c_int_pf", "[50.0, -40.0]", "positive capacitances"),
    ("gain_db", '["80 dB"]', "not a float"),
    ("amplifier_margin_db", '"3 dB"', "entry 'amplifier_margin_db' must be a number"),
    ("amplifier_margin_db", "-1.0", "entry 'amplifier_margin_db' must be positive"),
])
def test_bad_loop_file(tmp_path, key, value, message):
    text = (loop.DESIGNS / "loop_sky130.toml").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(f"{key} =")]
    (tmp_path / "loop_sky130.toml").write_text("\n".join(lines + [f"{key} = {value}"]) + "\n")
    with pytest.raises(loop.LoopError, match=message):
        loop.load_study("sky130", tmp_path)


def test_missing_loop_file(tmp_path):
    with pytest.raises(loop.LoopError, match="loop_sky130.toml: no loop file"):
        loop.load_study("sky130", tmp_path)


def test_spec_gain_row(tmp_path):
    assert loop.spec_gain("sky130") == 70.0
    with pytest.raises(loop.LoopError, match="no limits file"):
        loop.spec_gain("sky130", tmp_path)
    (tmp_path / "integrator_sky130.limits.toml").write_text('[[spec]]\nname = "noise"\nmax = 40.0\n')
    with pytest.raises(loop.LoopError, match="no single gain row"):
        loop.spec_gain("sky130", tmp_path)


# choice

def fake(railed=0.0, residual=1e-4, noise_db=-80.0):
    return SimpleNamespace(railed_worst=railed, inl=np.array([residual]), noise_db=noise_db,
                           quasi={"thermopile": 10 ** (-81.0 / 20), "amplifier": 10 ** (-90.0 / 20)})


STUDY = loop.Study(c_int_pf=(40.0, 50.0), gain_db=(70.0, 73.0, 80.0), counts=SHORT, fitting_pf=50.0,
                   clamp_share=0.001, inl=1e-3, noise_margin_db=3.0, gain_margin_db=3.0, amplifier_margin_db=3.0)


def design_run(railed=(0.0,), residual=(1e-4,), amplifier_db=-90.0, quantization_db=-80.0):
    quasi = {"amplifier": 10 ** (amplifier_db / 20), "quantization": 10 ** (quantization_db / 20)}
    return SimpleNamespace(name="design", counts=SHORT, railed=np.array(railed), inl=np.array(residual), quasi=quasi)


def verdicts(run):
    return [met for _, met, _ in loop.loop_rows(run, STUDY)]


def test_loop_rows_just_past_each_limit():
    assert verdicts(design_run(railed=(0.001, 0.0), residual=(1e-3,), amplifier_db=-83.01)) == [True, True, True]
    assert verdicts(design_run(railed=(0.0011,))) == [False, True, True]
    assert verdicts(design_run(residual=(1.01e-3,))) == [True, False, True]
    assert verdicts(design_run(amplifier_db=-82.99)) == [True, True, False]


def test_loop_rows_take_the_worst_in_either_order():
    for railed, residual in (((0.2, 0.0005), (2e-3, 1e-4)), ((0.0005, 0.2), (1e-4, 2e-3))):
        rows = loop.loop_rows(design_run(railed=railed, residual=residual, amplifier_db=-70.0), STUDY)
        assert [key for key, _, _ in rows] == ["alosizer:loop_model:clamp", "alosizer:loop_model:residual",
                                               "alosizer:loop_model:noise"]
        assert [met for _, met, _ in rows] == [False, False, False]
        assert "on the clamp 20.00% of periods" in rows[0][2]
        assert "2.00e-03 of full scale" in rows[1][2]
        assert "10.0 dB over it" in rows[2][2]


@pytest.mark.parametrize("change, message", [
    ({"quasi": {"quantization": 1e-4}}, "no amplifier and quantization terms"),
    ({"quasi": {"quantization": 1e-4, "amplifier": math.nan}}, "not positive numbers"),
    ({"railed": np.array([])}, "no clamp share or residual"),
    ({"inl": np.array([math.nan])}, "no clamp share or residual"),
])
def test_loop_rows_refuse_missing_or_garbled_figures(change, message):
    run = design_run()
    vars(run).update(change)
    with pytest.raises(loop.LoopError, match=message):
        loop.loop_rows(run, STUDY)


def test_misses_just_past_each_criterion():
    # the floor of fake() is -81 and -90 dB together, -80.49 dB
    limit = loop.decibels(math.hypot(10 ** (-81.0 / 20), 10 ** (-90.0 / 20))) + 3.0
    assert loop.misses(fake(railed=0.001, residual=1e-3, noise_db=limit - 0.01), STUDY) == []
    assert loop.misses(fake(railed=0.0011), STUDY) == ["clamped 0.1%"]
    assert loop.misses(fake(residual=1.01e-3), STUDY) == ["residual 1.0e-03"]
    assert loop.misses(fake(noise_db=limit + 0.01), STUDY) == ["noise +3.0 dB"]


def test_choice_in_either_order():
    good, bad = fake(), fake(railed=0.2)
    rows = [(40.0, 70.0, good), (40.0, 73.0, good), (40.0, 80.0, good),
            (50.0, 70.0, bad), (50.0, 73.0, good), (50.0, 80.0, good),
            (50.1, 70.0, good), (50.1, 73.0, good), (50.1, 80.0, good)]
    for ordered in (rows, rows[::-1]):
        assert loop.choose(ordered, STUDY, 70.0) == (50.0, 73.0, True)


def test_choice_needs_every_higher_gain_to_pass():
    good, bad = fake(), fake(residual=2e-3)
    rows = [(50.0, 70.0, good), (50.0, 73.0, bad), (50.0, 80.0, good)]
    assert loop.choose(rows, STUDY, 70.0) == (50.0, 80.0, True)


def test_choice_when_no_gain_passes():
    bad = fake(railed=0.4)
    rows = [(50.0, 70.0, bad), (50.0, 72.9, bad), (50.0, 73.0, bad), (50.0, 80.0, bad)]
    assert loop.choose(rows, STUDY, 70.0) == (50.0, 73.0, False)
    assert loop.choose(rows[:2], replace(STUDY, gain_margin_db=0.0), 70.0) == (50.0, 70.0, False)
    with pytest.raises(loop.LoopError, match="no studied gain keeps 3 dB"):
        loop.choose(rows[:2], STUDY, 70.0)


def test_choice_when_nothing_fits():
    with pytest.raises(loop.LoopError, match="no studied capacitance fits"):
        loop.choose([(50.1, 80.0, fake())], STUDY, 70.0)


# command

def test_unknown_kit(capsys):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")
    assert main(["loop", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_report_prints_the_three_runs_and_writes_the_plots(tmp_path):
    kit = SimpleNamespace(name="sg13g2")
    integrator, target = loop.load_integrator(kit.name)
    study = replace(loop.load_study(kit.name), counts=SHORT)
    text = "\n".join(loop.report(kit, integrator, target, study, tmp_path))
    for figure in ("run reproduction", "run verdict", "run design", "run first-order", "-180 degrees",
                   "0.75 mm", "1.25 mm", "package", "verdict: the amplifier", "without noise", "thesis:",
                   "integrating rate", "alosizer:loop_model:clamp", "alosizer:loop_model:residual",
                   "alosizer:loop_model:noise"):
        assert figure in text
    assert text.count("verdict: the amplifier") == 2
    for name in ("thermal_ladder", "output_spectrum", "integrator_output"):
        assert (tmp_path / kit.name / "loop" / f"{name}.png").stat().st_size > 0
