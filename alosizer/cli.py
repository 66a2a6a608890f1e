import argparse
import sys
from pathlib import Path

from .blocks import integrator
from .kit import KitError, load_kit
from .schematic import SchematicError, netlist_schematic, write_schematic


def build_cell(kit, name, out):
    from .layout.cells import BUILDERS

    cell = integrator.cells(kit)[name]
    folder = Path(out) / kit.name / name
    folder.mkdir(parents=True, exist_ok=True)
    layout, _ = BUILDERS[name](kit)
    layout.write(str(folder / f"{name}.gds"))
    schematic = write_schematic(cell, kit, folder / f"{name}.sch")
    netlist_schematic(schematic, kit, folder)
    return folder


def build(arguments):
    from . import flow

    kit = load_kit(arguments.kit)
    known = list(integrator.cells(kit)) + [flow.CELL]
    names = arguments.cell or known
    unknown = [name for name in names if name not in known]
    if unknown:
        raise KitError(f"unknown cell {', '.join(unknown)}; the cells are: {', '.join(known)}")
    for name in names:
        if name == flow.CELL:
            folder = flow.build_integrator(kit, arguments.out)
        else:
            folder = build_cell(kit, name, arguments.out)
        print(f"built {folder}")


def characterise_command(arguments):
    import numpy as np

    from . import characterise
    from .plots import gmid_plots
    from .spice import SimulationError

    kit = load_kit(arguments.kit)
    out = arguments.out
    if arguments.narrow:
        kit, out = characterise.narrow(kit), str(Path(arguments.out) / "narrow")
    try:
        results, coefficients = characterise.characterise(kit, out, jobs=arguments.jobs)
    except SimulationError as error:
        raise ValueError(str(error)) from None
    for name, (group, paths, times, _) in results.items():
        runs = ", ".join(f"{run} {seconds:.1f} s" for run, seconds in times.items())
        written = ", ".join(str(path) for path in paths)
        shared = f" (one simulation for {', '.join(each['name'] for each in group)})" if len(group) > 1 else ""
        print(f"{name}: {runs} -> {written}{shared}")
    for kind in characterise.KINDS:
        values = coefficients[kind]
        print(f"{kind}: A_VT {values['avt_mv_um']:.2f} mV um, A_beta {values['abeta_pct_um']:.2f} % um "
              f"({coefficients['pairs']} pairs per area, seed {coefficients['seed']}, {coefficients['seconds']:.1f} s)")
    typical = next(iter(results.values()))
    table = np.load(typical[1][0])
    for kind in characterise.KINDS:
        exponent = table[f"{kind}_fl_exponent"]
        misses = typical[3][kind]
        fitted = np.isfinite(exponent)
        print(f"{kind} noise at {typical[0][0]['name']}: flicker exponent {np.nanmin(exponent):.3f} to "
              f"{np.nanmax(exponent):.3f}, largest miss of the fit {np.nanmax(misses[fitted]):.2%}, "
              f"{(~fitted).sum()} of {fitted.size} points without a fit")
    for path in gmid_plots(typical[1][0], typical[1][0].parent / "plots"):
        print(f"plot {path}")
    if arguments.benchmark:
        corner = characterise.corners(kit)[0]
        one = sum(results[corner["name"]][2].values())
        each = characterise.per_length_seconds(kit, corner, out)
        print(f"benchmark at {corner['name']}: one run {one:.1f} s, one run per length {each:.1f} s, "
              f"ratio {each / one:.2f}")


