import os
import sys
from pathlib import Path

from leirapump import measure
from leirapump.raw import read_raw

RAW = "trim_sweep.raw"
BITS = 5
SETTLE = 1e-6  # left at the start of each tap level for the first stage to settle
MARGIN = 0.25  # a trim bit this close to VCORE/2, as a share of it, is neither level


def column(columns, name):
    key = f"v({name})"
    if key not in columns:
        raise ValueError(f"{key} is not in the raw file")
    return columns[key]


def level_windows(time, servo, level):
    """(start, stop, high) for each stretch in which the servo is off and the tap level keeps
    its sign, with the first SETTLE of the stretch left out."""
    stretches, current = [], None
    for t, on, value in zip(time, servo, level):
        state = None if on >= 0.5 else value > 0
        if current is not None and state == current[2]:
            current[1] = t
            continue
        if current is not None:
            stretches.append(tuple(current))
        current = None if state is None else [t, t, state]
    if current is not None:
        stretches.append(tuple(current))
    return [(start + SETTLE, stop, high) for start, stop, high in stretches if stop - start > SETTLE]


def slope(time, value, start, stop):
    """Least-squares slope over [start, stop]."""
    t, v = measure.window(time, value, start, stop)
    t_mean, v_mean = sum(t) / len(t), sum(v) / len(v)
    spread = sum((x - t_mean) ** 2 for x in t)
    if spread <= 0:
        raise ValueError(f"no time spread between {start} and {stop}")
    return sum((x - t_mean) * (y - v_mean) for x, y in zip(t, v)) / spread


def code_at(columns, time, when):
    k = next((k for k, t in enumerate(time) if t >= when), None)
    if k is None:
        raise ValueError(f"no sample at {when}")
    half = column(columns, "vcore")[k] / 2
    code = 0
    for bit in range(BITS):
        volts = column(columns, f"trim{bit}")[k]
        if half <= 0 or abs(volts - half) < MARGIN * half:
            raise ValueError(f"trim bit {bit} is at {volts:.3g} V at {when:.3g} s, between the logic levels")
        code += (volts > half) << bit
    return code


def offsets(columns):
    """Offset in V at each code, where the line through the two (tap, slope of out) points
    crosses zero slope."""
    if "time" not in columns:
        raise ValueError("time is not in the raw file")
    time = columns["time"]
    out = column(columns, "out")
    tap = column(columns, "tap_src")
    points = {}
    for start, stop, high in level_windows(time, column(columns, "servo"), column(columns, "level")):
        code = code_at(columns, time, (start + stop) / 2)
        if high in points.setdefault(code, {}):
            raise ValueError(f"code {code} is read twice at the same tap level")
        points[code][high] = (measure.mean(time, tap, start, stop), slope(time, out, start, stop))
    if sorted(points) != list(range(1 << BITS)):
        raise ValueError(f"codes read: {sorted(points)}, not every code from 0 to {(1 << BITS) - 1}")
    found = {}
    for code, read in sorted(points.items()):
        if set(read) != {True, False}:
            raise ValueError(f"code {code} lacks one of its two tap levels")
        (tap_high, slope_high), (tap_low, slope_low) = read[True], read[False]
        if tap_high <= tap_low or slope_high <= slope_low:
            raise ValueError(f"out does not follow the tap at code {code}: it is off its linear range")
        found[code] = tap_high - slope_high * (tap_high - tap_low) / (slope_high - slope_low)
    return found


def figures(columns):
    found = offsets(columns)
    best = min(found, key=lambda code: abs(found[code]))
    return {
        "sweep_code": best,
        "sweep_mv": 1e3 * found[best],
        "code0_mv": 1e3 * found[0],
        "code31_mv": 1e3 * found[(1 << BITS) - 1],
    }, found


def main(argv=None, run_dir=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit("usage: python3 -m leirapump.trim_sweep")
    raw = Path(run_dir or os.environ.get("SIGNOFF_DIR", ".")) / RAW
    if not raw.is_file():
        raise SystemExit(f"{raw} is missing: the deck did not write it")
    result, found = figures(read_raw(raw))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print("offset by code in mV: " + " ".join(f"{code}:{1e3 * value:.2f}" for code, value in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
