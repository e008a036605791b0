#!/usr/bin/env python3
import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

FLOW = pathlib.Path(__file__).resolve().parent
ROOT = FLOW.parent
DESIGN = "maywake_logic"
PLATFORM = "asap7"
CORNERS = ("slow", "fast")
# the routed flow, or the short one that stops after clock-tree synthesis and times the
# placement with estimated parasitics
STAGES = {"route": ("6_final.odb", None), "cts": ("4_cts.odb", "cts")}
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{what}: not a number: {text!r}") from None


def parse_corner(text):
    """Slacks (ns), cells, areas and power (mW) from one corner's timing report."""
    corner = one_match(r"^corner (\S+)\s*$", text, "corner")
    unit = one_match(r"^\s*time 1(\S+)\s*$", text, "time unit")
    scale = {"ps": 1e-3, "ns": 1.0}.get(unit)
    if scale is None:
        raise ReportError(f"time unit: {unit!r}")
    setup = number(one_match(r"^worst slack max (\S+)\s*$", text, "setup slack"), "setup slack")
    hold = number(one_match(r"^worst slack min (\S+)\s*$", text, "hold slack"), "hold slack")
    crossing = number(one_match(r"^worst crossing slack max (\S+)\s*$", text, "crossing slack"), "crossing slack")
    cells = one_match(r"^logic cells (\S+)\s*$", text, "logic cells")
    if not cells.isdigit():
        raise ReportError(f"logic cells: {cells!r}")
    die = number(one_match(r"^die area (\S+) um2\s*$", text, "die area"), "die area")
    core = number(one_match(r"^core area (\S+) um2\s*$", text, "core area"), "core area")
    total = one_match(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+(\S+)\s+\S+%\s*$", text, "total power")
    return {
        "corner": corner,
        "setup_slack_ns": setup * scale,
        "hold_slack_ns": hold * scale,
        "crossing_slack_ns": crossing * scale,
        "cells": int(cells),
        "die_area_um2": die,
        "core_area_um2": core,
        "power_mw": number(total, "total power") * 1e3,
    }


def parse_route(text):
    """Routing violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"route metrics: no violation count ({count!r})")
    return count


def worst(corners):
    if {entry["corner"] for entry in corners} != set(CORNERS) or len(corners) != len(CORNERS):
        raise ReportError(f"corners: expected {', '.join(CORNERS)}, got {[entry['corner'] for entry in corners]}")
    return {
        "setup_slack_ns": min(entry["setup_slack_ns"] for entry in corners),
        "hold_slack_ns": min(entry["hold_slack_ns"] for entry in corners),
        "crossing_slack_ns": min(entry["crossing_slack_ns"] for entry in corners),
    }


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report: {path}")
    return path.read_text()


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def make(work, log, *targets, extra=None):
    command = ["make", "-f", str(pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", *targets]
    env = dict(os.environ, **(extra or {}))
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-30:])
        raise ReportError(f"{' '.join(targets) or 'flow'} failed (exit {result.returncode}), see {log}\n{tail}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", choices=sorted(STAGES), default="route")
    stage = parser.parse_args().stop
    if not os.environ.get("FLOW_HOME") or not (pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        sys.exit("error: FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            sys.exit(f"error: missing tool: {tool}")
    os.environ.setdefault("NUM_CORES", str(os.cpu_count()))

    default_work = ROOT / "build" / ("flow" if stage == "route" else f"flow_{stage}")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or default_work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for name in STAGE_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    database, target = STAGES[stage]
    began = children_cpu()

    try:
        make(work, work / "flow.log", *([target] if target else []))
        corners = []
        for corner in CORNERS:
            make(work, work / f"timing_{corner}.log", "run",
                 extra={"RUN_SCRIPT": str(FLOW / "corner.tcl"), "RUN_LOG_NAME_STEM": f"timing_{corner}",
                        "TIMING_CORNER": corner, "TIMING_DATABASE": database})
            corners.append(parse_corner(read(reports / f"timing_{corner}.rpt")))
        violations = parse_route(read(logs / "5_2_route.json")) if stage == "route" else None
        result = worst(corners)
    except ReportError as error:
        print(f"error: {error}")
        print(f"cpu_s = {children_cpu() - began:.1f}")
        sys.exit(1)

    for entry in corners:
        corner = entry["corner"]
        print(f"setup_slack_ns_{corner} = {entry['setup_slack_ns']:.4f}")
        print(f"hold_slack_ns_{corner} = {entry['hold_slack_ns']:.4f}")
        print(f"crossing_slack_ns_{corner} = {entry['crossing_slack_ns']:.4f}")
        print(f"power_mw_{corner} = {entry['power_mw']:.3f}")
    print(f"cells = {corners[0]['cells']}")
    print(f"core_area_um2 = {corners[0]['core_area_um2']:.1f}")
    print(f"die_area_um2 = {corners[0]['die_area_um2']:.1f}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"crossing_slack_ns = {result['crossing_slack_ns']:.4f}")
    if violations is not None:
        print(f"violations = {violations}")
    print(f"cpu_s = {children_cpu() - began:.1f}")


if __name__ == "__main__":
    main()
