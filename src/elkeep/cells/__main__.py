"""python -m elkeep.cells build --out build/gds [CELL...]  |  python -m elkeep.cells list

build: every cell with a layout (domino cells and flops) by default; list: the domino cells."""
import argparse
from pathlib import Path

from elkeep.cells import build_gds, descriptions, drawn

parser = argparse.ArgumentParser(prog="elkeep.cells")
parser.add_argument("command", choices=["build", "list"])
parser.add_argument("--out", type=Path, default=Path("build/gds"))
parser.add_argument("cells", nargs="*")
args = parser.parse_intermixed_args()
if args.command == "list":
    print(" ".join(descriptions()))
else:
    for name in args.cells or drawn():
        print(build_gds(name, args.out))