def predict_command(arguments):
    import json
    import tempfile

    from . import predictions
    from .characterise import KINDS, corners, settings
    from .gmid import Table

    kit = load_kit(arguments.kit)
    corner = corners(kit)[0]
    folder = Path(arguments.out) / kit.name / "lut"
    table = Table(folder / f"{corner['name']}.npz", kit)
    coefficients = json.loads((folder / "mismatch.json").read_text())
    gm_in, gm_id_in, length = predictions.PAIRS[kit.name]
    lengths = sorted({float(settings(kit)["lengths"][0]), 0.5, 1.0, 2.0, 4.0, 8.0})
    rows, fingers = [], []
    with tempfile.TemporaryDirectory() as scratch:
        for kind in KINDS:
            for finger in (None, 2.0, 16.0):
                result = predictions.device_gm(kit, table, corner, kind, 50e-6, 15.0, 1.0,
                                               f"{scratch}/gm_{kind}_{finger}", finger)
                drawn = f" in fingers of {finger:g} um" if finger else ""
                rows.append((f"gm of one {kind}{drawn}, gm/ID 15, L 1 um (uS)", result["predicted"] * 1e6,
                             result["simulated"] * 1e6))
        for kind in KINDS:
            gm_id, l, vds, vsb = predictions.NOISE_POINTS[kit.name][kind]
            result = predictions.device_noise(kit, table, corner, kind, gm_id, l, vds, vsb, f"{scratch}/noise_{kind}")
            bias = f"gm/ID {gm_id:g}, L {l:g} um, VDS {vds:g} V, VSB {vsb:g} V"
            for key, label in (("white", "white"), ("flicker_1hz", "flicker at 1 Hz"),
                               ("flicker_chopper", "flicker at 4096 Hz")):
                rows.append((f"{kind} {label}, {bias} (A^2/Hz)", result["predicted"][key], result["simulated"][key]))
        result = predictions.pair_noise(kit, table, corner, gm_in, gm_id_in, length, 10.0, length, f"{scratch}/pair")
        rows.append((f"white noise of a pmos pair, gm {gm_in * 1e6:g} uS, L {length:g} um (nV/rtHz)",
                     result["predicted"], result["simulated"]))
        for kind in KINDS:
            values = coefficients[kind]
            result = predictions.pair_offset(kit, values["avt_mv_um"], kind, 8.0, 1.0, 2e-6,
                                             200, 2, f"{scratch}/offset_{kind}")
            rows.append((f"offset sigma of an 8 um by 1 um {kind} pair, 200 samples (mV)", result["predicted"],
                         result["simulated"]))
        for kind in KINDS:
            for finger in predictions.FINGERS:
                points, switch = predictions.finger_error(kit, corner, kind, finger, lengths,
                                                          predictions.FINGER_TARGETS, f"{scratch}/finger_{kind}")
                gm_id = [value[0] for value in points.values()]
                density = [value[1] for value in points.values()]
                fingers.append((kind, finger, min(gm_id), max(gm_id), min(density), max(density),
                                min(switch.values()), max(switch.values())))
    print(f"{kit.name} at {corner['name']}")
    for name, predicted, simulated in rows:
        print(f"{name:78s} predicted {predicted:10.4g} simulated {simulated:10.4g} "
              f"error {simulated / predicted - 1:+.1%}")
    print(f"fingers against {settings(kit)['width']:g} um, L {lengths[0]:g} to {lengths[-1]:g} um, gm/ID "
          f"{predictions.FINGER_TARGETS[0]:g} to {predictions.FINGER_TARGETS[-1]:g}, VDS {kit.supply / 2:g} V")
    for kind, finger, *spans in fingers:
        low_gm_id, high_gm_id, low_density, high_density, low_switch, high_switch = spans
        print(f"{kind} finger of {finger:4g} um: gm/ID at equal ID/W {low_gm_id:+.1%} to {high_gm_id:+.1%}, "
              f"ID/W at equal VGS {low_density:+.1%} to {high_density:+.1%}, "
              f"on-resistance {low_switch:+.1%} to {high_switch:+.1%}")


def loop_command(arguments):
    from . import loop

    kit = load_kit(arguments.kit)
    integrator, gain_target = loop.load_integrator(kit.name)
    study = loop.load_study(kit.name)
    if arguments.study:
        lines, _, _ = loop.study_lines(kit, integrator, gain_target, study)
        print("\n".join(lines), flush=True)
    print("\n".join(loop.report(kit, integrator, gain_target, study, arguments.out)))


def measured_command(arguments):
    from . import measured
    from .characterise import corners

    kit = load_kit(arguments.kit)
    if arguments.run_name and not arguments.run_values:
        raise SystemExit("alosizer measured: --run names the run of --from, which is missing")
    target, values = measured.measure(kit.name, [corner["name"] for corner in corners(kit)],
                                      extracted=arguments.extracted, run_values=arguments.run_values,
                                      run_name=arguments.run_name)
    for row, by_corner in values.items():
        if row in measured.SHARES:
            continue
        print(f"{row}: " + ", ".join(f"{corner} {value:.4g}" for corner, value in by_corner.items()))
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alosizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="layout, schematic and netlist of the cells")
    command.add_argument("--kit", required=True)
    command.add_argument("--cell", action="append", help="one cell; repeat for more (default: all)")
    command.add_argument("--out", default="build")
    command.set_defaults(run=build)
    command = commands.add_parser("characterise", help="gm/ID tables of a kit at every corner")
    command.add_argument("--kit", required=True)
    command.add_argument("--out", default="build")
    command.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    command.add_argument("--narrow", action="store_true",
                         help="sweep at the kit's narrow finger width, into OUT/narrow")
    command.add_argument("--benchmark", action="store_true",
                         help="also time the typical corner with one ngspice run per length")
    command.set_defaults(run=characterise_command)
    command = commands.add_parser("predict", help="predicted gm, noise and offset against ngspice")
    command.add_argument("--kit", required=True)
    command.add_argument("--out", default="build")
    command.set_defaults(run=predict_command)
    command = commands.add_parser("loop", help="behavioural model of the thermal sigma-delta loop")
    command.add_argument("--kit", required=True)
    command.add_argument("--out", default="build")
    command.add_argument("--study", action="store_true",
                         help="first sweep C_int and the DC gain in the design setting and choose them")
    command.set_defaults(run=loop_command)
    command = commands.add_parser("measured", help="the integrator's rows on its schematic at every corner, by signoff sim")
    command.add_argument("--kit", required=True)
    command.add_argument("--extracted", action="store_true", help="on the extracted netlist instead")
    command.add_argument("--from", dest="run_values", default=None,
                         help="read the rows from the values.csv of a signoff run instead of simulating")
    command.add_argument("--run", dest="run_name", default=None,
                         help="with --from, the signoff run that wrote the values, as the views name it")
    command.set_defaults(run=measured_command)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (KitError, SchematicError, ValueError) as error:
        print(f"alosizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
