#!/usr/bin/env python3
"""Cold training of eight DQs on one corner table's model, then a fast wake (cocotb, Icarus)."""

import argparse
import json
import os
import pathlib
import sys

TB = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(TB))

import simulate  # noqa: E402
import software  # noqa: E402


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", required=True, type=pathlib.Path)
    parser.add_argument("--folder", required=True, type=pathlib.Path)
    parser.add_argument("--moves", type=pathlib.Path,
                        help='DQ 0\'s DFE codes and moves, {"dfe": [c0, c1], "move": [[m0, m1]] x 4}')
    arguments = parser.parse_args()
    table = arguments.table.resolve()
    folder = arguments.folder.resolve()
    if not table.is_file():
        sys.exit(f"missing table: {table}")
    environment = {"MAYWAKE_TABLE": str(table), "TRAIN_FOLDER": str(folder), "TRAIN_MOVES": ""}
    if arguments.moves is not None:
        try:
            software.load_moves(arguments.moves)
        except software.MovesError as error:
            sys.exit(f"moves: {error}")
        environment["TRAIN_MOVES"] = str(arguments.moves.resolve())
    # the runner lays this process's environment over the one it is given, so a table or
    # moves file named there would win over the arguments
    os.environ.update(environment)
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "training.json"
    if result_path.exists():
        result_path.unlink()
    began = children_cpu()

    runner = simulate.build(folder)
    cases = simulate.run(runner, folder, "test_train", environment)
    cpu = children_cpu() - began
    if not result_path.exists():
        sys.exit(f"no training.json, see {folder / 'test_train.log'}")
    result = json.loads(result_path.read_text())
    print(f"training_ns = {result['training_ns']}")
    print(f"wake_ns = {result['wake_ns']}")
    print(f"cpu_s = {cpu:.1f}")
    failed = [message for _, good, message in cases if not good]
    if failed:
        sys.exit(f"training failed: {failed[0]}")


if __name__ == "__main__":
    main()
