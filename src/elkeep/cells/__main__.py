"""python -m elkeep.cells build --out build/gds CELL..."""
import argparse
from pathlib import Path

from elkeep.cells import CELLS, build_gds

parser = argparse.ArgumentParser(prog="elkeep.cells")
parser.add_argument("command", choices=["build"])
parser.add_argument("--out", type=Path, default=Path("build/gds"))
parser.add_argument("cells", nargs="*", default=sorted(CELLS))
args = parser.parse_intermixed_args()
for name in args.cells:
    print(build_gds(name, args.out))
