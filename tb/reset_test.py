"""Reset test: every output bit of the logic must be known at the end of reset and after it."""

import pathlib
import re
import shutil
import subprocess
import sys

TB = pathlib.Path(__file__).resolve().parent
RTL = TB.parent / "rtl"


class ResetTestError(RuntimeError):
    pass


def run(folder, rtl=RTL):
    """Count of unknown output bits; ResetTestError when the test cannot run."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"missing tool: {tool}")
    sources = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no SystemVerilog in {rtl}")
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                               *map(str, sources), str(TB / "reset_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise ResetTestError(f"iverilog failed:\n{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(simulated.stdout + simulated.stderr)
    found = re.search(r"^unknown_outputs = (\d+)$", simulated.stdout, re.MULTILINE)
    if simulated.returncode or not found:
        raise ResetTestError(f"reset test gave no count (exit {simulated.returncode})")
    return int(found.group(1))


if __name__ == "__main__":
    print(f"unknown_outputs = {run(sys.argv[1] if len(sys.argv) > 1 else TB.parent / 'build' / 'reset')}")
