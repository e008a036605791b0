"""Cursors of the victim and of both aggressors from their single-bit responses."""

import dataclasses

import numpy as np

from . import measurements


class PulseError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Cursors:
    """Cursors in mV for +-1 symbols. victim holds h[-pre] .. h[post], so h0 is
    victim[pre]. Aggressor cursor n belongs to the aggressor bit launched n UI before the
    victim bit, over the same range of n as the victim's, which is all that the window
    reaches."""

    victim: np.ndarray
    pre: int
    aggressor1: np.ndarray
    aggressor2: np.ndarray

    def h(self, index):
        position = self.pre + index
        if not 0 <= position < len(self.victim):
            return 0.0
        return float(self.victim[position])

    @property
    def offsets(self):
        return np.arange(-self.pre, len(self.victim) - self.pre)


def centre_ps(time_ps, victim_mv):
    """Pulse centre: midpoint of the half-height crossings of the victim pulse."""
    peak = int(np.argmax(victim_mv))
    if victim_mv[peak] <= 10.0:
        raise PulseError(f"victim pulse of {victim_mv[peak]:.1f} mV: nothing came through")
    half = victim_mv[peak] / 2
    above = np.nonzero(victim_mv >= half)[0]
    first, last = above[0], above[-1]
    if first == 0 or last == len(victim_mv) - 1:
        raise PulseError("the victim pulse is above half height at the end of its window")
    rise = np.interp(half, victim_mv[first - 1:first + 1], time_ps[first - 1:first + 1])
    fall = np.interp(half, victim_mv[last:last + 2][::-1], time_ps[last:last + 2][::-1])
    return 0.5 * (rise + fall)


def sample(time_ps, response_mv, instants_ps):
    """Response at the instants, zero outside the window."""
    return np.interp(instants_ps, time_ps, response_mv, left=0.0, right=0.0)


def cursor_offsets(time_ps, instant_ps, ui_ps):
    """Bit offsets n whose response at instant + n UI lies inside the window."""
    earliest = int(np.ceil((time_ps[0] - instant_ps) / ui_ps - 1e-9))
    latest = int(np.floor((time_ps[-1] - instant_ps) / ui_ps + 1e-9))
    if earliest > 0 or latest < 0:
        raise PulseError(f"sampling instant {instant_ps:.1f} ps outside the pulse window")
    return np.arange(earliest, latest + 1)


def cursors(pulse, instant_ps, ui_ps):
    """Pulse response to cursors: half of each single-bit response at instant + n UI."""
    time = pulse.time_ps
    offsets = cursor_offsets(time, instant_ps, ui_ps)
    instants = instant_ps + offsets * ui_ps
    return Cursors(victim=0.5 * sample(time, pulse.victim_mv, instants),
                   pre=int(-offsets[0]),
                   aggressor1=0.5 * sample(time, pulse.aggressor1_mv, instants),
                   aggressor2=0.5 * sample(time, pulse.aggressor2_mv, instants))


def moving_input(pulse, before_ps, fraction):
    """The responses as a converter sees them that misses fraction[j] of a step made
    before_ps[j] before its sample: a missed step counts from the latest time that sees
    it, so weight u[j] - u[j + 1] is taken from the response half way to the next time
    (after the last, half the last spacing on) in place of the response at the sample."""
    before_ps = np.asarray(before_ps, dtype=float)
    fraction = np.asarray(fraction, dtype=float)
    if len(before_ps) != len(fraction) or not len(before_ps):
        raise PulseError("one missed fraction for each step time is needed")
    spacing = np.diff(before_ps)
    last = spacing[-1] if len(spacing) else before_ps[0]
    delays = np.append(before_ps[:-1] + spacing / 2, before_ps[-1] + last / 2)
    weights = fraction - np.append(fraction[1:], 0.0)
    time = pulse.time_ps

    def seen(response):
        response = np.asarray(response, dtype=float)
        result = (1.0 - weights.sum()) * response
        for delay, weight in zip(delays, weights):
            result += weight * np.interp(time - delay, time, response, left=response[0])
        return result

    return measurements.Pulse(pulse.start_ps, pulse.step_ps, seen(pulse.victim_mv), seen(pulse.aggressor1_mv),
                              seen(pulse.aggressor2_mv))
