import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar, nnls

from . import benches, measure
from .blocks import chopper_integrator
from .characterise import corners, narrow, probe_path, settings
from .gmid import Table, TableError
from .kit import KitError, load_kit
from .spice import SimulationError, read_raw

ROOT = Path(__file__).resolve().parents[1]
CELL = benches.CELL
CLOCK_HZ = benches.CLOCK_HZ
CHOPPER_HZ = CLOCK_HZ / 2
# ngspice seeds trnoise's generator from its process id, so that this seed and .option seed repeat
# everything but trnoise; every trnoise run is a new draw, and the bin counts bound its scatter
SEED = 1

# static check: a band of half an octave either side of each frequency, one of them the chopper's
STATIC_HZ = {"static_ratio_1k": CHOPPER_HZ / 4, "static_ratio_fch": CHOPPER_HZ,
             "static_ratio_16k": 4 * CHOPPER_HZ}
STATIC_HALF_BAND = math.sqrt(2)
STATIC_TOLERANCE = 0.10
STATIC_STEP = 1 / (64 * CLOCK_HZ)
STATIC_SKIP_PERIODS = 8
STATIC_PERIODS = 128
SOURCE_PERIODS = 16384
# trnoise's run-to-run scale (GENERATOR_SCATTER) averages down only over separate ngspice runs
SOURCE_RUNS = 4
# the source is fitted over an octave beyond the outer bands
FIT_HZ = (CHOPPER_HZ / 8, 8 * CHOPPER_HZ)
EXPONENT_BOUNDS = (0.05, 1.95)

# chopped comparison
CHOPPED_STEP = 1 / (16 * CLOCK_HZ)
CHOPPED_SKIP_PERIODS = 32
CHOPS = 3072
BAND_HZ = (CHOPPER_HZ / 256, CHOPPER_HZ / 4)
TONE_HZ = CHOPPER_HZ / 16
TONE_V = 100e-6
TONE_HARMONICS = 4
TONE_LEAST_SNR = 1e3
BAND_TOLERANCE = 0.20
SCATTER_LIMIT = 0.05
# trnoise's generator scales the noise power of a whole run, every source alike, where a run holds both
# white and 1/f parts: the 14 sources of the chopped run alone scattered by 2.56 % in power over 20
# runs of 0.5 s, against 0.84 % from their bins; the excess adds to the scatter of the band's bins
GENERATOR_SCATTER = 0.024

# noise sources, drain to source, on every device of these roles as drawn
GROUP_ROLES = ("pair", "sink", "sink_cascode", "cascode_n", "cascode_p", "load_cascode", "load")
# nodes of the bench's instance line (xdut vdd 0 inp inn outp outn clk ibias vcm), by port
TOP_NODES = dict(zip((name for name, _ in chopper_integrator.PORTS),
                     ("vdd", "0", "inp", "inn", "outp", "outn", "clk", "ibias", "vcm")))


class ChopnoiseError(Exception):
    pass


# noise source sizing

