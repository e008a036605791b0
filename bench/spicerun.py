"""Run folders and ngspice runs shared by the benches."""

import os
import pathlib
import re
import shutil
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "maywake.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
FAILURE = re.compile(r"^\s*error|aborted|timestep too small|\bfailed\b|no such vector|not available", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def corner(name):
    """The locked corner of that name, as a dict."""
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise KeyError(f"no corner {name} in {LIMITS.name}")


def corner_header(name, **overrides):
    """A model header for a design run outside signoff, from the locked corner."""
    entry = corner(name)
    params = dict(entry.get("params", {}))
    params.update(overrides)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* {name}",
             f".include {pdk}/asap7/models/ngspice/{MODELS[entry['process']]}",
             f".temp {entry['temp']}",
             f".param vdd={params.pop('vdd', entry['vdd'])}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def prepare(folder, header_text=None, header_file=None, netlist_file=None):
    """A run folder with header.spice, cells.spice and a one-thread .spiceinit."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    if header_file:
        if pathlib.Path(header_file).resolve() != header.resolve():
            shutil.copyfile(header_file, header)
    else:
        header.write_text(header_text)
    if netlist_file:
        if pathlib.Path(netlist_file).resolve() != cells.resolve():
            shutil.copyfile(netlist_file, cells)
    else:
        # a design run may point at its own netlist folder
        source = pathlib.Path(os.environ.get("MAYWAKE_NETLISTS", ROOT / "build" / "netlists"))
        netlists = sorted(source.resolve().glob("*.spice"))
        if not netlists:
            raise SimulationError("no cell netlists: run make netlists")
        cells.write_text("".join(f'.include "{path}"\n' for path in netlists))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    return folder


def run(folder, deck, log=None):
    """Run one deck in batch mode in its folder; return the figures it printed."""
    folder = pathlib.Path(folder)
    deck = pathlib.Path(deck)
    log = folder / (log or deck.with_suffix(".log").name)
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                              stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if FAILURE.search(line) and not line.lstrip().lower().startswith("warning:")]
    if proc.returncode != 0 or bad:
        raise SimulationError(f"{deck.name}: ngspice failed (exit {proc.returncode}); "
                              f"{bad[0] if bad else 'see ' + str(log)}")
    return figures(text)


def figures(text):
    """Every 'name = number' line of a log, last value kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
