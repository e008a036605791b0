"""The lane's link at one corner, and the analog front end of eight DQs built on it."""

import numpy as np

from . import eye as eyes
from . import measurements
from . import pulse as pulses
from .measurements import BRANCHES, DESKEW_CODES, DFE_CODES, FINE_LIMIT, SLICES, TRIM_CODES

WORD_BITS = 16
# software's fine move, as the DFE register holds it; any trained value plus a move this
# large still lands outside +-15 when the target lies beyond the range, so the sequencer
# flags it
MOVE_LIMIT = 31
# a threshold outside the measured curve is placed this far out, on its own side
BEYOND_MV = 1000.0


class LinkError(ValueError):
    pass


def filled_thresholds(thresholds):
    """Thresholds by trim code, with the codes outside the measured curve put beyond it on
    the side that the measured codes run towards."""
    thresholds = np.array(thresholds, dtype=float)
    valid = np.nonzero(np.isfinite(thresholds))[0]
    if not len(valid):
        return np.full_like(thresholds, BEYOND_MV)
    rising = len(valid) < 2 or thresholds[valid[-1]] >= thresholds[valid[0]]
    for code in np.nonzero(~np.isfinite(thresholds))[0]:
        above = code > valid[-1] if rising else code < valid[0]
        below = code < valid[0] if rising else code > valid[-1]
        thresholds[code] = BEYOND_MV if above else -BEYOND_MV if below else np.nan
    if np.any(np.isnan(thresholds)):
        raise LinkError("a trim code between two measured ones has no threshold")
    return thresholds


def seen_pulse(corner):
    """The pulse as the converters see it, with the mean over the four of the fraction of a
    step in the track phase that each misses."""
    converters = corner.converters
    before = converters[0].motion_before_ps
    if any(len(converter.motion_before_ps) != len(before) or np.any(converter.motion_before_ps != before)
           for converter in converters):
        raise LinkError("the converters' step times differ")
    fraction = np.mean([converter.motion_fraction for converter in converters], axis=0)
    return pulses.moving_input(corner.pulse, before, fraction)


def dfe_pair(dfe):
    """The two branch codes (branch 0, branch 1) as ints."""
    if (not isinstance(dfe, (tuple, list, np.ndarray)) or len(dfe) != BRANCHES
            or not all(measurements.is_integer(code) and 0 <= code < DFE_CODES for code in dfe)):
        raise LinkError(f"DFE codes {dfe!r}: a pair (branch 0, branch 1) of codes in 0..{DFE_CODES - 1} expected")
    return int(dfe[0]), int(dfe[1])


def fine_pair(fine):
    """A slice's two signed fine values; None is zero on both."""
    if fine is None:
        return 0, 0
    if (not isinstance(fine, (tuple, list, np.ndarray)) or len(fine) != BRANCHES
            or not all(measurements.is_integer(value) and abs(value) <= FINE_LIMIT for value in fine)):
        raise LinkError(f"fine values {fine!r}: a pair of whole numbers in -{FINE_LIMIT}..{FINE_LIMIT} expected")
    return int(fine[0]), int(fine[1])


def slice_fines(fines):
    """Fine values of the four slices, [4][2]; None is zero everywhere."""
    if fines is None:
        return [(0, 0)] * SLICES
    if not isinstance(fines, (tuple, list, np.ndarray)) or len(fines) != SLICES:
        raise LinkError(f"fine values {fines!r}: one pair for each of the {SLICES} slices expected")
    return [fine_pair(fine) for fine in fines]


