import re

import numpy as np
import pytest

from alosizer import measure

PERIOD = 1 / 8192
EDGE = 10e-9
POINTS = 200


def waveform(halves, amplitude=0.1, curvature=0.0, signs=None):
    """Time, clock and output over whole chopper half periods, from the rising edge at T / 2.

    Rising clock edges fall at (k + 1/2) T and falling ones at k T, as the offset bench draws them. Half
    period k is a ramp of twice amplitude[k] in the direction signs[k] (alternating by default), plus
    curvature[k] (u^2 - T^2 / 4) with u the time from its falling edge; amplitude and curvature may be
    single numbers.
    """
    amplitudes = np.broadcast_to(amplitude, halves)
    curvatures = np.broadcast_to(curvature, halves)
    signs = signs or [(-1) ** index for index in range(halves)]
    times, values = [], []
    position = 0.0
    for index in range(halves):
        u = np.linspace(-PERIOD / 2, PERIOD / 2, POINTS + 1)
        if index < halves - 1:
            u = u[:-1]
        slope = signs[index] * 2 * amplitudes[index] / PERIOD
        times.append((index + 1) * PERIOD + u)
        values.append(position + slope * (u + PERIOD / 2) + curvatures[index] * (u * u - PERIOD ** 2 / 4))
        position += slope * PERIOD
    # one point before the first rising edge, so that the edge is seen
    lead = PERIOD / POINTS
    times.insert(0, [PERIOD / 2 - lead])
    values.insert(0, [values[0][0] + signs[0] * 2 * amplitudes[0] / PERIOD * lead])
    time = np.concatenate(times)
    edges, levels = [], []
    for k in range(halves + 2):
        for at, before, after in ((k * PERIOD, 1.8, 0.0), ((k + 0.5) * PERIOD, 0.0, 1.8)):
            edges += [at - EDGE / 2, at + EDGE / 2]
            levels += [before, after]
    return time, np.interp(time, edges, levels), np.concatenate(values)


def curvature_for(ratio, amplitude):
    # c (u^2 - T^2 / 4) stands c T^2 / 12 off its half period's mean at u = 0
    return ratio * 12 * amplitude / PERIOD ** 2


def write_offset(path, time, clock_level, vout, hold):
    rows = "".join(f" {t:.12e} {c:.8e} {v:.10e} 0.0 {h:.1f}\n" for t, c, v, h in zip(time, clock_level, vout, hold))
    path.write_text(" time v(clk) vout v(correct) v(hold)\n" + rows)


# falling-edge samples against the half period's mean

def test_straight_ripple_is_sampled_on_its_mean():
    peak, ratio, error = measure.ripple_error(*waveform(8))
    assert peak == pytest.approx(0.1, rel=1e-6)
    assert ratio == pytest.approx(0.0, abs=1e-6)
    assert error == pytest.approx(0.0, abs=1e-7)


@pytest.mark.parametrize("wanted", [0.0099, 0.0101])
def test_ripple_error_just_around_one_percent(wanted):
    halves = 8
    curvature = curvature_for(wanted, 0.1)
    _, ratio, error = measure.ripple_error(*waveform(halves, curvature=curvature))
    assert ratio == pytest.approx(wanted, rel=1e-3)
    assert error == pytest.approx(curvature * PERIOD ** 2 / 12, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02)])
