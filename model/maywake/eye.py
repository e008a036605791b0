"""Statistical eye of one converter from the pulse responses.

The eye is worked in voltage at the sampling instant, on a grid of sampling instants
0.25 ps apart and a voltage grid of 0.05 mV. It assumes:

- symbols of +-1 with every victim bit and every bit of each aggressor independent and
  equally likely, and the line released at V_TT (symbol 0) outside what the pulse window
  reaches;
- Gaussian noise of 1 mV rms at the converter's input, and Gaussian jitter of 1.5 ps rms
  on the sampling instant, independent of the noise and the data;
- a decision against one of two thresholds in mV at the input, that of the branch which
  the previous bit selects (the loop-unrolled DFE), with the previous bit always decided
  right.

The ISI distribution excludes h0 and h1, which are applied exactly for each of the four
pairs of current and previous symbol. The grid of instants spans half a UI and 16 ps each
way of the pulse centre, so an eye wider than that is cut at the grid's ends. Noise and
jitter kernels are cut at 8 sigma, which leaves BER below 1e-15 of their tails out."""

import numpy as np
import scipy.ndimage

from . import pulse as pulses

NOISE_MV = 1.0
JITTER_PS = 1.5
TARGET_BER = 1e-12
TIME_STEP_PS = 0.25
VOLTAGE_STEP_MV = 0.05
# cursors below this carry no weight at the grid's resolution
NEGLIGIBLE_MV = 1e-6
TAIL_SIGMAS = 8.0
# past half a UI each way of the pulse centre, for the jitter kernel and the eye's edges
SPAN_MARGIN_PS = 16.0
SMALLEST = 1e-300


def isi_distribution(cursors_mv, half_bins, step_mv=VOLTAGE_STEP_MV):
    """ISI distribution by convolution: probability mass of sum(s_n c_n) for independent
    s_n = +-1 on a grid symmetric about 0 mV, and the variance in mV^2 that the split of
    fractional shifts has added to it. A shift of b bins puts (1 - f) of the mass at
    floor(b) and f at floor(b) + 1, with f = b - floor(b)."""
    # padded by the grid's own width, so that every shifted read stays inside
    pad = half_bins + 2
    pmf = np.zeros(2 * half_bins + 1 + 2 * pad)
    centre = pad + half_bins
    pmf[centre] = 1.0
    added = 0.0
    reach = 0
    # smallest first, so that the occupied part of the grid grows slowly
    for cursor in sorted(np.abs(cursors_mv)):
        if cursor < NEGLIGIBLE_MV:
            continue
        bins = cursor / step_mv
        whole = int(bins)
        fraction = bins - whole
        reach += whole + 1
        if reach > half_bins:
            raise ValueError(f"cursors beyond the grid of +-{half_bins * step_mv:g} mV")
        low, high = centre - reach, centre + reach + 1
        # mass at j moves to j + whole, j + whole + 1, j - whole and j - whole - 1
        up_near = pmf[low - whole:high - whole]
        up_far = pmf[low - whole - 1:high - whole - 1]
        down_near = pmf[low + whole:high + whole]
        down_far = pmf[low + whole + 1:high + whole + 1]
        pmf[low:high] = 0.5 * ((1.0 - fraction) * (up_near + down_near) + fraction * (up_far + down_far))
        added += fraction * (1.0 - fraction) * step_mv ** 2
    return pmf[pad:pad + 2 * half_bins + 1], added


def noise_cdf(pmf_rows, sigma_mv, step_mv=VOLTAGE_STEP_MV):
    """Noise convolved and cumulated: the CDF of ISI plus noise at each bin centre, one
    row per sampling instant. sigma_mv may differ by row."""
    rows = np.atleast_2d(pmf_rows)
    smoothed = np.zeros_like(rows)
    for index, (row, sigma) in enumerate(zip(rows, np.broadcast_to(sigma_mv, len(rows)))):
        occupied = np.nonzero(row)[0]
        tail = int(np.ceil(TAIL_SIGMAS * sigma / step_mv)) + 1
        window = slice(max(occupied[0] - tail, 0), occupied[-1] + tail + 1)
        smoothed[index, window] = scipy.ndimage.gaussian_filter1d(row[window], sigma / step_mv,
                                                                  mode="constant", truncate=TAIL_SIGMAS)
    return np.cumsum(smoothed, axis=1) - 0.5 * smoothed


def jitter_convolved(ber, step_ps=TIME_STEP_PS, sigma_ps=JITTER_PS):
    """Jitter convolved in time: BER(t) averaged over a Gaussian sampling instant."""
    return scipy.ndimage.gaussian_filter1d(np.asarray(ber, dtype=float), sigma_ps / step_ps,
                                           mode="nearest", truncate=TAIL_SIGMAS)


def crossing(time_a, ber_a, time_b, ber_b, target):
    """Where log BER reaches the target between two grid points."""
    log_a, log_b, log_t = (np.log(max(value, SMALLEST)) for value in (ber_a, ber_b, target))
    if log_a == log_b:
        return 0.5 * (time_a + time_b)
    return time_a + (log_t - log_a) * (time_b - time_a) / (log_b - log_a)


