"""VCL load step from the stored light-load operating point: 5 to 50 uA and back.

A signoff command bench: python3 -m leirapump.loadstep, from the project's root, with the
SIGNOFF_* variables set. It resumes benches/loadstep.sp from the corner's stored point at 5 uA,
as leirapump.resume does for the load bench, and prints "name = value" lines.
"""
import os
import sys
from pathlib import Path

from leirapump import measure, post
from leirapump.ops import STEP_LOAD
from leirapump.raw import read_raw
from leirapump.resume import compile_logic, deck, op_name, run_deck, signoff_environment, stored_point

BENCH = "loadstep"
TARGET = post.VCL_TARGET
BAND = post.SETTLE_BAND * abs(TARGET)  # 48 mV
CYCLE = post.CYCLE
MIN_STEP = 20e-6      # smallest load change taken for the step
EDGE_START = 0.005    # an edge starts where the load leaves its level by 0.5 % of the step
LEVEL_GUARD = 200e-9  # kept clear of the edges when a load level is averaged
MIN_BEFORE = 1e-6
MIN_AFTER = 8e-6


def edges(time, load):
    """Start times of the rising and the falling load edge, and the light and heavy load."""
    if len(time) != len(load) or len(time) < 2:
        raise ValueError("time and load must have the same length, at least 2")
    middle = (min(load) + max(load)) / 2
    above = [value > middle for value in load]
    changes = [k for k in range(1, len(load)) if above[k] != above[k - 1]]
    if len(changes) != 2 or above[0] or not above[changes[0]]:
        raise ValueError(f"expected one rise and one fall of the VCL load, found {len(changes)} crossings")
    rise, fall = changes
    light = measure.mean(time, load, time[0], time[rise] - LEVEL_GUARD)
    heavy = measure.mean(time, load, time[rise] + LEVEL_GUARD, time[fall] - LEVEL_GUARD)
    step = heavy - light
    if step < MIN_STEP:
        raise ValueError(f"the load steps by {step * 1e6:.3g} uA only")

    # walk back from each crossing to where the load leaves its level
    def start(crossing, level):
        k = crossing
        while k > 0 and abs(load[k] - level) > EDGE_START * step:
            k -= 1
        return time[k]

    return start(rise, light), start(fall, heavy), light, heavy


def excursion(time, vcl, start, stop, target=TARGET):
    """VCL less the target where it lies farthest from it, so positive is towards ground."""
    _, values = measure.window(time, vcl, start, stop)
    return measure.farthest(values, target) - target


def cycle_excursion(time, vcl, start, stop, target=TARGET, period=CYCLE):
    """The same for the cycle averages from start."""
    return measure.farthest(measure.cycle_means(time, vcl, start, stop, period), target) - target


def settling(time, vcl, start, stop, target=TARGET, band=BAND, period=CYCLE):
    """Time from start to the end of the last cycle average outside the band, 0 if none is."""
    cycles = measure.cycle_means(time, vcl, start, stop, period)
    outside = [k for k, value in enumerate(cycles) if abs(value - target) > band]
    if not outside:
        return 0.0
    if outside[-1] == len(cycles) - 1:
        raise ValueError(f"VCL is still outside the band {1e6 * (stop - start):.3g} us after the edge")
    return (outside[-1] + 1) * period


def figures(columns):
    time = post.vector(columns, "time")
    vcl = post.vector(columns, "vcl")
    up, down, light, heavy = edges(time, post.branch(columns, "vmvcl"))
    stop = time[-1]
    if up - time[0] < MIN_BEFORE:
        raise ValueError(f"the load rises {1e6 * (up - time[0]):.3g} us into the run")
    for edge, end in ((up, down), (down, stop)):
        if end - edge < MIN_AFTER:
            raise ValueError(f"only {1e6 * (end - edge):.3g} us follow the edge at {1e6 * edge:.3g} us")
    found = {
        "light_load_ua": 1e6 * light,
        "heavy_load_ua": 1e6 * heavy,
        "light_vcl_v": measure.mean(time, vcl, up - MIN_BEFORE, up),
    }
    for name, start, end in (("up", up, down), ("down", down, stop)):
        found[f"{name}_excursion_mv"] = 1e3 * excursion(time, vcl, start, end)
        found[f"{name}_excursion_avg_mv"] = 1e3 * cycle_excursion(time, vcl, start, end)
        found[f"{name}_settle_us"] = 1e6 * settling(time, vcl, start, end)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit("usage: python3 -m leirapump.loadstep")
    env = signoff_environment()
    if os.environ.get("SIGNOFF_IVCL"):
        raise SystemExit("the load step sets its own VCL loads; give it no ivcl")
    folder = Path(env["dir"])
    op_file, code = stored_point(env, STEP_LOAD, f"python3 -m leirapump.ops --only {op_name(env['corner'], env['vdd'], STEP_LOAD)} stores it")
    compile_logic(code, folder)
    # the deck sets its own loads, so it needs no ivcl
    (folder / "resume.sp").write_text(deck(BENCH, env["header"], env["netlist"], op_file, True))
    run_deck(folder, "resume.sp", "resume.log")
    raw = folder / f"{BENCH}.raw"
    if not raw.is_file():
        raise SystemExit(f"{raw} is missing: the deck did not write it")
    for name, value in figures(read_raw(raw)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
