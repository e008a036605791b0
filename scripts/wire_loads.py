"""Table of how the margins move when the wire load of every net doubles.

python3 scripts/wire_loads.py --nominal build/signoff/nominal-{corner} [--doubled build/signoff/wire-{corner}]
    [--corners tt,ss_hot,ss_cold] [--out doc/wire_loads.rst]

Each set is the folder of a signoff sim or signoff run (a path with {corner} for one folder a
corner), or the report.json of a signoff run, whose folder holds the runs' logs."""

import argparse
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "maywake.toml"
NOMINAL_CWIRE = 0.15e-15
DOUBLED_CWIRE = 0.3e-15
CORNERS = ("tt", "ss_hot", "ss_cold")

# label, bench, figure, unit
FIGURES = (
    ("VTC latest edge", "blocks", "vtc_latest_edge_ps", "ps"),
    ("VTC gain", "blocks", "vtc_gain_ps_per_mv", "ps/mV"),
    ("DFE range", "blocks", "dfe_range_ps", "ps"),
    ("Deskew range", "blocks", "deskew_range_ps", "ps"),
    ("Deskew largest step", "blocks", "deskew_max_step_ps", "ps"),
    ("DFE loop slack", "blocks", "dfe_loop_slack_ps", "ps"),
    ("Timing margin of the model", "blocks", "margin_ui", "UI"),
    ("Track bandwidth", "track_hold", "bandwidth_ghz", "GHz"),
    ("Main cursor h0", "cursor", "h0_mv", "mV"),
    ("Lane errors", "lane", "errors", ""),
    ("Lane bits compared", "lane", "bits", ""),
)

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$")
PROBLEM = re.compile(r"^(error:|\S+: not measured:)")


class WireLoadError(RuntimeError):
    pass


class Run:
    """One bench at one corner: its figures, its state (ran, failed, not run) and the first
    problem that its log reports."""

    def __init__(self, folder, state, figures=None, problem=None):
        self.folder = folder
        self.state = state
        self.figures = figures or {}
        self.problem = problem


def read_log(path, wanted):
    """The wanted figures of a command log, whether it ended normally (its cpu_s line and
    no error line), and its first error or not-measured line. A line that assigns a wanted
    figure something other than a finite number is an error."""
    figures = {}
    problem = None
    failed = False
    finished = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = ASSIGNMENT.match(line)
        if match and match.group(1) in wanted:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise WireLoadError(f"{path}:{number}: {match.group(1)} is not a number: {match.group(2)!r}")
            figures[match.group(1)] = value
        elif match and match.group(1) == "cpu_s":
            finished = True
        elif PROBLEM.match(line.strip()):
            failed = failed or line.strip().startswith("error:")
            problem = problem or line.strip()
    if not finished and not failed:
        failed = True
        problem = problem or "error: the log ends without its cpu_s line"
    return figures, failed, problem


def header_corner(path):
    """Corner name and cwire of a run's header.spice."""
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("*") or len(lines[0].split()) < 2:
        raise WireLoadError(f"{path}: no corner on the first line")
    corner = lines[0].split()[1]
    cwire = None
    for line in lines:
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == "cwire":
            try:
                cwire = float(words[2])
            except ValueError as error:
                raise WireLoadError(f"{path}: cwire is not a number: {words[2]!r}") from error
    if cwire is None:
        raise WireLoadError(f"{path}: no cwire")
    return corner, cwire


def find_run(folder, bench, corner, cwire, wanted):
    """The run of bench at corner in a signoff output folder, checked against its header;
    a Run with no figures and a reason when the folder holds none."""
    bench_folder = folder / "spec" / bench
    if not folder.is_dir():
        return Run(folder, "not run", problem=f"no folder {folder}")
    if not bench_folder.is_dir():
        return Run(bench_folder, "not run", problem=f"bench {bench} was not run")
    matches = []
    for candidate in sorted(bench_folder.iterdir()):
        if candidate.name != corner and not candidate.name.startswith(corner + "_"):
            continue
        header = candidate / "header.spice"
        if not header.exists():
            raise WireLoadError(f"{candidate}: no header.spice")
        name, value = header_corner(header)
        if name != corner:
            continue
        if not math.isclose(value, cwire, rel_tol=1e-6):
            raise WireLoadError(f"{header}: cwire {value:g}, expected {cwire:g}")
        matches.append(candidate)
    if not matches:
        return Run(bench_folder, "not run", problem=f"bench {bench} was not run at {corner}")
    if len(matches) > 1:
        raise WireLoadError(f"{bench_folder}: {len(matches)} runs at {corner}")
    log = matches[0] / "command.log"
    if not log.exists():
        return Run(matches[0], "failed", problem="error: the run left no command.log")
    figures, failed, problem = read_log(log, wanted)
    return Run(matches[0], "failed" if failed else "ran", figures, problem)


