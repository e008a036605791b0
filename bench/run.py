"""Block characterisation, training on the model and the whole-lane PRBS run at one corner.

python3 bench/run.py blocks|lane [--rate 18], from the project root. Under signoff the
corner comes from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST; outside it (make
lane) the locked corner named by --corner is used with the netlists in build/netlists."""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import characterise  # noqa: E402
import lane  # noqa: E402
import mismatch  # noqa: E402
import spicerun  # noqa: E402
from maywake import BIT_RATE  # noqa: E402
from maywake import link as links  # noqa: E402
from maywake import measurements  # noqa: E402

ROOT = spicerun.ROOT


class Session:
    """One corner's run folder, its header and cell netlists, the lane's draw and the bit
    rate, whose UI the decks' generated sources take."""

    def __init__(self, corner, folder, header_file=None, netlist_file=None, workers=1, bit_rate=BIT_RATE):
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.workers = workers
        self.bit_rate = bit_rate
        self.ui = 1.0 / bit_rate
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


def session_from_environment(corner, workers, bit_rate=BIT_RATE):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header or netlist:
        if not (header and netlist and os.environ.get("SIGNOFF_DIR")):
            raise spicerun.SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR go together")
        corner = os.environ.get("SIGNOFF_CORNER", corner)
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "work"
        return Session(corner, folder, header, netlist, workers or 1, bit_rate)
    name = corner if bit_rate == BIT_RATE else f"{corner}_{bit_rate / 1e9:g}g"
    return Session(corner, ROOT / "build" / "lane" / name, workers=workers or os.cpu_count(), bit_rate=bit_rate)


def loop_codes(table):
    """Trims nearest zero and the DFE code by the model's rule at the pulse centre, for the
    loop deck, which runs before the training."""
    link = links.Link(measurements.from_dict(dict(table, loop={"slack_ps": None, "trims": [16] * 4,
                                                               "dfe_code": 0})))
    trims = [link.best_trim(index) for index in range(4)]
    return trims, link.dfe_code(trims, link.centre_code())


def train(session, table_path):
    """The RTL's cold training and fast wake of eight DQs on this corner's model."""
    folder = session.folder / "training"
    command = [sys.executable, str(ROOT / "tb" / "train.py"), "--table", str(table_path), "--folder", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (session.folder / "training.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spicerun.SimulationError(f"training failed: {(result.stderr or result.stdout).strip()[-400:]}")
    return json.loads((folder / "training.json").read_text())


def model_figures(link, codes):
    """Eye width at the trained codes, and each converter's residual offset."""
    margin = link.margin(codes["trim"], codes["dfe"], codes["deskew"])
    figures = {"margin_ui": margin["margin_ui"], "margin_worst_slice": margin["worst_slice"]}
    for index in range(4):
        figures[f"width_ui_{index}"] = margin["width_ui"][index]
        figures[f"offset_mv_{index}"] = margin["offset_mv"][index]
    sample = link.sampling_ps(0, codes["deskew"])
    cursors = link.cursors(0, sample)
    figures.update({"h0_mv": cursors.h(0), "h1_mv": cursors.h(1)})
    return figures


def blocks(session):
    """Block figures, the corner table, the loop slack, the training on the model, the DFE
    midpoint's skew and the model's margin at the trained codes. A part that gives nothing to measure leaves its
    figures out, so that their rows fail as not measured."""
    figures, table = characterise.measure(session, session.ui)
    if table is None:
        return figures, None
    trims, dfe_code = loop_codes(table)
    centre = characterise.measured(characterise.loop_centre_mv, session, 0, table["converters"][0], trims[0],
                                   dfe_code)
    loop = None if centre is None else characterise.measured(characterise.dfe_loop, session, trims, dfe_code,
                                                             (0, 1), centre)
    if loop:
        figures.update(loop)
    table["loop"] = {"slack_ps": loop["dfe_loop_slack_ps"] if loop else None, "trims": trims, "dfe_code": dfe_code,
                     "spacing_ps": characterise.loop_spacing(session.ui) * 1e12}
    table_path = session.folder / "blocks.json"
    table_path.write_text(json.dumps(table, indent=1) + "\n")

    training = train(session, table_path)
    codes = {"trim": training["trims"][0], "dfe": training["dfe"], "deskew": training["deskew"][0],
             "slip": training["slip"][0]}
    (session.folder / "codes.json").write_text(json.dumps(
        {"trims": codes["trim"], "dfe": codes["dfe"], "deskew": codes["deskew"], "slip": codes["slip"]}) + "\n")
    figures.update({"training_ns": training["training_ns"], "wake_ns": training["wake_ns"],
                    "dfe_code": codes["dfe"], "deskew_code": codes["deskew"],
                    "cal_timeouts": sum(map(bool, sum(training["cal_timeout"], []))),
                    "deskew_timeouts": sum(map(bool, training["deskew_timeout"]))})
    for index in range(4):
        figures[f"trim_{index}"] = codes["trim"][index]
    figures.update(characterise.dfe_skew_figures(session, table, codes["trim"], codes["dfe"]))

    link = links.Link(measurements.load(table_path))
    figures.update(model_figures(link, codes))
    best = link.best_deskew(codes["dfe"], codes["trim"])
    if best is not None:
        figures["model_deskew_code"] = best
    return figures, (link, codes)


def lane_bench(session, link, codes):
    """The transistor lane on a PRBS7 burst with the codes that the RTL found for DQ 0, and
    the model's worst time gap over the same bits and codes against the transistor one."""
    figures, burst = lane.run(session, codes, ui=session.ui)
    aggressors = [burst["aggressor_bits"]["a1"], burst["aggressor_bits"]["a2"]]
    model_gap = link.worst_gap_ps(codes["trim"], codes["dfe"], codes["deskew"], burst["victim_bits"],
                                  aggressors, burst["compared"])
    result = {key: value for key, value in figures.items() if key != "gaps_ps"}
    result["model_worst_gap_ps"] = model_gap
    transistor = figures["worst_gap_ps"]
    if figures["gap_failures"] == 0 and transistor > 0:
        result["margin_error_pct"] = abs(model_gap - transistor) / transistor * 100
    else:
        print(f"lane: model agreement not measured: {figures['gap_failures']} missing edges, "
              f"transistor worst gap {transistor:.3g} ps", file=sys.stderr)
    return result


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rate", type=float, default=BIT_RATE / 1e9, help="bit rate in Gb/s")
    # under signoff every bench and corner runs at once, so each keeps to one worker
    parser.add_argument("--workers", type=int, default=int(os.environ.get("MAYWAKE_WORKERS", "0")))
    args = parser.parse_args()

    start = time.monotonic()
    try:
        session = session_from_environment(args.corner, args.workers, args.rate * 1e9)
        results, trained = blocks(session)
        if args.bench == "lane":
            if trained is None:
                raise characterise.MeasurementError("the block measurements gave no model, so no codes and no lane run")
            results.update(lane_bench(session, *trained))
    except (spicerun.SimulationError, characterise.MeasurementError, links.LinkError,
            measurements.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_s = {children_cpu():.1f}")
        return 1

    for name, value in results.items():
        if isinstance(value, (int, float)) and math.isfinite(value):
            print(f"{name} = {value:.6g}")
    print(f"cpu_s = {children_cpu():.1f}")
    print(f"wall_time_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