def test_worst_half_period_is_taken_in_either_order(first, second):
    curvatures = [curvature_for(first, 0.1), curvature_for(second, 0.1)] * 3
    _, ratio, _ = measure.ripple_error(*waveform(6, curvature=curvatures))
    assert ratio == pytest.approx(max(first, second), rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_largest_peak_is_taken_in_either_order(first, second):
    peak, _, _ = measure.ripple_error(*waveform(4, amplitude=[first, second] * 2))
    assert peak == pytest.approx(max(first, second), rel=1e-6)


def test_flat_output_forms_no_ratio():
    time, level, _ = waveform(4)
    vout = np.full_like(time, 1e-3)
    peak, ratio, error = measure.ripple_error(time, level, vout)
    assert peak == 0.0 and ratio is None and error == pytest.approx(0.0, abs=1e-15)


def test_ripple_just_over_the_floor_forms_a_ratio():
    peak, ratio, _ = measure.ripple_error(*waveform(4, amplitude=measure.RIPPLE_FLOOR * 1.01))
    assert peak > measure.RIPPLE_FLOOR and ratio is not None
    _, ratio, _ = measure.ripple_error(*waveform(4, amplitude=measure.RIPPLE_FLOOR * 0.99))
    assert ratio is None


@pytest.mark.parametrize("change, match", [
    ("still clock", "the clock never moves"),
    ("nan", "not a number"),
    ("backwards", "must not fall"),
    ("short", "one length"),
    ("one half", "fewer than 2"),
])
def test_garbled_waveform_fails(change, match):
    time, level, vout = waveform(4)
    if change == "still clock":
        level = np.zeros_like(level)
    elif change == "nan":
        vout[10] = np.nan
    elif change == "backwards":
        time[10], time[11] = time[11], time[10]
    elif change == "short":
        vout = vout[:-1]
    elif change == "one half":
        time, level, vout = waveform(1)
    with pytest.raises(measure.MeasureError, match=match):
        measure.ripple_error(time, level, vout)


def test_repeated_time_points_are_read_once():
    time, level, vout = waveform(4)
    time = np.insert(time, 50, time[50])
    level = np.insert(level, 50, level[50])
    vout = np.insert(vout, 50, vout[50])
    _, ratio, _ = measure.ripple_error(time, level, vout)
    assert ratio == pytest.approx(0.0, abs=1e-6)


# the chopper's toggling

def test_alternating_ripple_has_no_unchopped_half():
    assert measure.unchopped_halves(*waveform(8)) == 0


@pytest.mark.parametrize("slip", [1, 7])
def test_a_missed_toggle_is_counted_where_it_falls(slip):
    signs = [(-1) ** index for index in range(8)]
    signs[slip:] = [-sign for sign in signs[slip:]]
    assert measure.unchopped_halves(*waveform(8, signs=signs)) == 1


@pytest.mark.parametrize("factor, formed", [(1.01, True), (0.99, False)])
def test_toggle_check_just_around_its_floor(factor, formed):
    # a half period moves by twice the amplitude
    amplitude = measure.CHOP_FLOOR / 2 * factor
    found = measure.unchopped_halves(*waveform(6, amplitude=amplitude))
    assert (found == 0) if formed else (found is None)


# the post of the offset bench

def bench_data(path, ripple_curvature=0.0, amplitude=0.1, hold_after=8, halves=16):
    time, level, vout = waveform(halves, amplitude=amplitude, curvature=ripple_curvature)
    hold = (time >= time[0] + hold_after * PERIOD).astype(float)
    write_offset(path / "offset.dat", time, level, vout, hold)


def test_post_prints_the_ripple_figures(tmp_path, monkeypatch, capsys):
    bench_data(tmp_path, curvature_for(0.004, 0.1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"ripple_peak_mv", "sample_error_mv", "ripple_error_pct", "unchopped_halves"}
    assert float(figures["ripple_error_pct"]) == pytest.approx(0.4, rel=1e-3)
    assert float(figures["ripple_peak_mv"]) == pytest.approx(100.0, rel=1e-3)
    assert float(figures["unchopped_halves"]) == 0


def test_post_notes_a_flat_output(tmp_path, monkeypatch, capsys):
    bench_data(tmp_path, amplitude=1e-7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 0
    out = capsys.readouterr().out
    assert "note: no chopper half period has a ripple over 1 uV" in out
    assert "note: the output moves by less than 1 mV" in out
    assert "ripple_error_pct" not in out and "unchopped_halves" not in out
    assert "ripple_peak_mv = " in out


@pytest.mark.parametrize("change, match", [
    ("no file", "no such file"),
    ("no hold column", "no column v\\(hold\\)"),
    ("never held", "never held"),
    ("released", "released again"),
    ("garbled", "not a row"),
])
def test_post_fails_on_bad_data(tmp_path, monkeypatch, capsys, change, match):
    bench_data(tmp_path)
    path = tmp_path / "offset.dat"
    lines = path.read_text().splitlines()
    if change == "no file":
        path.unlink()
    elif change == "no hold column":
        path.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    elif change == "never held":
        path.write_text("\n".join([lines[0]] + [" ".join(line.split()[:4] + ["0.0"]) for line in lines[1:]]) + "\n")
    elif change == "released":
        lines[-1] = " ".join(lines[-1].split()[:4] + ["0.0"])
        path.write_text("\n".join(lines) + "\n")
    elif change == "garbled":
        lines[20] = lines[20].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(match, captured.err)