def set_folder(spec, corner):
    """Folder of one corner of a set: a path with {corner}, a folder, or a report.json."""
    path = pathlib.Path(spec.format(corner=corner))
    if path.suffix == ".json":
        check_report(path)
        return path.parent
    return path


def check_report(path):
    if not path.exists():
        raise WireLoadError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WireLoadError(f"{path}: not a signoff report ({error})") from error
    if not isinstance(report, dict) or "version" not in report or not isinstance(report.get("checks"), dict):
        raise WireLoadError(f"{path}: not a signoff report")
    if "spec" not in report["checks"]:
        raise WireLoadError(f"{path}: the run has no spec check, so no bench figures")


def collect(nominal, doubled, corners):
    """{(bench, corner): (nominal Run, doubled Run)} for every bench of FIGURES."""
    runs = {}
    benches = sorted({bench for _, bench, _, _ in FIGURES})
    for corner in corners:
        for bench in benches:
            wanted = {figure for _, name, figure, _ in FIGURES if name == bench}
            runs[(bench, corner)] = (find_run(set_folder(nominal, corner), bench, corner, NOMINAL_CWIRE, wanted),
                                     find_run(set_folder(doubled, corner), bench, corner, DOUBLED_CWIRE, wanted))
    return runs


def limits(config=CONFIG):
    """Binding rows by figure: (name, min, max, corners or None)."""
    rows = {}
    for path in config_files(config):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("stretch"):
                continue
            rows.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max"), row.get("corners")))
    return rows


def config_files(config):
    files = [config]
    include = tomllib.loads(config.read_text()).get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        files.append(ROOT / name)
    return files


def limit_text(rows, corner):
    """The strictest binding bound at the corner, as text."""
    lows = [low for _, low, _, corners in rows if low is not None and (corners is None or corner in corners)]
    highs = [high for _, _, high, corners in rows if high is not None and (corners is None or corner in corners)]
    parts = []
    if lows:
        parts.append(f"at least {max(lows):g}")
    if highs:
        parts.append(f"at most {min(highs):g}")
    return ", ".join(parts)


def cell(run, figure):
    if run.state == "ran":
        return run.figures.get(figure, "not measured")
    return "run failed" if run.state == "failed" else "not run"


def number(value):
    if isinstance(value, str):
        return value
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def change(nominal, doubled):
    if isinstance(nominal, str) or isinstance(doubled, str):
        return ""
    move = doubled - nominal
    if move == 0:
        return "0"
    text = f"{move:+.3g}"
    if nominal != 0:
        text += f" ({move / abs(nominal) * 100:+.1f} %)"
    return text


def table_rows(runs, corners, rows_by_figure):
    rows = []
    for label, bench, figure, unit in FIGURES:
        for corner in corners:
            nominal_run, doubled_run = runs[(bench, corner)]
            nominal = cell(nominal_run, figure)
            doubled = cell(doubled_run, figure)
            rows.append([f"{label} ({unit})" if unit else label, corner, number(nominal), number(doubled),
                         change(nominal, doubled),
                         limit_text(rows_by_figure.get(f"{bench}.{figure}", []), corner)])
    return rows


def spoken(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def render(rows, runs, nominal, doubled, corners):
    header = ["Figure", "Corner", "Nominal", "Doubled", "Change", "Limit"]
    lines = [".. generated by scripts/wire_loads.py; edit the generator, not this file", "",
             "Margins with doubled wire loads", "===============================", "",
             f"This table is generated by scripts/wire_loads.py. Every local net carries "
             f"{DOUBLED_CWIRE * 1e15:g} fF (times cscale) in place of {NOMINAL_CWIRE * 1e15:g} fF, "
             f"at {spoken(corners)}. The change is the doubled-load figure less the nominal one. "
             "A figure that a run did not give is marked as such.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" if entry else "     -" for entry in row[1:]]
    lines += ["", "Runs", "----", "", f"Nominal: ``{nominal}``. Doubled: ``{doubled}``.", ""]
    notes = []
    for (bench, corner), pair in sorted(runs.items(), key=lambda item: (corners.index(item[0][1]), item[0][0])):
        for kind, run in zip(("nominal", "doubled"), pair):
            if run.problem:
                notes.append(f"- {bench} at {corner}, {kind}: {run.problem}")
    lines += notes or ["Every run gave its figures."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--nominal", required=True)
    parser.add_argument("--doubled", default="build/signoff/wire-{corner}")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--out", default="build/wire_loads.rst")
    args = parser.parse_args(argv)

    corners = [corner for corner in re.split(r"[,\s]+", args.corners) if corner]
    try:
        runs = collect(args.nominal, args.doubled, corners)
        rows = table_rows(runs, corners, limits(pathlib.Path(args.config)))
    except (WireLoadError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(rows, runs, args.nominal, args.doubled, corners))
    missing = sum(1 for label, bench, figure, unit in FIGURES for corner in corners
                  for run in runs[(bench, corner)] if isinstance(cell(run, figure), str))
    print(f"{out}: {len(rows)} rows, {missing} figures missing")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
