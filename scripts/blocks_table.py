"""Logic bench table tb/blocks_tt.json from a blocks run at tt.

python3 scripts/blocks_table.py RUN_FOLDER --commit SHA [--command TEXT] [--out FILE]
RUN_FOLDER holds the run's blocks.json, codes.json and cells.spice, as a signoff run's
work folder or build/lane/tt does. The table keeps the corner table as the run wrote it
and adds the run's commit and command, its trained codes (trims, the two branch DFE codes,
the fine values [4][2] after software's moves, deskew) and the sha256 of each cell netlist
that the run included and of lane/rx_lane.spice."""

import argparse
import hashlib
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from maywake import link as links  # noqa: E402
from maywake import measurements  # noqa: E402

GENERATOR = "scripts/blocks_table.py"
LANE_NETLIST = "lane/rx_lane.spice"
CODE_KEYS = ("trims", "dfe", "fine", "deskew")


class TableSourceError(RuntimeError):
    pass


def normalised(text):
    """Netlist text without xschem's path comments, trailing blanks or carriage returns,
    so that the digest names the circuit and not the folder it was written in."""
    lines = [line.rstrip() for line in text.replace("\r\n", "\n").split("\n")]
    return "\n".join(line for line in lines if not line.startswith("** sch_path:")).strip("\n") + "\n"


def digest(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TableSourceError(f"{path}: cannot be read ({error.strerror})") from error
    return hashlib.sha256(normalised(text).encode()).hexdigest()


def included_netlists(cells):
    """Cell name and file of each .include in a run's cells.spice."""
    try:
        text = pathlib.Path(cells).read_text()
    except OSError as error:
        raise TableSourceError(f"{cells}: cannot be read ({error.strerror})") from error
    files = [match.group(1) for match in re.finditer(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.M | re.I)]
    if not files:
        raise TableSourceError(f"{cells}: includes no cell netlist")
    return {pathlib.Path(name).stem: pathlib.Path(name) for name in files}


def netlist_digests(cells, lane_netlist):
    digests = {name: digest(path) for name, path in sorted(included_netlists(cells).items())}
    digests["rx_lane"] = digest(lane_netlist)
    return digests


def today_digests(root=ROOT):
    """Digests of the netlists built from this tree's cells (make netlists) and its lane."""
    folder = root / "build" / "netlists"
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise TableSourceError(f"{folder}: no netlists; run make netlists")
    digests = {path.stem: digest(path) for path in files}
    digests["rx_lane"] = digest(root / LANE_NETLIST)
    return digests


def read_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise TableSourceError(f"{path}: cannot be read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise TableSourceError(f"{path}: not JSON ({error})") from error


def build(run_folder, commit, command, lane_netlist=ROOT / LANE_NETLIST):
    run_folder = pathlib.Path(run_folder)
    table = read_json(run_folder / "blocks.json")
    codes = read_json(run_folder / "codes.json")
    corner = measurements.from_dict(table)
    if corner.name != "tt":
        raise TableSourceError(f"{run_folder}: a table of corner {corner.name}, tt expected")
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise TableSourceError(f"commit {commit!r} is not a git hash")
    if not command:
        raise TableSourceError("the run's command is needed")
    for key in CODE_KEYS:
        if key not in codes:
            raise TableSourceError(f"{run_folder / 'codes.json'}: no {key}")
    try:
        links.dfe_pair(codes["dfe"])
        links.slice_fines(codes["fine"])
    except links.LinkError as error:
        raise TableSourceError(f"{run_folder / 'codes.json'}: {error}") from error
    result = dict(table)
    result["generator"] = GENERATOR
    result["run"] = {"commit": commit, "command": command, "table_generator": table["generator"],
                     "codes": {key: codes[key] for key in CODE_KEYS}}
    result["netlists"] = netlist_digests(run_folder / "cells.spice", lane_netlist)
    return result


def run_command(run_folder):
    """The command that a signoff run recorded beside its work folder, if any."""
    recorded = pathlib.Path(run_folder).resolve().parent / "command.log.cmd"
    return recorded.read_text().strip() if recorded.exists() else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command")
    parser.add_argument("--lane", default=str(ROOT / LANE_NETLIST), help="the run's lane netlist")
    parser.add_argument("--out", default=str(ROOT / "tb" / "blocks_tt.json"))
    args = parser.parse_args()
    try:
        table = build(args.run, args.commit, args.command or run_command(args.run), args.lane)
    except (TableSourceError, measurements.TableError) as error:
        sys.exit(f"error: {error}")
    pathlib.Path(args.out).write_text(json.dumps(table, indent=1) + "\n")
    print(f"{args.out}: from {args.run} at {args.commit}")


if __name__ == "__main__":
    main()
