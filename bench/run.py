"""Block characterisation, training on the model and the whole-lane PRBS run at one corner.

python3 bench/run.py blocks|lane [--rate 18], from the project root. Under signoff the
corner comes from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST; outside it (make
lane) the locked corner named by --corner is used with the netlists in build/netlists (or
$MAYWAKE_NETLISTS) and the run folder of --folder."""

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
import deskew  # noqa: E402
import lane  # noqa: E402
import loop  # noqa: E402
import mismatch  # noqa: E402
import pulse  # noqa: E402
import slice as slices  # noqa: E402
import spicerun  # noqa: E402
import strobe_path  # noqa: E402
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


def session_from_environment(corner, workers, bit_rate=BIT_RATE, folder=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header or netlist:
        if not (header and netlist and os.environ.get("SIGNOFF_DIR")):
            raise spicerun.SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR go together")
        corner = os.environ.get("SIGNOFF_CORNER", corner)
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "work"
        return Session(corner, folder, header, netlist, workers or 1, bit_rate)
    name = corner if bit_rate == BIT_RATE else f"{corner}_{bit_rate / 1e9:g}g"
    folder = pathlib.Path(folder) if folder else ROOT / "build" / "lane" / name
    return Session(corner, folder, workers=workers or os.cpu_count(), bit_rate=bit_rate)


def measure_blocks(session):
    """Every block figure that the corner's circuits give, and the corner table without its
    loop. A part that gives nothing to measure leaves its figures out, so that their rows
    fail as not measured, and then there is no table."""
    jobs = [(characterise.measured, (deskew.deskew_table, session))]
    jobs += [(characterise.measured, (slices.slice_tables, session, index)) for index in range(4)]
    jobs += [(characterise.measured, (strobe_path.strobe_path, session, 0)),
             (characterise.measured, (pulse.pulse_response, session))]
    outcome = session.parallel(jobs)
    deskew_result, converters, strobe, pulse_table = outcome[0], outcome[1:5], outcome[5], outcome[6]
    converters = converters if all(converters) else None

    figures = {}
    if converters:
        figures.update(slices.worst_of_slices(converters))
        figures["direct_retried_cases"] = sum(converter["retried_cases"] for converter in converters)
    if deskew_result:
        figures.update(deskew_result[0])
    if strobe:
        figures.update({name: strobe[name] for name in strobe_path.STROBE_FIGURES})
    if not (pulse_table and converters and deskew_result and strobe):
        return figures, None
    table = {"format": "maywake-blocks-2",
             "generator": "bench/run.py blocks",
             "notes": {"fine_shift_ps": slices.FINE_FILL_NOTE},
             "corner": session.corner,
             "source": "schematic",
             "ui_ps": round(session.ui * 1e12, 9),
             "pulse": pulse_table,
             "converters": [slices.table_entry(converter) for converter in converters],
             "deskew": deskew_result[1],
             "strobe": {name: strobe[name] for name in strobe_path.STROBE_TABLE}}
    return figures, table


def select_slack(session, table):
    """The select's slack from the loop deck, and the table's loop block; a deck that gives
    nothing leaves the slack out, so that its row fails as not measured."""
    figures = characterise.measured(loop.select_slack, session, table) or {}
    spacing = figures.get("dfe_loop_spacing_ps", characterise.loop_spacing(session.ui) * 1e12)
    return figures, {"slack_ps": figures.get("dfe_loop_slack_ps"), "spacing_ps": spacing}


def train(session, table_path, moves_path=None, name="training"):
    """The RTL's cold training and fast wake of eight DQs on this corner's model, with DQ 0's
    moves from moves_path where given."""
    folder = session.folder / name
    command = [sys.executable, str(ROOT / "tb" / "train.py"), "--table", str(table_path), "--folder", str(folder)]
    if moves_path is not None:
        command += ["--moves", str(moves_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (session.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spicerun.SimulationError(f"{name} failed: {(result.stderr or result.stdout).strip()[-400:]}")
    return json.loads((folder / "training.json").read_text())


def trained_codes(training):
    """DQ 0's codes from the training: trims [4], the branch DFE codes [2], the signed fine
    values [4][2] after the DFE step's moves, deskew and slip, and the dfe step's inputs
    (fine values before the moves, the moves and each branch's target in mV, [4][2])."""
    return {"trim": list(training["trims"][0]), "dfe": list(training["dfe"]),
            "fine": [list(pair) for pair in training["fine"][0]],
            "deskew": training["deskew"][0], "slip": training["slip"][0],
            "fine_trained": [list(pair) for pair in training["fine_trained"][0]],
            "move": [list(pair) for pair in training["fine_moves"][0]],
            "target_mv": [list(pair) for pair in training["target_mv"][0]]}


def replayed(first, second):
    """Fails unless the training with the corrected moves ran as the first up to the dfe
    hold, where the model and the RTL with their fixed seeds repeat every code."""
    for key in ("trims", "fine_trained", "dfe", "target_mv"):
        if first[key] != second[key]:
            raise characterise.MeasurementError(f"the second training's {key} differ from the first's, so the "
                                                "corrected moves do not apply to its codes")


def training_figures(training, codes):
    flags = {name: sum(bool(flag) for dq_flags in training[name] for pair in dq_flags for flag in pair)
             for name in ("fine_timeout", "fine_saturated")}
    figures = {"training_ns": training["training_ns"], "wake_ns": training["wake_ns"],
               "dfe_code_0": codes["dfe"][0], "dfe_code_1": codes["dfe"][1], "deskew_code": codes["deskew"],
               "cal_timeouts": sum(map(bool, sum(training["cal_timeout"], []))),
               "deskew_timeouts": sum(map(bool, training["deskew_timeout"])),
               "fine_timeouts": flags["fine_timeout"], "fine_saturations": flags["fine_saturated"]}
    for index in range(4):
        figures[f"trim_{index}"] = codes["trim"][index]
        for branch in range(2):
            figures[f"fine_{index}_{branch}"] = codes["fine"][index][branch]
            figures[f"fine_trained_{index}_{branch}"] = training["fine_trained"][0][index][branch]
    return figures


def model_figures(link, codes):
    """Eye width at the trained codes, each slice's offset (the midpoint of its two branch
    thresholds), h0 and h1 at slice 0's instant, and the model's best deskew code."""
    margin = link.margin(codes["trim"], codes["dfe"], codes["deskew"], codes["fine"])
    figures = {"margin_ui": margin["margin_ui"], "margin_worst_slice": margin["worst_slice"]}
    for index in range(4):
        figures[f"width_ui_{index}"] = margin["width_ui"][index]
        figures[f"offset_mv_{index}"] = margin["offset_mv"][index]
    sample = link.sampling_ps(0, codes["deskew"])
    cursors = link.cursors(0, sample)
    figures.update({"h0_mv": cursors.h(0), "h1_mv": cursors.h(1)})
    best = link.best_deskew(codes["dfe"], codes["trim"], codes["fine"])
    if best is not None:
        figures["model_deskew_code"] = best
    return figures


class Costs:
    """CPU seconds of the bench, part by part."""

    def __init__(self):
        self.last = bench_cpu()
        self.parts = {}

    def mark(self, name):
        now = bench_cpu()
        self.parts[f"cpu_s_{name}"] = now - self.last
        self.last = now


def table_fine_thresholds(table, trims):
    """Each slice's and branch's fine thresholds at DFE code 0 as the table estimates them
    ([4][2][31]), where no fine deck was run."""
    rows = []
    for converter, trim in zip(table["converters"], trims):
        estimates = slices.fine_estimates(converter, trim)
        rows.append([[estimates[(trim, 0, branch, value)] for value in slices.FINE_VALUES]
                     for branch in range(slices.BRANCHES)])
    return rows


def corrections(table, codes, fine, first, figures):
    """DQ 0's corrected moves ([4][2] of slices.corrected_move's results) from the first
    placement decks, each branch's step taken from its fine deck, or from the table's
    estimates where no fine deck was run; None, with the reason on stderr, where a deck gave
    nothing. With fine decks, figures gets the number of branches whose move the table's
    step would have made otherwise, which is how far the lane bench's codes can differ."""
    if any(result is None for result in first):
        print("corrections: not made: a placement deck gave nothing", file=sys.stderr)
        return None
    inputs = (codes["target_mv"], codes["fine_trained"], codes["move"])
    estimated = characterise.measured(table_fine_thresholds, table, codes["trim"])
    if fine is None:
        return None if estimated is None else characterise.measured(slices.corrected_moves, first, inputs[0],
                                                                    estimated, *inputs[1:])
    if any(result is None for result in fine):
        print("corrections: not made: a fine deck gave nothing", file=sys.stderr)
        return None
    thresholds = [[branch["fine_thresholds_mv"] for branch in result["branches"]] for result in fine]
    rows = characterise.measured(slices.corrected_moves, first, inputs[0], thresholds, *inputs[1:])
    by_table = None if estimated is None else characterise.measured(slices.corrected_moves, first, inputs[0],
                                                                     estimated, *inputs[1:])
    if rows is not None and by_table is not None:
        figures["fine_correction_table_differs"] = sum(mine["move"] != other["move"] for row, other_row in
                                                       zip(rows, by_table) for mine, other in zip(row, other_row))
    return rows


def correction_figures(rows):
    return {f"fine_correction_{index}_{branch}": item["steps"]
            for index, row in enumerate(rows) for branch, item in enumerate(row)}


def blocks(session, costs=None, figures=None, fine_rows=True):
    """Block figures and the corner table, the select's slack, the training on the model,
    the fine decks (where fine_rows) and a first placement deck at the trained codes, DQ 0's
    moves corrected from the placed thresholds and the training again with them, the
    placement deck at the final codes and the model's margin with its thresholds, gathered
    into figures as they come, so that a later failure keeps the earlier ones. A part that
    gives nothing to measure leaves its figures out, so that their rows fail as not
    measured; without a correction the codes of the first training are kept."""
    costs = costs or Costs()
    figures = {} if figures is None else figures
    measured, table = measure_blocks(session)
    figures.update(measured)
    costs.mark("characterise")
    if table is None:
        return figures, None
    loop_result, table["loop"] = select_slack(session, table)
    figures.update(loop_result)
    costs.mark("loop")
    table_path = session.folder / "blocks.json"
    table_path.write_text(json.dumps(table, indent=1) + "\n")

    training = train(session, table_path)
    codes = trained_codes(training)
    figures.update(training_figures(training, codes))
    costs.mark("training")

    fine, first = slices.trained_decks(session, table, codes["trim"], codes["dfe"], codes["fine"], fine_rows)
    if fine is not None:
        figures.update(slices.fine_worst(fine))
    figures.update(slices.placement_worst(first, "_first")[0])
    rows = corrections(table, codes, fine, first, figures)
    costs.mark("branch")

    if rows is not None:
        figures.update(correction_figures(rows))
        moves = {"dfe": codes["dfe"], "move": [[item["move"] for item in row] for row in rows]}
        moves_path = session.folder / "moves.json"
        moves_path.write_text(json.dumps(moves) + "\n")
        (session.folder / "placement.json").write_text(json.dumps(
            {"first": first, "corrections": rows, "target_mv": codes["target_mv"],
             "fine_trained": codes["fine_trained"], "move": codes["move"]}, indent=1) + "\n")
        second = train(session, table_path, moves_path, "retraining")
        replayed(training, second)
        codes = trained_codes(second)
        wanted = [[item["fine"] for item in row] for row in rows]
        if codes["move"] != moves["move"] or codes["fine"] != wanted:
            raise characterise.MeasurementError(f"the second training wrote moves {codes['move']} and fine values "
                                                f"{codes['fine']}, not {moves['move']} and {wanted}")
        figures.update(training_figures(second, codes))
        costs.mark("retraining")

        placement, placed = slices.placement_worst(slices.final_decks(session, first, rows))
        figures.update(placement)
        if placed is not None:
            table["placed"] = placed
            table_path.write_text(json.dumps(table, indent=1) + "\n")
        costs.mark("placement")

    link = links.Link(measurements.load(table_path))
    figures.update(model_figures(link, codes))
    (session.folder / "codes.json").write_text(json.dumps(
        {"trims": codes["trim"], "dfe": codes["dfe"], "fine": codes["fine"], "deskew": codes["deskew"],
         "slip": codes["slip"]}) + "\n")
    costs.mark("model")
    return figures, (link, codes)


def lane_bench(session, link, codes):
    """The transistor lane on a PRBS7 burst with the codes that the RTL found for DQ 0, and
    the model's worst time gap over the same bits and codes against the transistor one."""
    figures, burst = lane.run(session, {key: codes[key] for key in ("trim", "dfe", "fine", "deskew")},
                              ui=session.ui)
    aggressors = [burst["aggressor_bits"]["a1"], burst["aggressor_bits"]["a2"]]
    model_gap = link.worst_gap_ps(codes["trim"], codes["dfe"], codes["deskew"], burst["victim_bits"],
                                  aggressors, burst["compared"], codes["fine"])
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


def bench_cpu():
    """CPU seconds of the bench so far: its simulators, the training and its own Python."""
    times = os.times()
    return children_cpu() + times.user + times.system


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rate", type=float, default=BIT_RATE / 1e9, help="bit rate in Gb/s")
    # under signoff every bench and corner runs at once, so each keeps to one worker
    parser.add_argument("--workers", type=int, default=int(os.environ.get("MAYWAKE_WORKERS", "0")))
    parser.add_argument("--folder", help="run folder outside signoff (build/lane/CORNER by default)")
    args = parser.parse_args()

    start = time.monotonic()
    costs = Costs()
    results = {}
    failed = None
    try:
        session = session_from_environment(args.corner, args.workers, args.rate * 1e9, args.folder)
        # the lane bench's rows are lane figures only, so it leaves out the fine decks
        _, trained = blocks(session, costs, results, fine_rows=args.bench == "blocks")
        if args.bench == "lane":
            if trained is None:
                raise characterise.MeasurementError("the block measurements gave no model, so no codes and no lane run")
            results.update(lane_bench(session, *trained))
            costs.mark("lane")
    except (spicerun.SimulationError, characterise.MeasurementError, links.LinkError,
            measurements.TableError) as error:
        failed = error

    for name, value in list(results.items()) + list(costs.parts.items()):
        if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
            print(f"{name} = {value:.6g}")
    if failed is not None:
        print(f"error: {failed}", file=sys.stderr)
        print(f"cpu_s = {bench_cpu():.1f}")
        return 1
    print(f"cpu_s = {bench_cpu():.1f}")
    print(f"wall_time_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
