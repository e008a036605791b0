"""The whole transistor lane on a PRBS7 burst: bits, sampling gaps and supply power."""

import os
import sys

import numpy as np

import spicerun
from characterise import (SUPPLY_RAMP, TOGGLE_PREAMBLE, MeasurementError, code_bits, spicerun_vdd,
                          strobe_sources)
from maywake import UI, measurements, prbs, waveform

LANE_BITS = 300
EDGE = 20e-12
SWING = 0.7
RELEASED = 0.35
AGGRESSOR_SEEDS = {"a1": 0x5A17, "a2": 0x2E4B}
DATA_START = 2.0e-9
PERIOD = 4 * UI

# strobe cycles toggled before the first bit. The strobe receiver drops a toggle after the
# static preamble at the slow corners, and with eight cycles the first bit then meets the
# first evaluation after the divider's reset and is decided wrong at ss_hot
TOGGLES = 9

# internal steps tried in turn. Against 1 ps, 2 ps moves the worst gap by 0.09 ps and no
# gap by more than 0.51 ps for 0.72 times the CPU time. A run that still stops on a time
# step too small at 2 ps is repeated at 1 ps
STEPS = (2e-12, 1e-12)

# errors count from the first bit; the alignment, the gaps and the burst's energy are read
# from this long after it, past the channel, the strobe path and the deserializer's pipeline
PIPELINE = 2.5e-9

# supply windows before the burst, (from, to) in s: en high with the gate closed, the
# gate open on the static preamble, and the strobe toggling at the pads (the channel takes
# about 0.33 ns) while the divider has not yet released the phases (near 2.15 ns at tt).
# They hold at 18 Gb/s, where the gate opens at 0.88 ns, the strobe first crosses at the
# pads at 1.50 ns and the phases start at 2.05 ns.
WINDOWS = {"static_closed": (0.30e-9, 0.70e-9),
           "static_open": (0.90e-9, 1.30e-9),
           "toggling": (1.50e-9, 2.00e-9)}

SLICES = 4
BRANCHES = 2
WORD = 16


def burst_bits(ui=UI):
    """LANE_BITS, lengthened at a shorter UI by the bits that PIPELINE spans beyond its
    span at 16 Gb/s, so that the same 16.5 word periods follow it (305 bits at 18 Gb/s)."""
    return LANE_BITS + round(PIPELINE / ui - PIPELINE / UI)


def first_bit(ui=UI, toggles=TOGGLES):
    """Launch of the burst's first bit: the strobe starts toggling where the block decks
    start it, TOGGLE_PREAMBLE cycles before DATA_START, and the burst follows toggles
    cycles later, so that en, the gate and the static preamble keep their times."""
    return DATA_START + (toggles - TOGGLE_PREAMBLE) * 2 * ui


def stimulus(codes, bits=LANE_BITS, step=STEPS[0], ui=UI, toggles=TOGGLES):
    """Sources of the lane deck and the burst record: PRBS7 on the victim and seeded bits on
    the aggressors, all released at V_TT until the first bit, the strobe (toggling for the
    given number of cycles before that bit), en, gate and codes."""
    data_start = first_bit(ui, toggles)
    stop = data_start + (bits + 4) * ui
    if stop <= data_start + PIPELINE + WORD * ui:
        raise MeasurementError(f"a burst of {bits} bits ends before the first word compared")
    victim = prbs.prbs7(bits)
    aggressors = {line: prbs.seeded_bits(bits, seed) for line, seed in AGGRESSOR_SEEDS.items()}

    lines = []
    for line, pattern in [("v", victim)] + list(aggressors.items()):
        points = prbs.released_pwl(pattern, ui, EDGE, 0.0, SWING, data_start, RELEASED)
        lines.append(f"vsrc_{line} src_{line} 0 {prbs.pwl_text(points)}")
    lines += strobe_sources(bits, data_start, ui, toggles)

    settings = []
    for slice_index in range(SLICES):
        settings += code_bits(f"trim{slice_index}_", codes["trim"][slice_index], 5)
    for branch in range(BRANCHES):
        settings += code_bits(f"dfe{branch}_", codes["dfe"][branch], 3)
    for slice_index in range(SLICES):
        for branch in range(BRANCHES):
            value = codes["fine"][slice_index][branch]
            settings += code_bits(f"fine{slice_index}_{branch}_", measurements.fine_code(value), 5)
    settings += [("force1", 0), ("force0", 0)]
    settings += code_bits("deskew", codes["deskew"], 6)
    for net, bit in settings:
        lines.append(f"vset_{net} {net} 0 {'pwl(0 0 100p {vdd})' if bit else '0'}")

    lines.append(f".csparam tburst={data_start + PIPELINE:.6e}")
    lines.append(f".csparam tstop={stop:.6e}")
    lines.append(f".csparam tstep={step:.6e}")
    lines.append(f".csparam bit_rate={1.0 / ui:.6e}")
    for name, (start, end) in WINDOWS.items():
        lines.append(f".csparam {name}_from={start:.6e}")
        lines.append(f".csparam {name}_to={end:.6e}")
    record = {"victim_bits": victim, "aggressor_bits": aggressors, "data_start": data_start, "ui": ui,
              "toggles": toggles}
    return "\n".join(lines) + "\n", record


