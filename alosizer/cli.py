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
    kit = load_kit(arguments.kit)
    known = list(integrator.cells(kit))
    names = arguments.cell or known
    unknown = [name for name in names if name not in known]
    if unknown:
        raise KitError(f"unknown cell {', '.join(unknown)}; the cells are: {', '.join(known)}")
    for name in names:
        folder = build_cell(kit, name, arguments.out)
        print(f"built {folder}")


def characterise_command(arguments):
    from . import characterise
    from .plots import gmid_plots
    from .spice import SimulationError

    kit = load_kit(arguments.kit)
    try:
        results, coefficients = characterise.characterise(kit, arguments.out, jobs=arguments.jobs)
    except SimulationError as error:
        raise ValueError(str(error)) from None
    total = 0.0
    for name, (path, times) in results.items():
        spent = sum(times.values())
        total += spent
        runs = ", ".join(f"{run} {seconds:.1f} s" for run, seconds in times.items())
        print(f"{name}: {runs} -> {path}")
    for kind in characterise.KINDS:
        values = coefficients[kind]
        print(f"{kind}: A_VT {values['avt_mv_um']:.2f} mV um, A_beta {values['abeta_pct_um']:.2f} % um "
              f"({coefficients['pairs']} pairs per area, seed {coefficients['seed']}, {coefficients['seconds']:.1f} s)")
    typical = next(iter(results.values()))[0]
    for path in gmid_plots(typical, typical.parent / "plots"):
        print(f"plot {path}")
    if arguments.benchmark:
        corner = characterise.corners(kit)[0]
        one = sum(results[corner["name"]][1].values())
        each = characterise.per_length_seconds(kit, corner, arguments.out)
        print(f"benchmark at {corner['name']}: one run {one:.1f} s, one run per length {each:.1f} s, "
              f"ratio {each / one:.2f}")


def predict_command(arguments):
    import json
    import tempfile

    from . import predictions
    from .characterise import corners
    from .gmid import Table

    kit = load_kit(arguments.kit)
    corner = corners(kit)[0]
    folder = Path(arguments.out) / kit.name / "lut"
    table = Table(folder / f"{corner['name']}.npz", kit)
    coefficients = json.loads((folder / "mismatch.json").read_text())
    gm_in, gm_id_in, length = {"sky130": (50e-6, 15.0, 4.0)}.get(kit.name, (80e-6, 18.0, 2.0))
    with tempfile.TemporaryDirectory() as scratch:
        rows = []
        for kind in ("nmos", "pmos"):
            result = predictions.device_gm(kit, table, corner, kind, 50e-6, 15.0, 1.0, f"{scratch}/gm_{kind}")
            rows.append((f"gm of one {kind}, gm/ID 15, L 1 um (uS)", result["predicted"] * 1e6,
                         result["simulated"] * 1e6))
        result = predictions.pair_noise(kit, table, corner, gm_in, gm_id_in, length, 10.0, length, f"{scratch}/noise")
        rows.append((f"white noise of a pmos pair, gm {gm_in * 1e6:g} uS (nV/rtHz)", result["predicted"],
                     result["simulated"]))
        for kind in ("nmos", "pmos"):
            values = coefficients[kind]
            result = predictions.pair_offset(kit, values["avt_mv_um"], kind, 8.0, 1.0, 2e-6,
                                             200, 2, f"{scratch}/offset_{kind}")
            rows.append((f"offset sigma of an 8 um by 1 um {kind} pair, 200 samples (mV)", result["predicted"],
                         result["simulated"]))
    print(f"{kit.name} at {corner['name']}")
    for name, predicted, simulated in rows:
        print(f"{name:68s} predicted {predicted:8.3f} simulated {simulated:8.3f} error {simulated / predicted - 1:+.1%}")


def loop_command(arguments):
    from . import loop

    kit = load_kit(arguments.kit)
    integrator = loop.load_integrator(kit.name)
    if arguments.study:
        lines, _ = loop.study(kit, integrator)
    else:
        lines = loop.report(kit, integrator, arguments.out)
    for line in lines:
        print(line)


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
    command.add_argument("--study", action="store_true", help="sweep C_int and the DC gain with the integrator clamped")
    command.set_defaults(run=loop_command)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (KitError, SchematicError, ValueError) as error:
        print(f"alosizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
