"""Benchmarks of the device tables and the sizing"""

import sys
import time
from pathlib import Path

from . import corners, mismatch, size, sweep

FOLDER = Path("build/bench")


def one_operating_point(kit="sky130A"):
    """Seconds for one ngspice process that loads the same models and solves one operating point."""
    deck = "\n".join([
        "* one operating point",
        f'.lib "{sweep.library(kit)}" tt',
        "vg g 0 0.4",
        "vd d 0 0.6",
        "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5",
        ".control", "op", "echo hoist sweep done", ".endc", ".end", "",
    ])
    start = time.monotonic()
    sweep.wait({"operating point": (sweep.start(FOLDER / "op", deck), FOLDER / "op")})
    return time.monotonic() - start


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    seconds_op = one_operating_point()
    print(f"bench: one operating point took {seconds_op:.1f} s", flush=True)

    # Time the sizing on the tables of build/
    if "--size" in argv:
        start = time.monotonic()
        size.size(out=FOLDER / "buffer.sizes.json", predictions=FOLDER / "predictions.json")
        seconds_size = time.monotonic() - start
        print(f"bench: make size took {seconds_size:.1f} s")
        print(f"bench: make size / one operating point = {seconds_size / seconds_op:.1f}")
        return 0

    chosen = corners.read()
    start = time.monotonic()
    sweep.generate(chosen, out=FOLDER / "tables", extra=mismatch.run(chosen, "sky130A"))
    seconds_tables = time.monotonic() - start
    print(f"bench: the tables took {seconds_tables:.1f} s")
    print(f"bench: tables / one operating point = {seconds_tables / seconds_op:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
