import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from alosizer import benches, equations, flow, measure, sizer
from alosizer.kit import load_kit
from alosizer.spice import model_lines, run

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "sky130" / "chopper_integrator" / "chopper_integrator.spice"
STANDIN = ROOT / "tests" / "cases" / "behavioural_integrator.sp"
SUPPLY = 1.8
SAMPLE_SEED = 3


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def figures_of(output):
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# servo design

@pytest.mark.parametrize("gm_in, c_int, gain_db", [(40e-6, 100e-12, 60.0), (200e-6, 20e-12, 110.0),
                                                    (87e-6, 51e-12, 93.0), (87e-6, 51e-12, 70.0)])
def test_servo_keeps_its_margin_with_the_real_pole(gm_in, c_int, gain_db):
    servo = benches.servo_design(gm_in, c_int, gain_db, 0.6e-3)
    assert servo.margin_deg == pytest.approx(benches.SERVO_MARGIN_DEG, abs=0.01)
    assert servo.crossover_hz == pytest.approx(benches.SERVO_CROSSOVER_HZ, rel=1e-6)
    assert servo.unity_hz == pytest.approx(gm_in / (4 * math.pi * c_int), rel=1e-9)
    assert servo.pole_hz == pytest.approx(servo.unity_hz / 10 ** (gain_db / 20), rel=1e-9)


@pytest.mark.parametrize("margin, passes", [(59.9, False), (60.1, True)])
def test_servo_margin_just_around_60_degrees(margin, passes):
    if passes:
        assert benches.servo_design(87e-6, 51e-12, 93.0, 0.6e-3, margin_deg=margin).margin_deg >= 60
    else:
        with pytest.raises(benches.BenchError, match="phase margin is 59.9 degrees, under 60"):
            benches.servo_design(87e-6, 51e-12, 93.0, 0.6e-3, margin_deg=margin)


@pytest.mark.parametrize("raw_sigma", [0.2e-3, 0.6e-3, 2e-3])
def test_settling_count_matches_the_closed_loop_step(raw_sigma):
    servo = benches.servo_design(87e-6, 51e-12, 93.0, raw_sigma)
    unity, pole = 2 * math.pi * servo.unity_hz, 2 * math.pi * servo.pole_hz
    # the correction's error after a step of 3 sigma at the input: d s (s + pole) / (s (s + pole) + unity (kp s + ki))
    loop = signal.lti([1, pole, 0], [1, pole + unity * servo.proportional, unity * servo.integral])
    period = 1 / benches.CLOCK_HZ
    time = np.arange(0, 400 * period, period / 200)
    _, error = signal.step(loop, T=time)
    error *= 3 * raw_sigma
    last = time[np.nonzero(np.abs(error) > benches.SETTLE_UV * 1e-6)[0][-1]]
    assert servo.settle_periods == math.ceil(last / period) or servo.settle_periods == math.ceil(last / period) + 1
    assert servo.periods == servo.settle_periods + 2 * benches.WINDOW_CHOPS


@pytest.mark.parametrize("name, value", [("gm_in", 0.0), ("c_int", -1e-12), ("raw_sigma", float("nan")),
                                         ("gain_db", float("inf")), ("gm_in", True)])
def test_servo_refuses_a_bad_plant(name, value):
    values = {"gm_in": 87e-6, "c_int": 51e-12, "gain_db": 93.0, "raw_sigma": 0.6e-3}
    values[name] = value
    with pytest.raises(benches.BenchError, match=name):
        benches.servo_design(**values)


# rendering

def clock_of(text):
    """Corners (time, V) of the deck's clock, at a supply of 1.8 V."""
    found = re.search(r"^vclk clk 0 pwl\((.*?)\)$", text, re.MULTILINE | re.DOTALL)
    tokens = found.group(1).replace("+", " ").split()
    level = lambda token: float(token.strip("{}").replace("*vdd", "")) * 1.8 if "vdd" in token and "*" in token \
        else 1.8 if token == "{vdd}" else float(token)
    return [(float(time), level(value)) for time, value in zip(tokens[::2], tokens[1::2])]


def crossings(corners, rising):
    found = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if (v0 < 0.9 <= v1) if rising else (v0 >= 0.9 > v1):
            found.append(t0 + (0.9 - v0) / (v1 - v0) * (t1 - t0))
    return found