def fit_density(frequency, density, window=FIT_HZ):
    """Fit S = W + F / f^a to a density (V/rtHz) inside window; return (W, F, a, worst relative deviation).

    The deviations are relative, so that every point counts alike, and W and F are kept non-negative.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise ChopnoiseError("frequency and density must be two vectors of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ChopnoiseError("the density holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise ChopnoiseError("frequencies and densities must be positive")
    low, high = window
    if frequency.min() > low * 1.001 or frequency.max() < high * 0.999:
        raise ChopnoiseError(f"the points span {frequency.min():g} to {frequency.max():g} Hz, "
                             f"not the fit window of {low:g} to {high:g} Hz")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if np.count_nonzero(inside) < 5:
        raise ChopnoiseError(f"{np.count_nonzero(inside)} points in the fit window, fewer than 5")
    frequency, power = frequency[inside], density[inside] ** 2

    def solve(exponent):
        matrix = np.column_stack([1 / power, frequency ** -exponent / power])
        (white, flicker), _ = nnls(matrix, np.ones_like(power))
        return white, flicker, (white + flicker * frequency ** -exponent) / power - 1

    found = minimize_scalar(lambda exponent: float(np.sum(solve(exponent)[2] ** 2)), bounds=EXPONENT_BOUNDS,
                            method="bounded", options={"xatol": 1e-4})
    white, flicker, deviation = solve(found.x)
    if white <= 0 and flicker <= 0:
        raise ChopnoiseError("the density fits neither a white nor a 1/f part")
    return float(white), float(flicker), float(found.x), float(np.max(np.abs(deviation)))


def trnoise_amplitudes(white, flicker, exponent, step):
    """trnoise's white rms and 1/f amplitude for a one-sided density white + flicker / f^exponent.

    ngspice draws a sample of rms na each step and interpolates linearly between samples, and its 1/f
    part is Kasdin's filter (1 - 1/z)^(-a/2) on white samples of rms namp, so that the density is
    2 step sinc^4(f step) (na^2 + namp^2 / (2 sin(pi f step))^a); far below 1/step this is the target.
    """
    for name, value in (("the white density", white), ("the flicker density", flicker), ("the step", step)):
        if not math.isfinite(value) or value < 0 or (name == "the step" and value == 0):
            raise ChopnoiseError(f"{name} must be a number of at least zero, not {value!r}")
    if flicker > 0 and not EXPONENT_BOUNDS[0] <= exponent <= EXPONENT_BOUNDS[1]:
        raise ChopnoiseError(f"a flicker exponent of {exponent:g} lies outside trnoise's range "
                             f"{EXPONENT_BOUNDS[0]:g} to {EXPONENT_BOUNDS[1]:g}")
    na = math.sqrt(white / (2 * step))
    namp = math.sqrt(flicker * (2 * math.pi * step) ** exponent / (2 * step)) if flicker > 0 else 0.0
    return na, namp


def trnoise_density(frequency, na, step, exponent, namp):
    """One-sided density (unit^2/Hz) of an ngspice trnoise source."""
    frequency = np.asarray(frequency, dtype=float)
    shape = np.sinc(frequency * step) ** 4
    flicker = namp ** 2 / np.abs(2 * np.sin(np.pi * frequency * step)) ** exponent if namp > 0 else 0.0
    return 2 * step * shape * (na ** 2 + flicker)


def trnoise_text(na, step, exponent, namp):
    return f"{na:.6g} {step:.12g} {exponent if namp > 0 else 0:.4g} {namp:.6g}"


# spectra

def _samples(values, least=16):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ChopnoiseError(f"a record of {values.size} samples, fewer than {least}")
    if not np.all(np.isfinite(values)):
        raise ChopnoiseError("the record holds a value that is not a number")
    return values


def periodogram(values, step, window=False):
    """One-sided density (unit^2/Hz) of uniformly spaced samples, at k / (n step) for k from 1."""
    values = _samples(values)
    count = values.size
    weights = np.hanning(count) if window else np.ones(count)
    spectrum = np.fft.rfft(values * weights)
    density = 2 * step * np.abs(spectrum) ** 2 / np.sum(weights ** 2)
    frequency = np.arange(spectrum.size) / (count * step)
    return frequency[1:], density[1:]


def difference_density(values, step, window=False):
    """Density of a waveform from its first differences, which hold no drift or random walk.

    A first difference weighs the density by (2 sin(pi f step))^2, which is divided out.
    """
    frequency, density = periodogram(np.diff(_samples(values)), step, window)
    return frequency, density / (2 * np.sin(np.pi * frequency * step)) ** 2


def interpolate(frequency, table_frequency, table_density):
    """Density at frequency from a table, log-log; outside the table is an error."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() < table_frequency[0] * 0.999 or frequency.max() > table_frequency[-1] * 1.001:
        raise ChopnoiseError(f"{frequency.min():g} to {frequency.max():g} Hz lies outside the table's "
                             f"{table_frequency[0]:g} to {table_frequency[-1]:g} Hz")
    return np.exp(np.interp(np.log(frequency), np.log(table_frequency), np.log(table_density)))


def band(frequency, centre, half=STATIC_HALF_BAND):
    inside = (frequency >= centre / half) & (frequency <= centre * half)
    if np.count_nonzero(inside) < 3:
        raise ChopnoiseError(f"{np.count_nonzero(inside)} points between {centre / half:g} and "
                             f"{centre * half:g} Hz, fewer than 3")
    return inside


# static check

@dataclass
class StaticRun:
    """The static phase's records: the output and the gate source from the block, and the records of the
    source alone, one from each of its runs."""
    step: float
    output: np.ndarray
    source: np.ndarray
    alone: list


