"""Phase lag of the pump from VB to VCL, from the stored full-load operating point.

A signoff command bench: python3 -m leirapump.pumplag, from the project's root, with the
SIGNOFF_* variables set. It resumes benches/pumplag.sp with the amplifier's output held at its
stored level and stepped, and prints the pump's transfer from VB to VCL at the check frequency
beside the averaged stage that benches/amp_ac.sp assumes.
"""
import cmath
import math
import os
import re
import sys
from pathlib import Path

import numpy

from leirapump import post
from leirapump.raw import read_raw
from leirapump.resume import DEFAULT_IVCL, compile_logic, deck, run_deck, signoff_environment, stored_point

BENCH = "pumplag"
CHECK_HZ = 25e3       # the highest crossover of amp_ac over the corners, 24.9 kHz
CYCLE = post.CYCLE    # both waveforms are averaged over one pump cycle
STEP = 5e-9           # uniform grid for the averaging
SETTLED = 0.02        # largest change between the means of the last two 2 us, as a share of the step
TAIL = 2e-6
MIN_STEP_V = 5e-3

# AVERAGED STAGE OF AMP_AC
DELAY = 250e-9
R_STAGE = 4.2e3
C_OUT = 300e-12
R_LOAD = 2.4 / 50e-6

OUT_NODE = re.compile(r"^\.ic v\(xdut\.out\)\s*=\s*(\S+)", re.I | re.M)


def model(frequency):
    """Transfer from VB to VCL of the averaged stage: -VX reaches VCL after the delay, through
    the stage's resistance into the output capacitor and the load."""
    omega = 2 * math.pi * frequency
    gain = R_LOAD / (R_STAGE + R_LOAD)
    parallel = R_STAGE * R_LOAD / (R_STAGE + R_LOAD)
    return gain * cmath.exp(-1j * omega * DELAY) / (1 + 1j * omega * C_OUT * parallel)


def averaged(time, value, start, stop, period=CYCLE, step=STEP):
    """The value on a uniform grid over [start, stop], averaged over one period behind each point."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("time and value must have the same length, at least 2")
    if start - period < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("the window and one period before it must lie inside the run")
    grid = numpy.arange(start - period, stop + step / 2, step)
    width = int(round(period / step))
    smooth = numpy.convolve(numpy.interp(grid, time, value), numpy.ones(width) / width, mode="valid")
    return grid[width - 1:], smooth


def transfer(time, source, response, start, stop, frequency):
    """Response over source at the frequency, from the Fourier transforms of their changes over
    [start, stop]. Both must be at rest at the start and settled by the stop."""
    grid, x = averaged(time, source, start, stop)
    _, y = averaged(time, response, start, stop)
    for name, values in (("source", x), ("response", y)):
        change = values[-1] - values[0]
        if change == 0:
            raise ValueError(f"the {name} does not move")
        # means over whole microseconds, because the two runs' switching edges differ by a few ps
        late = values[grid > grid[-1] - TAIL].mean()
        earlier = values[(grid > grid[-1] - 2 * TAIL) & (grid <= grid[-1] - TAIL)].mean()
        if abs(late - earlier) > SETTLED * abs(change):
            raise ValueError(f"the {name} has not settled by the end of the window")
    kernel = numpy.exp(-2j * math.pi * frequency * grid[:-1])
    return complex(numpy.sum(numpy.diff(y) * kernel) / numpy.sum(numpy.diff(x) * kernel))


def lag_degrees(value):
    return -math.degrees(cmath.phase(value))


def step_time(time, demand, threshold=1e-3):
    """Where the held demand first leaves its starting level by the threshold."""
    for t, value in zip(time, demand):
        if abs(value - demand[0]) > threshold:
            return t
    raise ValueError("the demand never steps")


def difference(step, base, name):
    """A waveform of the stepped run less the same waveform of the run without the step, on the
    stepped run's time points, so that the drift and the ripple that both share drop out."""
    time = numpy.asarray(post.vector(step, "time"), float)
    base_time = numpy.asarray(post.vector(base, "time"), float)
    if base_time[0] > time[0] or base_time[-1] < time[-1]:
        raise ValueError("the run without the step is shorter than the stepped run")
    return numpy.asarray(post.vector(step, name), float) - numpy.interp(time, base_time, post.vector(base, name))


def figures(step, base):
    """The stepped run and the run without the step, from the same stored point."""
    time = post.vector(step, "time")
    vb = difference(step, base, "xdut.vb")
    vcl = difference(step, base, "vcl")
    start = step_time(time, post.vector(step, "xdut.out")) - 2 * CYCLE
    _, vb_average = averaged(time, vb, start, time[-1])
    if abs(vb_average[-1] - vb_average[0]) < MIN_STEP_V:
        raise ValueError(f"VB moves by {1e3 * (vb_average[-1] - vb_average[0]):.3g} mV only")
    measured = transfer(time, vb, vcl, start, time[-1], CHECK_HZ)
    assumed = model(CHECK_HZ)
    return {
        "check_khz": CHECK_HZ / 1e3,
        "vb_step_mv": 1e3 * (vb_average[-1] - vb_average[0]),
        "pump_lag_deg": lag_degrees(measured),
        "pump_gain": abs(measured),
        "model_lag_deg": lag_degrees(assumed),
        "model_gain": abs(assumed),
        "lag_margin_deg": lag_degrees(assumed) - lag_degrees(measured),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit("usage: python3 -m leirapump.pumplag")
    env = signoff_environment()
    ivcl = os.environ.get("SIGNOFF_IVCL") or DEFAULT_IVCL
    folder = Path(env["dir"])
    op_file, code = stored_point(env, ivcl)
    stored = OUT_NODE.search(op_file.read_text())
    if not stored:
        raise SystemExit(f"{op_file} holds no level for xdut.out")
    compile_logic(code, folder)
    text = deck(BENCH, env["header"], env["netlist"], op_file, True)
    title, _, rest = text.partition("\n")
    stepped = f"{title}\n.param out_op={stored[1]}\n{rest}"
    # the same deck with no step; ngspice keeps the last definition of a parameter
    unstepped = stepped.replace(".control", ".param demand_step=0\n.control", 1).replace(f"write {BENCH}.raw", f"write {BENCH}_base.raw")
    if unstepped.count("demand_step=0") != 1 or f"{BENCH}_base.raw" not in unstepped:
        raise SystemExit("benches/pumplag.sp no longer has the form that the run without the step needs")
    (folder / "resume.sp").write_text(stepped)
    (folder / "base.sp").write_text(unstepped)
    run_deck(folder, "resume.sp", "resume.log")
    run_deck(folder, "base.sp", "base.log")
    raws = [folder / f"{BENCH}.raw", folder / f"{BENCH}_base.raw"]
    for raw in raws:
        if not raw.is_file():
            raise SystemExit(f"{raw} is missing: the deck did not write it")
    for name, value in figures(*(read_raw(raw) for raw in raws)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