def test_offset_deck_holds_the_clock_and_the_start(kit):
    servo = benches.servo_design(87e-6, 51e-12, 93.0, 0.6e-3)
    text = benches.render_text(kit, "offset", servo=servo, extra=[".nodeset v(xdut.q)=0"], input_uv=20)
    assert text.startswith("chopper_integrator offset bench, sky130\n")
    period = 1 / 8192
    corners = clock_of(text)
    periods = servo.periods + benches.HOLD_PERIODS
    # 50 % points: rising at (k + 1/2) T and falling at k T, so the start lies mid-way through a chopper phase
    assert crossings(corners, True) == pytest.approx([(k + 0.5) * period for k in range(periods)], abs=1e-12)
    assert crossings(corners, False) == pytest.approx([(k + 1) * period for k in range(periods)], abs=1e-12)
    assert corners[0] == (0.0, 0.0)
    times = np.array([time for time, _ in corners])
    assert np.all(np.diff(times) > 0)
    # a corner each half nanosecond over the 10 ns of every edge, and none between the edges
    gaps = np.diff(times[1:])
    assert np.sum(gaps < 1e-6) == 2 * periods * benches.EDGE_POINTS
    assert gaps[gaps < 1e-6] == pytest.approx(0.5e-9)
    assert ".ic v(outp)=0.85 v(outn)=0.85 v(state)=0\n" in text
    assert "vinput emf applied dc 2e-05\n" in text
    assert ".nodeset v(xdut.q)=0\n" in text
    tran = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    step, stop, start, most = (float(value) for value in tran.groups())
    assert stop == pytest.approx((servo.periods + benches.HOLD_PERIODS) * period)
    assert start == pytest.approx((servo.periods - 32) * period)
    assert step == most == pytest.approx(period / benches.STEPS_PER_PERIOD)


@pytest.mark.parametrize("periods", [32, 33.5, True, -40])
def test_offset_deck_refuses_a_bad_length(kit, periods):
    servo = benches.servo_design(87e-6, 51e-12, 93.0, 0.6e-3)
    with pytest.raises(benches.BenchError, match="periods"):
        benches.render_text(kit, "offset", servo=servo, periods=periods)


@pytest.mark.parametrize("value", [float("nan"), "20u", None])
def test_offset_deck_refuses_a_bad_input(kit, value):
    servo = benches.servo_design(87e-6, 51e-12, 93.0, 0.6e-3)
    with pytest.raises(benches.BenchError, match="input_uv"):
        benches.render_text(kit, "offset", servo=servo, input_uv=value)


def test_offset_deck_just_over_the_window(kit):
    servo = benches.servo_design(87e-6, 51e-12, 93.0, 0.6e-3)
    text = benches.render_text(kit, "offset", servo=servo, periods=33)
    assert "the residual over the last 32 clock periods of 33" in text


# the bench on the behavioural stand-in, whose transconductor has no chopper and no ripple

def standin_run(kit, folder, vos=0.0, input_uv=0.0, lengths=1):
    # the stand-in's gm is differential: unity gain at gm / (2 pi C), so the servo is told 2 gm
    gm, gain_db, pole_hz = 50e-6, 72.0, 33.6
    capacitance = 1 / (2 * math.pi * 10 ** (gain_db / 20) / gm * pole_hz)
    servo = benches.servo_design(2 * gm, capacitance, gain_db, 1e-3)
    model = STANDIN.read_text().replace("vos=0 ", f"vos={vos!r} ", 1)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "standin.sp").write_text(model)
    title, _, body = benches.render_text(kit, "offset", servo=servo, input_uv=input_uv,
                                         periods=lengths * servo.periods).partition("\n")
    # once its tanh saturates, the stand-in holds its outputs by 80 MOhm alone, where klu stops on a
    # time step; the default solver reads it
    assert ".options klu method=gear trtol=20\n" in body
    body = body.replace(".options klu method=gear trtol=20\n", ".options method=gear trtol=20\n")
    output, _ = run(kit, folder, f"{title}\n.param vdd={SUPPLY}\n.include {folder / 'standin.sp'}\n{body}",
                    name="offset")
    return figures_of(output)


@pytest.mark.parametrize("vos", [300e-6, -300e-6])
def test_standin_offset_is_read(kit, tmp_path, vos):
    figures = standin_run(kit, tmp_path, vos=vos)
    assert figures["vos_uv"] == pytest.approx(vos * 1e6, abs=0.01)
    # the greater of the correction's two extremes, on either side
    assert figures["correct_peak_uv"] == pytest.approx(abs(vos) * 1e6, abs=0.1)


