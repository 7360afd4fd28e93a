from bisect import bisect_left


class MeasureError(ValueError):
    pass


def crossing(time, wave, level, after, before, rising):
    """First time in [after, before) at which wave crosses level, interpolated."""
    start = max(bisect_left(time, after), 1)
    for i in range(start, len(time)):
        if time[i - 1] >= before:
            break
        a, b = wave[i - 1], wave[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            t = time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a)
            if after <= t < before:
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