def lane_words(time, columns, threshold, after, ui=UI):
    """16-bit words, data0 first, sampled half a ck1g period after each rising ck1g edge
    past after; returns the words, the ck1g edges that loaded them and the period."""
    edges = waveform.crossings(time, columns["ck1g"], threshold, rising=True)
    if len(edges) < 3:
        raise MeasurementError(f"ck1g gave {len(edges)} rising edges")
    period = float(np.median(np.diff(edges)))
    if abs(period - WORD * ui) > 0.02 * WORD * ui:
        raise MeasurementError(f"ck1g period of {period * 1e12:.0f} ps")
    instants = edges + period / 2
    keep = (instants > after) & (instants < time[-1])
    instants = instants[keep]
    words = [[int(waveform.sample(time, columns[f"data{index}"], instant) > threshold) for index in range(WORD)]
             for instant in instants]
    return words, edges[keep], period


def evaluation_starts(capture_edges, phb_edges, partial=False):
    """Start of the evaluation that decided each received bit, in stream order.

    Bit 4p+k of a word is slice k's. Its deserializer shifts the decision in on the rising
    phb edge after the evaluation, and the word is loaded on ck1g, so the newest bit (p = 3)
    was evaluated from the second-last phb edge before the loading ck1g edge. A bit whose
    slice had not yet evaluated fails, or is nan where partial (the words as the phases start)."""
    starts = []
    for capture in capture_edges:
        word = np.full(WORD, np.nan)
        for k in range(SLICES):
            before = np.nonzero(phb_edges[k] < capture)[0]
            if len(before) < SLICES + 1 and not partial:
                raise MeasurementError(f"slice {k} has {len(before)} evaluations before the word at "
                                       f"{capture * 1e9:.3f} ns")
            last = before[-1] if len(before) else -1
            for position in range(SLICES):
                if last - SLICES + position >= 0:
                    word[SLICES * position + k] = phb_edges[k][last - SLICES + position]
        starts.extend(word)
    return np.array(starts)


def first_bit_errors(stream, starts, first, sent, data_start, latency, ui=UI):
    """Errors and bits compared from the burst's first bit, where received bit j is sent bit
    first + j and starts[j] the start of its evaluation (nan where none came before its
    word). Decisions before the first bit are left out. A sent bit that no evaluation
    decided counts as an error, as do the first sent bits when the first word starts past
    them. A bit whose evaluation lies more than half a UI from latency after its launch, or
    past the sent burst, fails."""
    stream = np.asarray(stream, dtype=int)
    starts = np.asarray(starts, dtype=float)
    if stream.size == 0 or stream.size != starts.size:
        raise MeasurementError(f"{stream.size} received bits against {starts.size} evaluation starts")
    if np.any((stream != 0) & (stream != 1)):
        raise MeasurementError("received values other than 0 and 1")
    indices = first + np.arange(stream.size)
    if indices[-1] >= len(sent):
        raise MeasurementError(f"received bits map to sent bits up to {indices[-1]} of {len(sent)}")
    kept = indices >= 0
    evaluated = kept & np.isfinite(starts)
    late = starts[evaluated] - (data_start + indices[evaluated] * ui) - latency
    if late.size and np.max(np.abs(late)) > ui / 2:
        raise MeasurementError(f"an evaluation lies {np.max(np.abs(late)) * 1e12:.1f} ps from the burst's latency")
    sent = np.asarray(sent, dtype=int)
    wrong = int(np.count_nonzero(stream[evaluated] != sent[indices[evaluated]]))
    unevaluated = int(np.count_nonzero(kept & ~evaluated))
    lost = max(int(first), 0)
    return wrong + unevaluated + lost, int(np.count_nonzero(kept)) + lost


