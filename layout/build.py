"""Writes the GDS of each named cell."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))

import grinv_x4  # noqa: E402
import lsbias_x1  # noqa: E402
import lsdn_x1  # noqa: E402
import lsup_x1  # noqa: E402

GENERATORS = {
    "GRINV_X4": grinv_x4.build,
    "LSBIAS_X1": lsbias_x1.build,
    "LSDN_X1": lsdn_x1.build,
    "LSUP_X1": lsup_x1.build,
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in GENERATORS:
            sys.exit(f"no generator for {name}")
        cell = GENERATORS[name]()
        cell.write(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")


if __name__ == "__main__":
    main()