def test_standin_input_is_read_with_its_sign(kit, tmp_path):
    figures = standin_run(kit, tmp_path, vos=5e-6, input_uv=20.0)
    assert figures["vos_uv"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("vos, reading", [(1001e-6, 1000.0), (-1001e-6, -1000.0)])
def test_standin_offset_just_past_the_clamp(kit, tmp_path, vos, reading):
    assert standin_run(kit, tmp_path, vos=vos)["vos_uv"] == reading


@pytest.mark.parametrize("vos", [999e-6, -999e-6])
def test_standin_offset_just_inside_the_clamp(kit, tmp_path, vos):
    # the proportional kick of the start meets the clamp, after which 1 uV is left to pull the output
    # back, so the reading comes in slowly and never passes the clamp
    assert abs(standin_run(kit, tmp_path, vos=vos)["vos_uv"]) <= benches.CLAMP_UV
    assert standin_run(kit, tmp_path, vos=vos, lengths=6)["vos_uv"] == pytest.approx(vos * 1e6, abs=0.05)


# the bench on the block's schematic netlist

def series_gate(text, device, volts):
    """The netlist with a source of volts in series with the gate of one device."""
    pattern = re.compile(rf"^(X{device} \S+ )(\S+)( .*)$", re.MULTILINE)
    found = pattern.search(text)
    assert found, f"no device {device} in the netlist"
    gate = found.group(2)
    moved = f"{gate}_{device.lower()}"
    text = pattern.sub(lambda match: f"{match.group(1)}{moved}{match.group(3)}", text, count=1)
    return text.replace("\n.ends", f"\nvtest_{device.lower()} {moved} {gate} dc {volts!r}\n.ends", 1)


def swapped_output_phases(text):
    swap = {"ph1": "ph2", "ph2": "ph1", "ph1b": "ph2b", "ph2b": "ph1b"}
    lines = []
    changed = 0
    for line in text.splitlines():
        parts = line.split()
        if parts and re.fullmatch(r"X(MN|MP)[1-4]", parts[0]):
            parts[2] = swap[parts[2]]
            line = " ".join(parts)
            changed += 1
        lines.append(line)
    assert changed == 8
    return "\n".join(lines) + "\n"


def block_run(kit, folder, netlist, servo, seed=None, input_uv=0.0, periods=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chopper_integrator.spice").write_text(netlist)
    title, _, body = benches.render_text(kit, "offset", servo=servo, extra=flow.nodesets(kit), input_uv=input_uv,
                                         periods=periods).partition("\n")
    head = model_lines(kit, "tt", mismatch=seed is not None) + [".temp 27", f".param vdd={SUPPLY}",
                                                                  f".include {folder / 'chopper_integrator.spice'}"]
    output, seconds = run(kit, folder, "\n".join([title] + head) + "\n" + body, seed=seed or 1, name="offset")
    found = figures_of(output)
    found.update(measure.offset_figures(folder))
    found["seconds"] = seconds
    return found


@pytest.fixture(scope="module")
def sized(kit):
    assert NETLIST.is_file(), f"{NETLIST}: no netlist of the block; run make all"
    design, figures, offset = flow.size_integrator(kit, ROOT / "build")
    return design, figures, offset, benches.servo_from_sizing(kit, design, figures, offset)


@pytest.fixture(scope="module")
def block(kit, sized, tmp_path_factory):
    """Every run of the block that the tests below read, two at a time."""
    servo = sized[3]
    plain = NETLIST.read_text()
    behind = series_gate(plain, "MINA", 1e-3)
    runs = {
        "sample": (plain, SAMPLE_SEED, 0.0, None),
        "behind": (behind, SAMPLE_SEED, 0.0, None),
        "readback": (behind, SAMPLE_SEED, 20.0, None),
        "long": (behind, SAMPLE_SEED, 20.0, round(2.5 * servo.periods)),
        "load": (series_gate(plain, "MRA", 1e-3), SAMPLE_SEED, 0.0, None),
        "cascode": (series_gate(plain, "MCN", 1e-3), SAMPLE_SEED, 0.0, None),
        "swapped": (swapped_output_phases(plain), None, 0.0, None),
        "saturated": (plain, None, 2000.0, None),
    }
    folder = tmp_path_factory.mktemp("offset")

    def one(name):
        netlist, seed, input_uv, periods = runs[name]
        return name, block_run(kit, folder / name, netlist, servo, seed, input_uv, periods)

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(one, runs))


def test_readback_of_20_uv_behind_1_mv(block):
    assert block["readback"]["vos_uv"] - block["behind"]["vos_uv"] == pytest.approx(20.0, abs=1.0)


def test_settled_at_two_and_a_half_lengths(block):
    assert block["long"]["vos_uv"] == pytest.approx(block["readback"]["vos_uv"], abs=0.5)


def test_r1_pmos_load_threshold_moves_the_reading_under_1_uv(block):
    assert abs(block["load"]["vos_uv"] - block["sample"]["vos_uv"]) < 1.0


def test_r2_nmos_cascode_gate_moves_the_reading_by_the_predicted_term(block, sized):
    _, figures, _, _ = sized
    typical = next(iter(figures.values()))
    node = sizer.folding_capacitance(typical, "nmos")
    predicted = equations.cascode_mismatch_offset(sizer.CHOPPER_HZ, node, node, 1e-3, typical["r_node_n"],
                                                  typical["gm_in"])
    moved = abs(block["cascode"]["vos_uv"] - block["sample"]["vos_uv"]) * 1e-6
    assert moved == pytest.approx(predicted, rel=0.25)


def test_swapped_output_phases_print_the_clamp(block):
    assert abs(block["swapped"]["vos_uv"]) == pytest.approx(benches.CLAMP_UV, abs=1e-6)


def test_saturated_servo_prints_the_clamp(block):
    assert block["saturated"]["vos_uv"] == pytest.approx(benches.CLAMP_UV, abs=1e-6)


def test_r10_falling_edge_samples_within_1_percent_of_the_ripple(block):
    for name in ("sample", "behind", "readback"):
        assert block[name]["ripple_peak_mv"] > 10, name
        assert block[name]["ripple_error_pct"] < 1.0, name


@pytest.mark.parametrize("name", ["sample", "behind", "readback", "long", "load", "cascode"])
def test_chopper_turns_the_ripple_at_every_rising_edge(block, name):
    assert block[name]["unchopped_halves"] == 0