def sent_indices(offset, starts, data_start, sent_count, period=prbs.PERIOD, ui=UI):
    """Index into the sent bits of each received bit, from the comparison's offset and the
    evaluation times: the one alignment whose latency lies within one PRBS period."""
    received = np.arange(len(starts))
    launches = data_start + (offset + received) * ui
    latency = float(np.median(starts - launches))
    turns = int(np.floor(latency / (period * ui)))
    indices = offset + turns * period + received
    latencies = starts - (data_start + indices * ui)
    if np.ptp(latencies) > ui / 2:
        raise MeasurementError(f"evaluation latencies spread over {np.ptp(latencies) * 1e12:.1f} ps")
    if indices[0] < 0 or indices[-1] >= sent_count:
        raise MeasurementError(f"received bits map to sent bits {indices[0]} to {indices[-1]}")
    return indices


def decided_gaps(time, high, low, starts, threshold, period=PERIOD):
    """t(low) - t(high) of the rising edges of dh and dl in each evaluation (phb high);
    nan where either edge is missing or doubled."""
    edges_h = waveform.crossings(time, high, threshold, rising=True)
    edges_l = waveform.crossings(time, low, threshold, rising=True)
    gaps = np.full(len(starts), np.nan)
    for index, start in enumerate(starts):
        stop = start + period / 2
        in_h = edges_h[(edges_h > start) & (edges_h < stop)]
        in_l = edges_l[(edges_l > start) & (edges_l < stop)]
        if len(in_h) == 1 and len(in_l) == 1:
            gaps[index] = in_l[0] - in_h[0]
    return gaps


def previous_branches(time, columns, threshold, starts, slices, period=PERIOD):
    """The branch that each evaluation's select took: the previous slice's final bit, read
    from its latch's q after that latch has closed (three quarters of a period after this
    evaluation starts) and before this slice's own latch closes (one period after)."""
    branches = np.zeros(len(starts), dtype=int)
    for k in range(SLICES):
        chosen = slices == k
        q = columns[f"q{(k - 1) % SLICES}"]
        branches[chosen] = waveform.sample(time, q, starts[chosen] + 0.875 * period) > threshold
    return branches


def sampling_margin(time, columns, threshold, capture_edges, offset, victim, data_start, ui=UI):
    """Signed gap at each compared bit's selected branch, positive for a correct decision,
    its worst, the count of evaluations without both edges on that branch, and (sent
    index, slice) pairs with the branch taken for each."""
    phb_edges = [waveform.crossings(time, columns[f"phb{k}"], threshold, rising=True) for k in range(SLICES)]
    starts = evaluation_starts(capture_edges, phb_edges)
    indices = sent_indices(offset, starts, data_start, len(victim), ui=ui)
    slices = np.arange(len(starts)) % SLICES
    branches = previous_branches(time, columns, threshold, starts, slices, 4 * ui)
    raw = np.full(len(starts), np.nan)
    for k in range(SLICES):
        for branch in range(BRANCHES):
            chosen = (slices == k) & (branches == branch)
            if np.any(chosen):
                raw[chosen] = decided_gaps(time, columns[f"dh{k}_{branch}"], columns[f"dl{k}_{branch}"],
                                           starts[chosen], threshold, 4 * ui)
    sign = np.where(np.asarray(victim)[indices] == 1, 1.0, -1.0)
    signed = raw * sign
    decided = signed[np.isfinite(signed)]
    return {"worst_gap_ps": float(np.min(decided)) * 1e12 if len(decided) else float("nan"),
            "gap_failures": int(np.count_nonzero(~np.isfinite(signed))),
            "gaps_ps": (signed * 1e12).tolist(),
            "compared": [[int(index), int(k)] for index, k in zip(indices, slices)],
            "branches": branches.tolist()}


def window_power(figures):
    """Supply power of each window and of the burst (uW), read from the deck's figures."""
    names = [f"{name}_uw" for name in WINDOWS] + ["burst_uw"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"the lane deck printed no {', '.join(missing)}")
    empty = [name for name in names if figures[name] <= 0]
    if empty:
        raise MeasurementError(f"the lane deck gave no supply current for {', '.join(empty)}")
    return {name: figures[name] for name in names}


