import numpy as np


class MeasureError(Exception):
    pass


EDGES = ("rise", "fall", "either")


def crossings(time, values, level, edge="rise", after=None, before=None):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("waveform needs matching time and value arrays of two points or more")

    below = values[:-1] - level
    above = values[1:] - level
    rising = (below < 0) & (above >= 0)
    falling = (below > 0) & (above <= 0)
    if edge == "rise":
        found = rising
    elif edge == "fall":
        found = falling
    else:
        found = rising | falling
    index = np.nonzero(found)[0]

    # interpolate inside each segment
    start = time[index]
    span = time[index + 1] - start
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    result = start + fraction * span

    if after is not None:
        result = result[result >= after]
    if before is not None:
        result = result[result < before]
    return result


def cross(time, values, level, edge="rise", n=1, after=None, before=None, last=False):
    found = crossings(time, values, level, edge, after, before)
    if last:
        if found.size == 0:
            raise MeasureError(f"no {edge} crossing of {level:g}{_window(after, before)}")
        return float(found[-1])
    if n < 1:
        raise ValueError("n counts from 1")
    if found.size < n:
        raise MeasureError(f"crossing {n} ({edge}) of {level:g} not found{_window(after, before)}, "
                           f"{found.size} seen")
    return float(found[n - 1])


def delay(time, trigger, trigger_level, trigger_edge, target, target_level, target_edge,
          after=None, n=1):
    start = cross(time, trigger, trigger_level, trigger_edge, n=n, after=after)
    stop = cross(time, target, target_level, target_edge, n=1, after=start)
    return stop - start


def value_at(time, values, when):
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} outside the waveform ({time[0]:g} to {time[-1]:g})")
    return float(np.interp(when, time, np.asarray(values, dtype=float)))


def window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if stop <= start:
        raise ValueError("window must have stop after start")
    first = value_at(time, values, start)
    last = value_at(time, values, stop)
    inside = (time > start) & (time < stop)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([first], values[inside], [last])))


def integral(time, values, start, stop):
    span, part = window(time, values, start, stop)
    return float(np.sum((part[1:] + part[:-1]) * np.diff(span)) / 2)


def maximum(time, values, start, stop):
    return float(np.max(window(time, values, start, stop)[1]))


def _window(after, before):
    text = ""
    if after is not None:
        text += f" after {after:g}"
    if before is not None:
        text += f" before {before:g}"
    return text
