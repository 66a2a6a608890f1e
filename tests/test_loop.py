import math

import numpy as np
import pytest

from alosizer import loop
from alosizer.cli import main
from alosizer.kit import KitError, load_kit


def test_quantization_noise_density():
    # 2^2 / (12 * 8192) = 4.0690e-5 per Hz
    assert loop.quantization_noise_density(2.0, 8192.0) == pytest.approx(4.0690e-5, rel=1e-4)


def test_k_of_a_sine():
    # E|y| = 2 A / pi and E[y^2] = A^2 / 2, so K = 4 / (pi A) = 4.2441 for A = 0.3
    amplitude = 0.3
    samples = amplitude * np.sin(2 * math.pi * np.arange(100_000) / 1000)
    assert loop.effective_gain(samples) == pytest.approx(4 / (math.pi * amplitude), rel=1e-4)


def test_first_order_ntf_against_closed_form():
    # one section: H_th = R / (1 + s R C/2); at f = 1/(2 pi R C/2) the NTF is (1 + j) / (1 + j + K G S P R)
    resistance, capacitance, k = 2.5, 4e-3, 0.5
    ladder = loop.Ladder(resistance=resistance, capacitance=capacitance, sections=1, output=0)
    frequency = 1 / (2 * math.pi * resistance * capacitance / 2)
    dc = k * 1000 * loop.SENSITIVITY * loop.P_REF * resistance
    expected = (1 + 1j) / (1 + 1j + dc)
    assert loop.ntf_quantization([frequency], ladder, None, k)[0] == pytest.approx(expected, rel=1e-9)


def test_ladder_phase_against_product_of_sections():
    ladder = loop.thermal_ladder()
    frequency = 50.0
    omega = 2 * math.pi * frequency

    # impedance of each node looking away from the heater, from the grounded centre line back
    shunt = [ladder.capacitance / 2] + [ladder.capacitance] * (ladder.sections - 1)
    node = [0j] * (ladder.sections + 1)
    for index in range(ladder.sections - 1, -1, -1):
        node[index] = 1 / (1j * omega * shunt[index] + 1 / (ladder.resistance + node[index + 1]))
    hand = node[0]
    for index in range(ladder.output):
        hand *= node[index + 1] / (ladder.resistance + node[index + 1])

    model = loop.thermal_response(ladder, [frequency])[0]
    assert math.degrees(np.angle(model)) == pytest.approx(math.degrees(np.angle(hand)), abs=0.01)
    assert abs(model) == pytest.approx(abs(hand), rel=1e-9)


def test_integrator_peak_against_design_review_hand_check():
    # unclamped and noiseless, so the output is the integral of the thermopile tone; the hand figure
    # leaves out the 11 Hz pole, which lowers it by 5 % at the 35 Hz tone, so 10 % is allowed
    integrator = loop.load_integrator("sky130")
    run = loop.simulate(loop.thermal_ladder(), integrator, 2**15, 1, clamp=False, noise=False)
    tone = loop.peak_tone(run["bits"], 2**15)
    hand = loop.tone_amplitude(run["thermopile"]) * integrator.gm / (2 * math.pi * tone * integrator.c_int)
    assert np.max(np.abs(run["output"])) == pytest.approx(hand, rel=0.10)


def test_peak_tone_picks_the_larger_tone_in_either_order():
    times = np.arange(2**15) / loop.F_S
    for strong, weak in ((30.0, 60.0), (60.0, 30.0)):
        samples = np.sin(2 * math.pi * strong * times) + 0.5 * np.sin(2 * math.pi * weak * times)
        assert loop.peak_tone(samples, 2**14) == pytest.approx(strong, abs=0.5)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(loop.LoopError, match="loop_sky130.toml: no loop parameter file"):
        loop.load_integrator("sky130", tmp_path)


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "loop_sky130.toml"
    path.write_text("gm_us = = 50\n")
    with pytest.raises(loop.LoopError, match="loop_sky130.toml: not readable as TOML"):
        loop.load_integrator("sky130", tmp_path)


def test_parameter_that_is_not_a_number(tmp_path):
    path = tmp_path / "loop_sky130.toml"
    text = (loop.DESIGNS / "loop_sky130.toml").read_text().replace("c_int_pf = 70.0", 'c_int_pf = "70 pF"')
    path.write_text(text)
    with pytest.raises(loop.LoopError, match="loop_sky130.toml: entry 'c_int_pf' must be a number"):
        loop.load_integrator("sky130", tmp_path)


def test_unknown_kit(capsys):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")
    assert main(["loop", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_report_prints_the_figures_and_writes_the_plots(tmp_path):
    kit = load_kit("sg13g2")
    lines = loop.report(kit, loop.load_integrator(kit.name), tmp_path)
    text = "\n".join(lines)
    for figure in ("ladder -180 degrees", "K:", "quantization", "integrator peak output", "NTF_en(0)"):
        assert figure in text
    for name in ("thermal_ladder", "output_spectrum", "integrator_output"):
        assert (tmp_path / kit.name / "loop" / f"{name}.png").stat().st_size > 0