SAVED = (["ck1g"] + [f"data{index}" for index in range(WORD)] + [f"xlane.phb{k}" for k in range(SLICES)]
         + [f"xlane.{node}{k}_{branch}" for node in ("dh", "dl") for k in range(SLICES) for branch in range(BRANCHES)]
         + [f"xlane.q{k}" for k in range(SLICES)])


def column_name(vector):
    return vector.removeprefix("xlane.")


def run(session, codes, bits=None, deck="lane.sp", name=None, ui=UI):
    """The lane deck at a UI of ui on a burst of bits (burst_bits by default) with codes
    {"trim": [4], "dfe": [branch 0, branch 1], "fine": [4][2] signed, "deskew": n} and
    every select free; returns the figures and the burst record."""
    bits = bits or burst_bits(ui)
    before = os.times()
    for step in STEPS:
        text, record = stimulus(codes, bits, step=step, ui=ui)
        try:
            figures, folder = session.deck(deck, name=name, files={"stimulus.spice": text},
                                           placements=[("xlane", "rx_lane", "xlane")])
            break
        except spicerun.SimulationError as error:
            if step == STEPS[-1] or "timestep too small" not in str(error).lower():
                raise
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"lane deck: {cpu:.0f} CPU s, {cpu / (bits + 4):.2f} CPU s a bit", file=sys.stderr)
    result, burst = measure(folder, figures, record)
    result["lane_step_ps"] = step * 1e12
    result["lane_cpu_s"] = cpu
    result["lane_cpu_s_per_bit"] = cpu / (bits + 4)
    return result, burst


def measure(folder, figures, record):
    """Figures of a finished lane run from its waveforms and printed figures: errors and
    bits from the burst's first bit, and the alignment, the gaps and their branches from
    the words after PIPELINE."""
    if "energy_pj_per_bit" not in figures:
        raise MeasurementError("the lane deck printed no energy_pj_per_bit")
    # ngspice gives an average of 0 for a window that ends before it starts
    if figures["energy_pj_per_bit"] <= 0:
        raise MeasurementError("the lane deck gave no supply current over the burst")
    power = window_power(figures)
    time, columns = waveform.read_wrdata(folder / "lane.txt", [column_name(vector) for vector in SAVED])
    threshold = spicerun_vdd(folder) / 2
    ui = record["ui"]
    data_start = record["data_start"]
    victim = record["victim_bits"]
    words, capture_edges, period = lane_words(time, columns, threshold, data_start, ui)
    settled = capture_edges + period / 2 > data_start + PIPELINE
    early = int(np.count_nonzero(~settled))
    if early == len(words):
        raise MeasurementError("no word after the pipeline")
    stream = [bit for word in words for bit in word]
    settled_errors, _, offset = waveform.compare(stream[WORD * early:], prbs.prbs7(prbs.PERIOD))
    margin = sampling_margin(time, columns, threshold, capture_edges[settled], offset, victim, data_start, ui)

    # the words before the pipeline, aligned to the settled ones. phb0 and phb1 rise with
    # the supply and stay high while the divider is held in reset, which is no evaluation
    phb_edges = [waveform.crossings(time, columns[f"phb{k}"], threshold, rising=True) for k in range(SLICES)]
    phb_edges = [edges[edges > SUPPLY_RAMP] for edges in phb_edges]
    starts = evaluation_starts(capture_edges, phb_edges, partial=True)
    first = margin["compared"][0][0] - WORD * early
    settled_indices = first + np.arange(WORD * early, len(stream))
    latency = float(np.median(starts[WORD * early:] - (data_start + settled_indices * ui)))
    errors, count = first_bit_errors(stream, starts, first, victim, data_start, latency, ui)

    result = {"errors": errors, "bits": count, "errors_after_pipeline": settled_errors, "prbs_offset": offset,
              "energy_pj_per_bit": figures["energy_pj_per_bit"],
              "worst_gap_ps": margin["worst_gap_ps"], "gap_failures": margin["gap_failures"]}
    result.update(power)
    result["gaps_ps"] = margin["gaps_ps"]
    burst = {"victim_bits": record["victim_bits"], "aggressor_bits": record["aggressor_bits"],
             "compared": margin["compared"], "branches": margin["branches"]}
    return result, burst