class Link:
    """One DQ's link at a corner. offsets_mv adds an input-referred offset to each
    converter ([4]) or to each branch ([4][2]) and skew_ps delays the strobe, for the other
    DQs of a byte; the eye and the branch thresholds before offsets are shared with the
    link that it was derived from."""

    def __init__(self, corner, offsets_mv=None, skew_ps=0.0, eye=None, shared=None):
        self.corner = corner
        self.ui_ps = corner.ui_ps
        self.pulse = seen_pulse(corner)
        self.eye = eye or eyes.Eye(self.pulse, corner.ui_ps)
        self.centre_ps = self.eye.centre_ps
        offsets = np.zeros(SLICES) if offsets_mv is None else np.array(offsets_mv, dtype=float)
        if offsets.shape == (SLICES,):
            offsets = np.repeat(offsets[:, None], BRANCHES, axis=1)
        if offsets.shape != (SLICES, BRANCHES):
            raise LinkError(f"offsets of shape {offsets.shape}: [{SLICES}] or [{SLICES}][{BRANCHES}] expected")
        self.offsets_mv = offsets
        self.skew_ps = float(skew_ps)
        self.trim_thresholds = [[filled_thresholds(branch.threshold_mv) for branch in converter.branches]
                                for converter in corner.converters]
        self.shared = {} if shared is None else shared
        self.curves = {}

    def derived(self, offsets_mv, skew_ps):
        return Link(self.corner, offsets_mv, skew_ps, self.eye, self.shared)

    @property
    def dfe_active(self):
        """The DFE cancels h1 only when the previous slice's bit passes the select in time."""
        slack = self.corner.loop.slack_ps
        return slack is not None and slack > 0

    def dfe_in_time(self, spacing_ps):
        """Whether the previous slice's bit passes the select in time at a phase spacing of
        spacing_ps. The slack was measured at the loop deck's own spacing, and each
        picosecond more between the phases adds one picosecond to it."""
        loop = self.corner.loop
        if loop.slack_ps is None:
            return False
        return loop.slack_ps + (spacing_ps - loop.spacing_ps) > 0

    # sampling instants

    def added_delay_ps(self, deskew_code):
        delay = self.corner.deskew.delay_ps
        return float(delay[deskew_code] - delay[0])

    def code_fails(self, deskew_code):
        deskew = self.corner.deskew
        return (deskew_code in deskew.lost or deskew_code in deskew.shrunk
                or not np.isfinite(deskew.delay_ps[deskew_code]))

    def pulses_lost(self, deskew_code):
        return deskew_code in self.corner.deskew.lost or not np.isfinite(self.corner.deskew.delay_ps[deskew_code])

    def sampling_ps(self, slice_index, deskew_code):
        """Sampling instant of the slice on the pulse's time axis, moved by whole UIs to
        the one nearest the pulse centre; None where the code has no delay."""
        added = self.added_delay_ps(deskew_code)
        if not np.isfinite(added):
            return None
        instant = self.corner.strobe.sample_phase_ps[slice_index] + added + self.skew_ps
        return float(instant + self.ui_ps * np.round((self.centre_ps - instant) / self.ui_ps))

    def boundary_bits(self, deskew_code):
        """Whole bits (0..15) by which the word boundary has moved at the code, one for
        every whole UI of delay past the launch grid; None where the code has no delay."""
        added = self.added_delay_ps(deskew_code)
        if not np.isfinite(added):
            return None
        phase = self.corner.strobe.sample_phase_ps[0] + added + self.skew_ps
        return int(np.floor(phase / self.ui_ps)) % WORD_BITS

    def centre_code(self):
        """The working deskew code whose slice 0 sampling instant lies nearest the pulse
        centre, where software reads h1 for the DFE code before deskew is trained."""
        misses = [abs(self.sampling_ps(0, code) - self.centre_ps) if not self.code_fails(code) else np.inf
                  for code in range(DESKEW_CODES)]
        if not np.isfinite(min(misses)):
            raise LinkError("no deskew code passes pulses")
        return int(np.argmin(misses))

    def cursors(self, slice_index, sample_ps):
        return pulses.cursors(self.pulse, sample_ps, self.ui_ps)

    # branches

    def branch(self, slice_index, branch):
        return self.corner.converters[slice_index].branches[branch]

    def threshold_mv(self, slice_index, trim, branch=0):
        """The branch's threshold at the trim, DFE code 0 and fine value 0."""
        return float(self.trim_thresholds[slice_index][branch][trim] + self.offsets_mv[slice_index, branch])

    def base_threshold_mv(self, slice_index, branch, trim, dfe_code, fine):
        """Threshold without this link's offsets: the held level where the branch's gap at
        trim 16 equals its gap at the trim's threshold less the DFE and fine shifts, or
        the placement's measured threshold at the same codes. fine may lie past +-15,
        along the end steps, for software's search."""
        key = (slice_index, branch, trim, dfe_code, fine)
        if key not in self.shared:
            placed = self.corner.placed
            measured = None
            if placed is not None and abs(fine) <= FINE_LIMIT:
                measured = placed.threshold_mv(slice_index, branch, trim, dfe_code, fine)
            trimmed = self.trim_thresholds[slice_index][branch][trim]
            if measured is not None:
                value = measured
            elif abs(trimmed) >= BEYOND_MV:
                value = float(trimmed)
            else:
                cell = self.branch(slice_index, branch)
                gap = cell.gap_ps(trimmed) - cell.dfe_ps(dfe_code) - cell.fine_ps(fine)
                value = float(cell.input_mv(gap))
            self.shared[key] = value
        return self.shared[key]

    def branch_threshold_mv(self, slice_index, branch, trim, dfe_code, fine=0):
        fine = 0 if fine is None else fine
        if not measurements.is_integer(trim) or not 0 <= trim < TRIM_CODES:
            raise LinkError(f"trim {trim!r} outside 0..{TRIM_CODES - 1}")
        if not measurements.is_integer(fine) or abs(fine) > FINE_LIMIT:
            raise LinkError(f"fine value {fine!r} outside -{FINE_LIMIT}..{FINE_LIMIT}")
        if not measurements.is_integer(dfe_code) or not 0 <= dfe_code < DFE_CODES:
            raise LinkError(f"DFE code {dfe_code!r} outside 0..{DFE_CODES - 1}")
        return (self.base_threshold_mv(slice_index, branch, int(trim), int(dfe_code), int(fine))
                + float(self.offsets_mv[slice_index, branch]))

    def dfe_thresholds(self, slice_index, trim, dfe, fine=None, in_time=None):
        """Thresholds after a previous 0 (branch 0) and after a previous 1 (branch 1). When
        the previous bit does not pass the select in time, and in_time does not say that it
        does, the DFE codes are taken as 0: the shift is lost but each branch keeps its own
        fine value."""
        dfe = dfe_pair(dfe)
        fine = fine_pair(fine)
        in_time = self.dfe_active if in_time is None else in_time
        codes = dfe if in_time else (0, 0)
        return tuple(self.branch_threshold_mv(slice_index, branch, trim, codes[branch], fine[branch])
                     for branch in range(BRANCHES))

    def best_trim(self, slice_index, branch=0):
        """Trim whose threshold at DFE code 0 and fine value 0 lies nearest zero, as the
        offset step finds it with the select forced to branch 0."""
        thresholds = (np.array(self.corner.converters[slice_index].branches[branch].threshold_mv)
                      + self.offsets_mv[slice_index, branch])
        valid = np.nonzero(np.isfinite(thresholds))[0]
        if not len(valid):
            raise LinkError(f"converter {slice_index}: no trim code has a measured threshold")
        return int(valid[np.argmin(np.abs(thresholds[valid]))])

    def best_fine(self, slice_index, branch, trim):
        """Fine value whose threshold at DFE code 0 lies nearest zero, as the fine step
        finds it."""
        values = range(-FINE_LIMIT, FINE_LIMIT + 1)
        return min(values, key=lambda value: (abs(self.branch_threshold_mv(slice_index, branch, trim, 0, value)),
                                              abs(value)))

    def h1_mv(self, slice_index, deskew_code):
        instant = self.sampling_ps(slice_index, deskew_code)
        if instant is None:
            raise LinkError(f"deskew code {deskew_code} has no sampling instant")
        return self.cursors(slice_index, instant).h(1)

    def fine_move(self, slice_index, branch, trim, dfe_code, trained, target_mv):
        """Whole fine steps from the trained value that put the branch's threshold nearest
        the target, with the sum clipped to +-15 as the sequencer adds it: (move, fine
        value, saturated, threshold)."""
        offset = float(self.offsets_mv[slice_index, branch])

        def miss(move):
            threshold = self.base_threshold_mv(slice_index, branch, trim, dfe_code, trained + move) + offset
            return abs(threshold - target_mv), abs(move)

        move = min(range(-MOVE_LIMIT, MOVE_LIMIT + 1), key=miss)
        total = trained + move
        fine = int(np.clip(total, -FINE_LIMIT, FINE_LIMIT))
        return move, fine, fine != total, self.branch_threshold_mv(slice_index, branch, trim, dfe_code, fine)

    def branch_codes(self, trims, fines, deskew_code, dfe=None):
        """Software's DFE step. Each slice's targets are -h1 (branch 0) and +h1 (branch 1) of
        its own h1 at its sampling instant. Each branch's code, shared by the four slices,
        is the one whose thresholds the fine moves bring to the targets with the smallest
        moves. The code that saturates the fewest slices wins first, and among codes that
        saturate as many the one with the smallest worst miss. With dfe given only the
        moves are found."""
        fines = slice_fines(fines)
        targets = [[-h1, h1] for h1 in (self.h1_mv(k, deskew_code) for k in range(SLICES))]
        given = None if dfe is None else dfe_pair(dfe)
        codes, placements = [], []
        for branch in range(BRANCHES):
            best = None
            for code in range(DFE_CODES) if given is None else (given[branch],):
                moves = [self.fine_move(k, branch, trims[k], code, fines[k][branch], targets[k][branch])
                         for k in range(SLICES)]
                saturated = sum(move[2] for move in moves)
                worst_miss = max(abs(move[3] - targets[k][branch]) for k, move in enumerate(moves))
                sizes = [abs(move[0]) for move in moves]
                key = (saturated, worst_miss if saturated else 0.0, max(sizes), sum(sizes), code)
                if best is None or key < best[0]:
                    best = (key, code, moves)
            codes.append(best[1])
            placements.append(best[2])
        return {"dfe": tuple(codes),
                "move": [[placements[b][k][0] for b in range(BRANCHES)] for k in range(SLICES)],
                "fine": [[placements[b][k][1] for b in range(BRANCHES)] for k in range(SLICES)],
                "saturated": [[placements[b][k][2] for b in range(BRANCHES)] for k in range(SLICES)],
                "thresholds_mv": [[placements[b][k][3] for b in range(BRANCHES)] for k in range(SLICES)],
                "target_mv": targets}

    # statistical eye

    def ber_curve(self, slice_index, dfe, trim, fine=None):
        """Jittered BER over the eye's grid of sampling instants, kept per slice and codes."""
        key = (slice_index, dfe_pair(dfe), int(trim), fine_pair(fine))
        if key not in self.curves:
            after_0, after_1 = self.dfe_thresholds(slice_index, trim, dfe, fine)
            self.curves[key] = eyes.jitter_convolved(self.eye.ber(after_0, after_1), self.eye.time_step_ps)
        return self.curves[key]

    def ber(self, slice_index, deskew_code, dfe, trim, fine=None):
        if self.code_fails(deskew_code):
            return 0.5
        instant = self.sampling_ps(slice_index, deskew_code)
        return min(eyes.log_interp(instant, self.eye.time_ps, self.ber_curve(slice_index, dfe, trim, fine)), 0.5)

    def width_ps(self, slice_index, trim, dfe, deskew_code, fine=None):
        if self.code_fails(deskew_code):
            return 0.0
        return eyes.eye_width(self.eye.time_ps, self.ber_curve(slice_index, dfe, trim, fine),
                              self.sampling_ps(slice_index, deskew_code))

    def margin(self, trims, dfe, deskew_code, fines=None):
        """Eye width at the target BER around each slice's trained sampling instant, and the
        worst of the four, in UI; offset_mv is the midpoint of each slice's two thresholds."""
        fines = slice_fines(fines)
        widths = [self.width_ps(k, trims[k], dfe, deskew_code, fines[k]) / self.ui_ps for k in range(SLICES)]
        thresholds = [list(self.dfe_thresholds(k, trims[k], dfe, fines[k])) for k in range(SLICES)]
        worst = int(np.argmin(widths))
        return {"margin_ui": widths[worst], "worst_slice": worst, "width_ui": widths,
                "offset_mv": [0.5 * (low + high) for low, high in thresholds], "thresholds_mv": thresholds}

    def bathtub(self, slice_index, trims, dfe, deskew_code, fines=None):
        """Time offsets from the sampling instant (ps) over one UI each way, and the
        jittered BER there."""
        instant = self.sampling_ps(slice_index, deskew_code)
        curve = self.ber_curve(slice_index, dfe, trims[slice_index], slice_fines(fines)[slice_index])
        if instant is None or self.code_fails(deskew_code):
            return self.eye.time_ps - self.centre_ps, np.full(len(curve), 0.5)
        return self.eye.time_ps - instant, np.minimum(curve, 0.5)

    def best_deskew(self, dfe, trims, fines=None, target=eyes.TARGET_BER):
        """Centre code of the widest run of codes at which every slice's BER is below the
        target; None where no code passes."""
        fines = slice_fines(fines)
        passing = [all(self.ber(k, code, dfe, trims[k], fines[k]) < target for k in range(SLICES))
                   for code in range(DESKEW_CODES)]
        best = None
        start = None
        for code, good in enumerate(passing + [False]):
            if good and start is None:
                start = code
            elif not good and start is not None:
                if best is None or code - start > best[1] - best[0]:
                    best = (start, code)
                start = None
        if best is None:
            return None
        return (best[0] + best[1] - 1) // 2

    # deterministic gap at the phase detector

    def held_mv(self, slice_index, deskew_code, victim_bits, aggressor_bits, index):
        """Held voltage of bit index at its slice's instant from every bit of the victim
        and both aggressors, with the line at V_TT outside the lists."""
        instant = self.sampling_ps(slice_index, deskew_code)
        pulse = self.pulse
        time = pulse.time_ps
        offsets = index - np.arange(len(victim_bits))
        instants = instant + offsets * self.ui_ps
        total = 0.0
        for bits, response in ((victim_bits, pulse.victim_mv), (aggressor_bits[0], pulse.aggressor1_mv),
                               (aggressor_bits[1], pulse.aggressor2_mv)):
            symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
            total += float(np.sum(symbols * 0.5 * pulses.sample(time, response, instants)))
        return total

    def branch_gap_ps(self, slice_index, branch, held_mv, trim, dfe_code, fine=0):
        """Gap at the branch's outputs for a held level, positive for a 1: its own curve at
        the level less the curve at its threshold at these codes."""
        cell = self.branch(slice_index, branch)
        offset = float(self.offsets_mv[slice_index, branch])
        threshold = self.branch_threshold_mv(slice_index, branch, trim, dfe_code, fine)
        return float(cell.gap_ps(held_mv - offset) - cell.gap_ps(threshold - offset))

    def worst_gap_ps(self, trims, dfe, deskew_code, victim_bits, aggressor_bits, compared, fines=None):
        """Smallest time gap at the phase detector's inputs over the compared bits, signed so
        that a right decision is positive. compared holds (bit index, slice) pairs, the
        slice that decided that bit; each bit's gap is taken on the branch that the
        previous sent bit selects, at that branch's codes. The DFE codes count only when
        the select has slack at the burst's own phase spacing (one UI less the strobe
        path's quadrature error: the burst has no jitter and no clock error)."""
        victim_bits = list(victim_bits)
        fines = slice_fines(fines)
        dfe = dfe_pair(dfe)
        codes = dfe if self.dfe_in_time(self.ui_ps - self.corner.strobe.quad_err_ps) else (0, 0)
        if len(aggressor_bits) != 2 or any(len(bits) != len(victim_bits) for bits in aggressor_bits):
            raise LinkError("two aggressor bit lists as long as the victim's are needed")
        if self.code_fails(deskew_code):
            raise LinkError(f"deskew code {deskew_code} lost or shrank its pulses")
        gaps = []
        for index, slice_index in compared:
            if not 1 <= index < len(victim_bits):
                raise LinkError(f"compared bit {index} is outside 1..{len(victim_bits) - 1}")
            if not 0 <= slice_index < SLICES:
                raise LinkError(f"compared bit {index} names slice {slice_index}")
            branch = 1 if victim_bits[index - 1] else 0
            held = self.held_mv(slice_index, deskew_code, victim_bits, aggressor_bits, index)
            gap = self.branch_gap_ps(slice_index, branch, held, trims[slice_index], codes[branch],
                                     fines[slice_index][branch])
            gaps.append(gap if victim_bits[index] else -gap)
        if not gaps:
            raise LinkError("no bit compared")
        return float(min(gaps))


