"""Waveform measurements shared by the bench post scripts."""
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair per vector, as lists keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    time, columns = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan")
        # ngspice repeats a time point at some breakpoints
        if time and values[0] < time[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        time.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(time) < 2:
        raise MeasureError(f"{path}: no data")
    columns["time"] = time
    return columns


def value_at(time, values, when):
    """Linear interpolation of a waveform at one instant inside its span."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s is outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising):
    """Instants at which a waveform crosses a level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def mean(time, values, start, end):
    """Time average of a waveform between two instants inside its span, by the trapezoid rule."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("averaging window outside the waveform")
    points = [(start, value_at(time, values, start))]
    points += [(instant, value) for instant, value in zip(time, values) if start < instant < end]
    points.append((end, value_at(time, values, end)))
    area = sum(0.5 * (low_value + high_value) * (high - low)
               for (low, low_value), (high, high_value) in zip(points, points[1:]))
    return area / (end - start)


def settle_time(time, values, edge, next_edge, tolerance=1e-3, guard=25e-9):
    """Time after an edge from which a step stays within tolerance of its step around its final value.

    The final value is taken guard seconds before the next edge, the start value guard seconds before
    this one, so droop between the edges counts against settling."""
    final = value_at(time, values, next_edge - guard)
    step = final - value_at(time, values, edge - guard)
    if step == 0:
        raise MeasureError("no step at this edge")
    band = tolerance * abs(step)
    last_outside = edge
    for instant, value in zip(time, values):
        if edge < instant <= next_edge - guard and abs(value - final) > band:
            last_outside = instant
    return last_outside - edge


def endpoint_fit(inputs, outputs):
    """Endpoint slope and the largest deviation from the endpoint line, both signed as measured."""
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise MeasureError("an endpoint fit needs three or more points")
    pairs = sorted(zip(inputs, outputs))
    (x_low, y_low), (x_high, y_high) = pairs[0], pairs[-1]
    if x_high == x_low:
        raise MeasureError("the endpoints coincide")
    slope = (y_high - y_low) / (x_high - x_low)
    worst = max((y - (y_low + slope * (x - x_low)) for x, y in pairs), key=abs)
    return slope, worst


def span_above(xs, values, threshold, start):
    """Edges of the span about index start where values stay at or above threshold, each walked out
    point by point and interpolated where it crosses, with a flag that is True where the points end
    first (the edge is then the last x)."""

    def edge(step):
        index = start
        while 0 <= index + step < len(values) and values[index + step] >= threshold:
            index += step
        outside = index + step
        if not 0 <= outside < len(values):
            return xs[index], True
        share = (values[index] - threshold) / (values[index] - values[outside])
        return xs[index] + share * (xs[outside] - xs[index]), False

    (low, low_end), (high, high_end) = edge(-1), edge(+1)
    return low, high, low_end, high_end


def gain_range(environ=os.environ):
    """The run's gain range from signoff's SIGNOFF_RANGE: 0 (low, the decks' default when no row sets
    it) or 1 (high). Any other value raises."""
    text = environ.get("SIGNOFF_RANGE", "0").strip()
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_RANGE = {text!r} is not a number") from None
    if value not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_RANGE = {text!r}, expected 0 or 1")
    return int(value)


def run_post(name, main):
    """Runs a post script on signoff's run folder, or on the folder given, and fails on any measure error."""
    try:
        main(os.environ.get("SIGNOFF_DIR") or sys.argv[1])
    except (MeasureError, IndexError) as error:
        sys.exit(f"{name}: {error}")
