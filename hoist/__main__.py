"""Command line of hoist"""

import argparse
import sys

from . import netlist
from .sizes import SizesError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hoist", description="Sizing tool for nanopower analog on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("netlist", help="write a cell's netlist from its sizes file")
    write.add_argument("sizes", help="sizes file, such as cells/bias_core.sizes.json")
    write.add_argument("-o", "--output", required=True, help="netlist to write")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlist":
            netlist.write(arguments.sizes, arguments.output)
            print(f"hoist: wrote {arguments.output} from {arguments.sizes}")
    except SizesError as error:
        print(f"hoist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
