"""Review runs of the whole converter: python3 -m leirapump.review {disable,unload,short,powerup}."""
import os
import re
import sys
from pathlib import Path

from leirapump import measure, post, resume
from leirapump.raw import read_raw
from leirapump.stress import deck_devices, stress

ROOT = resume.ROOT
BEFORE = 2e-6        # steady state read just ahead of a disturbance
SETTLE_BAND = post.SETTLE_BAND
VB_OFF_LEVEL = 1.0   # P2g and P2v stay off with VB up to here
VB_HOLD = 10e-9      # a VB level counts once held this long, past the spikes of the switching edges
ONE_SUPPLY_DELAY = 1e-6  # from the first supply's end of ramp to the start of the one-supply window
ONE_SUPPLY_GUARD = 100e-9  # the window ends this far ahead of the second supply's 1 % point
BOTH_SUPPLIES_DELAY = 0.5e-6  # from the second supply's end of ramp to the bias window
CLOCK_PERIOD = 125e-9
RAMP_LEVELS = (0.01, 0.99)
SUPPLIES = (("vci", "vvci"), ("vcore", "vvcore"), ("vref", "vvref"))
ORDERS = (("vci_first", 0.0, 10e-6), ("vcore_first", 10e-6, 0.0))
TRAN = re.compile(r"(?im)^\s*tran\s+\S+\s+(\S+)")


# WAVEFORM MEASUREMENTS

def above_half(value, reference):
    """Logic level of each sample against half of a supply (a waveform or one number)."""
    if isinstance(reference, (int, float)):
        reference = [reference] * len(value)
    if len(reference) != len(value) or not value:
        raise ValueError("a logic node and its supply must have the same, non-zero length")
    return [v > r / 2 for v, r in zip(value, reference)]


def while_set(time, flags, value):
    """Time during which flags hold (over intervals that start and end set) and the values there."""
    if not len(time) == len(flags) == len(value) or len(time) < 2:
        raise ValueError("time, flags and values must have the same length, at least 2")
    duration = sum(t1 - t0 for t0, t1, f0, f1 in zip(time, time[1:], flags, flags[1:]) if f0 and f1)
    return duration, [v for v, f in zip(value, flags) if f]


def first_level(time, flags, level, start=None):
    """First time at or after start at which flags equal level, or None."""
    if len(time) != len(flags):
        raise ValueError("time and flags must have the same length")
    start = time[0] if start is None else start
    return next((t for t, f in zip(time, flags) if t >= start and f == level), None)


def pulse(time, flags):
    """(start, stop) of the one pulse in which flags are set after being clear."""
    rise = first_level(time, flags, True)
    if rise is None or rise == time[0]:
        raise ValueError("no pulse that starts after the run does")
    fall = first_level(time, flags, False, rise)
    if fall is None:
        raise ValueError("the pulse does not end in the run")
    if first_level(time, flags, True, fall) is not None:
        raise ValueError("more than one pulse in the run")
    return rise, fall


def low_window(time, flags):
    """(fall, rise) of the one window in which flags are clear after being set."""
    return pulse(time, [not f for f in flags])


def back_time(time, rails, finals, start):
    """Time from start until every rail stays within SETTLE_BAND of its final value, or None."""
    times = []
    for value, final in zip(rails, finals):
        try:
            times.append(measure.settling_time(time, value, final, SETTLE_BAND, start))
        except ValueError as error:
            if "not settled" not in str(error):
                raise
            return None
    return max(times)


def ramp(time, value, final):
    """(start, end) of a supply's ramp: where it first passes 1 % and 99 % of its final value."""
    if final <= 0:
        raise ValueError("a supply's final value must be positive")
    low, high = (first_level(time, [v > level * final for v in value], True) for level in RAMP_LEVELS)
    if low is None or high is None:
        raise ValueError("the supply never comes up")
    return low, high


def drawn(time, current, start, stop, period=CLOCK_PERIOD):
    """(peak, largest period mean, mean) of a supply's drawn current over [start, stop], each of the
    first two the one of largest magnitude, with its sign. The period mean takes the charge of the
    clock edges apart from a steady current."""
    _, values = measure.window(time, current, start, stop)
    peak = measure.worst(values, key=abs)
    period_peak = measure.worst(measure.cycle_means(time, current, start, stop, period), key=abs)
    return peak, period_peak, measure.mean(time, current, start, stop)


