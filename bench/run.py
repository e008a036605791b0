"""Block characterisation and the whole-lane PRBS run at one corner.

python3 bench/run.py blocks|lane, from the project root. Under signoff the corner comes
from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST; outside it (make lane) the
locked corner named by --corner is used with the netlists in build/netlists."""

import argparse
import math
import concurrent.futures
import os
import pathlib
import shutil
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import characterise  # noqa: E402
import mismatch  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT


class Session:
    """One corner's run folder, its header and cell netlists, and the lane's draw."""

    def __init__(self, corner, folder, header_file=None, netlist_file=None, workers=2):
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.workers = workers
        if header_file:
            spicerun.prepare(self.folder, header_file=header_file, netlist_file=netlist_file)
        else:
            spicerun.prepare(self.folder, header_text=spicerun.corner_header(corner))
        files = mismatch.included_files(self.folder / "cells.spice")
        if not files:
            raise spicerun.SimulationError("the cell netlist includes no cell")
        missing = [name for name in files if not pathlib.Path(name).exists()]
        if missing:
            raise spicerun.SimulationError(f"cell netlists missing: {missing}")
        files.append(str(ROOT / "lane" / "rx_lane.spice"))
        self.subckts = mismatch.subckts_from_files(files)

    def deck(self, deck, name=None, files=None, placements=()):
        """Run bench/<deck> in its own folder with generated files and the lane's draw
        on the placed cells; return (figures, folder)."""
        name = name or pathlib.Path(deck).stem
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        for item in ("header.spice", "cells.spice", ".spiceinit"):
            shutil.copyfile(self.folder / item, folder / item)
        shutil.copyfile(HERE / deck, folder / pathlib.Path(deck).name)
        alters = mismatch.alter_lines(self.subckts, placements)
        (folder / "mismatch.ngs").write_text(
            "*ng_script\n"
            f"* delvtrand of seed {mismatch.SEED_NAME}, {mismatch.SIGMA_V * 1e3:g} mV sigma\n"
            + "".join(line + "\n" for line in alters))
        for filename, text in (files or {}).items():
            (folder / filename).write_text(text)
        return spicerun.run(folder, folder / pathlib.Path(deck).name), folder

    def parallel(self, jobs):
        """Run (function, args) jobs on the session's workers; results in order."""
        with concurrent.futures.ThreadPoolExecutor(self.workers) as pool:
            futures = [pool.submit(function, *args) for function, args in jobs]
            return [future.result() for future in futures]


def session_from_environment(corner, workers):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header or netlist:
        if not (header and netlist and os.environ.get("SIGNOFF_DIR")):
            raise spicerun.SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR go together")
        corner = os.environ.get("SIGNOFF_CORNER", corner)
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "work"
        return Session(corner, folder, header, netlist, workers)
    return Session(corner, ROOT / "build" / "lane" / corner, workers=workers)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("MAYWAKE_WORKERS", "2")))
    args = parser.parse_args()

    start = time.monotonic()
    try:
        session = session_from_environment(args.corner, args.workers)
        # the lane needs the codes, not the loop slack, which the blocks bench prints
        results = characterise.blocks(session, loop=args.bench == "blocks")
        if args.bench == "lane":
            results.update(characterise.lane(session, results))
    except (spicerun.SimulationError, characterise.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        if isinstance(value, (int, float)) and math.isfinite(value):
            print(f"{name} = {value:.6g}")
    print(f"wall_time_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