def eye_width(time_ps, ber, instant_ps, target=TARGET_BER):
    """Width in ps of the contiguous region around instant_ps where ber is below target;
    zero where it is not below target at the instant. A region that reaches the end of
    the grid is cut there."""
    time_ps = np.asarray(time_ps)
    ber = np.asarray(ber)
    if not time_ps[0] <= instant_ps <= time_ps[-1]:
        raise ValueError(f"instant {instant_ps:.2f} ps outside the grid")
    if log_interp(instant_ps, time_ps, ber) >= target:
        return 0.0
    after = int(np.searchsorted(time_ps, instant_ps, side="right"))
    right = after
    while right < len(ber) and ber[right] < target:
        right += 1
    left = after - 1
    while left >= 0 and ber[left] < target:
        left -= 1
    right_edge = time_ps[-1] if right == len(ber) else crossing(
        time_ps[right - 1], ber[right - 1], time_ps[right], ber[right], target)
    left_edge = time_ps[0] if left < 0 else crossing(time_ps[left], ber[left], time_ps[left + 1],
                                                     ber[left + 1], target)
    return float(right_edge - left_edge)


def log_interp(x, xp, values):
    """Linear interpolation of log values, for BER curves."""
    return float(np.exp(np.interp(x, xp, np.log(np.maximum(values, SMALLEST)))))


class Eye:
    """The CDF of ISI, crosstalk and noise at every sampling instant of a grid around the
    pulse centre, with h0 and h1 kept apart, from which the BER of any threshold pair is
    read. The split of each cursor over two voltage bins widens the distribution by a
    known variance, which is taken from the noise's variance so that the sum stays exact."""

    def __init__(self, pulse, ui_ps, span_ps=None, noise_mv=NOISE_MV, time_step_ps=TIME_STEP_PS,
                 voltage_step_mv=VOLTAGE_STEP_MV):
        self.ui_ps = ui_ps
        self.step_mv = voltage_step_mv
        self.time_step_ps = time_step_ps
        self.centre_ps = pulses.centre_ps(pulse.time_ps, pulse.victim_mv)
        span_ps = ui_ps / 2 + SPAN_MARGIN_PS if span_ps is None else span_ps
        count = int(np.ceil(span_ps / time_step_ps))
        self.time_ps = self.centre_ps + time_step_ps * np.arange(-count, count + 1)

        # cursors at every instant, bit offsets shared by all rows
        time = pulse.time_ps
        earliest = int(np.floor((time[0] - self.time_ps[-1]) / ui_ps))
        latest = int(np.ceil((time[-1] - self.time_ps[0]) / ui_ps))
        offsets = np.arange(earliest, latest + 1)
        instants = self.time_ps[:, None] + offsets[None, :] * ui_ps
        victim = 0.5 * pulses.sample(time, pulse.victim_mv, instants)
        aggressors = [0.5 * pulses.sample(time, response, instants)
                      for response in (pulse.aggressor1_mv, pulse.aggressor2_mv)]
        self.h0 = victim[:, offsets == 0][:, 0]
        self.h1 = victim[:, offsets == 1][:, 0]
        others = np.concatenate([victim[:, (offsets != 0) & (offsets != 1)]] + aggressors, axis=1)

        # the same count of occupied bins as isi_distribution makes
        magnitudes = np.abs(others)
        occupied = np.where(magnitudes < NEGLIGIBLE_MV, 0, np.ceil(magnitudes / voltage_step_mv) + 1)
        reach = int(np.max(np.sum(occupied, axis=1)))
        self.half_bins = reach + int(np.ceil(TAIL_SIGMAS * noise_mv / voltage_step_mv)) + 2
        rows = []
        sigmas = []
        for row in others:
            pmf, added = isi_distribution(row, self.half_bins, voltage_step_mv)
            rows.append(pmf)
            sigmas.append(np.sqrt(max(noise_mv ** 2 - added, 0.0)))
        cdf = noise_cdf(np.array(rows), np.array(sigmas), voltage_step_mv)
        self.log_cdf = np.log(np.maximum(cdf, SMALLEST))

    def cdf(self, values_mv):
        """CDF of ISI plus noise at values_mv, whose first axis runs over the grid's
        sampling instants."""
        position = np.asarray(values_mv) / self.step_mv + self.half_bins
        below = np.floor(position)
        weight = position - below
        low = np.clip(below, 0, 2 * self.half_bins).astype(int)
        high = np.clip(below + 1, 0, 2 * self.half_bins).astype(int)
        rows = np.arange(len(self.time_ps)).reshape((-1,) + (1,) * (position.ndim - 1))
        value = np.exp((1.0 - weight) * self.log_cdf[rows, low] + weight * self.log_cdf[rows, high])
        return np.where(position < 0, 0.0, np.where(position > 2 * self.half_bins, 1.0, value))

    def error_split(self, after_0_mv, after_1_mv):
        """BER from the CDF, for ones and for zeros apart, at every instant of the grid.
        after_0_mv applies after a previous -1 and after_1_mv after a +1."""
        h0, h1 = self.h0, self.h1
        thresholds = np.broadcast_to(np.array([after_1_mv, after_0_mv], dtype=float),
                                     (len(h0), 2))
        previous = np.array([1.0, -1.0])
        signal = h0[:, None] + previous[None, :] * h1[:, None]
        # symmetry of the ISI and noise distribution: P(X > y) = P(X < -y)
        ones = np.mean(self.cdf(thresholds - signal), axis=1)
        zeros = np.mean(self.cdf(-(thresholds + h0[:, None] - previous[None, :] * h1[:, None])), axis=1)
        return ones, zeros

    def ber(self, after_0_mv, after_1_mv):
        """BER(t) before jitter: the mean over both bits of the probability of crossing."""
        ones, zeros = self.error_split(after_0_mv, after_1_mv)
        return 0.5 * (ones + zeros)