def held_peak(time, value, hold):
    """Highest level that the value stays at or above for at least `hold`, samples linearly interpolated."""
    measure.window(time, value, time[0], time[-1])
    if hold <= 0 or time[-1] - time[0] < hold:
        raise ValueError("the hold must be positive and fit in the run")
    best = None
    end = 0
    for first, start in enumerate(time):
        stop = start + hold
        if stop > time[-1]:
            break
        end = max(end, first)
        while end + 1 < len(time) and time[end + 1] <= stop:
            end += 1
        lowest = min(value[first:end + 1])
        if time[end] < stop:
            share = (stop - time[end]) / (time[end + 1] - time[end])
            lowest = min(lowest, value[end] + share * (value[end + 1] - value[end]))
        best = lowest if best is None else max(best, lowest)
    return best


def longest_above(time, value, level):
    """Longest stretch of samples above level, from its first to its last sample."""
    measure.window(time, value, time[0], time[-1])
    longest = 0.0
    since = None
    for t, v in zip(time, value):
        if v > level:
            since = t if since is None else since
            longest = max(longest, t - since)
        else:
            since = None
    return longest


def extreme(time, value, start, stop, lowest=True):
    _, values = measure.window(time, value, start, stop)
    return min(values) if lowest else max(values)


# BENCH FIGURES

def difference(first, second):
    return [a - b for a, b in zip(first, second)]


def rail_means(columns, start, stop):
    time = post.vector(columns, "time")
    return {rail: measure.mean(time, post.vector(columns, rail), start, stop) for rail in ("ddvdh", "vcl")}


def disable(columns):
    time, vci = post.vector(columns, "time"), post.vector(columns, "vci")
    off, on = low_window(time, above_half(post.vector(columns, "en"), max(post.vector(columns, "en"))))
    if off - BEFORE < time[0]:
        raise ValueError("no steady state ahead of the disable")
    before = rail_means(columns, off - BEFORE, off)
    final = rail_means(columns, time[-1] - post.WINDOW, time[-1])
    ddvdh, vcl = post.vector(columns, "ddvdh"), post.vector(columns, "vcl")
    figures = {"ddvdh_before_v": before["ddvdh"], "vcl_before_v": before["vcl"],
               "ddvdh_off_min_v": extreme(time, ddvdh, off, on), "vcl_off_max_v": extreme(time, vcl, off, on, lowest=False),
               "ddvdh_after_max_v": extreme(time, ddvdh, on, time[-1], lowest=False),
               "vcl_after_min_v": extreme(time, vcl, on, time[-1]), "vcl_after_max_v": extreme(time, vcl, on, time[-1], lowest=False),
               "ddvdh_v": final["ddvdh"], "vcl_v": final["vcl"]}

    # The rails are back once within the band of their steady state ahead of the disable, because
    # the end of the run may hold a rail that is still moving.
    notes = []
    back = back_time(time, [ddvdh, vcl], [before["ddvdh"], before["vcl"]], on)
    figures["rails_back"] = int(back is not None)
    if back is None:
        notes.append(f"the rails are not back within {100 * SETTLE_BAND:g} % of their steady state by the end of the run")
    else:
        figures["back_us"] = 1e6 * back

    s4_parked = [not f for f in above_half(post.vector(columns, "xdut.xdrv.s4_enable"), vci)]
    s6_parked = above_half(post.vector(columns, "xdut.xdrv.s6_hold"), vci)
    s4_time, s4_over = while_set(time, s4_parked, difference(ddvdh, vci))
    s6_time, s6_vcl = while_set(time, s6_parked, vcl)
    figures["s4_park_us"] = 1e6 * s4_time
    figures["s6_park_us"] = 1e6 * s6_time
    if s4_over:
        figures["s4_park_ddvdh_over_vci_v"] = max(s4_over)
    else:
        notes.append("S4 is never parked")
    if s6_vcl:
        figures["s6_park_vcl_min_v"] = min(s6_vcl)
    else:
        notes.append("S6 is never parked")
    return figures, notes


