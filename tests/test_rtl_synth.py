import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
WAIVERS = RTL / "synth_waivers.txt"


def waivers():
    patterns = []
    for line in WAIVERS.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        pattern, separator, reason = line.partition(" | ")
        assert separator and reason.strip(), f"waiver without a reason: {line}"
        patterns.append(re.compile(pattern.strip()))
    return patterns


def synthesise(folder, rtl=RTL):
    if shutil.which("yosys") is None:
        pytest.fail("missing tool: yosys")
    sources = " ".join(str(path) for path in sorted(rtl.glob("*.sv")))
    assert sources, f"no SystemVerilog in {rtl}"
    log = folder / "yosys.log"
    result = subprocess.run(["yosys", "-l", str(log), "-p",
                             f"read_slang {sources}; synth -top maywake_logic; stat"],
                            capture_output=True, text=True, timeout=1200)
    assert result.returncode == 0, f"yosys failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}"
    return log.read_text()


def report(text):
    """Latch cells, unwaived warnings and the cell count of the top from a yosys log."""
    stat = text[text.rindex("=== maywake_logic ==="):]
    cells = re.search(r"^\s+(\d+)\s+cells$", stat, re.MULTILINE)
    assert cells, "no cell count in the statistics"
    latches = re.findall(r"\$_DLATCH\w*|\$dlatch\w*", stat) + re.findall(r"Latch inferred.*", text)
    patterns = waivers()
    warnings = [line.strip() for line in text.splitlines()
                if re.search(r"warning", line, re.IGNORECASE) and "0 warnings" not in line
                and not any(pattern.search(line) for pattern in patterns)]
    return latches, warnings, int(cells.group(1))


def test_synthesis_has_no_latch_or_unexplained_warning(tmp_path):
    latches, warnings, cells = report(synthesise(tmp_path))
    print(f"cells = {cells}")
    assert not latches, f"latches: {sorted(set(latches))}"
    assert not warnings, "warnings:\n" + "\n".join(warnings)
    assert cells > 1000


def test_report_finds_a_latch_and_a_warning():
    text = ("Warning: Replacing memory \\x with list of registers.\n"
            "=== maywake_logic ===\n     12 cells\n     1   $_DLATCH_P_\n")
    latches, warnings, cells = report(text)
    assert latches == ["$_DLATCH_P_"]
    assert len(warnings) == 1 and cells == 12


def test_report_without_statistics_fails():
    with pytest.raises(ValueError):
        report("Warning: nothing synthesised\n")
