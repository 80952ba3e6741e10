"""python -m elkeep.cells build --out build/gds [CELL...]  |  python -m elkeep.cells list"""
import argparse
from pathlib import Path

from elkeep.cells import build_gds, descriptions

parser = argparse.ArgumentParser(prog="elkeep.cells")
parser.add_argument("command", choices=["build", "list"])
parser.add_argument("--out", type=Path, default=Path("build/gds"))
parser.add_argument("cells", nargs="*")
args = parser.parse_intermixed_args()
if args.command == "list":
    print(" ".join(descriptions()))
else:
    for name in args.cells or descriptions():
        print(build_gds(name, args.out))
