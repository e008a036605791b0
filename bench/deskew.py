"""The deskew deck: delay and output high time of deskew_delay at all 64 codes in one transient."""

import re

import numpy as np

import spicerun
from characterise import MeasurementError, strobe_clock_sources
from maywake import UI

# a code whose output high time falls below this fraction of the half period is shrunk
SHRUNK_FRACTION = 0.8


def deskew_table(session):
    """Delay and output high time of deskew_delay at each of the 64 codes, stepped inside
    one transient, with the lane's draw on it."""
    folder = session.folder / "deskew"
    try:
        session.deck("deskew_delay.sp", name="deskew", files={"strobe_clock.spice": strobe_clock_sources(session.ui)},
                     placements=[("xdut", "deskew_delay", "xlane.xdsk")])
        failed = False
    except spicerun.SimulationError:
        failed = True
    text = (folder / "deskew_delay.log").read_text(errors="replace") if folder.exists() else ""
    return deskew_figures(text, failed, session.ui)


def deskew_figures(text, failed, ui=UI):
    """Figures and table from the deskew deck's log; failed when the deck reported an
    error, which is accepted only when every error is a code that lost its edges."""
    delays = {}
    highs = {}
    lost = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "code" and words[2] == "delay_ps" and words[4] == "high_ps":
            delays[int(words[1])] = float(words[3])
            highs[int(words[1])] = float(words[5])
        elif line.startswith("error: missing edge at code"):
            lost.add(int(words[-1]))
    # a lost edge also fails the deck's measures of that code
    other_errors = [line for line in text.splitlines()
                    if spicerun.FAILURE.search(line) and not line.lstrip().lower().startswith("warning:")
                    and "missing edge at code" not in line and "out of interval" not in line
                    and not re.match(r"\s*meas tran \w+ when .* failed!", line)]
    if sorted(delays) != list(range(64)) or (failed and (other_errors or not lost)):
        raise MeasurementError(f"deskew deck gave {len(delays)} of 64 codes"
                               + (f"; {other_errors[0]}" if other_errors else ""))
    table = np.array([np.nan if code in lost else delays[code] for code in range(64)])
    if not np.all(np.isfinite(table[[code for code in range(64) if code not in lost]])):
        raise MeasurementError("the deskew deck printed a delay that is not a number")
    half = ui * 1e12
    working = [code for code in range(64) if code not in lost]
    shrunk = [code for code in working if highs[code] < SHRUNK_FRACTION * half]
    duty = max(abs(highs[code] - half) for code in working) if working else float("nan")
    steps = np.diff(table)
    finite = steps[np.isfinite(steps)]
    if not len(finite):
        raise MeasurementError("no two adjacent deskew codes kept their edges")
    figures = {"deskew_range_ps": float(np.nanmax(table) - table[0]),
               "deskew_max_step_ps": float(np.max(finite)),
               "deskew_min_step_ps": float(np.min(finite)),
               "deskew_missing_codes": len(lost),
               "deskew_shrunk_codes": len(shrunk),
               "deskew_failing_codes": len(lost) + len(shrunk),
               "deskew_duty_err_ps": float(duty)}
    table = {"delay_ps": [None if not np.isfinite(value) else float(value) for value in table],
             "lost": sorted(lost), "shrunk": shrunk, "duty_err_ps": float(duty)}
    return figures, table
