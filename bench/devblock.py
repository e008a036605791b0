"""Run one part of the block characterisation at one corner while designing.

python3 bench/devblock.py slice0 --corner ss_cold [--at vdd=0.735] [--rate 18] [--folder build/dev/x]
Parts: slice0..slice3 (curve, DFE shifts and each trim code's threshold found directly),
skew0..skew3 (the DFE midpoint's skew at the trim of --trims, or the code whose threshold
lies nearest 0 mV when --trims is left out, and DFE code --dfe), deskew, strobe, pulse,
loop (trims and code from --trims, --dfe)."""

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

import characterise  # noqa: E402
import run  # noqa: E402
import spicerun  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="name=value, as vdd=0.665")
    parser.add_argument("--folder")
    parser.add_argument("--trims")
    parser.add_argument("--dfe", type=int, default=4)
    parser.add_argument("--deskew", type=int, default=0)
    parser.add_argument("--centre", type=float, default=0.0, help="loop: the first slice's threshold in mV")
    parser.add_argument("--rate", type=float, default=run.BIT_RATE / 1e9, help="bit rate in Gb/s")
    parser.add_argument("--slice-result", help="result.json of the same slice and corner, for skew parts")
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
        result = characterise.slice_tables(session, int(args.part[5:]))
    elif args.part.startswith("skew"):
        index = int(args.part[4:])
        if args.slice_result:
            converter = json.loads(pathlib.Path(args.slice_result).read_text())
        else:
            converter = characterise.slice_tables(session, index)
        thresholds = np.array(converter["threshold_mv"], dtype=float)
        if args.trims:
            trim = int(args.trims.split(",")[index])
        else:
            trim = int(np.nanargmin(np.abs(thresholds)))
        result = characterise.dfe_skew(session, index, converter, trim, args.dfe)
        result.update({"trim": trim, "dfe_code": args.dfe, "slice": converter})
    elif args.part == "deskew":
        result = characterise.deskew_table(session)
    elif args.part == "strobe":
        result = characterise.strobe_path(session, args.deskew)
    elif args.part == "pulse":
        result = characterise.pulse_response(session)
        result = {key: max(value) if isinstance(value, list) else value for key, value in result.items()}
    elif args.part == "loop":
        trims = [int(word) for word in (args.trims or "16,16,16,16").split(",")]
        result = characterise.dfe_loop(session, trims, args.dfe, (0, 1), args.centre)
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
