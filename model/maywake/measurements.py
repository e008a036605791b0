"""Corner tables of the block measurements (format maywake-blocks-2).

Times are in ps and voltages in mV. Every field is checked on loading, and a missing,
mistyped or non-finite entry raises TableError with the field's path."""

import dataclasses
import json
import math
import pathlib

import numpy as np

FORMAT = "maywake-blocks-2"
TRIM_CODES = 32
DFE_CODES = 8
BRANCHES = 2
FINE_LIMIT = 15
FINE_VALUES = 2 * FINE_LIMIT + 1
DESKEW_CODES = 64
SLICES = 4


class TableError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Pulse:
    start_ps: float
    step_ps: float
    victim_mv: np.ndarray
    aggressor1_mv: np.ndarray
    aggressor2_mv: np.ndarray

    @property
    def time_ps(self):
        return self.start_ps + self.step_ps * np.arange(len(self.victim_mv))


@dataclasses.dataclass(frozen=True)
class Branch:
    """One dfe_delay branch of a slice: its gap against the held level at trim 16, DFE
    code 0 and fine value 0, its threshold at each trim code, and the gap that each DFE
    code and each signed fine value adds at a fixed held level."""

    curve_mv: np.ndarray
    curve_ps: np.ndarray
    threshold_mv: np.ndarray
    dfe_shift_ps: np.ndarray
    fine_shift_ps: np.ndarray

    def gap_ps(self, input_mv):
        """Transfer curve, extended past its ends along the end segments."""
        return extrapolate(input_mv, self.curve_mv, self.curve_ps)

    def input_mv(self, gap_ps):
        """Inverse transfer curve, extended the same way."""
        return extrapolate(gap_ps, self.curve_ps, self.curve_mv)

    # both shifts are taken against their own zero entry, so that code 0 and value 0 give
    # threshold_mv exactly even where the bench wrote a small nonzero reference
    def dfe_ps(self, code):
        return float(self.dfe_shift_ps[code] - self.dfe_shift_ps[0])

    def fine_ps(self, value):
        """Gap added by a signed fine value; past +-15 along the end steps, for software's
        search of a move that saturates."""
        shifts = self.fine_shift_ps - self.fine_shift_ps[FINE_LIMIT]
        if value > FINE_LIMIT:
            return float(shifts[-1] + (value - FINE_LIMIT) * (shifts[-1] - shifts[-2]))
        if value < -FINE_LIMIT:
            return float(shifts[0] + (value + FINE_LIMIT) * (shifts[1] - shifts[0]))
        return float(shifts[value + FINE_LIMIT])


@dataclasses.dataclass(frozen=True)
class Converter:
    branches: tuple
    latest_edge_ps: float
    undecided_levels: int
    # fraction of a step in the track phase that the converter misses, by the time of the
    # step before the phase's fall
    motion_before_ps: np.ndarray
    motion_fraction: np.ndarray


@dataclasses.dataclass(frozen=True)
class Placed:
    """Each branch's threshold measured on transistors at one set of codes."""

    trims: tuple
    dfe: tuple
    fine: tuple
    thresholds_mv: np.ndarray

    def threshold_mv(self, slice_index, branch, trim, dfe_code, fine):
        """The measured threshold where the codes are those of the placement, else None."""
        if (trim, dfe_code, fine) != (self.trims[slice_index], self.dfe[branch], self.fine[slice_index][branch]):
            return None
        return float(self.thresholds_mv[slice_index, branch])


@dataclasses.dataclass(frozen=True)
class Deskew:
    delay_ps: np.ndarray
    lost: frozenset
    shrunk: frozenset
    duty_err_ps: float


@dataclasses.dataclass(frozen=True)
class Strobe:
    sample_phase_ps: np.ndarray
    insertion_ps: float
    duty_err_ps: float
    quad_err_ps: float
    settle_cycles: int


@dataclasses.dataclass(frozen=True)
class Loop:
    """The select's slack into the next slice's latch, and the phase spacing of the deck
    that measured it; both None where the deck gave nothing."""

    slack_ps: float | None
    spacing_ps: float | None


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    generator: str
    source: str
    ui_ps: float
    pulse: Pulse
    converters: tuple
    deskew: Deskew
    strobe: Strobe
    loop: Loop
    placed: Placed | None = None


