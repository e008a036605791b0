"""The pulse deck: the held node's response to one bit on the victim and on each aggressor."""

import numpy as np

from characterise import EDGE, SWING, MeasurementError, clock_source, spicerun_vdd
from maywake import UI, prbs, waveform

PULSE_STARTS = {"v": 1e-9, "a1": 3.5e-9, "a2": 6e-9}
PULSE_STOP = 8.5e-9
PULSE_STEP = 0.25e-12
PULSE_BEFORE = 50e-12
PULSE_AFTER = 2.4e-9
PULSE_COLUMNS = {"v": "victim_mv", "a1": "aggressor1_mv", "a2": "aggressor2_mv"}
# Two more victim bits, a quarter and three quarters of a UI off the grid of the first,
# put switched samples on both edges of the pulse, so that the aperture and the hold gain
# do not trade against each other. Only the aperture fit reads them.
PULSE_FIT_LAUNCHES = ((PULSE_STOP, 0.25), (PULSE_STOP + 0.6e-9, 0.75))
PULSE_FIT_STOP = PULSE_STOP + 1.2e-9
PULSE_PHASES_FROM = 200e-12
# switched samples are fitted from here on, once the phases and the supply have settled
PULSE_FIT_FROM = 0.8e-9
# a switched track-and-hold's node is read this long after its phase crosses half the supply
HELD_READ = 5e-12
APERTURE_SEARCH_PS = np.arange(-6.0, 6.0001, 0.05)

def pulse_phase_sources(ui=UI):
    """The lane's four phases, one UI apart, each tracking for 2 UI of every 4."""
    return "".join(clock_source(f"vph{k}", f"phsrc{k}", PULSE_PHASES_FROM + k * ui, 2 * ui - 15e-12, 4 * ui)
                   + clock_source(f"vphb{k}", f"phbsrc{k}", PULSE_PHASES_FROM + k * ui, 2 * ui - 15e-12, 4 * ui,
                                  inverted=True)
                   for k in range(4))


def pulse_stimulus(ui=UI):
    """One bit on each line, and the victim's two fit bits from a source in series."""
    sources = []
    for line, start in PULSE_STARTS.items():
        points = prbs.pwl([1, 0], ui, EDGE, 0.0, SWING, start=start)
        tail = "fit_v" if line == "v" else "0"
        sources.append(f"vsrc_{line} src_{line} {tail} {prbs.pwl_text(points)}")
    points = [(0.0, 0.0)]
    for at, fraction in PULSE_FIT_LAUNCHES:
        bit = prbs.pwl([1, 0], ui, EDGE, 0.0, SWING, start=at + fraction * ui)
        points += [point for point in bit if point[0] > points[-1][0]]
    sources.append(f"vfit fit_v 0 {prbs.pwl_text(points)}")
    return "\n".join(sources) + f"\n.csparam tstop={PULSE_FIT_STOP:.6e}\n"


def pulse_response(session):
    """Held node for one bit on the victim and on each aggressor: the shape from a
    track-and-hold held in track, moved by the aperture that the lane's four switching
    track-and-holds show against it on a copy of the same pad."""
    placements = [("xth", "track_hold", "xlane.xth0"), ("xvtc", "vtc", "xlane.xvtc0")]
    placements += [(f"xth{k}", "track_hold", f"xlane.xth{k}") for k in range(4)]
    placements += [(f"xvtc{k}", "vtc", f"xlane.xvtc{k}") for k in range(4)]
    _, folder = session.deck("pulse.sp", files={"stimulus.spice": pulse_stimulus(session.ui),
                                                "phases.spice": pulse_phase_sources(session.ui)},
                             placements=placements)
    names = ["held", "tfar_v"] + [f"held{k}" for k in range(4)] + [f"ph{k}" for k in range(4)]
    time, columns = waveform.read_wrdata(folder / "pulse.txt", names)
    threshold = spicerun_vdd(folder) / 2
    fits = [aperture_fit(time, columns["held"], switched_samples(time, columns[f"ph{k}"], columns[f"held{k}"],
                                                                 threshold))
            for k in range(4)]
    aperture = float(np.mean([fit["aperture_ps"] for fit in fits])) * 1e-12
    table = pulse_table(time, columns["held"], PULSE_STARTS, aperture)
    table["aperture_ps"] = [fit["aperture_ps"] for fit in fits]
    table["hold_gain"] = [fit["gain"] for fit in fits]
    table["fit_rms_mv"] = [fit["rms_mv"] for fit in fits]
    return table


def switched_samples(time, phase, held, threshold):
    """(time of the phase's falling edge, held node HELD_READ later) for every sample of
    one switched track-and-hold from PULSE_FIT_FROM on."""
    falls = waveform.crossings(time, phase, threshold, rising=False)
    falls = falls[(falls > PULSE_FIT_FROM) & (falls + HELD_READ < time[-1])]
    return falls, np.interp(falls + HELD_READ, time, held)


def aperture_fit(time, held, samples):
    """Time shift a, gain g and pedestal c that best fit the switched samples to the tracked
    node, sample = c + g * tracked(t - a); a is positive where the switch stops tracking
    before its phase crosses half the supply."""
    falls, values = (np.asarray(item, dtype=float) for item in samples)
    if len(falls) < 12:
        raise MeasurementError(f"{len(falls)} switched samples to fit the aperture")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(falls)):
        raise MeasurementError("a switched sample is not a number")
    best = None
    for shift in APERTURE_SEARCH_PS:
        tracked = np.interp(falls - shift * 1e-12, time, held)
        basis = np.column_stack([np.ones(len(falls)), tracked])
        (pedestal, gain), *_ = np.linalg.lstsq(basis, values, rcond=None)
        residual = float(np.sqrt(np.mean((values - basis @ [pedestal, gain]) ** 2)))
        if best is None or residual < best[2]:
            best = (float(shift), float(gain), residual)
    if best[0] in (APERTURE_SEARCH_PS[0], APERTURE_SEARCH_PS[-1]) or not 0.5 < best[1] < 2.0:
        raise MeasurementError("the switched samples do not follow the tracked pulse")
    return {"aperture_ps": best[0], "gain": best[1], "rms_mv": best[2] * 1e3}


def pulse_table(time, held, starts, aperture=0.0):
    """The held node after each launch on a 0.25 ps grid, less its value 50 ps before,
    read aperture earlier, where a switched track-and-hold takes its sample."""
    count = int(round((PULSE_AFTER + PULSE_BEFORE) / PULSE_STEP)) + 1
    offsets = -PULSE_BEFORE + PULSE_STEP * np.arange(count)
    table = {"start_ps": -PULSE_BEFORE * 1e12, "step_ps": PULSE_STEP * 1e12}
    for line, column in PULSE_COLUMNS.items():
        grid = starts[line] + offsets - aperture
        if grid[0] < time[0] or grid[-1] > time[-1]:
            raise MeasurementError(f"the waveform does not cover the response to {line}")
        values = np.interp(grid, time, held)
        table[column] = ((values - values[0]) * 1e3).tolist()
    if max(table["victim_mv"]) <= 10.0:
        raise MeasurementError(f"victim pulse of {max(table['victim_mv']):.1f} mV: nothing came through")
    table["aperture_shift_ps"] = aperture * 1e12
    return table
