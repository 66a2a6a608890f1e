import json
import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .spice import SimulationError, model_lines, read_raw, run

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.025
VSB = (0.0, 0.2, 0.4)
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "vth", "vdsat")
KINDS = ("nmos", "pmos")
NOISE_VGS_STEP = 0.05
NOISE_DECADES = (0.01, 1e7)
# two frequencies deep in the flicker region and two above most flicker corners
FIT_FREQUENCIES = (1.0, 10.0, 1e5, 1e7)
EXPONENT_RANGE = (0.2, 2.5)
FIT_TOLERANCE = 0.02


def corners(kit, limits=None):
    limits = Path(limits) if limits else ROOT / "signoff" / f"integrator_{kit.name}.limits.toml"
    try:
        data = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{limits}: corners not readable ({error})") from None
    found = data.get("corner", [])
    if not found:
        raise SimulationError(f"{limits}: no [[corner]]")
    return found


def grid(kit):
    top = math.ceil(round(1.1 * kit.supply / STEP, 6)) * STEP
    return np.round(np.arange(0.0, top + STEP / 2, STEP), 6)


def noise_grid(kit):
    """VGS, VDS and VSB of the noise tables, each value a node of the swept grid."""
    volts = grid(kit)
    on_step = np.abs(volts / NOISE_VGS_STEP - np.round(volts / NOISE_VGS_STEP)) < 1e-6
    vgs = volts[on_step & (volts > 0)]
    vds = [0.1, 0.2] + [round(share * kit.supply / STEP) * STEP for share in (0.25, 0.5)] + [volts[-1]]
    return vgs, np.unique(np.round(vds, 6)), np.array(VSB)


def narrow(kit):
    """The kit with the sweeps at its narrow finger width, for devices drawn narrower than the wide finger."""
    import dataclasses

    data = dict(kit.data)
    table = dict(settings(kit))
    table["width"] = table["narrow_width"]
    data["characterise"] = table
    return dataclasses.replace(kit, data=data)


def settings(kit):
    table = kit.data.get("characterise", {})
    for key in ("lengths", "width", "narrow_width", "instance", "probe", "noise_vector", "names", "mismatch_areas"):
        if key not in table:
            raise SimulationError(f"{kit.source}: missing entry 'characterise.{key}'")
    return table


def instance(kit, kind, name, nodes, w, l, fingers=1):
    """Instance line of W um in parallel fingers, with the diffusion areas of a 0.29 um contact column."""
    table = settings(kit)
    d, g, s, b = nodes
    finger = round(w / fingers, 4)
    area = round(finger * 0.29, 6)
    line = table["instance"].format(name=name, d=d, g=g, s=s, b=b, model=kit.devices[kind]["model"],
                                    w=finger, l=l, area=area, perimeter=round(2 * (finger + 0.29), 6))
    return line if fingers == 1 else f"{line} m={fingers}"


def probe_path(kit, kind, name):
    return settings(kit)["probe"].format(name=name.lower(), model=kit.devices[kind]["model"])


def _devices(kit, lengths):
    for kind in KINDS:
        for index, length in enumerate(lengths):
            yield kind, index, length, f"x{kind[0]}{index}"