def static_ratios(run, noise_frequency, inoise, onoise, centres=STATIC_HZ):
    """Transient density over .noise density in the band of each centre, with its two factors.

    The transfer factor is the block's output, referred to the input through .noise's onoise / inoise,
    over the density of the gate source in the same run; it holds no scatter of the realisation, which
    cancels. The source factor is the density of the same source run alone, for many more bins and in
    several runs, over .noise's input density. Their product is the ratio that the transient gives.
    """
    noise_frequency = np.asarray(noise_frequency, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    if not (noise_frequency.shape == inoise.shape == onoise.shape) or noise_frequency.size < 2:
        raise ChopnoiseError("the noise table's columns differ in length")
    if np.any(inoise <= 0) or np.any(onoise <= 0) or np.any(np.diff(noise_frequency) <= 0):
        raise ChopnoiseError("the noise table needs rising frequencies and positive densities")
    transfer = (onoise / inoise) ** 2
    if len(run.output) != len(run.source):
        raise ChopnoiseError("the output and the gate source records differ in length")
    # the first differences of n + 1 output samples meet the last n source samples
    frequency, output = difference_density(run.output, run.step, window=True)
    _, source = periodogram(np.asarray(run.source)[1:], run.step, window=True)
    # the block sees the source interpolated linearly between its samples
    source = source * np.sinc(frequency * run.step) ** 4
    if not run.alone:
        raise ChopnoiseError("no record of the source alone")
    alone = []
    for record in run.alone:
        alone_frequency, density = periodogram(record, run.step)
        alone.append((alone_frequency, density * np.sinc(alone_frequency * run.step) ** 4))
    result = {}
    for name, centre in centres.items():
        inside = band(frequency, centre)
        referred = output[inside] / interpolate(frequency[inside], noise_frequency, transfer)
        transfer_factor = float(np.sum(referred) / np.sum(source[inside]))
        made, wanted, bins = 0.0, 0.0, 0
        for alone_frequency, density in alone:
            inside = band(alone_frequency, centre)
            made += np.sum(density[inside])
            wanted += np.sum(interpolate(alone_frequency[inside], noise_frequency, inoise ** 2))
            bins += int(np.count_nonzero(inside))
        source_factor = float(made / wanted)
        result[name] = {"ratio": transfer_factor * source_factor, "transfer": transfer_factor,
                        "source": source_factor, "bins": bins}
    return result


# chopped comparison

def band_scatter(bins):
    """One sigma of the band density in power: its bins and the generator's run-to-run scale."""
    return math.sqrt(1 / bins + GENERATOR_SCATTER ** 2)


def chopped_band(output, step, start, chops, tone_v=TONE_V, tone_hz=TONE_HZ, band_hz=BAND_HZ,
                 chopper_hz=CHOPPER_HZ, limit=SCATTER_LIMIT):
    """Input density in the band (V^2/Hz), its bin count and the integrating rate (rad/s) from the tone.

    output holds the differential output at a uniform step, and the record starts at index start, on a
    chopper edge, for chops whole chopper periods, so that the ripple and the tone fall on bins. The
    first differences take the integrator's random walk and drift out; each bin is referred through
    the tone's gain at its own frequency, scaled as an integrator, 1 / f.
    """
    output = _samples(output)
    per_chop = 1 / (chopper_hz * step)
    if abs(per_chop - round(per_chop)) > 1e-6:
        raise ChopnoiseError(f"a chopper period is {per_chop:g} steps, not a whole number")
    length = int(round(per_chop)) * chops
    if start < 0 or start + length + 1 > output.size:
        raise ChopnoiseError(f"the record of {length} steps from step {start} runs past the "
                             f"{output.size} samples")
    cycles = tone_hz * length * step
    if abs(cycles - round(cycles)) > 1e-6:
        raise ChopnoiseError(f"the tone makes {cycles:g} cycles in the record, not a whole number")
    difference = np.diff(output[start:start + length + 1])
    spectrum = np.fft.rfft(difference)
    frequency = np.arange(spectrum.size) / (length * step)
    density = 2 * step * np.abs(spectrum) ** 2 / length
    tone = int(round(cycles))

    # per step of the first difference, the tone's amplitude is rate / (2 pi f) * 2 sin(pi f step) * tone_v
    amplitude = 2 * abs(spectrum[tone]) / length
    shape = 2 * np.sin(np.pi * frequency * step) / (2 * np.pi * np.maximum(frequency, 1e-30))
    rate = amplitude / (tone_v * shape[tone])
    inside = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
    inside[[tone * harmonic for harmonic in range(1, TONE_HARMONICS + 1) if tone * harmonic < inside.size]] = False
    bins = int(np.count_nonzero(inside))
    if bins == 0 or band_scatter(bins) >= limit:
        raise ChopnoiseError(f"{bins} bins between {band_hz[0]:g} and {band_hz[1]:g} Hz, so the estimate "
                             f"would scatter by {100 * band_scatter(max(bins, 1)):.1f} %, not under "
                             f"{100 * limit:g} %")
    snr = density[tone] / np.mean(density[inside])
    if not snr > TONE_LEAST_SNR:
        raise ChopnoiseError(f"the tone stands only {snr:.3g} times over the band's bins, not over "
                             f"{TONE_LEAST_SNR:g}, so its gain is not read")
    referred = density[inside] / (rate * shape[inside]) ** 2
    return float(np.mean(referred)), bins, float(rate)


def judge(ratio, tolerance):
    """Whether a power ratio lies within tolerance of one; a ratio that is not a number never does."""
    return math.isfinite(ratio) and abs(ratio - 1) <= tolerance


# netlist

@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    count: float


@dataclass
class Group:
    device: str
    role: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    fingers: list = field(default_factory=list)


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _parameters(words):
    values = {}
    for word in words:
        key, equal, value = word.partition("=")
        if equal:
            values[key.lower()] = value
    return values


def subcircuit(text, cell=CELL):
    """The logical lines of the netlist and the span (first, .ends) of the cell's subcircuit in them."""
    lines = _logical_lines(text)
    first = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if first is not None:
                raise ChopnoiseError(f"the netlist defines {cell} twice")
            first = index
        elif words[0].lower() == ".ends" and first is not None and end is None:
            end = index
    if first is None or end is None:
        raise ChopnoiseError(f"the netlist holds no whole subcircuit {cell}")
    return lines, first, end


def fingers(lines, first, end, models):
    """Every MOS instance of the subcircuit whose model is one of models ({model: kind})."""
    found = []
    for line in lines[first + 1:end]:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x" or words[5] not in models:
            continue
        values = _parameters(words[6:])
        try:
            w, l = float(values["w"]), float(values["l"])
            count = float(values.get("m", values.get("mult", 1)))
        except (KeyError, ValueError):
            raise ChopnoiseError(f"an instance without a readable w and l: {line.strip()[:80]!r}") from None
        found.append(Finger(words[0], *words[1:5], words[5], w, l, count))
    return found


def groups(kit, lines, first, end, cell):
    """The drawn devices of GROUP_ROLES, each with the netlist's fingers that join its nets."""
    models = {kit.devices[kind]["model"]: kind for kind in ("nmos", "pmos")}
    every = fingers(lines, first, end, models)
    result = []
    for device in cell.devices:
        if getattr(device, "role", None) not in GROUP_ROLES:
            continue
        pins = device.pins
        model = kit.devices[device.kind]["model"]
        matched = [finger for finger in every if finger.model == model and finger.gate == pins["g"]
                   and {finger.drain, finger.source} == {pins["d"], pins["s"]}]
        if not matched:
            raise ChopnoiseError(f"no {device.kind} in the netlist has its gate on {pins['g']} between "
                                 f"{pins['d']} and {pins['s']} ({device.name}, {device.role})")
        if len({finger.l for finger in matched}) != 1 or len({finger.w for finger in matched}) != 1:
            raise ChopnoiseError(f"the fingers of {device.name} differ in w or l")
        result.append(Group(device.name, device.role, device.kind, pins["d"], pins["g"], pins["s"], pins["b"],
                            matched))
    return result


def with_lines(lines, end, added, moved=None):
    """The netlist text with lines added before the cell's .ends, and gates moved ({instance: net})."""
    moved = moved or {}
    result = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in moved:
            words[2] = moved[words[0]]
            line = " ".join(words)
        if index == end:
            result.extend(added)
        result.append(line)
    return "\n".join(result) + "\n"


# tables

def table_for(tables, kit, finger_width):
    """The wide or the narrow table: the one swept at the fingers' width, as the sizer draws them."""
    table = settings(kit)
    for key, width in (("wide", table["width"]), ("narrow", table["narrow_width"])):
        if math.isclose(finger_width, width, rel_tol=1e-6):
            return tables[key]
    raise ChopnoiseError(f"no gm/ID table is swept at a finger width of {finger_width:g} um")


def group_density(group, table, voltages, gm):
    """White drain current density (A^2/Hz), its flicker density at 1 Hz and exponent, and the bias."""
    def volts(net):
        if net not in voltages:
            raise ChopnoiseError(f"no operating point of net {net}")
        return voltages[net]

    drain, gate, source, bulk = (volts(net) for net in (group.drain, group.gate, group.source, group.bulk))
    sign = 1 if group.kind == "nmos" else -1
    if sign * (drain - source) < 0:
        drain, source = source, drain
    vgs, vds, vsb = sign * (gate - source), sign * (drain - source), sign * (source - bulk)
    # past the noise grid's last source-bulk voltage the body effect is held there, as the sizer does
    vsb = min(max(vsb, 0.0), float(table.noise_vsb[-1]))
    width = sum(finger.w * finger.count for finger in group.fingers)
    length = group.fingers[0].l
    try:
        thermal = table.value(group.kind, "sth_gm", length, vgs, vds, vsb)
        flicker = table.value(group.kind, "svg_fl_wl", length, vgs, vds, vsb)
        exponent = table.value(group.kind, "fl_exponent", length, vgs, vds, vsb)
    except TableError as error:
        raise ChopnoiseError(f"{group.device}: {error}") from None
    if gm <= 0:
        raise ChopnoiseError(f"{group.device}: gm of {gm:g} S at its operating point")
    return {"white": thermal * gm, "flicker": gm ** 2 * flicker / (width * length), "exponent": exponent,
            "vgs": vgs, "vds": vds, "vsb": vsb, "gm": gm, "w": width, "l": length}


# ngspice

def run_ngspice(folder, name, text):
    """Run one deck in folder with ngspice's start-up file as the environment gives it; return the log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log, messages = folder / f"{name}.log", folder / f"{name}.err"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    # ngspice's notes on stderr would break up the printed values, so the two streams go to two files
    with open(log, "w") as stream, open(messages, "w") as notes:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=notes,
                                  stdin=subprocess.DEVNULL, env=environment)
        except OSError as error:
            raise ChopnoiseError(f"ngspice did not start: {error}") from None
    seconds = time.perf_counter() - start
    output = log.read_text(errors="replace")
    failed = [line.strip() for line in (output + messages.read_text(errors="replace")).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line
              or "Timestep too small" in line]
    if done.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit code {done.returncode}"
        raise ChopnoiseError(f"{deck}: {detail[:200]}; see {log} and {messages}")
    return output, seconds


def printed(output, names):
    """Values that ngspice printed as 'name = value' for each of names."""
    values = {}
    for line in output.splitlines():
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if found and found.group(1) in names:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise ChopnoiseError(f"ngspice printed {found.group(1)} as {found.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ChopnoiseError(f"ngspice printed no {', '.join(missing[:4])}")
    return values


def read_record(path, names):
    if not Path(path).is_file():
        raise ChopnoiseError(f"{path}: no such file")
    try:
        plot = read_raw(path)[-1]
    except (SimulationError, ValueError, KeyError) as error:
        raise ChopnoiseError(f"{path}: not a readable raw file ({error})") from None
    missing = [name for name in ("time",) + tuple(names) if name not in plot]
    if missing:
        raise ChopnoiseError(f"{path}: no vector {', '.join(missing)}")
    return [plot[name] for name in ("time",) + tuple(names)]


def uniform(time_points, step, path):
    """Check that a linearized record lies on multiples of step from zero."""
    expected = np.arange(time_points.size) * step
    if time_points.size < 2 or not np.allclose(time_points, expected, rtol=0, atol=step * 1e-3):
        raise ChopnoiseError(f"{path}: the points do not lie on a step of {step:g} s")


# the command

@dataclass
class Setting:
    kit: object
    folder: Path
    header: Path
    netlist: Path
    corner: str
    typical: str
    out: Path
    chops: int


def _values(setting, **more):
    from .flow import nodesets
    from .sizer import load_choices

    choices = load_choices(setting.kit)
    values = benches._values(setting.kit, ibias=choices["ibias_ua"] * 1e-6, extra=nodesets(setting.kit))
    values.update(header=str(setting.header), seed=SEED, **more)
    return values


def _render(name, values):
    return benches._environment().get_template(f"chopnoise_{name}.sp").render(values)


def _clock(periods):
    return [(f"{time:.12g}", "0" if share == 0 else "{vdd}" if share == 1 else f"{{{share:.6g}*vdd}}")
            for time, share in benches.clock_corners(periods)]


def chopped_periods(chops):
    return CHOPPED_SKIP_PERIODS + 2 * chops + 1


def chopped_start():
    """Index of the first sample of the chopped record: a rising clock edge, where the chopper turns."""
    return int(round((CHOPPED_SKIP_PERIODS + 0.5) / (CLOCK_HZ * CHOPPED_STEP)))


def chopped_deck(values, netlist, chops, raw_file="chopped.raw"):
    """The chopped transient; values as benches._values gives them, with the header's path."""
    periods = chopped_periods(chops)
    return _render("chopped", dict(values, netlist=str(netlist), clock_corners=_clock(periods), clock_hz=CLOCK_HZ,
                                   tone_v=TONE_V, tone_hz=TONE_HZ, step=CHOPPED_STEP, stop=periods / CLOCK_HZ,
                                   raw_file=raw_file, seed=values.get("seed", SEED)))


def source_deck(source, periods=SOURCE_PERIODS, raw_file="source.raw"):
    """The static trnoise source alone across a resistor, for periods clock periods."""
    return _render("source", {"cell": CELL, "source": source, "seed": SEED, "step": STATIC_STEP,
                              "stop": periods / CLOCK_HZ, "raw_file": raw_file})


def _cell(setting):
    path = setting.out / setting.kit.name / CELL / "sizing.json"
    if not path.is_file():
        raise ChopnoiseError(f"{path}: no such file; build the integrator first")
    try:
        sizes = json.loads(path.read_text())["sizes"]
        return chopper_integrator.integrator_cell(sizes)
    except (ValueError, KeyError, TypeError) as error:
        raise ChopnoiseError(f"{path}: not a readable sizing ({error})") from None


def _tables(setting):
    paths = {"wide": (setting.out / setting.kit.name / "lut" / f"{setting.corner}.npz", setting.kit),
             "narrow": (setting.out / "narrow" / setting.kit.name / "lut" / f"{setting.corner}.npz",
                        narrow(setting.kit))}
    try:
        return {key: Table(path, kit) for key, (path, kit) in paths.items()}
    except TableError as error:
        raise ChopnoiseError(str(error)) from None


def _node(net):
    top = TOP_NODES.get(net)
    if top == "0":
        return None
    return f"v({top})" if top else f"v(xdut.{net})"


def operating_point(setting, found):
    """Run the static operating point and .noise on the netlist; return voltages, gm per group, noise."""
    nets = sorted({net for group in found for net in (group.drain, group.gate, group.source, group.bulk)})
    probes, names = [], {}
    for index, net in enumerate(nets):
        expression = _node(net)
        if expression:
            names[net] = f"chop_node_{index}"
            probes.append((names[net], expression))
    for number, group in enumerate(found):
        for index, finger in enumerate(group.fingers):
            vector = probe_path(setting.kit, group.kind, f"xdut.{finger.name}")
            probes.append((f"chop_gm_{number}_{index}", f"{vector}[gm]"))
    text = _render("noise", _values(setting, netlist=str(setting.netlist), probes=probes, noise_file="noise.dat"))
    output, seconds = run_ngspice(setting.folder, "chopnoise_noise", text)
    values = printed(output, [name for name, _ in probes])
    voltages = {net: values[name] for net, name in names.items()}
    voltages.update({net: 0.0 for net in nets if _node(net) is None})
    # ngspice gives an instance's gm with its multiplier m already applied
    gm = [sum(values[f"chop_gm_{number}_{index}"] for index in range(len(group.fingers)))
          for number, group in enumerate(found)]
    try:
        columns = measure.read_columns(setting.folder / "noise.dat",
                                       ["frequency", "inoise_spectrum", "onoise_spectrum"])
    except measure.MeasureError as error:
        raise ChopnoiseError(str(error)) from None
    return voltages, gm, columns, seconds


def static_check(setting, lines, end, found, columns):
    frequency, inoise = columns["frequency"], columns["inoise_spectrum"]
    white, flicker, exponent, deviation = fit_density(frequency, inoise)
    na, namp = trnoise_amplitudes(white, flicker, exponent, STATIC_STEP)
    source = trnoise_text(na, STATIC_STEP, exponent, namp)
    pair = [group for group in found if group.role == "pair"][0]
    gate = pair.gate
    moved = f"{gate}_trnoise"
    if any(moved in line.split() for line in lines):
        raise ChopnoiseError(f"the netlist already has a net {moved}")
    netlist = setting.folder / "static_cells.spice"
    added = [f"vtrnoise {moved} {gate} dc 0 trnoise({source})"]
    netlist.write_text(f"* generated by alosizer.chopnoise from {setting.netlist}, with a trnoise source at the "
                       f"gate of {pair.device}\n"
                       + with_lines(lines, end, added, {finger.name: moved for finger in pair.fingers}))

    stop = (STATIC_SKIP_PERIODS + STATIC_PERIODS) / CLOCK_HZ
    text = _render("static", _values(setting, netlist=str(netlist), gate=gate, moved=moved, step=STATIC_STEP,
                                      stop=stop, raw_file="static.raw"))
    _, block_seconds = run_ngspice(setting.folder, "chopnoise_static", text)
    time_points, output, gate_source = read_record(setting.folder / "static.raw", ("vout", "vsource"))
    uniform(time_points, STATIC_STEP, setting.folder / "static.raw")

    alone, alone_seconds = [], 0.0
    for number in range(1, SOURCE_RUNS + 1):
        raw = f"source_{number}.raw"
        _, seconds = run_ngspice(setting.folder, f"chopnoise_source_{number}", source_deck(source, raw_file=raw))
        alone_time, record = read_record(setting.folder / raw, ("vsource",))
        uniform(alone_time, STATIC_STEP, setting.folder / raw)
        # 17 MB a run, and the density is all that is kept of it
        (setting.folder / raw).unlink()
        alone.append(record[1:])
        alone_seconds += seconds

    skip = int(round(STATIC_SKIP_PERIODS / (CLOCK_HZ * STATIC_STEP)))
    run = StaticRun(STATIC_STEP, output[skip:], gate_source[skip:], alone)
    ratios = static_ratios(run, frequency, inoise, columns["onoise_spectrum"])
    fit = {"white_nv": math.sqrt(white) * 1e9, "flicker_nv_1hz": math.sqrt(flicker) * 1e9, "exponent": exponent,
           "worst_deviation": deviation, "trnoise": source}
    return ratios, fit, (block_seconds, alone_seconds)


def chopped_check(setting, lines, end, found, voltages, gm, tables):
    sources, report = [], []
    for group, conductance in zip(found, gm):
        table = table_for(tables, setting.kit, group.fingers[0].w)
        density = group_density(group, table, voltages, conductance)
        na, namp = trnoise_amplitudes(density["white"], density["flicker"], density["exponent"], CHOPPED_STEP)
        sources.append(f"inoise_{group.device.lower()} {group.drain} {group.source} dc 0 "
                       f"trnoise({trnoise_text(na, CHOPPED_STEP, density['exponent'], namp)})")
        report.append(dict(density, device=group.device, role=group.role, fingers=len(group.fingers)))
    netlist = setting.folder / "chopped_cells.spice"
    netlist.write_text(f"* generated by alosizer.chopnoise from {setting.netlist}, with noise sources from the "
                       "gm/ID tables\n" + with_lines(lines, end, sources))

    text = chopped_deck(_values(setting), netlist, setting.chops)
    _, seconds = run_ngspice(setting.folder, "chopnoise_chopped", text)
    time_points, output = read_record(setting.folder / "chopped.raw", ("vout",))
    uniform(time_points, CHOPPED_STEP, setting.folder / "chopped.raw")
    density, bins, rate = chopped_band(output, CHOPPED_STEP, chopped_start(), setting.chops)
    return density, bins, rate, report, seconds


def _setting(arguments):
    parser = argparse.ArgumentParser(prog="python -m alosizer.chopnoise",
                                     description="trnoise check and chopped noise transient of the integrator, "
                                                 "as a signoff command bench")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default=str(ROOT / "build"), help="the build folder with the tables and sizing")
    parser.add_argument("--chops", type=int, default=CHOPS,
                        help=f"chopper periods of the chopped record (default {CHOPS})")
    options = parser.parse_args(arguments)
    try:
        kit = load_kit(options.kit)
    except KitError as error:
        raise ChopnoiseError(str(error)) from None
    if options.chops <= 0 or options.chops % 16:
        raise ChopnoiseError(f"--chops must be a positive multiple of 16, not {options.chops}")
    told = {}
    for name in ("DIR", "HEADER", "NETLIST", "CORNER"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise ChopnoiseError(f"SIGNOFF_{name} is not set; run the bench with signoff")
        told[name] = value
    for name in ("DIR", "HEADER", "NETLIST"):
        path = Path(told[name])
        if not (path.is_dir() if name == "DIR" else path.is_file()):
            raise ChopnoiseError(f"SIGNOFF_{name}: {path}: no such {'folder' if name == 'DIR' else 'file'}")
    try:
        typical = corners(kit)[0]["name"]
    except SimulationError as error:
        raise ChopnoiseError(str(error)) from None
    return Setting(kit=kit, folder=Path(told["DIR"]), header=Path(told["HEADER"]), netlist=Path(told["NETLIST"]),
                   corner=told["CORNER"], typical=typical, out=Path(options.out), chops=options.chops)


def misses(figures):
    """Every ratio among figures that lies outside its tolerance, as a sentence each."""
    found = []
    for name, value in figures.items():
        tolerance = STATIC_TOLERANCE if name in STATIC_HZ else BAND_TOLERANCE if name == "band_ratio" else None
        if tolerance is not None and not judge(value, tolerance):
            found.append(f"{name} is {value:.4g}, not within {tolerance:g} of 1")
    return found


def _report(setting, fit, ratios, chopped, seconds):
    print(f"static source fitted to .noise from {FIT_HZ[0]:g} to {FIT_HZ[1]:g} Hz: white {fit['white_nv']:.4g} "
          f"nV/rtHz, flicker {fit['flicker_nv_1hz']:.4g} nV/rtHz at 1 Hz, exponent {fit['exponent']:.3f}, "
          f"worst deviation {100 * fit['worst_deviation']:.1f} %, trnoise({fit['trnoise']})")
    for name, entry in ratios.items():
        print(f"{name} at {STATIC_HZ[name]:g} Hz (half an octave either side): transfer {entry['transfer']:.4f}, "
              f"source {entry['source']:.4f} over {entry['bins']} bins of the source alone in {SOURCE_RUNS} runs")
    if chopped:
        _, bins, _, report, _ = chopped
        print(f"chopped record: {setting.chops} chopper periods, {bins} independent bins from {BAND_HZ[0]:g} to "
              f"{BAND_HZ[1]:g} Hz, which scatter by {100 / math.sqrt(bins):.1f} % (one sigma, in power), and "
              f"{100 * band_scatter(bins):.1f} % with trnoise's run-to-run scale")
        print("noise sources, drain to source, from the gm/ID tables at the operating point:")
        for entry in report:
            count = entry["fingers"]
            print(f"  {entry['device']} ({entry['role']}, {count} instance{'s' if count != 1 else ''}, "
                  f"W {entry['w']:g} um, L {entry['l']:g} um): gm {entry['gm'] * 1e6:.3g} uS, "
                  f"VGS {entry['vgs']:.3f} V, VDS {entry['vds']:.3f} V, white {math.sqrt(entry['white']) * 1e12:.4g} "
                  f"pA/rtHz, flicker {math.sqrt(entry['flicker']) * 1e12:.4g} pA/rtHz at 1 Hz, "
                  f"exponent {entry['exponent']:.3f}")
    else:
        print(f"the chopped comparison runs at the typical corner {setting.typical} only, not at {setting.corner}")
    print("ngspice seconds: " + ", ".join(f"{name} {value:.0f}" for name, value in seconds.items()))


def main(arguments=None):
    try:
        setting = _setting(arguments)
        cell = _cell(setting)
        tables = _tables(setting)
        lines, first, end = subcircuit(setting.netlist.read_text(errors="replace"))
        found = groups(setting.kit, lines, first, end, cell)
        voltages, gm, columns, noise_seconds = operating_point(setting, found)
        try:
            white, floor = measure.band_density(columns["frequency"], columns["inoise_spectrum"], CHOPPER_HZ)
        except measure.MeasureError as error:
            raise ChopnoiseError(str(error)) from None
        ratios, fit, static_seconds = static_check(setting, lines, end, found, columns)
        chopped = None
        if setting.corner == setting.typical:
            chopped = chopped_check(setting, lines, end, found, voltages, gm, tables)
    except (ChopnoiseError, OSError) as error:
        print(f"chopnoise failed: {error}", file=sys.stderr)
        return 1

    figures = {"white_nv": white * 1e9, "floor_nv": floor * 1e9}
    figures.update({name: entry["ratio"] for name, entry in ratios.items()})
    seconds = {"operating point and noise": noise_seconds, "static transient": static_seconds[0],
               "source alone": static_seconds[1]}
    if chopped:
        density, bins, rate, _, seconds["chopped transient"] = chopped
        figures.update(band_nv=math.sqrt(density) * 1e9, band_ratio=density / white ** 2, band_bins=bins,
                       rate_rad_s=rate)
    _report(setting, fit, ratios, chopped, seconds)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    found = misses(figures)
    for miss in found:
        print(f"chopnoise: {miss}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
