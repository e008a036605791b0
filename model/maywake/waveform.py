"""Reading ngspice wrdata files, edges and bit comparison."""

import pathlib

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice 'wrdata' file written with the vectors in names, in that order.

    wrdata writes a time column before every vector; all of them must agree."""
    path = pathlib.Path(path)
    if not path.exists():
        raise WaveformError(f"{path}: no waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable waveform ({error})") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: expected {2 * len(names)} columns, found {table.shape[1]}"
                            f" in {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: values that are not numbers")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    return np.interp(instants, time, value)


def compare(received, sequence, period=None):
    """Align received bits to a periodic sequence by search; return (errors, bits, offset).

    The offset is the index into the sequence of the first received bit. The best of
    every offset is taken, so one flipped bit costs one error and a shift costs none."""
    received = np.asarray(received, dtype=int)
    sequence = np.asarray(sequence, dtype=int)
    period = period or len(sequence)
    if received.size == 0:
        raise WaveformError("no received bits")
    if np.any((received != 0) & (received != 1)):
        raise WaveformError("received values other than 0 and 1")
    reps = received.size // period + 2
    tiled = np.tile(sequence[:period], reps)
    best = None
    for offset in range(period):
        errors = int(np.count_nonzero(tiled[offset:offset + received.size] != received))
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best[0], int(received.size), best[1]