def unload(columns):
    time = post.vector(columns, "time")
    rails = post.settled_rails(columns)
    vb = post.vector(columns, "xdut.vb")
    figures = {"vb_max_v": max(vb), "vb_held_max_v": held_peak(time, vb, VB_HOLD),
               "vb_above_ns": 1e9 * longest_above(time, vb, VB_OFF_LEVEL)}
    figures.update((name, rails[name]) for name in ("vcl_v", "vcl_drift_mv", "vcl_ripple_mv", "ddvdh_v"))
    figures["vcl_end_v"] = measure.mean(time, post.vector(columns, "vcl"), time[-1] - post.WINDOW, time[-1])
    return figures, []


def short(columns):
    time, vci, ddvdh = post.vector(columns, "time"), post.vector(columns, "vci"), post.vector(columns, "ddvdh")
    start, stop = pulse(time, above_half(post.vector(columns, "fault"), 1.0))
    if start - BEFORE < time[0]:
        raise ValueError("no steady state ahead of the short")
    before = measure.mean(time, ddvdh, start - BEFORE, start)
    ok = above_half(post.vector(columns, "xdut.xdrv.xenables.ddvdh_ok"), vci)
    if not all(ok[k] for k, t in enumerate(time) if t < start):
        raise ValueError("the undervoltage detector is tripped before the short")
    figures = {"ddvdh_before_v": before, "ddvdh_short_min_v": extreme(time, ddvdh, start, stop),
               "ddvdh_short_end_v": measure.mean(time, ddvdh, stop - 1e-6, stop),
               "fault_us": 1e6 * (stop - start)}
    notes = []
    trip = first_level(time, ok, False, start)
    stopped = trip is not None and trip <= stop
    figures["pump_stopped"] = int(stopped)
    if stopped:
        figures["uv_trip_ns"] = 1e9 * (trip - start)
        release = first_level(time, ok, True, trip)
        if release is None:
            notes.append("the undervoltage detector does not release by the end of the run")
        else:
            figures["uv_release_us"] = 1e6 * (release - stop)
    else:
        notes.append("the undervoltage detector does not trip during the short")
    back = back_time(time, [ddvdh], [before], stop)
    figures["ddvdh_end_v"] = measure.mean(time, ddvdh, time[-1] - 1e-6, time[-1])
    if back is None:
        figures["ddvdh_back"] = 0
        notes.append(f"DDVDH is not back within {100 * SETTLE_BAND:g} % of {before:.4f} V by the end of the run")
    else:
        figures["ddvdh_back"] = 1
        figures["back_us"] = 1e6 * back
    return figures, notes


def one_supply_window(columns):
    """From 1 us after the first supply is up to just ahead of the second's ramp."""
    time = post.vector(columns, "time")
    ramps = [ramp(time, post.vector(columns, source), max(post.vector(columns, source))) for source in ("vci_src", "vcore_src")]
    first_up = min(end for _, end in ramps)
    second_start = max(begin for begin, _ in ramps)
    start, stop = first_up + ONE_SUPPLY_DELAY, second_start - ONE_SUPPLY_GUARD
    if stop <= start:
        raise ValueError("the supplies come up together: no window with one supply alone")
    return start, stop


def both_supplies_window(columns):
    """From 0.5 us after the second supply is up to the pump's enable: the bias of both supplies."""
    time = post.vector(columns, "time")
    second_up = max(ramp(time, post.vector(columns, source), max(post.vector(columns, source)))[1]
                    for source in ("vci_src", "vcore_src"))
    start = second_up + BOTH_SUPPLIES_DELAY
    pump = first_level(time, above_half(post.vector(columns, "xdut.pump_en"), post.vector(columns, "vcore_src")), True, start)
    if pump is None or pump <= start:
        raise ValueError("no time with both supplies up ahead of the pump's enable")
    return start, pump


