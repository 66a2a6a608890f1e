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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alosizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="layout, schematic and netlist of the cells")
    command.add_argument("--kit", required=True)
    command.add_argument("--cell", action="append", help="one cell; repeat for more (default: all)")
    command.add_argument("--out", default="build")
    command.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (KitError, SchematicError, ValueError) as error:
        print(f"alosizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
