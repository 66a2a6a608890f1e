import math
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
FLICKER_FREQUENCY = 1.0
THERMAL_FREQUENCY = 1e7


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
    volts = grid(kit)
    vgs = volts[(volts >= 0.2) & (np.round(volts / 0.1, 6) % 1 == 0)]
    vds = np.round(np.array([0.25, 0.5]) * kit.supply / STEP) * STEP
    return vgs, np.round(vds, 6)


def settings(kit):
    table = kit.data.get("characterise", {})
    for key in ("lengths", "width", "noise", "instance", "probe", "names", "mismatch_areas"):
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


def _supplies(kit):
    # pmos terminals are mirrored through unity-gain sources, so every table holds magnitudes
    return ["vg g 0 dc 0 ac 1", "vd d 0 0", "vb b 0 0",
            "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]


def save_lines(vectors, per_line=40):
    # ngspice drops a save line of many thousand characters without a word
    return ["save " + " ".join(vectors[start:start + per_line]) for start in range(0, len(vectors), per_line)]


def sweep_deck(kit, corner, lengths, extra=()):
    table = settings(kit)
    volts = grid(kit)
    lines = [f"* gm/ID sweep of {kit.name} at {corner['name']}"] + model_lines(kit, corner["process"])
    lines += [f".temp {corner['temp']}"] + _supplies(kit)
    saves = []
    for kind, index, length, name in _devices(kit, lengths):
        nodes = ("d", "g", "0", "b") if kind == "nmos" else ("dp", "gp", "0", "bp")
        lines.append(instance(kit, kind, name, nodes, table["width"], length))
        probe = probe_path(kit, kind, name)
        saves += [f"{probe}[{table['names'][quantity]}]" for quantity in QUANTITIES + tuple(extra)]
    stop = volts[-1]
    lines += [".control", "set filetype=binary", "set appendwrite"] + save_lines(saves)
    for vsb in VSB:
        lines += [f"alter vb dc={-vsb}", f"dc vg 0 {stop} {STEP} vd 0 {stop} {STEP}", "write sweep.raw"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(kit, corner, lengths):
    table = settings(kit)
    vgs, vds = noise_grid(kit)
    lines = [f"* noise densities of {kit.name} at {corner['name']}"] + model_lines(kit, corner["process"])
    lines += [f".temp {corner['temp']}"] + _supplies(kit)
    outputs = []
    for kind, index, length, name in _devices(kit, lengths):
        drain = f"n{name}"
        nodes = (drain, "g", "0", "0") if kind == "nmos" else (drain, "gp", "0", "0")
        lines.append(instance(kit, kind, name, nodes, table["width"], length))
        lines.append(f"vm{name} {'d' if kind == 'nmos' else 'dp'} {drain} 0")
        # the drain current as a voltage, so that .noise gives its density
        lines.append(f"h{name} o{name} 0 vm{name} 1")
        outputs.append((kind, index, name))
    frequency_points = int(round(math.log10(THERMAL_FREQUENCY / FLICKER_FREQUENCY)))
    lines += [".control"]
    lines.append("foreach gate " + " ".join(f"{value:g}" for value in vgs))
    lines.append("alter vg dc=$gate")
    lines.append("foreach drain " + " ".join(f"{value:g}" for value in vds))
    lines.append("alter vd dc=$drain")
    for kind, index, name in outputs:
        lines += [f"noise v(o{name}) vg dec 1 {FLICKER_FREQUENCY:g} {THERMAL_FREQUENCY:g}", "setplot previous",
                  "let low = onoise_spectrum[0]", f"let high = onoise_spectrum[{frequency_points}]",
                  f'echo "density {kind} {index} $gate $drain $&low $&high"']
    lines += ["end", "end", "quit", ".endc", ".end"]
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


def _noise_from_analysis(kit, output, lengths, tables):
    vgs, vds = noise_grid(kit)
    volts = grid(kit)
    width = settings(kit)["width"]
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["density"]:
            if len(words) != 7:
                raise SimulationError(f"unparsed noise line: {line!r}")
            kind, index = words[1], int(words[2])
            gate, drain, low, high = (float(word) for word in words[3:])
            found[(kind, index, round(gate, 6), round(drain, 6))] = (low * low, high * high)
    result = {}
    for kind in KINDS:
        thermal = np.full((len(lengths), len(vgs), len(vds)), np.nan)
        flicker = np.full_like(thermal, np.nan)
        for index, length in enumerate(lengths):
            for i, gate in enumerate(vgs):
                for j, drain in enumerate(vds):
                    key = (kind, index, round(gate, 6), round(drain, 6))
                    if key not in found:
                        raise SimulationError(f"no noise density for {key}")
                    low, high = found[key]
                    # two points of S = F/f + W, at 1 Hz and far above every flicker corner
                    flicker_part = (low - high) / (1 - FLICKER_FREQUENCY / THERMAL_FREQUENCY)
                    white = high - flicker_part * FLICKER_FREQUENCY / THERMAL_FREQUENCY
                    gm = tables[f"{kind}_gm"][index, 0, np.searchsorted(volts, gate), np.searchsorted(volts, drain)]
                    thermal[index, i, j] = white / gm if gm > 0 else np.nan
                    flicker[index, i, j] = flicker_part * FLICKER_FREQUENCY / gm ** 2 * width * length if gm > 0 else np.nan
        result[f"{kind}_sth_gm"] = thermal
        result[f"{kind}_svg_fl_wl"] = flicker
    return result


def characterise_corner(kit, corner, out, lengths=None):
    table = settings(kit)
    lengths = list(lengths or table["lengths"])
    folder = Path(out) / kit.name / "lut" / "runs" / corner["name"]
    times = {}
    names = table["names"]
    extra = ["sid", "sfl"] if table["noise"] == "operating_point" else []
    deck = sweep_deck(kit, corner, lengths, extra)
    raw = folder / "sweep.raw"
    if raw.exists():
        raw.unlink()
    _, times["sweep"] = run(kit, folder, deck, name="sweep")
    if not raw.is_file():
        raise SimulationError(f"{folder}: the sweep wrote no sweep.raw")
    plots = read_raw(raw)
    tables = _assemble(kit, plots, lengths)
    vgs, vds = noise_grid(kit)
    if table["noise"] == "analysis":
        output, times["noise"] = run(kit, folder, noise_deck(kit, corner, lengths), name="noise")
        tables.update(_noise_from_analysis(kit, output, lengths, tables))
    else:
        volts = grid(kit)
        rows, columns = np.searchsorted(volts, vgs), np.searchsorted(volts, vds)
        count = len(volts)
        width = table["width"]
        for kind in KINDS:
            thermal = np.full((len(lengths), len(vgs), len(vds)), np.nan)
            flicker = np.full_like(thermal, np.nan)
            for _, index, length, name in (item for item in _devices(kit, lengths) if item[0] == kind):
                probe = probe_path(kit, kind, name)
                sid = plots[0][f"{probe}[{names['sid']}]"].reshape(count, count).T
                sfl = plots[0][f"{probe}[{names['sfl']}]"].reshape(count, count).T
                gm = tables[f"{kind}_gm"][index, 0]
                with np.errstate(divide="ignore", invalid="ignore"):
                    thermal[index] = (sid / gm)[np.ix_(rows, columns)]
                    flicker[index] = (sfl / gm ** 2)[np.ix_(rows, columns)] * width * length
            tables[f"{kind}_sth_gm"] = thermal
            tables[f"{kind}_svg_fl_wl"] = flicker
    meta = dict(kit=kit.name, corner=corner["name"], process=corner["process"], temp=float(corner["temp"]),
                vdd=float(corner["vdd"]))
    target = Path(out) / kit.name / "lut" / f"{corner['name']}.npz"
    np.savez_compressed(target, l=np.array(lengths), vgs=grid(kit), vds=grid(kit), vsb=np.array(VSB),
                        noise_vgs=vgs, noise_vds=vds, width=np.array(table["width"]),
                        meta=np.array(repr(sorted(meta.items()))), **tables)
    return target, times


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
    import json

    selected = corners(kit)
    (Path(out) / kit.name / "lut").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner["name"]: pool.submit(characterise_corner, kit, corner, out) for corner in selected}
        mismatch = pool.submit(mismatch_coefficients, kit, out, pairs)
        results = {name: future.result() for name, future in futures.items()}
        coefficients = mismatch.result()
    target = Path(out) / kit.name / "lut" / "mismatch.json"
    target.write_text(json.dumps(coefficients, indent=1) + "\n")
    return results, coefficients


def per_length_seconds(kit, corner, out):
    """Time of the same sweep done with one ngspice run for each length, for the benchmark."""
    total = 0.0
    for length in settings(kit)["lengths"]:
        folder = Path(out) / kit.name / "lut" / "runs" / f"benchmark_{length:g}"
        _, seconds = run(kit, folder, sweep_deck(kit, corner, [length]), name="sweep")
        total += seconds
        if settings(kit)["noise"] == "analysis":
            _, seconds = run(kit, folder, noise_deck(kit, corner, [length]), name="noise")
            total += seconds
    return total
