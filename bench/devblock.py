"""Run one part of the block characterisation at one corner while designing.

python3 bench/devblock.py slice0 --corner ss_cold [--at vdd=0.735] [--rate 18] [--folder build/dev/x]
Parts: slice0..slice3 (both branches' curves, DFE and fine shifts and every trim code's
threshold found directly), branch0..branch3 (the branch deck at --trim, --dfe and --fine,
from --slice-result or a slice part run first; --trim left out takes the code whose branch 0
threshold lies nearest 0 mV), deskew, strobe, pulse."""

import argparse
import json
import os
import pathlib
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import deskew  # noqa: E402
import pulse  # noqa: E402
import run  # noqa: E402
import slice as slices  # noqa: E402
import spicerun  # noqa: E402
import strobe_path  # noqa: E402


def pair(text):
    first, second = (int(word) for word in text.split(","))
    return first, second


def branch_part(session, index, args):
    if args.slice_result:
        converter = json.loads(pathlib.Path(args.slice_result).read_text())
        converter = converter.get("converter", converter)
    else:
        converter = slices.table_entry(slices.slice_tables(session, index))
    if args.trim is None:
        thresholds = np.array([np.nan if value is None else value
                               for value in converter["branches"][0]["threshold_mv"]], dtype=float)
        trim = int(np.nanargmin(np.abs(thresholds)))
    else:
        trim = args.trim
    result = slices.branch_deck(session, index, converter, trim, pair(args.dfe), pair(args.fine))
    result["converter"] = converter
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="name=value, as vdd=0.665")
    parser.add_argument("--folder")
    parser.add_argument("--trim", type=int)
    parser.add_argument("--dfe", default="4,4", help="branch 0 and branch 1 DFE codes")
    parser.add_argument("--fine", default="0,0", help="branch 0 and branch 1 signed fine values")
    parser.add_argument("--deskew", type=int, default=0)
    parser.add_argument("--rate", type=float, default=run.BIT_RATE / 1e9, help="bit rate in Gb/s")
    parser.add_argument("--slice-result", help="result.json of a slice or branch part of the same slice and corner")
    args = parser.parse_args()

    overrides = dict(item.split("=", 1) for item in args.at)
    rate = args.rate * 1e9
    tag = "-".join([args.part, args.corner] + [item.replace("=", "") for item in args.at]
                   + ([] if rate == run.BIT_RATE else [f"{args.rate:g}g"]))
    folder = pathlib.Path(args.folder or spicerun.ROOT / "build" / "dev" / tag)
    session = run.Session(args.corner, folder, workers=1, bit_rate=rate)
    spicerun.prepare(folder, header_text=spicerun.corner_header(args.corner, **overrides))

    start = time.monotonic()
    if args.part.startswith("slice"):
        figures = slices.slice_tables(session, int(args.part[5:]))
        result = dict(figures, converter=slices.table_entry(figures))
    elif args.part.startswith("branch"):
        result = branch_part(session, int(args.part[6:]), args)
    elif args.part == "deskew":
        result = deskew.deskew_table(session)
    elif args.part == "strobe":
        result = strobe_path.strobe_path(session, args.deskew)
    elif args.part == "pulse":
        result = pulse.pulse_response(session)
        result = {key: max(value) if isinstance(value, list) else value for key, value in result.items()}
    else:
        sys.exit(f"unknown part {args.part}")
    (folder / "result.json").write_text(json.dumps(result, indent=1, default=str) + "\n")
    print(json.dumps(result, default=str)[:4000])
    times = os.times()
    print(f"cpu_s = {times.children_user + times.children_system:.1f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"folder: {folder}")


if __name__ == "__main__":
    main()
