#!/usr/bin/env python3
"""Logic bench: the cocotb cases around the model's byte, and the reset test."""

import json
import os
import pathlib
import shutil
import sys

TB = pathlib.Path(__file__).resolve().parent
ROOT = TB.parent
sys.path.insert(0, str(TB))

import reset_test  # noqa: E402
import simulate  # noqa: E402

MODULE = "test_logic"


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def count(entries, case, key):
    """Length of a case's recorded list of flagged branches, None when the case recorded none."""
    value = entries.get(case, {}).get(key)
    return None if value is None else len(value)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = pathlib.Path(os.environ.get("MAYWAKE_TABLE", TB / "blocks_tt.json")).resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"missing tool: {tool}")
    if not table.is_file():
        sys.exit(f"missing table: {table}")
    records = folder / "records.jsonl"
    if records.exists():
        records.unlink()
    began = children_cpu()

    unknown = reset_test.run(folder / "reset")
    runner = simulate.build(folder)
    cases = simulate.run(runner, folder, MODULE, {"MAYWAKE_TABLE": str(table), "LOGIC_RECORDS": str(folder)})

    entries = {}
    if records.exists():
        for line in records.read_text().splitlines():
            entry = json.loads(line)
            entries[entry["case"]] = entry
    flagged = int(entries.get("calibration_timeout", {}).get("timeout_flagged", 0))
    cold = entries.get("cold_training", {})
    steps = cold.get("steps", {})

    print(f"model table: {table}")
    for name, good, message in cases:
        if good:
            print(f"pass: {name}")
        else:
            print(f"listed miss: {name}: {message.splitlines()[0] if message else 'failed'}")
    print(f"failures = {sum(1 for _, good, _ in cases if not good)}")
    print(f"timeout_flagged = {flagged}")
    print(f"training_ns = {cold.get('training_ns')}")
    print(f"wake_ns = {entries.get('fast_wake', {}).get('wake_ns')}")
    for name in ("wake", "offset", "fine", "dfe", "deskew", "align"):
        print(f"{name}_step_cycles = {steps.get(name)}")
    for branch, cycles in enumerate(cold.get("fine_branch_cycles", [None, None])):
        print(f"fine_branch{branch}_cycles = {cycles}")
    print(f"fine_timeout_flagged = {count(entries, 'fine_beyond_range', 'fine_flagged')}")
    print(f"fine_saturated_flagged = {count(entries, 'fine_saturated', 'saturated')}")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {children_cpu() - began:.1f}")


if __name__ == "__main__":
    main()
