import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

WINDOW_HZ = (10e3, 100e3)
WINDOW_SLACK = 1e-3
MIN_WINDOW_POINTS = 5
MIN_WHITE_SHARE = 0.10
MAX_FIT_DEVIATION = 0.10
LAST_HARMONIC = 21
DEVICE_NOISE = re.compile(r"onoise\.m\.(\S+?)\.m([a-z0-9_]+)(?:\.(\w+))?")
DEVICE_SUM_TOLERANCE = 0.02

GAIN_DROP = 10 ** (-6 / 20)
MIN_SWING_POINTS = 5

MIN_HALF_PERIODS = 2
RIPPLE_FLOOR = 1e-6
CHOP_FLOOR = 1e-3


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Named columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header {lines[0].strip()!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = None
        if row is None or len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not a row of {len(header)} numbers: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no points")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def noise_fit(frequency, density):
    """Fit S = W + F/f to the power density between 10 and 100 kHz; return (W, F, worst relative deviation)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise MeasureError("frequency and density must be two vectors of one length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise MeasureError("the density holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(density <= 0):
        raise MeasureError("the density must be positive")

    low, high = WINDOW_HZ
    inside = (frequency >= low * (1 - WINDOW_SLACK)) & (frequency <= high * (1 + WINDOW_SLACK))
    if not np.any(inside):
        raise MeasureError(f"no point between {low:g} and {high:g} Hz")
    frequency = frequency[inside]
    power = density[inside] ** 2
    if frequency[0] > low * (1 + WINDOW_SLACK) or frequency[-1] < high * (1 - WINDOW_SLACK):
        raise MeasureError(f"the points span {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not the window of {low:g} to {high:g} Hz")
    if len(frequency) < MIN_WINDOW_POINTS:
        raise MeasureError(f"{len(frequency)} points in the window, fewer than {MIN_WINDOW_POINTS}")

    # relative weights, so that the top of the window counts as much as the bottom
    matrix = np.column_stack([1 / power, 1 / (frequency * power)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)
    fitted = white + flicker / frequency
    deviations = np.abs(fitted - power) / power
    worst = int(np.argmax(deviations))
    if deviations[worst] > MAX_FIT_DEVIATION:
        raise MeasureError(f"the density departs from W + F/f by {100 * deviations[worst]:.1f} % "
                           f"at {frequency[worst]:g} Hz, more than {100 * MAX_FIT_DEVIATION:g} %")
    share = white / power[-1]
    if share < MIN_WHITE_SHARE:
        raise MeasureError(f"no white part: W is {100 * share:.1f} % of the density at {frequency[-1]:g} Hz, "
                           f"less than {100 * MIN_WHITE_SHARE:g} %")
    return white, flicker, deviations[worst]


def fold_weights(harmonics=LAST_HARMONIC):
    """Odd harmonics k up to harmonics and their weights 8 / (pi^2 k^2), and the weight left for the tail."""
    if isinstance(harmonics, bool) or not isinstance(harmonics, int) or harmonics < 1 or harmonics % 2 == 0:
        raise MeasureError(f"the last harmonic must be a positive odd number, not {harmonics!r}")
    orders = np.arange(1, harmonics + 1, 2)
    weights = 8 / (math.pi ** 2 * orders.astype(float) ** 2)
    return orders, weights, 1 - float(weights.sum())


def band_density(frequency, density, chopper_hz, harmonics=LAST_HARMONIC):
    """Input density in the band after chopping and the fitted floor, both in V/rtHz.

    The static spectrum is folded over the odd harmonics of the chopper frequency,
    S_band = sum over odd k of 8 / (pi^2 k^2) S(k f_ch), up to harmonics, and the floor W of
    noise_fit stands for S beyond. S between the simulated points is interpolated in log-log.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if isinstance(chopper_hz, bool) or not isinstance(chopper_hz, (int, float)) or not math.isfinite(chopper_hz) \
            or chopper_hz <= 0:
        raise MeasureError(f"the chopper frequency must be a positive number, not {chopper_hz!r}")
    white, _, _ = noise_fit(frequency, density)
    orders, weights, tail = fold_weights(harmonics)
    wanted = orders * chopper_hz
    low, high = wanted[0], wanted[-1]
    if frequency[0] > low * (1 + WINDOW_SLACK) or frequency[-1] < high * (1 - WINDOW_SLACK):
        raise MeasureError(f"the points span {frequency[0]:g} to {frequency[-1]:g} Hz, which does not reach "
                           f"the chopper frequency {low:g} Hz and its harmonic {harmonics} at {high:g} Hz")
    at = np.exp(np.interp(np.log(np.clip(wanted, frequency[0], frequency[-1])), np.log(frequency),
                          np.log(density ** 2)))
    band = float(np.sum(weights * at)) + tail * white
    return math.sqrt(band), math.sqrt(white)


def noise_figures(folder):
    columns = read_columns(Path(folder) / "noise.dat", ["frequency", "inoise_spectrum", "chopper_hz"])
    chopper = columns["chopper_hz"]
    if not np.all(chopper == chopper[0]):
        raise MeasureError(f"{folder}: the chopper frequency changes from point to point")
    band, floor = band_density(columns["frequency"], columns["inoise_spectrum"], float(chopper[0]))
    return {"white_nv": band * 1e9, "floor_nv": floor * 1e9}


def device_noise(folder):
    """Output noise power (V^2/Hz) of each device at the chopper frequency, and its flicker part.

    Reads noise_devices.dat of the noise bench, whose columns ngspice names onoise.m.PATH.mMODEL for a
    device's sum and onoise.m.PATH.mMODEL.1overf for its flicker; returns {PATH: (total, flicker)} with
    the instance path in lower case (xdut.xmsa) and the sum of the analysis as 'total'.
    """
    path = Path(folder) / "noise_devices.dat"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines)} lines, not a header and one row")
    header, row = lines[0].split(), lines[1].split()
    if len(header) != len(row):
        raise MeasureError(f"{path}: {len(header)} names for {len(row)} values")
    try:
        values = dict(zip(header, (float(value) for value in row)))
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number in {lines[1].strip()[:80]!r}") from None
    if "onoise_spectrum" not in values:
        raise MeasureError(f"{path}: no column onoise_spectrum")
    devices = {}
    for name, value in values.items():
        found = DEVICE_NOISE.fullmatch(name)
        if found and found.group(3) is None:
            devices.setdefault(found.group(1), [0.0, 0.0])[0] = value ** 2
        elif found and found.group(3) == "1overf":
            devices.setdefault(found.group(1), [0.0, 0.0])[1] = value ** 2
    if not devices:
        raise MeasureError(f"{path}: no device's noise")
    total = values["onoise_spectrum"] ** 2
    summed = sum(power for power, _ in devices.values())
    if not math.isclose(summed, total, rel_tol=DEVICE_SUM_TOLERANCE):
        raise MeasureError(f"{path}: the devices' noise adds to {summed:.4g} V^2/Hz, not the total {total:.4g}")
    return {name: tuple(pair) for name, pair in devices.items()}, total