def supplies(kit):
    # pmos terminals are mirrored through unity-gain sources, so every table holds magnitudes
    return ["vg g 0 dc 0 ac 1", "vd d 0 0", "vb b 0 0",
            "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]


def _terminals(kind, drain):
    return (drain, "g", "0", "b") if kind == "nmos" else (drain, "gp", "0", "bp")


def save_lines(vectors, per_line=40, prefix="save"):
    # ngspice drops a save line of many thousand characters without a word
    return [f"{prefix} " + " ".join(vectors[start:start + per_line]) for start in range(0, len(vectors), per_line)]


def sweep_deck(kit, corner, lengths):
    table = settings(kit)
    volts = grid(kit)
    lines = [f"* gm/ID sweep of {kit.name} at {corner['name']}"] + model_lines(kit, corner["process"])
    lines += [f".temp {corner['temp']}"] + supplies(kit)
    saves = []
    for kind, index, length, name in _devices(kit, lengths):
        lines.append(instance(kit, kind, name, _terminals(kind, "d" if kind == "nmos" else "dp"),
                              table["width"], length))
        probe = probe_path(kit, kind, name)
        saves += [f"{probe}[{table['names'][quantity]}]" for quantity in QUANTITIES]
    stop = volts[-1]
    lines += [".control", "set filetype=binary", "set appendwrite"] + save_lines(saves)
    for vsb in VSB:
        lines += [f"alter vb dc={-vsb}", f"dc vg 0 {stop} {STEP} vd 0 {stop} {STEP}", "write sweep.raw"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_vector(kit, kind, name):
    return settings(kit)["noise_vector"].format(name=name.lower(), model=kit.devices[kind]["model"])


def noise_deck(kit, corner, lengths):
    """One .noise run per bias of the noise grid for every device at once.

    The drain currents are sensed apart and summed into one output, so that the noise
    summary gives each device's own drain current density.
    """
    table = settings(kit)
    vgs, vds, vsb = noise_grid(kit)
    lines = [f"* noise densities of {kit.name} at {corner['name']}"] + model_lines(kit, corner["process"])
    lines += [f".temp {corner['temp']}"] + supplies(kit)
    vectors = []
    output = "0"
    for number, (kind, index, length, name) in enumerate(_devices(kit, lengths)):
        drain = f"n{name}"
        lines.append(instance(kit, kind, name, _terminals(kind, drain), table["width"], length))
        lines.append(f"vm{name} {'d' if kind == 'nmos' else 'dp'} {drain} 0")
        lines.append(f"h{name} s{number} {output} vm{name} 1")
        output = f"s{number}"
        vectors.append(noise_vector(kit, kind, name))
    start, stop = NOISE_DECADES
    lines += [".control", "set filetype=binary", "set appendwrite"]
    lines.append("foreach bulk " + " ".join(f"{value:g}" for value in vsb))
    lines.append("let source = -$bulk")
    lines.append("alter vb dc=$&source")
    lines.append("foreach gate " + " ".join(f"{value:g}" for value in vgs))
    lines.append("alter vg dc=$gate")
    lines.append("foreach drain " + " ".join(f"{value:g}" for value in vds))
    lines.append("alter vd dc=$drain")
    # each spectrum carries its bias, so that a skipped analysis cannot shift the rest
    lines += [f"noise v({output}) vg dec 1 {start:g} {stop:g} 1", "setplot previous",
              "let at_gate = 0 * frequency + $gate", "let at_drain = 0 * frequency + $drain",
              "let at_bulk = 0 * frequency + $bulk"]
    lines += save_lines(vectors + ["at_gate", "at_drain", "at_bulk"], prefix="write noise.raw")
    lines += ["destroy all", "end", "end", "end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _assemble(kit, plots, lengths):
    table = settings(kit)
    volts = grid(kit)
    count = len(volts)
    if len(plots) != len(VSB):
        raise SimulationError(f"{len(plots)} sweeps for {len(VSB)} values of VSB")
    arrays = {}
    width = table["width"]
    for kind, index, length, name in _devices(kit, lengths):
        probe = probe_path(kit, kind, name)
        for quantity in QUANTITIES:
            key = f"{probe}[{table['names'][quantity]}]"
            stack = []
            for plot in plots:
                if key not in plot:
                    raise SimulationError(f"the sweep has no vector {key}")
                values = plot[key]
                if values.size != count * count:
                    raise SimulationError(f"{key}: {values.size} points, not {count * count}")
                # vg is the inner sweep
                stack.append(np.abs(values.reshape(count, count).T))
            arrays.setdefault(f"{kind}_{quantity}", np.zeros((len(lengths), len(VSB), count, count)))
            arrays[f"{kind}_{quantity}"][index] = np.array(stack)
    tables = {}
    for kind in KINDS:
        current = arrays[f"{kind}_id"]
        with np.errstate(divide="ignore", invalid="ignore"):
            safe = np.where(current > 0, current, np.nan)
            tables[f"{kind}_id_w"] = current / width
            for quantity in ("gm", "gds", "gmb"):
                tables[f"{kind}_{quantity}_id"] = arrays[f"{kind}_{quantity}"] / safe
        for quantity in ("cgg", "cgs", "cgd", "cdb"):
            tables[f"{kind}_{quantity}_w"] = arrays[f"{kind}_{quantity}"] / width
        tables[f"{kind}_vth"] = arrays[f"{kind}_vth"]
        tables[f"{kind}_vdsat"] = arrays[f"{kind}_vdsat"]
        tables[f"{kind}_gm"] = arrays[f"{kind}_gm"]
    return tables


def fit_noise(frequencies, densities, fit=FIT_FREQUENCIES, tolerance=FIT_TOLERANCE):
    """Flicker density at 1 Hz F, exponent a and white density W of S = F / f^a + W + K f^2.

    densities holds S along its last axis, one value for each of frequencies. The fit
    solves the model exactly at the four frequencies of fit, two in the flicker region
    and two above it, with the exponent found by bisection within EXPONENT_RANGE. The K f^2
    part is the gate noise that the drain capacitance couples in at high frequency, which
    hides the white part of a device far below threshold. Where F or W comes out not
    positive, the exponent leaves its range, or the model misses a frequency that the fit
    did not use by more than tolerance, F, a and W are NaN. The fourth array is that
    largest relative miss.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if densities.ndim < 1 or densities.shape[-1] != frequencies.size:
        raise ValueError(f"densities of shape {densities.shape} for {frequencies.size} frequencies")
    if len(fit) != 4 or not all(low < high for low, high in zip(fit, fit[1:])):
        raise ValueError(f"four rising fit frequencies are needed, not {fit}")
    columns = []
    for wanted in fit:
        found = np.flatnonzero(np.isclose(frequencies, wanted, rtol=1e-6))
        if found.size != 1:
            raise ValueError(f"no density at {wanted:g} Hz")
        columns.append(int(found[0]))
    rest = [index for index in range(frequencies.size) if index not in columns]
    if not rest:
        raise ValueError("no frequency is left to check the fit")
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        # scaled to the density at the first frequency, so that the algebra works near one
        scale = densities[..., columns[0]]
        first, second, third, fourth = (densities[..., column] / scale for column in columns)
        f1, f2, f3, f4 = fit
        shape = first.shape

        def parts(exponent):
            x1, x3, x4 = f1 ** -exponent, f3 ** -exponent, f4 ** -exponent
            ratio = (f3 ** 2 - f1 ** 2) / (f4 ** 2 - f3 ** 2)
            flicker = (first - third + ratio * (fourth - third)) / (x1 - x3 + ratio * (x4 - x3))
            capacitive = (fourth - third - flicker * (x4 - x3)) / (f4 ** 2 - f3 ** 2)
            white = third - flicker * x3 - capacitive * f3 ** 2
            return flicker, white, capacitive

        def residual(exponent):
            flicker, white, capacitive = parts(exponent)
            return flicker * f2 ** -exponent + white + capacitive * f2 ** 2 - second

        low = np.full(shape, EXPONENT_RANGE[0])
        high = np.full(shape, EXPONENT_RANGE[1])
        usable = (residual(low) > 0) & (residual(high) < 0)
        for _ in range(60):
            middle = (low + high) / 2
            above = residual(middle) > 0
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        exponent = (low + high) / 2
        flicker, white, capacitive = parts(exponent)
        model = (flicker[..., None] * frequencies[rest] ** -exponent[..., None] + white[..., None]
                 + capacitive[..., None] * frequencies[rest] ** 2)
        error = np.max(np.abs(model * scale[..., None] / densities[..., rest] - 1), axis=-1)
        good = (usable & np.isfinite(densities).all(axis=-1) & (scale > 0) & (flicker > 0) & (white > 0)
                & (error <= tolerance))
        flicker, white = flicker * scale, white * scale
    return tuple(np.where(good, value, np.nan) for value in (flicker, exponent, white)) + (error,)


def read_noise(kit, raw, lengths):
    """Drain current densities (A^2/Hz) of every device and noise bias, and their frequencies."""
    vgs, vds, vsb = noise_grid(kit)
    devices = list(_devices(kit, lengths))
    shape = (len(vsb), len(vgs), len(vds))
    plots = read_raw(raw)
    if len(plots) != math.prod(shape):
        raise SimulationError(f"{raw}: {len(plots)} noise spectra, not {math.prod(shape)}")
    frequencies = plots[0].get("frequency")
    if frequencies is None:
        raise SimulationError(f"{raw}: the noise spectra have no frequency")
    densities = np.full((len(devices),) + shape + (frequencies.size,), np.nan)
    filled = np.zeros(shape, dtype=bool)
    for plot in plots:
        try:
            tags = [plot[f"at_{name}"][0] for name in ("bulk", "gate", "drain")]
        except (KeyError, IndexError):
            raise SimulationError(f"{raw}: a noise spectrum without its bias") from None
        if plot["frequency"].size != frequencies.size or not np.allclose(plot["frequency"], frequencies):
            raise SimulationError(f"{raw}: noise spectra of different frequencies")
        where = []
        for axis, value in zip((vsb, vgs, vds), tags):
            found = np.flatnonzero(np.isclose(axis, value, atol=1e-6))
            if found.size != 1:
                raise SimulationError(f"{raw}: a noise spectrum at {value:g} V, which is off the noise grid")
            where.append(int(found[0]))
        where = tuple(where)
        if filled[where]:
            raise SimulationError(f"{raw}: a repeated noise spectrum at VSB {tags[0]:g} V, VGS {tags[1]:g} V, "
                                  f"VDS {tags[2]:g} V")
        filled[where] = True
        for number, (kind, _, _, name) in enumerate(devices):
            vector = noise_vector(kit, kind, name)
            if vector not in plot or plot[vector].size != frequencies.size:
                raise SimulationError(f"{raw}: no noise of {vector}")
            # ngspice gives the spectrum in V/rtHz
            densities[(number,) + where] = plot[vector] ** 2
    return frequencies, densities


def noise_tables(kit, frequencies, densities, lengths, tables):
    """Thermal density over gm, gate flicker density times W L at 1 Hz, and the flicker exponent."""
    vgs, vds, _ = noise_grid(kit)
    volts = grid(kit)
    width = settings(kit)["width"]
    rows, columns = np.searchsorted(volts, vgs), np.searchsorted(volts, vds)
    flicker, exponent, white, error = fit_noise(frequencies, densities)
    result, errors = {}, {}
    for number, (kind, index, length, _) in enumerate(_devices(kit, lengths)):
        gm = tables[f"{kind}_gm"][index][:, rows][:, :, columns]
        gm = np.where(gm > 0, gm, np.nan)
        for name, values in (("sth_gm", white[number] / gm),
                             ("svg_fl_wl", flicker[number] / gm ** 2 * width * length),
                             ("fl_exponent", exponent[number])):
            result.setdefault(f"{kind}_{name}", np.full((len(lengths),) + gm.shape, np.nan))[index] = values
        errors.setdefault(kind, []).append(error[number])
    return result, {kind: np.array(values) for kind, values in errors.items()}


def _save(target, **arrays):
    # another process may read the table at any time, so it appears complete or not at all
    partial = target.with_name(f".{target.name}.partial")
    with open(partial, "wb") as handle:
        np.savez_compressed(handle, **arrays)
    os.replace(partial, target)


def characterise_corner(kit, corner, out, lengths=None, also=()):
    """Tables of one corner, written once for it and once for each corner of also.

    Every corner of also must share the process and temperature. Its devices are then the
    same simulation, because the supply of a corner only names its table.
    """
    table = settings(kit)
    lengths = list(lengths or table["lengths"])
    for other in also:
        if (other["process"], float(other["temp"])) != (corner["process"], float(corner["temp"])):
            raise SimulationError(f"corner {other['name']} is not the simulation of {corner['name']}")
    folder = Path(out) / kit.name / "lut" / "runs" / corner["name"]
    times = {}
    raw = folder / "sweep.raw"
    if raw.exists():
        raw.unlink()
    _, times["sweep"] = run(kit, folder, sweep_deck(kit, corner, lengths), name="sweep")
    if not raw.is_file():
        raise SimulationError(f"{folder}: the sweep wrote no sweep.raw")
    tables = _assemble(kit, read_raw(raw), lengths)
    raw = folder / "noise.raw"
    if raw.exists():
        raw.unlink()
    _, times["noise"] = run(kit, folder, noise_deck(kit, corner, lengths), name="noise")
    if not raw.is_file():
        raise SimulationError(f"{folder}: the noise run wrote no noise.raw")
    frequencies, densities = read_noise(kit, raw, lengths)
    noise, errors = noise_tables(kit, frequencies, densities, lengths, tables)
    tables.update(noise)
    vgs, vds, vsb = noise_grid(kit)
    targets = []
    for each in (corner, *also):
        meta = dict(kit=kit.name, corner=each["name"], process=each["process"], temp=float(each["temp"]),
                    vdd=float(each["vdd"]), simulated=corner["name"])
        target = Path(out) / kit.name / "lut" / f"{each['name']}.npz"
        _save(target, l=np.array(lengths), vgs=grid(kit), vds=grid(kit), vsb=np.array(VSB),
              noise_vgs=vgs, noise_vds=vds, noise_vsb=vsb, width=np.array(table["width"]),
              meta=np.array(repr(sorted(meta.items()))), **tables)
        targets.append(target)
    return targets, times, errors


def simulations(selected):
    """Corners grouped by process and temperature, each group one simulation."""
    groups = {}
    for corner in selected:
        groups.setdefault((corner["process"], float(corner["temp"])), []).append(corner)
    return list(groups.values())


def mismatch_deck(kit, pairs):
    table = settings(kit)
    lines = [f"* mismatch pairs of {kit.name}"] + model_lines(kit, "tt", mismatch=True)
    lines += [".temp 27", "vdd d 0 dc {0}", "egp gp 0 d 0 -1", "edp dp 0 d 0 -1"]
    saves = []
    for kind in KINDS:
        for area_index, (w, l) in enumerate(table["mismatch_areas"]):
            for pair in range(pairs):
                for side in "ab":
                    name = f"x{kind[0]}{area_index}_{pair}{side}"
                    nodes = ("d", "d", "0", "0") if kind == "nmos" else ("dp", "gp", "0", "0")
                    lines.append(instance(kit, kind, name, nodes, w, l))
                    probe = probe_path(kit, kind, name)
                    saves += [f"{probe}[{table['names']['vth']}]", f"{probe}[{table['names']['id']}]",
                              f"{probe}[{table['names']['gm']}]"]
    # a one-point sweep, because saved device quantities reach the raw file from dc but not from op
    bias = f"{kit.supply * 0.75:g}"
    lines += [".control", "set filetype=binary"] + save_lines(saves) + [f"dc vdd {bias} {bias} 1",
              "write mismatch.raw", "quit", ".endc", ".end"]
    return "\n".join(lines).replace("dc {0}", f"dc {bias}") + "\n"


def mismatch_coefficients(kit, out, pairs=100, seed=1):
    """A_VT (mV um, of the pair's difference) and A_beta (% um) from a fixed-seed Monte Carlo of pairs."""
    table = settings(kit)
    folder = Path(out) / kit.name / "lut" / "runs" / "mismatch"
    raw = folder / "mismatch.raw"
    if raw.exists():
        raw.unlink()
    _, seconds = run(kit, folder, mismatch_deck(kit, pairs), seed=seed, name="mismatch")
    plot = read_raw(raw)[0]
    names = table["names"]
    result = {}
    for kind in KINDS:
        inverse_area, vt_variance, beta_variance = [], [], []
        for area_index, (w, l) in enumerate(table["mismatch_areas"]):
            dvt, dbeta = [], []
            for pair in range(pairs):
                values = []
                for side in "ab":
                    probe = probe_path(kit, kind, f"x{kind[0]}{area_index}_{pair}{side}")
                    values.append([abs(plot[f"{probe}[{names[item]}]"][0]) for item in ("vth", "id", "gm")])
                (vt_a, id_a, gm_a), (vt_b, id_b, gm_b) = values
                delta_vt = vt_a - vt_b
                gm_id = (gm_a / id_a + gm_b / id_b) / 2
                dvt.append(delta_vt)
                dbeta.append((id_a - id_b) / ((id_a + id_b) / 2) + gm_id * delta_vt)
            inverse_area.append(1.0 / (w * l))
            vt_variance.append(np.var(dvt, ddof=1))
            beta_variance.append(np.var(dbeta, ddof=1))
        # every area weighs the same, so the smallest device does not set the coefficient alone
        inverse_area = np.array(inverse_area)
        avt = math.sqrt(np.mean(np.array(vt_variance) / inverse_area))
        abeta = math.sqrt(np.mean(np.array(beta_variance) / inverse_area))
        result[kind] = {"avt_mv_um": avt * 1e3, "abeta_pct_um": abeta * 100,
                        "sigma_vt_mv": [math.sqrt(value) * 1e3 for value in vt_variance],
                        "avt_per_area_mv_um": [math.sqrt(value / inverse) * 1e3
                                               for value, inverse in zip(vt_variance, inverse_area)]}
    result["pairs"] = pairs
    result["seed"] = seed
    result["seconds"] = seconds
    return result


def characterise(kit, out="build", jobs=2, pairs=100):
    groups = simulations(corners(kit))
    (Path(out) / kit.name / "lut").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # the mismatch run is the longest on SKY130, so it starts first
        mismatch = pool.submit(mismatch_coefficients, kit, out, pairs)
        futures = [(group, pool.submit(characterise_corner, kit, group[0], out, None, group[1:]))
                   for group in groups]
        results = {group[0]["name"]: (group, *future.result()) for group, future in futures}
        coefficients = mismatch.result()
    target = Path(out) / kit.name / "lut" / "mismatch.json"
    partial = target.with_name(f".{target.name}.partial")
    partial.write_text(json.dumps(coefficients, indent=1) + "\n")
    os.replace(partial, target)
    return results, coefficients


def per_length_seconds(kit, corner, out):
    """Time of the same sweep done with one ngspice run for each length, for the benchmark."""
    total = 0.0
    for length in settings(kit)["lengths"]:
        folder = Path(out) / kit.name / "lut" / "runs" / f"benchmark_{length:g}"
        _, seconds = run(kit, folder, sweep_deck(kit, corner, [length]), name="sweep")
        total += seconds
        _, seconds = run(kit, folder, noise_deck(kit, corner, [length]), name="noise")
        total += seconds
    return total
