"""Delay measurement for Sumskew benches"""

import bisect
import math
from dataclasses import dataclass, field


class MeasureError(Exception):
    """A waveform or record that can't be measured."""


# Waveform files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    header = lines[0].split() if lines else []
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    wanted = {}
    for name in names:
        found = [index for index, column in enumerate(header) if column.lower() == name.lower()]
        if not found:
            raise MeasureError(f"{path}: no column {name} (columns: {' '.join(header)})")
        wanted[name] = found[0]
    columns = {"time": []} | {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        columns["time"].append(values[0])
        for name, index in wanted.items():
            columns[name].append(values[index])
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


# Edges

def crossings(time, volts, level, rising):
    """Times at which the waveform crosses level, linearly interpolated, rising or falling edges only."""
    if len(time) != len(volts):
        raise MeasureError("time and value columns differ in length")
    found = []
    for k in range(1, len(time)):
        before, after = volts[k - 1] - level, volts[k] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            share = before / (before - after)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


@dataclass
class Period:
    """One reference period: its edges and the output edges inside it."""

    start: float
    fall: float
    end: float
    out_rises: list = field(default_factory=list)
    out_falls: list = field(default_factory=list)

    @property
    def delay(self):
        return self.out_rises[0] - self.start if len(self.out_rises) == 1 else math.nan


def periods(time, ref, out, vdd):
    """Split the run into reference periods, from each rising ref edge to the next."""
    rises = crossings(time, ref, vdd / 2, True)
    falls = crossings(time, ref, vdd / 2, False)
    out_rises = crossings(time, out, vdd / 2, True)
    out_falls = crossings(time, out, vdd / 2, False)
    if len(rises) < 2:
        raise MeasureError(f"the reference rose {len(rises)} times, too few to make a period")
    found = []
    for start, end in zip(rises, rises[1:]):
        inside = [fall for fall in falls if start < fall < end]
        if len(inside) != 1:
            raise MeasureError(f"the reference period at {start * 1e9:.3f} ns has {len(inside)} falling edges")
        found.append(Period(start, inside[0], end,
                            [edge for edge in out_rises if start <= edge < end],
                            [edge for edge in out_falls if start <= edge < end]))
    return found


def edge_faults(period):
    """What is wrong with a period's output edges, if anything: one rise while ref is high, one fall after it."""
    if not period.out_rises:
        return "missing"
    if len(period.out_rises) > 1 or len(period.out_falls) > 1:
        return "extra"
    rise = period.out_rises[0]
    if rise >= period.fall:
        return "after the reference fell"
    if not period.out_falls or period.out_falls[0] < rise:
        return "no fall after the rise"
    return ""


def transition(time, volts, start, end, vdd, low, high):
    """Time the falling or rising edge in a window takes from one share of vdd to another, and which way it went."""
    window = [(moment, value) for moment, value in zip(time, volts) if start <= moment <= end]
    if len(window) < 2:
        raise MeasureError(f"no points between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    times, values = zip(*window)
    for falling in (True, False):
        first = crossings(times, values, (high if falling else low) * vdd, not falling)
        last = crossings(times, values, (low if falling else high) * vdd, not falling)
        if first and last and last[0] > first[0]:
            return last[0] - first[0], falling
    raise MeasureError(f"no whole edge between {start * 1e9:.3f} and {end * 1e9:.3f} ns")


# Supply

def integral(time, values, start, end):
    """Integral of a sampled waveform from start to end, linear between samples."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"no samples cover {start * 1e9:.3f} to {end * 1e9:.3f} ns")

    def at(moment, k):
        share = (moment - time[k - 1]) / (time[k] - time[k - 1])
        return values[k - 1] + share * (values[k] - values[k - 1])

    first = max(bisect.bisect_right(time, start), 1)
    last = bisect.bisect_left(time, end)
    points = [(start, at(start, first))] + list(zip(time[first:last], values[first:last])) + [(end, at(end, max(last, 1)))]
    return sum((right - left) * (low + high) / 2 for (left, low), (right, high) in zip(points, points[1:]))


# Code sweeps

def reversals(delays):
    """Code steps whose delay falls, in code order."""
    return sum(later < earlier for earlier, later in zip(delays, delays[1:]))


def coarse_steps(delay_of_code):
    """Steps between codes 16 i and 16 (i+1) that the sweep holds."""
    return [delay_of_code[16 * (i + 1)] - delay_of_code[16 * i]
            for i in range(16) if 16 * i in delay_of_code and 16 * (i + 1) in delay_of_code]


def dnl_lsb(delays):
    """DNL of each step of an interval in LSB, the LSB being its endpoint span over its steps."""
    if len(delays) < 3:
        raise MeasureError("DNL needs at least two steps")
    lsb = (delays[-1] - delays[0]) / (len(delays) - 1)
    if lsb <= 0:
        raise MeasureError("the interval's endpoints do not rise")
    return [(later - earlier) / lsb - 1 for earlier, later in zip(delays, delays[1:])]


def endpoint_inl_lsb(delays, lsb_per_step):
    """Endpoint INL of evenly spaced points in LSB, with lsb_per_step LSB between neighbours."""
    if len(delays) < 3:
        raise MeasureError("INL needs at least three points")
    step = (delays[-1] - delays[0]) / (len(delays) - 1)
    if step <= 0:
        raise MeasureError("the endpoints do not rise")
    lsb = step / lsb_per_step
    return [(delay - (delays[0] + k * step)) / lsb for k, delay in enumerate(delays)]


def code_inl_lsb(delay_of_code, first, last):
    """{code: endpoint INL in LSB} of any codes, against the line through codes first and last."""
    if first not in delay_of_code or last not in delay_of_code or last <= first:
        raise MeasureError(f"endpoint INL needs delays at codes {first} and {last}")
    lsb = (delay_of_code[last] - delay_of_code[first]) / (last - first)
    if lsb <= 0:
        raise MeasureError("the endpoints do not rise")
    return {code: (delay - delay_of_code[first]) / lsb - (code - first) for code, delay in delay_of_code.items()}


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)