def powerup(columns):
    time = post.vector(columns, "time")
    start, stop = one_supply_window(columns)
    both_start, both_stop = both_supplies_window(columns)
    figures = {"window_start_us": 1e6 * start, "window_stop_us": 1e6 * stop, "pump_en_us": 1e6 * both_stop}
    for supply, source in SUPPLIES:
        current = [-i for i in post.branch(columns, source)]
        peak, period_peak, average = drawn(time, current, start, stop)
        figures[f"i{supply}_peak_ua"] = 1e6 * peak
        figures[f"i{supply}_period_peak_ua"] = 1e6 * period_peak
        figures[f"i{supply}_avg_ua"] = 1e6 * average
        figures[f"i{supply}_both_ua"] = 1e6 * measure.mean(time, current, both_start, both_stop)
    return figures, []


MEASURES = {"disable": disable, "unload": unload, "short": short, "powerup": powerup}
STORED_LOAD = {"disable": "0", "unload": "50u", "short": "50u"}


# RUNNER

def simulate(bench, folder, env, op_file=None, params=None):
    """Write the deck, run ngspice and return the path of the deck and of its raw file."""
    text = resume.deck(f"review/{bench}", env["header"], env["netlist"], op_file, True)
    if params:
        lines = text.split("\n")
        lines.insert(3, ".param " + " ".join(f"{name}={value}" for name, value in params.items()))
        text = "\n".join(lines)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text(text)
    resume.run_deck(folder, deck.name, f"{bench}.log", quiet=("IKR too small",))
    raw = folder / f"{bench}.raw"
    if not raw.is_file():
        raise SystemExit(f"{raw} is missing: the deck did not write it")
    return deck, raw


def read_run(deck, raw):
    """Columns of a run that reached the stop time of its deck."""
    stop = TRAN.search(deck.read_text())
    if stop is None:
        raise ValueError(f"{deck} has no tran line")
    columns = read_raw(raw)
    end = post.vector(columns, "time")[-1]
    if end < resume.spice_number(stop[1]) - 1e-9:
        raise ValueError(f"the run stopped at {end * 1e6:.3f} us, short of {stop[1]}")
    return columns


def stress_figures(columns, deck, netlist):
    files = [deck, ROOT / "benches" / "converter.inc", ROOT / "cells" / "leira_pump.spice", Path(netlist)]
    peak, device, pair = stress(columns, deck_devices(files))
    return peak, f"worst stress device {device} terminals {pair}"


def report(figures, notes, order=None):
    prefix = f"{order}_" if order else ""
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")
    for note in notes:
        print(f"{order}: {note}" if order else note)


def figures_of(bench, deck, raw, netlist, order=None):
    columns = read_run(deck, raw)
    figures, notes = MEASURES[bench](columns)
    figures["stress_v"], note = stress_figures(columns, deck, netlist)
    report(figures, notes + [note], order)
    return figures["stress_v"]


def remeasure(bench, folder):
    """Figures of a finished run folder, read again without simulating."""
    netlist = folder / "cells.spice"
    if bench != "powerup":
        figures_of(bench, folder / f"{bench}.sp", folder / f"{bench}.raw", netlist)
        return 0
    worst = max(figures_of(bench, folder / order / f"{bench}.sp", folder / order / f"{bench}.raw", netlist, order)
                for order, _, _ in ORDERS)
    print(f"stress_v = {worst:.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = f"usage: python3 -m leirapump.review {{{','.join(MEASURES)}}} [--from-run FOLDER]"
    if len(argv) not in (1, 3) or argv[0] not in MEASURES or (len(argv) == 3 and argv[1] != "--from-run"):
        raise SystemExit(usage)
    bench = argv[0]
    if len(argv) == 3:
        return remeasure(bench, Path(argv[2]))
    env = resume.signoff_environment()
    folder = Path(env["dir"])

    if bench == "powerup":
        worst = []
        for order, vci_delay, vcore_delay in ORDERS:
            deck, raw = simulate(bench, folder / order, env, params={"vci_delay": vci_delay, "vcore_delay": vcore_delay})
            worst.append(figures_of(bench, deck, raw, env["netlist"], order))
        print(f"stress_v = {max(worst):.6g}")
        return 0

    op_file, code = resume.stored_point(env, STORED_LOAD[bench])
    resume.compile_logic(code, folder)
    deck, raw = simulate(bench, folder, env, op_file)
    figures_of(bench, deck, raw, env["netlist"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
