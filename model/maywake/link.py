"""The lane's link at one corner, and the analog front end of eight DQs built on it."""

import numpy as np

from . import eye as eyes
from . import pulse as pulses
from .measurements import DESKEW_CODES, DFE_CODES, SLICES

WORD_BITS = 16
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
    step in the track phase that each misses; the table's pulse where it holds none."""
    converters = corner.converters
    if any(converter.motion_fraction is None for converter in converters):
        return corner.pulse
    before = converters[0].motion_before_ps
    if any(len(converter.motion_before_ps) != len(before) or np.any(converter.motion_before_ps != before)
           for converter in converters):
        raise LinkError("the converters' step times differ")
    fraction = np.mean([converter.motion_fraction for converter in converters], axis=0)
    return pulses.moving_input(corner.pulse, before, fraction)


class Link:
    """One DQ's link at a corner. offsets_mv adds an input-referred offset to each
    converter and skew_ps delays the strobe, for the other DQs of a byte; the eye is
    shared with the link that it was derived from."""

    def __init__(self, corner, offsets_mv=(0.0, 0.0, 0.0, 0.0), skew_ps=0.0, eye=None):
        self.corner = corner
        self.ui_ps = corner.ui_ps
        self.pulse = seen_pulse(corner)
        self.eye = eye or eyes.Eye(self.pulse, corner.ui_ps)
        self.centre_ps = self.eye.centre_ps
        self.offsets_mv = np.array(offsets_mv, dtype=float)
        self.skew_ps = float(skew_ps)
        self.thresholds = [filled_thresholds(converter.threshold_mv) + offset
                           for converter, offset in zip(corner.converters, self.offsets_mv)]
        self.curves = {}

    def derived(self, offsets_mv, skew_ps):
        return Link(self.corner, offsets_mv, skew_ps, self.eye)

    @property
    def dfe_active(self):
        """The DFE cancels h1 only when the previous decision reaches the loads in time."""
        slack = self.corner.loop.slack_ps
        return slack is not None and slack > 0

    def dfe_in_time(self, spacing_ps):
        """Whether the previous decision reaches the loads in time at a phase spacing of
        spacing_ps. The slack was measured at the loop deck's own spacing, and each
        picosecond more between the phases adds one picosecond to it; a table that does
        not name that spacing falls back on dfe_active."""
        loop = self.corner.loop
        if loop.slack_ps is None:
            return False
        if loop.spacing_ps is None:
            return self.dfe_active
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

    # converters

    def threshold_mv(self, slice_index, trim):
        return float(self.thresholds[slice_index][trim])

    def base_threshold_mv(self, slice_index, trim):
        return self.threshold_mv(slice_index, trim) - self.offsets_mv[slice_index]

    def dfe_thresholds(self, slice_index, trim, dfe_code, in_time=None):
        """Thresholds after a previous 0 and after a previous 1: the DFE's measured shift
        taken back to the input through the converter's own curve. Without loop slack
        both are the trimmed threshold, unless in_time says that the decision arrives."""
        threshold = self.threshold_mv(slice_index, trim)
        in_time = self.dfe_active if in_time is None else in_time
        if not in_time or abs(threshold) >= BEYOND_MV:
            return threshold, threshold
        converter = self.corner.converters[slice_index]
        base = self.base_threshold_mv(slice_index, trim)
        shift = converter.dfe_shift_ps[dfe_code]
        gap = converter.gap_ps(base)
        offset = self.offsets_mv[slice_index]
        return (float(converter.input_mv(gap - shift)) + offset, float(converter.input_mv(gap + shift)) + offset)

    def best_trim(self, slice_index):
        thresholds = np.array(self.corner.converters[slice_index].threshold_mv) + self.offsets_mv[slice_index]
        valid = np.nonzero(np.isfinite(thresholds))[0]
        if not len(valid):
            raise LinkError(f"converter {slice_index}: no trim code has a measured threshold")
        return int(valid[np.argmin(np.abs(thresholds[valid]))])

    def dfe_need_ps(self, slice_index, trim, h1_mv):
        """Gap that cancels h1 around the trained threshold: (c(th + h1) - c(th - h1)) / 2
        on the converter's measured curve."""
        converter = self.corner.converters[slice_index]
        threshold = self.base_threshold_mv(slice_index, trim)
        return float(converter.gap_ps(threshold + h1_mv) - converter.gap_ps(threshold - h1_mv)) / 2

    def dfe_cancel_mv(self, slice_index, trim, dfe_code):
        """Input-referred h1 that the code cancels on one converter: half the distance
        between its thresholds after a 0 and after a 1, through its own measured curve."""
        low, high = self.dfe_thresholds(slice_index, trim, dfe_code, in_time=True)
        return (high - low) / 2

    def dfe_code(self, trims, deskew_code):
        """The shared DFE code that leaves the least residual h1 on the worst converter, each
        converter's residual taken at the input through its own measured curve."""
        worst = np.zeros(DFE_CODES)
        for slice_index in range(SLICES):
            instant = self.sampling_ps(slice_index, deskew_code)
            if instant is None:
                raise LinkError(f"deskew code {deskew_code} has no sampling instant")
            h1 = self.cursors(slice_index, instant).h(1)
            residual = [abs(h1 - self.dfe_cancel_mv(slice_index, trims[slice_index], code))
                        for code in range(DFE_CODES)]
            worst = np.maximum(worst, residual)
        return int(np.argmin(worst))

    # statistical eye

    def ber_curve(self, slice_index, dfe_code, trim):
        """Jittered BER over the eye's grid of sampling instants, kept per converter and
        codes."""
        key = (slice_index, dfe_code, trim)
        if key not in self.curves:
            low, high = self.dfe_thresholds(slice_index, trim, dfe_code)
            self.curves[key] = eyes.jitter_convolved(self.eye.ber(low, high), self.eye.time_step_ps)
        return self.curves[key]

    def ber(self, slice_index, deskew_code, dfe_code, trim):
        if self.code_fails(deskew_code):
            return 0.5
        instant = self.sampling_ps(slice_index, deskew_code)
        return min(eyes.log_interp(instant, self.eye.time_ps, self.ber_curve(slice_index, dfe_code, trim)), 0.5)

    def width_ps(self, slice_index, trim, dfe_code, deskew_code):
        if self.code_fails(deskew_code):
            return 0.0
        return eyes.eye_width(self.eye.time_ps, self.ber_curve(slice_index, dfe_code, trim),
                              self.sampling_ps(slice_index, deskew_code))

    def margin(self, trims, dfe_code, deskew_code):
        """Eye width at the target BER around each converter's trained sampling instant,
        and the worst of the four, in UI."""
        widths = [self.width_ps(index, trims[index], dfe_code, deskew_code) / self.ui_ps for index in range(SLICES)]
        worst = int(np.argmin(widths))
        return {"margin_ui": widths[worst], "worst_slice": worst, "width_ui": widths,
                "offset_mv": [self.threshold_mv(index, trims[index]) for index in range(SLICES)]}

    def bathtub(self, slice_index, trims, dfe_code, deskew_code):
        """Time offsets from the sampling instant (ps) over one UI each way, and the
        jittered BER there."""
        instant = self.sampling_ps(slice_index, deskew_code)
        curve = self.ber_curve(slice_index, dfe_code, trims[slice_index])
        if instant is None or self.code_fails(deskew_code):
            return self.eye.time_ps - self.centre_ps, np.full(len(curve), 0.5)
        return self.eye.time_ps - instant, np.minimum(curve, 0.5)

    def best_deskew(self, dfe_code, trims, target=eyes.TARGET_BER):
        """Centre code of the widest run of codes at which every converter's BER is below
        the target; None where no code passes."""
        passing = [all(self.ber(index, code, dfe_code, trims[index]) < target for index in range(SLICES))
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

    def worst_gap_ps(self, trims, dfe_code, deskew_code, victim_bits, aggressor_bits, compared):
        """Smallest time gap at the phase detector's inputs over the compared bits, signed so
        that a right decision is positive. compared holds (bit index, slice) pairs, the
        slice that decided that bit; the gap is the measured curve at the held voltage less
        the curve at the trimmed threshold, less the DFE shift for a previous 1 and plus it
        for a previous 0 when the loop has slack at the burst's own phase spacing (one UI
        less the strobe path's quadrature error: the burst has no jitter and no clock
        error)."""
        victim_bits = list(victim_bits)
        in_time = self.dfe_in_time(self.ui_ps - self.corner.strobe.quad_err_ps)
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
            converter = self.corner.converters[slice_index]
            trim = trims[slice_index]
            held = self.held_mv(slice_index, deskew_code, victim_bits, aggressor_bits, index)
            held -= self.offsets_mv[slice_index]
            gap = float(converter.gap_ps(held) - converter.gap_ps(self.base_threshold_mv(slice_index, trim)))
            if in_time:
                gap -= (1 if victim_bits[index - 1] else -1) * converter.dfe_shift_ps[dfe_code]
            gaps.append(gap if victim_bits[index] else -gap)
        if not gaps:
            raise LinkError("no bit compared")
        return float(min(gaps))


class DqFrontEnd:
    """One DQ of the byte as the logic sees it: decisions at V_TT during offset
    calibration and received bits with the statistical BER of each converter."""

    def __init__(self, link, silent=False):
        self.link = link
        self.silent = silent
        self.previous = 0

    def pulses_lost(self, deskew_code):
        return self.silent or self.link.pulses_lost(deskew_code)

    def boundary_bits(self, deskew_code):
        return self.link.boundary_bits(deskew_code)

    def decide_at_vtt(self, trims, rng, dfe_code=0):
        """Decisions of slices 0..3 with the line at V_TT and 1 mV rms noise; a nonzero DFE
        code moves each threshold by the previous slice's decision. None when silent."""
        if self.silent:
            return None
        decisions = []
        for slice_index in range(SLICES):
            # a static input leaves the previous decision all the time it needs
            low, high = self.link.dfe_thresholds(slice_index, trims[slice_index], dfe_code, in_time=True)
            threshold = high if self.previous else low
            self.previous = int(rng.normal(0.0, eyes.NOISE_MV) > threshold)
            decisions.append(self.previous)
        return decisions

    def ber(self, slice_index, deskew_code, dfe_code, trim):
        return self.link.ber(slice_index, deskew_code, dfe_code, trim)

    def receive(self, bits, deskew_code, dfe_code, trims, rng):
        """Bits as decided, bit n by slice n % 4 with its BER; None when no ck1g runs."""
        if self.pulses_lost(deskew_code):
            return None
        bits = np.asarray(bits, dtype=int)
        rates = np.array([self.link.ber(index, deskew_code, dfe_code, trims[index]) for index in range(SLICES)])
        flips = rng.random(len(bits)) < rates[np.arange(len(bits)) % SLICES]
        return (bits ^ flips).tolist()


class Byte:
    """Eight DQs on one strobe: DQ 0 is the lane with its own draw, and DQs 1..7 carry
    seeded extra converter offsets and strobe skews. stuck=(dq, slice) puts that
    converter's offset beyond the trim range, and silent=dq gives that DQ no ck1g."""

    DQS = 8
    OFFSET_RMS_MV = 8.0
    SKEW_LIMIT_PS = 20.0
    STUCK_MV = 200.0

    def __init__(self, link, seed, stuck=None, silent=None):
        rng = np.random.default_rng(seed)
        offsets = rng.normal(0.0, self.OFFSET_RMS_MV, (self.DQS, SLICES))
        skews = rng.uniform(-self.SKEW_LIMIT_PS, self.SKEW_LIMIT_PS, self.DQS)
        offsets[0] = 0.0
        skews[0] = 0.0
        if stuck is not None:
            offsets[stuck[0], stuck[1]] += self.STUCK_MV
        self.offsets_mv = offsets
        self.skews_ps = skews
        self.link = link
        self.front_ends = [DqFrontEnd(link.derived(link.offsets_mv + offsets[index], link.skew_ps + skews[index]),
                                      silent=index == silent) for index in range(self.DQS)]

    def dq(self, index):
        return self.front_ends[index]