def _crossing(gain, level, outputs, start, step):
    """Output where the gain first falls to level, walking from index start by step."""
    index = start
    while 0 <= index + step < len(gain):
        following = index + step
        if gain[following] <= level:
            fraction = (gain[index] - level) / (gain[index] - gain[following])
            return outputs[index] + fraction * (outputs[following] - outputs[index])
        index = following
    return None


def swing_span(vin, vout):
    """Twice the smaller side, from zero differential output, of the span inside the -6 dB points of the gain."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.ndim != 1:
        raise MeasureError("input and output must be two vectors of one length")
    if len(vin) < MIN_SWING_POINTS:
        raise MeasureError(f"{len(vin)} points, fewer than {MIN_SWING_POINTS}")
    if not np.all(np.isfinite(vin)) or not np.all(np.isfinite(vout)):
        raise MeasureError("the sweep holds a value that is not a number")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the input must rise from point to point")

    gain = np.diff(vout) / np.diff(vin)
    outputs = (vout[1:] + vout[:-1]) / 2
    peak = int(np.argmax(gain))
    if gain[peak] <= 0:
        raise MeasureError("the output never rises with the input")
    level = gain[peak] * GAIN_DROP
    high = _crossing(gain, level, outputs, peak, 1)
    low = _crossing(gain, level, outputs, peak, -1)
    if high is None:
        raise MeasureError("the sweep ends before the gain falls 6 dB on the high side")
    if low is None:
        raise MeasureError("the sweep ends before the gain falls 6 dB on the low side")
    if not low < 0 < high:
        raise MeasureError(f"zero differential output lies outside the span of {low:.4g} to {high:.4g} V")
    return 2 * min(high, -low)


def swing_vpp(folder):
    folder = Path(folder)
    down = read_columns(folder / "swing_down.dat", ["vin", "vout"])
    up = read_columns(folder / "swing_up.dat", ["vin", "vout"])
    if len(down["vin"]) < 2 or len(up["vin"]) < 2:
        raise MeasureError(f"{folder}: a sweep holds fewer than 2 points")
    # both halves start from the balance point; agreement within a tenth of the first step is asked
    input_step = abs(up["vin"][1] - up["vin"][0])
    output_step = abs(up["vout"][1] - up["vout"][0])
    if (abs(down["vin"][0] - up["vin"][0]) > input_step / 10
            or abs(down["vout"][0] - up["vout"][0]) > output_step / 10 + 1e-9):
        raise MeasureError(f"{folder}: the two sweeps do not start at one balance point")
    vin = np.concatenate([down["vin"][::-1], up["vin"][1:]])
    vout = np.concatenate([down["vout"][::-1], up["vout"][1:]])
    return swing_span(vin, vout)


def _crossings(time, clock, level, rising):
    above = clock >= level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - clock[found]) / (clock[found + 1] - clock[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def _span(time, values, start, stop):
    """Points of a piecewise linear waveform from start to stop, both ends included."""
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return times, np.interp(times, time, values)


def _halves(time, clock, vout):
    """The checked waveform and its chopper half periods, each (start, falling edge, stop) between rising edges."""
    time, clock, vout = (np.asarray(values, dtype=float) for values in (time, clock, vout))
    if not time.shape == clock.shape == vout.shape or time.ndim != 1:
        raise MeasureError("time, clock and output must be three vectors of one length")
    if not all(np.all(np.isfinite(values)) for values in (time, clock, vout)):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall from point to point")
    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, clock, vout = time[keep], clock[keep], vout[keep]
    low, high = float(clock.min()), float(clock.max())
    if high - low <= 0:
        raise MeasureError("the clock never moves")
    level = (low + high) / 2
    rising = _crossings(time, clock, level, True)
    falling = _crossings(time, clock, level, False)
    # crossings of one level alternate, so one falling edge lies between two rising ones
    halves = [(start, falling[(falling > start) & (falling < stop)][0], stop)
              for start, stop in zip(rising[:-1], rising[1:])]
    if len(halves) < MIN_HALF_PERIODS:
        raise MeasureError(f"{len(halves)} whole chopper half periods, fewer than {MIN_HALF_PERIODS}")
    return time, vout, halves


def ripple_error(time, clock, vout):
    """Falling-edge samples of vout against the mean of their chopper half period (rising edge to rising edge).

    Returns the largest ripple peak (V), the worst sample error over its own half period's ripple peak
    (None where no half period has a ripple over RIPPLE_FLOOR) and the worst sample error (V).
    """
    time, vout, halves = _halves(time, clock, vout)
    peaks, errors = [], []
    for start, sample, stop in halves:
        times, values = _span(time, vout, start, stop)
        mean = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start)
        peaks.append((values.max() - values.min()) / 2)
        errors.append(abs(float(np.interp(sample, time, vout)) - mean))
    ratios = [error / peak for peak, error in zip(peaks, errors) if peak > RIPPLE_FLOOR]
    return max(peaks), (max(ratios) if ratios else None), max(errors)


def unchopped_halves(time, clock, vout):
    """Pairs of neighbouring chopper half periods over which the output moves the same way.

    A chopper that toggles on every rising edge turns the ripple round at each of them. Only half
    periods whose output moves by more than CHOP_FLOOR count; None where fewer than two do.
    """
    time, vout, halves = _halves(time, clock, vout)
    moves = [float(np.interp(stop, time, vout) - np.interp(start, time, vout)) for start, _, stop in halves]
    counted = [(index, move) for index, move in enumerate(moves) if abs(move) > CHOP_FLOOR]
    if len(counted) < 2:
        return None
    return sum(1 for (first, one), (second, other) in zip(counted, counted[1:])
               if second == first + 1 and one * other > 0)


def offset_figures(folder):
    columns = read_columns(Path(folder) / "offset.dat", ["time", "v(clk)", "vout", "v(hold)"])
    held = columns["v(hold)"] > 0.5
    if not np.any(held):
        raise MeasureError(f"{folder}: the servo is never held")
    first = int(np.argmax(held))
    if not np.all(held[first:]):
        raise MeasureError(f"{folder}: the servo is released again after its hold")
    peak, ratio, error = ripple_error(*(columns[name][first:] for name in ("time", "v(clk)", "vout")))
    figures = {"ripple_peak_mv": peak * 1e3, "sample_error_mv": error * 1e3}
    if ratio is None:
        print(f"note: no chopper half period has a ripple over {RIPPLE_FLOOR * 1e6:g} uV, so no ripple error is formed")
    else:
        figures["ripple_error_pct"] = ratio * 100
    slips = unchopped_halves(columns["time"], columns["v(clk)"], columns["vout"])
    if slips is None:
        print(f"note: the output moves by less than {CHOP_FLOOR * 1e3:g} mV over a chopper half period, so the "
              "chopper's toggling is not checked")
    else:
        figures["unchopped_halves"] = slips
    return figures


MEASURES = {"noise": (None, noise_figures), "swing": ("vpp", swing_vpp), "offset": (None, offset_figures)}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m alosizer.measure",
                                     description="figures from the data that a bench wrote in $SIGNOFF_DIR")
    parser.add_argument("measure", choices=sorted(MEASURES))
    options = parser.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    name, function = MEASURES[options.measure]
    try:
        value = function(folder)
    except MeasureError as error:
        print(f"error: {options.measure}: {error}", file=sys.stderr)
        return 1
    figures = value if name is None else {name: value}
    for key, number in figures.items():
        print(f"{key} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
