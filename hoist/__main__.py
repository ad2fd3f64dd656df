"""Command line of hoist"""

import argparse
import sys

from . import corners, headroom, mismatch, netlist, size, spec, sweep, tables
from .mismatch import MismatchError
from .sizes import SizesError


def make_tables(arguments):
    """Run the corner sweeps and the mismatch run side by side."""
    every = corners.read(arguments.limits)
    chosen = corners.pick(every, arguments.corners.split(",")) if arguments.corners else every
    grid = sweep.COARSE if arguments.coarse else sweep.FULL
    extra = {} if arguments.no_mismatch else mismatch.run(every, arguments.kit)
    sweep.generate(chosen, out=arguments.out, grid=grid, kit=arguments.kit, extra=extra)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hoist", description="Sizing tool for nanopower analog on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("netlist", help="write a cell's netlist from its sizes file")
    write.add_argument("sizes", help="sizes file, such as cells/bias_core.sizes.json")
    write.add_argument("-o", "--output", required=True, help="netlist to write")
    sweeps = commands.add_parser("tables", help="sweep both devices at every corner into CSV tables")
    sweeps.add_argument("--out", default="build/tables", help="folder of the tables")
    sweeps.add_argument("--limits", default=str(corners.LIMITS), help="limits file that names the corners")
    sweeps.add_argument("--corners", help="comma-separated corner names, all by default")
    sweeps.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT")
    sweeps.add_argument("--coarse", action="store_true", help="a few lengths and biases only, for tests")
    sweeps.add_argument("--no-mismatch", action="store_true", help="leave out the mismatch run")
    report = commands.add_parser("headroom", help="write the headroom report from the tables")
    report.add_argument("--tables", default="build/tables", help="folder of the tables")
    report.add_argument("-o", "--output", required=True, help="report to write")
    sizing = commands.add_parser("size", help="size the buffer from the specification and the tables")
    sizing.add_argument("--spec", default=str(spec.SPEC), help="sizing specification")
    sizing.add_argument("--tables", default="build/tables", help="folder of the tables")
    sizing.add_argument("-o", "--output", default=str(size.SIZES), help="sizes file to write")
    sizing.add_argument("--predictions", default=str(size.PREDICTIONS), help="predictions to write")
    guess = commands.add_parser("predict", help="predict every figure of a sizes file without sizing again")
    guess.add_argument("sizes", nargs="?", default=str(size.SIZES), help="sizes file")
    guess.add_argument("--spec", default=str(spec.SPEC), help="sizing specification")
    guess.add_argument("--tables", default="build/tables", help="folder of the tables")
    guess.add_argument("-o", "--output", default=str(size.PREDICTIONS), help="predictions to write")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlist":
            netlist.write(arguments.sizes, arguments.output)
            print(f"hoist: wrote {arguments.output} from {arguments.sizes}")
        elif arguments.command == "tables":
            make_tables(arguments)
        elif arguments.command == "headroom":
            headroom.write(arguments.output, arguments.tables)
        elif arguments.command == "size":
            size.size(arguments.spec, arguments.output, arguments.predictions, arguments.tables)
        elif arguments.command == "predict":
            size.predict(arguments.sizes, arguments.spec, arguments.output, arguments.tables)
            print(f"hoist: wrote {arguments.output} from {arguments.sizes}")
    except (SizesError, corners.CornerError, sweep.SweepError, tables.TablesError, MismatchError, size.SizingError,
            spec.SpecError, headroom.BiasError) as error:
        print(f"hoist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
