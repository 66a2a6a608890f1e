import math
import re

import numpy as np
import pytest

from alosizer import measure

WHITE = 4e-16
WINDOW = 10e3 * 10 ** (np.arange(21) / 20)


def density(white, flicker, frequency=WINDOW):
    return np.sqrt(white + flicker / frequency)


def write_data(path, names, columns):
    rows = [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text(" " + " ".join(names) + "\n" + "".join(f" {row}\n" for row in rows))


def tanh_sweep(low_vsat, high_vsat, gain=1e4, offset=0.0, points=1301):
    """Input and output of a tanh whose two sides clip at different levels, swept around its balance point."""
    x = np.linspace(-13, 13, points)
    vin = -offset + 1e-7 * np.sinh(x)
    argument = gain * (vin + offset)
    vsat = np.where(argument < 0, low_vsat, high_vsat)
    return vin, vsat * np.tanh(argument / vsat)


def side_of_tanh(vsat):
    return vsat * math.sqrt(1 - measure.GAIN_DROP)


# noise fit

def test_white_part_of_a_synthetic_density():
    # flicker corner at 30 kHz and a fixed 1 % ripple
    ripple = 1 + 0.01 * np.random.default_rng(7).uniform(-1, 1, len(WINDOW))
    white, flicker, _ = measure.noise_fit(WINDOW, density(WHITE, WHITE * 30e3) * ripple)
    assert white == pytest.approx(WHITE, rel=0.01)
    assert flicker == pytest.approx(WHITE * 30e3, rel=0.05)


def test_window_is_cut_from_a_wider_sweep():
    frequency = 10 ** np.linspace(2, 6, 81)
    white, _, _ = measure.noise_fit(frequency, density(WHITE, WHITE * 5e3, frequency))
    assert white == pytest.approx(WHITE, rel=1e-6)


def test_no_white_part_fails():
    with pytest.raises(measure.MeasureError, match="no white part"):
        measure.noise_fit(WINDOW, density(0.0, WHITE * 30e3))


@pytest.mark.parametrize("share, passes", [(0.11, True), (0.09, False)])
def test_white_share_just_past_the_limit(share, passes):
    # W is share of the density at 100 kHz
    flicker = WHITE * 100e3 * (1 / share - 1)
    if passes:
        white, _, _ = measure.noise_fit(WINDOW, density(WHITE, flicker))
        assert white == pytest.approx(WHITE, rel=1e-6)
    else:
        with pytest.raises(measure.MeasureError, match="no white part: W is 9.0 %"):
            measure.noise_fit(WINDOW, density(WHITE, flicker))


@pytest.mark.parametrize("ripple, passes", [(0.094, True), (0.098, False)])
def test_fit_deviation_just_past_the_limit(ripple, passes):
    # alternating ripple on the power density; the fit leaves a little more than the ripple
    power = (WHITE + WHITE * 30e3 / WINDOW) * (1 + ripple * (-1) ** np.arange(len(WINDOW)))
    if passes:
        _, _, deviation = measure.noise_fit(WINDOW, np.sqrt(power))
        assert 0.09 < deviation <= measure.MAX_FIT_DEVIATION
    else:
        with pytest.raises(measure.MeasureError, match="departs from W \\+ F/f by 10.[0-9] %"):
            measure.noise_fit(WINDOW, np.sqrt(power))


@pytest.mark.parametrize("larger, smaller, frequency", [(5, 15, "17782.8"), (15, 5, "56234.1")])
def test_worst_deviation_is_named_in_either_order(larger, smaller, frequency):
    power = WHITE + WHITE * 30e3 / WINDOW
    power[larger] *= 1.15
    power[smaller] *= 1.06
    with pytest.raises(measure.MeasureError, match=f"by 12.[0-9] % at {frequency} Hz"):
        measure.noise_fit(WINDOW, np.sqrt(power))


@pytest.mark.parametrize("start, stop, match", [
    (10.5e3, 100e3, "not the window"),
    (10e3, 95e3, "not the window"),
    (200e3, 1e6, "no point between"),
])
def test_sweep_that_misses_the_window_fails(start, stop, match):
    frequency = np.geomspace(start, stop, 21)
    with pytest.raises(measure.MeasureError, match=match):
        measure.noise_fit(frequency, density(WHITE, WHITE * 30e3, frequency))


@pytest.mark.parametrize("points, passes", [(5, True), (4, False)])
def test_window_points_just_past_the_limit(points, passes):
    frequency = np.geomspace(10e3, 100e3, points)
    values = density(WHITE, WHITE * 30e3, frequency)
    if passes:
        assert measure.noise_fit(frequency, values)[0] == pytest.approx(WHITE, rel=1e-6)
    else:
        with pytest.raises(measure.MeasureError, match="4 points in the window"):
            measure.noise_fit(frequency, values)


@pytest.mark.parametrize("change, match", [
    (lambda f, d: (f, np.where(np.arange(len(d)) == 3, np.nan, d)), "not a number"),
    (lambda f, d: (f, np.where(np.arange(len(d)) == 3, 0.0, d)), "must be positive"),
    (lambda f, d: (f[::-1], d[::-1]), "positive and rising"),
    (lambda f, d: (f, d[:-1]), "one length"),
    (lambda f, d: (f[:0], d[:0]), "no point between"),
])
def test_garbled_density_fails(change, match):
    frequency, values = change(WINDOW, density(WHITE, WHITE * 30e3))
    with pytest.raises(measure.MeasureError, match=match):
        measure.noise_fit(frequency, values)


# swing span

def test_span_of_a_tanh():
    vin, vout = tanh_sweep(0.5, 0.5)
    assert measure.swing_span(vin, vout) == pytest.approx(2 * side_of_tanh(0.5), rel=1e-3)


@pytest.mark.parametrize("low_vsat, high_vsat", [(0.4, 0.6), (0.6, 0.4)])
def test_span_takes_the_smaller_side(low_vsat, high_vsat):
    vin, vout = tanh_sweep(low_vsat, high_vsat, offset=2e-4)
    assert measure.swing_span(vin, vout) == pytest.approx(2 * side_of_tanh(0.4), rel=1e-3)


@pytest.mark.parametrize("side", [5e-3, -5e-3])
def test_span_is_taken_around_the_greatest_gain(side):
    # a second, lower step 5 mV to one side, flat at the balance point
    vin, vout = tanh_sweep(0.5, 0.5)
    step = np.sign(side) * 0.05
    vout = vout + step * (np.tanh(3e3 * (vin - side) / 0.05) + np.tanh(3e3 * side / 0.05))
    assert measure.swing_span(vin, vout) == pytest.approx(2 * side_of_tanh(0.5), rel=1e-3)


@pytest.mark.parametrize("gain", [1e3, 3.16e5])
def test_span_over_the_gain_range(gain):
    vin, vout = tanh_sweep(0.5, 0.5, gain=gain, offset=-3e-3)
    assert measure.swing_span(vin, vout) == pytest.approx(2 * side_of_tanh(0.5), rel=1e-3)


def _cut_at_drop(vin, vout, side, drop_db):
    # end the sweep on one side at the last step whose gain is within drop_db of the peak
    gain = np.diff(vout) / np.diff(vin)
    steep = np.flatnonzero(gain >= gain.max() * 10 ** (-drop_db / 20))
    if side == "high":
        keep = slice(0, steep[-1] + 2)
    else:
        keep = slice(steep[0], len(vin))
    return vin[keep], vout[keep]


@pytest.mark.parametrize("side", ["high", "low"])
def test_sweep_ending_just_past_6_db(side):
    # steps of 0.2 % of the input, so that the gain moves by about 0.02 dB from step to step
    vin, vout = tanh_sweep(0.5, 0.5, points=13001)
    assert measure.swing_span(*_cut_at_drop(vin, vout, side, 6.1)) == pytest.approx(2 * side_of_tanh(0.5),
                                                                                   rel=1e-3)
    with pytest.raises(measure.MeasureError, match=f"gain falls 6 dB on the {side} side"):
        measure.swing_span(*_cut_at_drop(vin, vout, side, 5.9))


@pytest.mark.parametrize("shift", [0.4, -0.4])
def test_balance_outside_the_span_fails(shift):
    vin, vout = tanh_sweep(0.3, 0.3)
    with pytest.raises(measure.MeasureError, match="zero differential output lies outside"):
        measure.swing_span(vin, vout + shift)


@pytest.mark.parametrize("change, match", [
    (lambda vin, vout: (vin[::-1], vout[::-1]), "must rise"),
    (lambda vin, vout: (vin, -vout), "never rises"),
    (lambda vin, vout: (vin[:4], vout[:4]), "4 points, fewer than 5"),
    (lambda vin, vout: (vin[:0], vout[:0]), "0 points"),
    (lambda vin, vout: (vin, np.where(np.arange(len(vout)) == 9, np.inf, vout)), "not a number"),
    (lambda vin, vout: (vin, vout[:-1]), "one length"),
])
def test_garbled_sweep_fails(change, match):
    with pytest.raises(measure.MeasureError, match=match):
        measure.swing_span(*change(*tanh_sweep(0.5, 0.5)))


# files and command

def _swing_files(folder, vin, vout):
    middle = len(vin) // 2
    write_data(folder / "swing_down.dat", ["v-sweep", "vin", "vout"],
               [np.zeros(middle + 1), vin[middle::-1], vout[middle::-1]])
    write_data(folder / "swing_up.dat", ["v-sweep", "vin", "vout"],
               [np.zeros(len(vin) - middle), vin[middle:], vout[middle:]])


def test_swing_files_are_joined(tmp_path):
    vin, vout = tanh_sweep(0.45, 0.5)
    _swing_files(tmp_path, vin, vout)
    assert measure.swing_vpp(tmp_path) == pytest.approx(2 * side_of_tanh(0.45), rel=1e-3)


def test_swing_files_from_two_balance_points_fail(tmp_path):
    vin, vout = tanh_sweep(0.5, 0.5)
    _swing_files(tmp_path, vin, vout)
    up = measure.read_columns(tmp_path / "swing_up.dat", ["vin", "vout"])
    write_data(tmp_path / "swing_up.dat", ["vin", "vout"], [up["vin"] + 1e-6, up["vout"]])
    with pytest.raises(measure.MeasureError, match="do not start at one balance point"):
        measure.swing_vpp(tmp_path)


# band after chopping

CHOPPER = 4096.0
SPAN = 100 * 10 ** (np.arange(61) / 20)


def odd_sum(power, last=21):
    """Hand sum over odd k up to last of 8 / (pi^2 k^2) power(k), with the remaining weight given to power(inf)."""
    total, weights = 0.0, 0.0
    for order in range(1, last + 1, 2):
        weight = 8 / (math.pi ** 2 * order ** 2)
        total += weight * power(order)
        weights += weight
    return total + (1 - weights) * power(math.inf)


def test_fold_weights_add_to_one_with_the_tail():
    orders, weights, tail = measure.fold_weights()
    assert list(orders) == list(range(1, 22, 2))
    assert weights.sum() + tail == pytest.approx(1.0, abs=1e-12)
    # the sum of 1 / k^2 over odd k from 23 up is 1 / (2 * 22) to within 0.1 %
    assert tail == pytest.approx(8 / math.pi ** 2 / 44, rel=2e-3)


def test_white_spectrum_folds_to_itself():
    band, floor = measure.band_density(SPAN, np.full(len(SPAN), math.sqrt(WHITE)), CHOPPER)
    assert band == pytest.approx(math.sqrt(WHITE), rel=1e-12)
    assert floor == pytest.approx(math.sqrt(WHITE), rel=1e-12)


def test_flicker_corner_at_the_chopper_frequency_by_hand():
    # S = W (1 + f_ch / f): the k-th harmonic brings W (1 + 1 / k), the tail W
    band, floor = measure.band_density(SPAN, density(WHITE, WHITE * CHOPPER, SPAN), CHOPPER)
    hand = odd_sum(lambda order: WHITE * (1 + 1 / order))
    assert band ** 2 == pytest.approx(hand, rel=0.01)
    assert band ** 2 / WHITE == pytest.approx(1.852, abs=0.002)
    assert floor == pytest.approx(math.sqrt(WHITE), rel=1e-6)


def test_steeper_flicker_folds_more_than_its_floor():
    # the SKY130 nfet falls as 1/f^0.84; its flicker at the chopper frequency, not the floor, sets the band
    band, floor = measure.band_density(SPAN, np.sqrt(WHITE + WHITE * 12e3 ** 0.84 / SPAN ** 0.84), CHOPPER)
    hand = odd_sum(lambda order: WHITE + WHITE * (12e3 / (order * CHOPPER)) ** 0.84 if order < math.inf else WHITE)
    assert band ** 2 == pytest.approx(hand, rel=0.01)
    assert band > 1.6 * floor


@pytest.mark.parametrize("first, harmonics, match", [
    (5e3, 21, "does not reach the chopper frequency 4096 Hz"),
    (100.0, 31, "its harmonic 31 at 126976 Hz"),
])
def test_spectrum_short_of_the_harmonics_fails(first, harmonics, match):
    frequency = np.unique(np.concatenate([10 ** np.linspace(math.log10(first), 5, 61), WINDOW]))
    with pytest.raises(measure.MeasureError, match=match):
        measure.band_density(frequency, density(WHITE, WHITE * CHOPPER, frequency), CHOPPER, harmonics)


@pytest.mark.parametrize("chopper", [0.0, -4096.0, math.nan, "4096", True])
def test_bad_chopper_frequency_fails(chopper):
    with pytest.raises(measure.MeasureError, match="chopper frequency must be a positive number"):
        measure.band_density(SPAN, density(WHITE, WHITE * CHOPPER, SPAN), chopper)


@pytest.mark.parametrize("harmonics", [0, 20, -3, 2.0])
def test_bad_last_harmonic_fails(harmonics):
    with pytest.raises(measure.MeasureError, match="last harmonic must be a positive odd number"):
        measure.fold_weights(harmonics)


@pytest.mark.parametrize("text, match", [
    (None, "no such file"),
    ("", "empty"),
    (" frequency inoise_spectrum chopper_hz\n", "no points"),
    (" frequency onoise_spectrum chopper_hz\n 1e4 2e-8 4096\n", "no column inoise_spectrum"),
    (" frequency inoise_spectrum\n 1e4 2e-8\n", "no column chopper_hz"),
    (" frequency inoise_spectrum chopper_hz\n 1e4 2e-8 4096\n 1.1e4 nan 4096\n", ":3: not a row"),
    (" frequency inoise_spectrum chopper_hz\n 1e4 2e-8 4096\n 1.1e4 4096\n", ":3: not a row"),
    (" frequency inoise_spectrum chopper_hz\n 1e4 2e-8 4096\n 1.1e4 2e-8x 4096\n", ":3: not a row"),
    (" frequency inoise_spectrum chopper_hz\n 1e4 2e-8 4096\nError: no such vector\n", ":3: not a row"),
    (" frequency inoise_spectrum chopper_hz\n 1e4 2e-8 4096\n 1.1e4 2e-8 8192\n", "changes from point to point"),
])
def test_bad_noise_file_fails(tmp_path, text, match):
    if text is not None:
        (tmp_path / "noise.dat").write_text(text)
    with pytest.raises(measure.MeasureError, match=match):
        measure.noise_figures(tmp_path)


def test_command_prints_the_band_and_the_floor(tmp_path, monkeypatch, capsys):
    write_data(tmp_path / "noise.dat", ["frequency", "inoise_spectrum", "chopper_hz"],
               [SPAN, density(WHITE, WHITE * CHOPPER, SPAN), np.full(len(SPAN), CHOPPER)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["noise"]) == 0
    band = math.sqrt(odd_sum(lambda order: WHITE * (1 + 1 / order))) * 1e9
    found = re.fullmatch(r"white_nv = (\S+)\nfloor_nv = (\S+)\n", capsys.readouterr().out)
    assert found
    assert float(found.group(1)) == pytest.approx(band, rel=0.01)
    assert float(found.group(2)) == pytest.approx(20.0, rel=1e-5)


# each device's noise at the chopper frequency

def device_file(path, devices, total=None, extra=()):
    names, values = [], []
    for name, (power, flicker) in devices.items():
        names += [f"onoise.m.{name}.msky130_fd_pr__nfet_01v8", f"onoise.m.{name}.msky130_fd_pr__nfet_01v8.1overf",
                  f"onoise.m.{name}.msky130_fd_pr__nfet_01v8.id"]
        values += [math.sqrt(power), math.sqrt(flicker), math.sqrt(power - flicker)]
    summed = sum(power for power, _ in devices.values()) if total is None else total
    names += ["frequency", "onoise_spectrum", *[name for name, _ in extra]]
    values += [4096.0, math.sqrt(summed), *[value for _, value in extra]]
    path.write_text(" " + " ".join(names) + "\n " + " ".join(f"{value:.10e}" for value in values) + "\n")


def test_device_noise_by_path(tmp_path):
    devices = {"xdut.xmsa": (4e-12, 3e-12), "xdut.xmina": (1e-12, 0.2e-12)}
    device_file(tmp_path / "noise_devices.dat", devices)
    found, total = measure.device_noise(tmp_path)
    assert total == pytest.approx(5e-12, rel=1e-9)
    assert found["xdut.xmsa"] == pytest.approx((4e-12, 3e-12), rel=1e-9)
    assert found["xdut.xmina"] == pytest.approx((1e-12, 0.2e-12), rel=1e-9)


@pytest.mark.parametrize("share, passes", [(0.985, True), (0.975, False)])
def test_devices_short_of_the_total_just_past_the_tolerance(tmp_path, share, passes):
    devices = {"xdut.xmsa": (4e-12, 3e-12), "xdut.xmina": (1e-12, 0.2e-12)}
    device_file(tmp_path / "noise_devices.dat", devices, total=5e-12 / share)
    if passes:
        measure.device_noise(tmp_path)
    else:
        with pytest.raises(measure.MeasureError, match="the devices' noise adds to"):
            measure.device_noise(tmp_path)


@pytest.mark.parametrize("text, match", [
    (None, "no such file"),
    (" onoise_spectrum\n", "not a header and one row"),
    (" onoise_spectrum frequency\n 1e-6\n", "2 names for 1 values"),
    (" onoise_spectrum onoise.m.xdut.xmsa.msky130_fd_pr__nfet_01v8\n 1e-6 x\n", "not a number"),
    (" frequency onoise.m.xdut.xmsa.msky130_fd_pr__nfet_01v8\n 4096 1e-6\n", "no column onoise_spectrum"),
    (" frequency onoise_spectrum\n 4096 1e-6\n", "no device's noise"),
])
def test_bad_device_file_fails(tmp_path, text, match):
    if text is not None:
        (tmp_path / "noise_devices.dat").write_text(text)
    with pytest.raises(measure.MeasureError, match=match):
        measure.device_noise(tmp_path)


def test_command_prints_the_swing(tmp_path, monkeypatch, capsys):
    _swing_files(tmp_path, *tanh_sweep(0.5, 0.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["swing"]) == 0
    assert capsys.readouterr().out == f"vpp = {measure.swing_vpp(tmp_path):.6g}\n"


@pytest.mark.parametrize("name", ["noise", "swing"])
def test_command_fails_without_data(tmp_path, monkeypatch, capsys, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main([name]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_command_fails_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["noise"]) == 2
    assert capsys.readouterr().out == ""


def test_command_refuses_an_unknown_measure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["settling"])
    assert stop.value.code != 0


# shares of the device groups, as make measured writes them

def test_shares_group_the_devices_by_role_in_either_order(tmp_path):
    from alosizer import measured

    devices = {"xdut.xmsa": (4e-12, 3e-12), "xdut.xmsb": (4e-12, 3e-12), "xdut.xmina": (1e-12, 0.2e-12),
               "xdut.xmt": (1e-17, 0.0)}
    device_file(tmp_path / "noise_devices.dat", devices)
    roles = {"xdut.xmsa": "sink", "xdut.xmsb": "sink", "xdut.xmina": "pair", "xdut.xmt": "tail"}
    shares, parts = measured.noise_shares(tmp_path, roles)
    assert list(shares) == ["sink", "pair", "other"]
    assert shares["sink"] == pytest.approx(8 / 9, rel=1e-4) and shares["pair"] == pytest.approx(1 / 9, rel=1e-4)
    assert shares["other"] == pytest.approx(1e-17 / 9e-12, rel=1e-4)
    assert parts == pytest.approx({"sink": 0.75, "pair": 0.2})
    devices["xdut.xmina"] = (9e-12, 0.2e-12)
    device_file(tmp_path / "noise_devices.dat", devices)
    assert list(measured.noise_shares(tmp_path, roles)[0]) == ["pair", "sink", "other"]


def test_shares_refuse_a_device_of_no_role_and_a_missing_file(tmp_path):
    from alosizer import measured

    with pytest.raises(measured.MeasuredError, match="no such file"):
        measured.noise_shares(tmp_path, {})
    device_file(tmp_path / "noise_devices.dat", {"xdut.xmsa": (4e-12, 3e-12)})
    with pytest.raises(measured.MeasuredError, match="the noise of xdut.xmsa belongs to no device of the cell"):
        measured.noise_shares(tmp_path, {"xdut.xmsb": "sink"})