def extrapolate(x, xp, fp):
    """Piecewise-linear interpolation, linear past both ends."""
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, xp, fp)
    low = fp[0] + (x - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    high = fp[-1] + (x - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return np.where(x < xp[0], low, np.where(x > xp[-1], high, inside))


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_integer(value):
    return isinstance(value, (int, np.integer)) and not isinstance(value, (bool, np.bool_))


def fine_value(code):
    """Signed fine value of a 5-bit sign-magnitude code: bit 4 set is negative, and codes 0
    and 16 are both zero."""
    if not is_integer(code) or not 0 <= code < 32:
        raise ValueError(f"fine code {code!r} is not a 5-bit code")
    magnitude = int(code) & 15
    return -magnitude if code & 16 else magnitude


def fine_code(value):
    """5-bit sign-magnitude code of a signed fine value; zero is code 0."""
    if not is_integer(value) or not -FINE_LIMIT <= value <= FINE_LIMIT:
        raise ValueError(f"fine value {value!r} is not a whole number in -{FINE_LIMIT}..{FINE_LIMIT}")
    return 16 | -int(value) if value < 0 else int(value)


class Fields:
    """Typed access to one JSON object, with the path of each field for the errors."""

    def __init__(self, data, path):
        if not isinstance(data, dict):
            raise TableError(f"{path or 'table'}: not an object")
        self.data = data
        self.path = path

    def name(self, key):
        return f"{self.path}.{key}" if self.path else key

    def get(self, key):
        if key not in self.data:
            raise TableError(f"{self.name(key)}: missing")
        return self.data[key]

    def text(self, key):
        value = self.get(key)
        if not isinstance(value, str) or not value:
            raise TableError(f"{self.name(key)}: not a string")
        return value

    def number(self, key, positive=False):
        value = self.get(key)
        if not is_number(value):
            raise TableError(f"{self.name(key)}: {value!r} is not a finite number")
        if positive and value <= 0:
            raise TableError(f"{self.name(key)}: {value} is not positive")
        return float(value)

    def optional_number(self, key):
        return None if self.get(key) is None else self.number(key)

    def integer(self, key, low=None, high=None):
        value = self.get(key)
        if not isinstance(value, int) or isinstance(value, bool):
            raise TableError(f"{self.name(key)}: {value!r} is not an integer")
        if (low is not None and value < low) or (high is not None and value > high):
            raise TableError(f"{self.name(key)}: {value} outside {low}..{high}")
        return value

    def numbers(self, key, length=None, nullable=False, minimum_length=2):
        value = self.get(key)
        if not isinstance(value, list):
            raise TableError(f"{self.name(key)}: not a list")
        if length is not None and len(value) != length:
            raise TableError(f"{self.name(key)}: {len(value)} entries, {length} expected")
        if len(value) < minimum_length:
            raise TableError(f"{self.name(key)}: {len(value)} entries, at least {minimum_length} expected")
        for index, item in enumerate(value):
            if not (is_number(item) or (nullable and item is None)):
                raise TableError(f"{self.name(key)}[{index}]: {item!r} is not a finite number")
        return np.array([np.nan if item is None else float(item) for item in value])

    def codes(self, key, high):
        value = self.get(key)
        if not isinstance(value, list):
            raise TableError(f"{self.name(key)}: not a list")
        for index, item in enumerate(value):
            if not isinstance(item, int) or isinstance(item, bool) or not 0 <= item <= high:
                raise TableError(f"{self.name(key)}[{index}]: {item!r} is not a code in 0..{high}")
        return frozenset(value)

    def child(self, key):
        return Fields(self.get(key), self.name(key))


def pulse_from(fields):
    victim = fields.numbers("victim_mv", minimum_length=16)
    aggressors = [fields.numbers(key, length=len(victim)) for key in ("aggressor1_mv", "aggressor2_mv")]
    return Pulse(fields.number("start_ps"), fields.number("step_ps", positive=True), victim, *aggressors)


def branch_from(fields, branch):
    curve_mv = fields.numbers("curve_mv")
    curve_ps = fields.numbers("curve_ps", length=len(curve_mv))
    for key, values in (("curve_mv", curve_mv), ("curve_ps", curve_ps)):
        if np.any(np.diff(values) <= 0):
            raise TableError(f"{fields.name(key)}: not increasing")
    dfe_shift = fields.numbers("dfe_shift_ps", length=DFE_CODES)
    fine_shift = fields.numbers("fine_shift_ps", length=FINE_VALUES)

    # a swapped branch or sign convention shows at the ends of the ranges
    reach = dfe_shift[-1] - dfe_shift[0]
    if (reach <= 0) if branch == 0 else (reach >= 0):
        raise TableError(f"{fields.name('dfe_shift_ps')}: code {DFE_CODES - 1} moves the gap by {reach:+.3f} ps, "
                         f"and branch {branch} must move it {'up' if branch == 0 else 'down'}")
    if not fine_shift[-1] < fine_shift[FINE_LIMIT] < fine_shift[0]:
        raise TableError(f"{fields.name('fine_shift_ps')}: the gap does not fall from value -{FINE_LIMIT} "
                         f"through 0 to +{FINE_LIMIT}")
    return Branch(curve_mv, curve_ps, fields.numbers("threshold_mv", length=TRIM_CODES, nullable=True),
                  dfe_shift, fine_shift)


def converter_from(fields):
    branches = fields.get("branches")
    if not isinstance(branches, list) or len(branches) != BRANCHES:
        raise TableError(f"{fields.name('branches')}: not a list of {BRANCHES}")
    before = fields.numbers("motion_before_ps", minimum_length=1)
    fraction = fields.numbers("motion_fraction", length=len(before), minimum_length=1)
    if before[0] <= 0 or np.any(np.diff(before) <= 0):
        raise TableError(f"{fields.name('motion_before_ps')}: not positive and increasing")
    return Converter(tuple(branch_from(Fields(item, f"{fields.name('branches')}[{index}]"), index)
                           for index, item in enumerate(branches)),
                     fields.number("latest_edge_ps"),
                     fields.integer("undecided_levels", low=0),
                     before, fraction)


def deskew_from(fields):
    delay = fields.numbers("delay_ps", length=DESKEW_CODES, nullable=True)
    lost = fields.codes("lost", DESKEW_CODES - 1)
    shrunk = fields.codes("shrunk", DESKEW_CODES - 1)
    unexplained = [code for code in np.nonzero(np.isnan(delay))[0] if code not in lost]
    if unexplained:
        raise TableError(f"{fields.name('delay_ps')}: no delay at codes {unexplained}, which are not lost")
    if np.isnan(delay[0]):
        raise TableError(f"{fields.name('delay_ps')}[0]: code 0 is the reference and has no delay")
    return Deskew(delay, lost, shrunk, fields.number("duty_err_ps"))


def strobe_from(fields):
    return Strobe(fields.numbers("sample_phase_ps", length=SLICES),
                  fields.number("insertion_ps"), fields.number("duty_err_ps"),
                  fields.number("quad_err_ps"), fields.integer("settle_cycles", low=0))


def loop_from(fields):
    slack = fields.optional_number("slack_ps")
    if slack is None and fields.get("spacing_ps") is None:
        return Loop(None, None)
    return Loop(slack, fields.number("spacing_ps", positive=True))


def code_list(fields, key, length, low, high):
    value = fields.get(key)
    if not isinstance(value, list) or len(value) != length:
        raise TableError(f"{fields.name(key)}: not a list of {length}")
    for index, item in enumerate(value):
        if not is_integer(item) or not low <= item <= high:
            raise TableError(f"{fields.name(key)}[{index}]: {item!r} is not a whole number in {low}..{high}")
    return tuple(int(item) for item in value)


def slice_rows(fields, key, read):
    """One entry of read(fields, key) for each slice's row of a list of rows."""
    value = fields.get(key)
    if not isinstance(value, list) or len(value) != SLICES:
        raise TableError(f"{fields.name(key)}: not a list of {SLICES}")
    rows = Fields({f"{key}[{k}]": row for k, row in enumerate(value)}, fields.path)
    return [read(rows, f"{key}[{k}]") for k in range(SLICES)]


def placed_from(fields):
    fine = slice_rows(fields, "fine", lambda rows, key: code_list(rows, key, BRANCHES, -FINE_LIMIT, FINE_LIMIT))
    thresholds = slice_rows(fields, "thresholds_mv", lambda rows, key: rows.numbers(key, length=BRANCHES))
    return Placed(code_list(fields, "trims", SLICES, 0, TRIM_CODES - 1),
                  code_list(fields, "dfe", BRANCHES, 0, DFE_CODES - 1),
                  tuple(fine), np.array(thresholds))


def from_dict(data):
    table = Fields(data, "")
    if table.get("format") != FORMAT:
        raise TableError(f"format: {table.get('format')!r}, {FORMAT!r} expected")
    converters = table.get("converters")
    if not isinstance(converters, list) or len(converters) != SLICES:
        raise TableError(f"converters: not a list of {SLICES}")
    return Corner(name=table.text("corner"), generator=table.text("generator"), source=table.text("source"),
                  ui_ps=table.number("ui_ps", positive=True),
                  pulse=pulse_from(table.child("pulse")),
                  converters=tuple(converter_from(Fields(item, f"converters[{index}]"))
                                   for index, item in enumerate(converters)),
                  deskew=deskew_from(table.child("deskew")),
                  strobe=strobe_from(table.child("strobe")),
                  loop=loop_from(table.child("loop")),
                  placed=placed_from(table.child("placed")) if "placed" in table.data else None)


def load(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from error
    try:
        return from_dict(data)
    except TableError as error:
        raise TableError(f"{path}: {error}") from error
