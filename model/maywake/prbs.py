"""PRBS7 (x^7 + x^6 + 1) and the piecewise-linear sources that carry it."""

import random

PERIOD = 127


def prbs7(count, seed=0x7F):
    """count bits of PRBS7, x[n] = x[n-6] ^ x[n-7], starting with the seed's seven bits."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is a nonzero 7-bit value")
    history = [(seed >> (6 - index)) & 1 for index in range(7)]
    bits = []
    for index in range(count):
        if index < 7:
            bit = history[index]
        else:
            bit = bits[index - 6] ^ bits[index - 7]
        bits.append(bit)
    return bits


def seeded_bits(count, seed):
    """Random bits for an aggressor, from a named integer seed."""
    generator = random.Random(seed)
    return [generator.getrandbits(1) for _ in range(count)]


def pwl(bits, ui, edge, low, high, start=0.0, idle=None):
    """PWL pairs for an NRZ waveform: bit n spans [start + n ui, start + (n+1) ui)."""
    level = low if idle is None else idle
    points = [(0.0, level)]
    time = start
    for bit in bits:
        target = high if bit else low
        if target != level:
            points.append((time, level))
            points.append((time + edge, target))
            level = target
        time += ui
    points.append((time + edge, level))
    return points


def released_pwl(bits, ui, edge, low, high, start, release_level, drive_at=None, drive_level=None):
    """NRZ from start on, with the driver released (line at release_level) before it, and
    optionally driven to drive_level from drive_at until start."""
    points = [(0.0, release_level)]
    level = release_level
    if drive_at is not None:
        points += [(drive_at, level), (drive_at + edge, drive_level)]
        level = drive_level
    for time, value in pwl(bits, ui, edge, low, high, start=start, idle=level)[1:]:
        points.append((time, value))
    return points


def pwl_text(points, per_line=4):
    """The points as an ngspice pwl( ... ) argument with continuation lines."""
    pairs = [f"{time:.6e} {value if isinstance(value, str) else format(value, '.6g')}"
             for time, value in points]
    lines = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "pwl(\n+ " + "\n+ ".join(lines) + " )"
