"""Waveform measurements for the converter benches.

Every function takes time and value sequences of equal length, sorted by time, and raises
ValueError on a window with no samples or a waveform that never does what is asked.
"""


def _check(time, value):
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("time and value must have the same length, at least 2")
    for earlier, later in zip(time, time[1:]):
        if later < earlier:
            raise ValueError("time must not decrease")


def window(time, value, start, stop):
    _check(time, value)
    if stop <= start:
        raise ValueError("window stop must follow its start")
    selected = [(t, v) for t, v in zip(time, value) if start <= t <= stop]
    if len(selected) < 2:
        raise ValueError(f"fewer than two samples between {start} and {stop}")
    return [t for t, _ in selected], [v for _, v in selected]


def mean(time, value, start, stop):
    """Time-weighted (trapezoidal) mean over [start, stop]."""
    t, v = window(time, value, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(t, t[1:], v, v[1:]))
    return area / (t[-1] - t[0])


def ripple(time, value, start, stop):
    """Peak-to-peak over [start, stop]."""
    _, v = window(time, value, start, stop)
    return max(v) - min(v)


def settling_time(time, value, final, tolerance, start=0.0):
    """Time from `start` after which the value stays within tolerance * |final| of final."""
    _check(time, value)
    band = abs(final) * tolerance
    if band <= 0:
        raise ValueError("the band must be positive")
    last_outside = None
    for t, v in zip(time, value):
        if t >= start and abs(v - final) > band:
            last_outside = t
    if last_outside is None:
        return 0.0
    later = [t for t in time if t > last_outside]
    if not later:
        raise ValueError("the waveform has not settled by the end of the run")
    return later[0] - start


def efficiency(time, output_powers, input_power, start, stop):
    """Output power over input power, each averaged over [start, stop]; powers in W."""
    p_in = mean(time, input_power, start, stop)
    if p_in <= 0:
        raise ValueError("input power must be positive")
    p_out = sum(mean(time, power, start, stop) for power in output_powers)
    return p_out / p_in


def worst(items, key):
    """Largest item by key; ties keep the first, so the result does not depend on order otherwise."""
    items = list(items)
    if not items:
        raise ValueError("nothing to pick from")
    best = items[0]
    for item in items[1:]:
        if key(item) > key(best):
            best = item
    return best


def cycle_means(time, value, start, stop, period):
    """Mean over each whole period from start; a part period left at stop is not counted."""
    if period <= 0:
        raise ValueError("the period must be positive")
    count = int((stop - start) / period + 1e-9)
    if count < 1:
        raise ValueError("the window holds no whole period")
    return [mean(time, value, start + k * period, start + (k + 1) * period) for k in range(count)]


def farthest(values, target):
    """The value farthest from target; ties keep the first."""
    return worst(values, key=lambda value: abs(value - target))


def before_rising_edges(time, signal, level, value, start, stop):
    """Value at the last sample before each rising crossing of signal through level in [start, stop]."""
    _check(time, signal)
    _check(time, value)
    found = []
    for k in range(1, len(time)):
        if start <= time[k] <= stop and signal[k - 1] < level <= signal[k]:
            found.append(value[k - 1])
    return found


def integrals_while_high(time, signal, level, value, start, stop):
    """Trapezoidal integral of value over each interval in which signal stays above level. An
    interval cut by the window's start or stop is not counted."""
    _check(time, signal)
    _check(time, value)
    found, area, inside = [], 0.0, False
    for k in range(1, len(time)):
        if not start <= time[k - 1] <= stop or not start <= time[k] <= stop:
            inside, area = False, 0.0
            continue
        if signal[k - 1] < level <= signal[k]:
            inside, area = True, 0.0
        elif inside and signal[k - 1] >= level > signal[k]:
            found.append(area)
            inside = False
        if inside:
            area += (time[k] - time[k - 1]) * (value[k - 1] + value[k]) / 2
    return found