class DqFrontEnd:
    """One DQ of the byte as the logic sees it: decisions at V_TT during the offset and
    fine steps, and received bits with the statistical BER of each slice."""

    def __init__(self, link, silent=False):
        self.link = link
        self.silent = silent
        self.previous = 0

    def pulses_lost(self, deskew_code):
        return self.silent or self.link.pulses_lost(deskew_code)

    def boundary_bits(self, deskew_code):
        return self.link.boundary_bits(deskew_code)

    def decide_at_vtt(self, trims, rng, dfe=(0, 0), fines=None, force=None):
        """Decisions of slices 0..3 with the line at V_TT and 1 mV rms noise. force 0 or 1
        takes that branch of every slice; None lets the previous decision select it. None
        when silent."""
        if self.silent:
            return None
        if force not in (None, 0, 1):
            raise LinkError(f"force {force!r}: 0, 1 or None expected")
        dfe = dfe_pair(dfe)
        fines = slice_fines(fines)
        decisions = []
        for slice_index in range(SLICES):
            # a static input leaves the previous decision all the time it needs
            branch = self.previous if force is None else force
            threshold = self.link.branch_threshold_mv(slice_index, branch, trims[slice_index], dfe[branch],
                                                      fines[slice_index][branch])
            self.previous = int(rng.normal(0.0, eyes.NOISE_MV) > threshold)
            decisions.append(self.previous)
        return decisions

    def ber(self, slice_index, deskew_code, dfe, trim, fine=None):
        return self.link.ber(slice_index, deskew_code, dfe, trim, fine)

    def receive(self, bits, deskew_code, dfe, trims, rng, fines=None):
        """Bits as decided, bit n by slice n % 4 with its BER; None when no ck1g runs."""
        if self.pulses_lost(deskew_code):
            return None
        fines = slice_fines(fines)
        bits = np.asarray(bits, dtype=int)
        rates = np.array([self.link.ber(k, deskew_code, dfe, trims[k], fines[k]) for k in range(SLICES)])
        flips = rng.random(len(bits)) < rates[np.arange(len(bits)) % SLICES]
        return (bits ^ flips).tolist()


