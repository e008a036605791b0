#!/usr/bin/env python3
"""python3 tb/trace_plot.py TRACE.csv OUT.png: DQ 0's codes and the sequencer step against clk cycles."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# sequencer state numbers, drawn in the order that training takes them
STEPS = {0: "idle", 1: "wake", 2: "offset", 8: "fine", 3: "dfe", 4: "deskew", 5: "align", 6: "fast", 7: "run"}
FINES = [f"fine{k}_{branch}" for k in range(4) for branch in range(2)]
COLUMNS = ["cycle", "state", "trim0", "trim1", "trim2", "trim3", *FINES, "deskew", "slip"]


def read(path):
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, {COLUMNS} expected")
        rows = [{key: int(value) for key, value in row.items()} for row in reader]
    if not rows:
        raise ValueError(f"{path}: no rows")
    unknown = {row["state"] for row in rows} - set(STEPS)
    if unknown:
        raise ValueError(f"{path}: unknown states {sorted(unknown)}")
    return rows


def plot(rows, out):
    cycles = [row["cycle"] for row in rows]
    figure, (codes, fines, steps) = plt.subplots(3, 1, figsize=(6.4, 5.6), dpi=90, sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 2, 1]})
    for key, label in (("trim0", "trim, slice 0"), ("trim1", "trim, slice 1"), ("trim2", "trim, slice 2"),
                       ("trim3", "trim, slice 3"), ("deskew", "deskew"), ("slip", "slip")):
        codes.step(cycles, [row[key] for row in rows], where="post", label=label, linewidth=1)
    codes.set_ylabel("code")
    codes.set_title("cold training of DQ 0 on the model (RTL, Icarus)", fontsize=9)
    codes.grid(True, alpha=0.3)
    codes.legend(fontsize=7, ncol=3)
    for key in FINES:
        k, branch = key[4], key[6]
        fines.step(cycles, [row[key] for row in rows], where="post", label=f"slice {k}, branch {branch}",
                   linewidth=1, linestyle="-" if branch == "0" else "--")
    fines.set_ylabel("fine value")
    fines.grid(True, alpha=0.3)
    fines.legend(fontsize=6, ncol=4)
    order = list(STEPS)
    steps.step(cycles, [order.index(row["state"]) for row in rows], where="post", color="k", linewidth=1)
    steps.set_yticks(range(len(order)), [STEPS[state] for state in order], fontsize=6)
    steps.set_xlabel("clk cycle (2 ns)")
    steps.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    plot(read(sys.argv[1]), sys.argv[2])
    print(f"{sys.argv[2]}: {pathlib.Path(sys.argv[2]).stat().st_size} bytes")
