import math
from bisect import bisect_left


class MeasureError(ValueError):
    pass


def interpolate(time, wave, i, level):
    """Time in [time[i - 1], time[i]] at which wave passes level, from the quadratic
    through that interval and its nearer neighbour sample, or linear where the
    quadratic turns inside the interval."""
    t0, t1 = time[i - 1], time[i]
    a, b = wave[i - 1], wave[i]
    linear = t0 + (level - a) * (t1 - t0) / (b - a)
    if len(time) < 3:
        return linear
    k = i + 1 if i + 1 < len(time) and (i < 2 or time[i + 1] - t1 <= t0 - time[i - 2]) else i - 2
    if k < 0:
        return linear
    points = sorted([(time[i - 1], a), (time[i], b), (time[k], wave[k])])
    (x0, y0), (x1, y1), (x2, y2) = [(t - t0, y - level) for t, y in points]
    # y(x) = p x^2 + q x + r through the three samples, x from t0
    d01, d12 = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
    p = (d12 - d01) / (x2 - x0)
    q = d01 - p * (x0 + x1)
    r = y0 - p * x0 * x0 - q * x0
    if abs(p) * (t1 - t0) ** 2 < 1e-12 * (abs(a) + abs(b) + abs(level) + 1e-30):
        return linear
    disc = q * q - 4 * p * r
    if disc < 0:
        return linear
    roots = [(-q + sign * math.sqrt(disc)) / (2 * p) for sign in (1, -1)]
    inside = [x for x in roots if 0 <= x <= t1 - t0]
    if len(inside) != 1:
        return linear
    # the quadratic must be monotonic over the interval, or it is no better than a line
    turn = -q / (2 * p)
    if 0 < turn < t1 - t0:
        return linear
    return t0 + inside[0]


def passes(time, wave, level, after, before):
    """Each time in [after, before) at which wave passes level, with its sense (True rising)."""
    start = max(bisect_left(time, after), 1)
    for i in range(start, len(time)):
        if time[i - 1] >= before:
            return
        a, b = wave[i - 1], wave[i]
        if (a < level <= b) or (a > level >= b):
            t = interpolate(time, wave, i, level)
            if after <= t < before:
                yield t, b > a


def crossings(time, wave, level, after, before):
    """Times in [after, before) at which wave passes level, in either sense."""
    return [t for t, _ in passes(time, wave, level, after, before)]


def crossing(time, wave, level, after, before, rising):
    """First time in [after, before) at which wave crosses level in the given sense."""
    for t, sense in passes(time, wave, level, after, before):
        if sense == rising:
            return t
    sense = "rise" if rising else "fall"
    raise MeasureError(f"no {sense} through {level:.4g} between {after:.4g} and {before:.4g} s")


def value_at(time, wave, t):
    i = bisect_left(time, t)
    if i <= 0:
        return wave[0]
    if i >= len(time):
        return wave[-1]
    t0, t1 = time[i - 1], time[i]
    return wave[i - 1] + (wave[i] - wave[i - 1]) * (t - t0) / (t1 - t0)


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave over [start, stop]."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    points = [(start, value_at(time, wave, start))]
    i = bisect_left(time, start)
    while i < len(time) and time[i] < stop:
        if time[i] > start:
            points.append((time[i], wave[i]))
        i += 1
    points.append((stop, value_at(time, wave, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def mean(time, wave, start, stop):
    return integral(time, wave, start, stop) / (stop - start)


def edge(time, wave, vdd, after, before, rising, low=0.2, high=0.8):
    """50% time and low-to-high slew of one edge."""
    mid = crossing(time, wave, 0.5 * vdd, after, before, rising)
    first, second = (low, high) if rising else (high, low)
    t_first = crossing(time, wave, first * vdd, after, before, rising)
    t_second = crossing(time, wave, second * vdd, t_first, before, rising)
    return mid, t_second - t_first