class Byte:
    """Eight DQs on one strobe: DQ 0 is the lane with its own draw, and DQs 1..7 carry
    seeded extra converter offsets and strobe skews. stuck=(dq, slice) puts that
    converter's offset beyond the trim range, silent=dq gives that DQ no ck1g, and
    branch_offsets maps (dq, slice, branch) to an extra offset in mV on that branch alone."""

    DQS = 8
    OFFSET_RMS_MV = 8.0
    SKEW_LIMIT_PS = 20.0
    STUCK_MV = 200.0

    def __init__(self, link, seed, stuck=None, silent=None, branch_offsets=None):
        rng = np.random.default_rng(seed)
        offsets = rng.normal(0.0, self.OFFSET_RMS_MV, (self.DQS, SLICES))
        skews = rng.uniform(-self.SKEW_LIMIT_PS, self.SKEW_LIMIT_PS, self.DQS)
        offsets[0] = 0.0
        skews[0] = 0.0
        if stuck is not None:
            offsets[stuck[0], stuck[1]] += self.STUCK_MV
        extra = np.zeros((self.DQS, SLICES, BRANCHES))
        for (dq, slice_index, branch), value in (branch_offsets or {}).items():
            if not (0 <= dq < self.DQS and 0 <= slice_index < SLICES and branch in (0, 1)):
                raise LinkError(f"branch offset at dq {dq}, slice {slice_index}, branch {branch}: no such branch")
            extra[dq, slice_index, branch] += float(value)
        self.offsets_mv = offsets
        self.branch_offsets_mv = extra
        self.skews_ps = skews
        self.link = link
        self.front_ends = [DqFrontEnd(link.derived(link.offsets_mv + offsets[index][:, None] + extra[index],
                                                   link.skew_ps + skews[index]),
                                      silent=index == silent) for index in range(self.DQS)]

    def dq(self, index):
        return self.front_ends[index]
