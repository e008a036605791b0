"""Run one block deck at one corner while designing: python3 bench/devrun.py bench/vtc.sp --corner tt"""

import argparse
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="name=value, as vdd=0.665")
    parser.add_argument("--folder")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck)
    overrides = dict(item.split("=", 1) for item in args.at)
    folder = pathlib.Path(args.folder or spicerun.ROOT / "build" / "dev" / f"{deck.stem}-{args.corner}")
    spicerun.prepare(folder, header_text=spicerun.corner_header(args.corner, **overrides))
    shutil.copyfile(deck, folder / deck.name)
    try:
        found = spicerun.run(folder, folder / deck.name)
    except spicerun.SimulationError as error:
        sys.exit(str(error))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"log: {folder / deck.with_suffix('.log').name}")


if __name__ == "__main__":
    main()
