"""Figures of the whole-converter benches, read from the raw file that each deck writes.

Run by the sign-off tool after the deck, from the project's root, with SIGNOFF_DIR set:
python3 -m leirapump.post BENCH. Prints "name = value" lines.
"""
import os
import sys
from pathlib import Path

from leirapump import measure
from leirapump.raw import read_raw
from leirapump.stress import deck_devices, stress

WINDOW = 2e-6        # averaging window at the end of a start-up run
RAIL_WINDOW = 10e-6  # a regulated rail is judged over this window at the end of a run
CYCLE = 500e-9       # the pump's own cycle (2 MHz)
VCL_TARGET = -2.40
NO_LOAD_WINDOW = 25e-6  # at least five skip periods
SETTLE_BAND = 0.02   # both rails within 2 % of their final value
STEP_SEARCH = 2e-6   # the VCI ramp at power-up is not the step
SINK_CURRENT = "@m.xdut.xcc.xsink.msky130_fd_pr__nfet_g5v0d10v5[id]"
SUM_TOLERANCE = 0.01  # block currents against the supply's own
SUM_FLOOR = 1e-9      # A, for a supply whose total is near zero

# SUPPLY SENSE SOURCES
# In cells/leira_pump.spice. The stage's VCI current includes its wells and the DDVDH output
# capacitor, which is returned to VCI.
VCI_BLOCKS = {"stage": "vsense_stage", "drivers": "vsense_drivers", "amp": "vsense_amp", "control": "vsense_control"}
VCORE_BLOCKS = {"stage": "vsense_stage_core", "drivers": "vsense_drivers_core", "amp": "vsense_amp_core",
                "control": "vsense_control_core", "clock": "vsense_clock", "logic": "vsense_logic"}


def vector(columns, *names):
    for name in names:
        for key in (name, f"v({name})", f"i({name})", f"{name}#branch"):
            if key.lower() in columns:
                return columns[key.lower()]
    raise KeyError(f"none of {names} is in the raw file")


def branch(columns, source):
    return vector(columns, f"i({source})", f"{source}#branch")


def end_window(time):
    return time[-1] - WINDOW, time[-1]


def rails(columns):
    time = vector(columns, "time")
    start, stop = end_window(time)
    ddvdh = vector(columns, "ddvdh")
    vcl = vector(columns, "vcl")
    return {
        "ddvdh_v": measure.mean(time, ddvdh, start, stop),
        "vcl_v": measure.mean(time, vcl, start, stop),
        "ddvdh_ripple_mv": 1e3 * measure.ripple(time, ddvdh, start, stop),
        "vcl_ripple_mv": 1e3 * measure.ripple(time, vcl, start, stop),
    }


def enable_time(columns):
    time = vector(columns, "time")
    enable = vector(columns, "en")
    level = 0.5 * max(enable)
    for t, v in zip(time, enable):
        if v > level:
            return t
    raise ValueError("en never rises")


def startup(columns, run_dir):
    time = vector(columns, "time")
    figures = rails(columns)
    start = enable_time(columns)
    settle = [measure.settling_time(time, vector(columns, rail), figures[f"{rail}_v"], SETTLE_BAND, start)
              for rail in ("ddvdh", "vcl")]
    figures = {"time_us": 1e6 * max(settle), "ddvdh_v": figures["ddvdh_v"], "vcl_v": figures["vcl_v"]}
    decks = [run_dir / "run.sp", run_dir / "cells.spice"]
    peak, device, pair = stress(columns, deck_devices([p for p in decks if p.is_file()]))
    figures["stress_v"] = peak
    return figures, f"worst stress device {device} terminals {pair}"


def load(columns, run_dir):
    time = vector(columns, "time")
    start, stop = time[-1] - RAIL_WINDOW, time[-1]
    figures = settled_rails(columns)
    p_vci = [v * -i for v, i in zip(vector(columns, "vci_src"), branch(columns, "vvci"))]
    p_vcore = [v * -i for v, i in zip(vector(columns, "vcore_src"), branch(columns, "vvcore"))]
    p_ddvdh = [v * i for v, i in zip(vector(columns, "ddvdh"), branch(columns, "vmddvdh"))]
    p_vcl = [-v * i for v, i in zip(vector(columns, "vcl"), branch(columns, "vmvcl"))]
    p_in = [a + b for a, b in zip(p_vci, p_vcore)]
    figures["efficiency_pct"] = 100 * measure.efficiency(time, [p_ddvdh, p_vcl], p_in, start, stop)
    figures["efficiency_vci_pct"] = 100 * measure.efficiency(time, [p_ddvdh, p_vcl], p_vci, start, stop)
    figures.update(charge_quarters(columns, start, stop))
    figures.update(block_currents(columns, start, stop))
    return figures, None


def block_currents(columns, start, stop):
    """Mean VCI and VCORE current of each block over [start, stop], from the sense sources, beside
    each supply's total. A sum that misses its total by more than SUM_TOLERANCE means a block
    draws from the supply past its sense source, and fails."""
    time = vector(columns, "time")
    figures = {}
    for supply, source, blocks in (("vci", "vvci", VCI_BLOCKS), ("vcore", "vvcore", VCORE_BLOCKS)):
        total = -measure.mean(time, branch(columns, source), start, stop)
        parts = {block: measure.mean(time, branch(columns, f"v.xdut.{sense}"), start, stop) for block, sense in blocks.items()}
        added = sum(parts.values())
        if abs(added - total) > SUM_TOLERANCE * abs(total) + SUM_FLOOR:
            raise ValueError(f"the {supply} block currents add up to {1e6 * added:.3f} uA against "
                             f"a total of {1e6 * total:.3f} uA")
        figures.update({f"i{supply}_{block}_ua": 1e6 * value for block, value in parts.items()})
        figures[f"i{supply}_blocks_ua"] = 1e6 * added
        figures[f"i{supply}_ua"] = 1e6 * total
    return figures


def charge_quarters(columns, start, stop):
    """Over [start, stop]: the flying capacitor's voltage at the end of each VCL charge quarter
    (its last sample before the VCL transfer starts), the charge that the VB driver's pull-down
    sinks in each quarter, the peak of S2's inner node above VCORE, and the largest cycle average
    of current fed into VCORE. Quarters skipped by the skip comparator have no transfer and are
    not counted; vcl_packets says how many were."""
    time = vector(columns, "time")
    sink = vector(columns, SINK_CURRENT)
    vx_end, sunk = [], []
    for side in (1, 2):
        transfer = vector(columns, f"xdut.s5_{side}")
        charge = vector(columns, f"xdut.p2v_{side}")
        level = 0.5 * max(transfer)
        plate = [top - bottom for top, bottom in zip(vector(columns, f"xdut.c{side}p"), vector(columns, f"xdut.c{side}n"))]
        vx_end += measure.before_rising_edges(time, transfer, level, plate, start, stop)
        sunk += measure.integrals_while_high(time, charge, level, sink, start, stop)
    figures = {"vcl_packets": len(vx_end)}
    if vx_end:
        figures["vx_end_min_v"] = min(vx_end)
        figures["vx_end_max_v"] = max(vx_end)
    if sunk:
        figures["sink_charge_max_pc"] = 1e12 * max(sunk)
    vcore = vector(columns, "vcore")
    inner = [max(a, b) - c for a, b, c in zip(vector(columns, "xdut.xstage.s2_1"), vector(columns, "xdut.xstage.s2_2"), vcore)]
    _, inner = measure.window(time, inner, start, stop)
    figures["s2_above_vcore_v"] = max(inner)
    fed = measure.cycle_means(time, branch(columns, "vvcore"), start, stop, CYCLE)
    figures["vcore_fed_ua"] = 1e6 * max(fed)
    return figures


def settled_rails(columns):
    """Rails judged over the last RAIL_WINDOW as their worst cycle average, so that a rail still
    moving fails: DDVDH as its lowest, VCL as the one farthest from its target. Ripple is the peak
    to peak over the whole window, and drift the last cycle average less the first. The spread of
    VCL's cycle averages beside its mean shows a limit cycle."""
    time = vector(columns, "time")
    start, stop = time[-1] - RAIL_WINDOW, time[-1]
    if start < time[0]:
        raise ValueError(f"the run is shorter than the {RAIL_WINDOW * 1e6:g} us window")
    ddvdh, vcl = vector(columns, "ddvdh"), vector(columns, "vcl")
    ddvdh_cycles = measure.cycle_means(time, ddvdh, start, stop, CYCLE)
    vcl_cycles = measure.cycle_means(time, vcl, start, stop, CYCLE)
    return {
        "ddvdh_v": min(ddvdh_cycles),
        "vcl_v": measure.farthest(vcl_cycles, VCL_TARGET),
        "ddvdh_ripple_mv": 1e3 * measure.ripple(time, ddvdh, start, stop),
        "vcl_ripple_mv": 1e3 * measure.ripple(time, vcl, start, stop),
        "ddvdh_drift_mv": 1e3 * (ddvdh_cycles[-1] - ddvdh_cycles[0]),
        "vcl_drift_mv": 1e3 * (vcl_cycles[-1] - vcl_cycles[0]),
        "vcl_mean_v": measure.mean(time, vcl, start, stop),
        "vcl_cycle_spread_mv": 1e3 * (max(vcl_cycles) - min(vcl_cycles)),
    }


def typical(columns, run_dir):
    return settled_rails(columns), None


def linestep(columns, run_dir):
    """Largest VCL excursion after the VCI step, against the VCL mean over 1 us before it."""
    time = vector(columns, "time")
    vci = vector(columns, "vci_src")
    settled = next(v for t, v in zip(time, vci) if t >= STEP_SEARCH)
    detected = next((t for t, v in zip(time, vci) if t > STEP_SEARCH and abs(v - settled) > 0.01), None)
    if detected is None:
        raise ValueError("no VCI step in the run")
    # walk back to where the edge leaves the settled level
    step_time = max(t for t, v in zip(time, vci) if t <= detected and abs(v - settled) <= 1e-3)
    vcl = vector(columns, "vcl")
    reference = measure.mean(time, vcl, step_time - 1e-6, step_time)
    _, after = measure.window(time, vcl, step_time, time[-1])
    return {"vcl_mv": 1e3 * max(abs(v - reference) for v in after)}, None


def noload(columns, run_dir):
    """Unloaded start-up, and the mean VCI and VCORE currents, each block's and the total, over the
    last 25 us, at least five skip periods."""
    time = vector(columns, "time")
    figures = settled_rails(columns)
    start = enable_time(columns)
    finals = rails(columns)
    figures["time_us"] = 1e6 * max(measure.settling_time(time, vector(columns, rail), finals[f"{rail}_v"], SETTLE_BAND, start)
                                   for rail in ("ddvdh", "vcl"))
    figures.update(block_currents(columns, time[-1] - NO_LOAD_WINDOW, time[-1]))
    figures.update(off_drive(columns, time[-1] - NO_LOAD_WINDOW, time[-1]))
    return figures, None


def off_drive(columns, start, stop):
    """Gate-source voltage of S4's and S6's outer devices at the end of each off interval (the
    last sample before the switch's phase rises), where the bootstrapped gate has drooped most:
    S4 as source-gate voltage from DDVDH, S6 as gate-source voltage from VCL. The largest over
    both capacitors is printed; zero or less is fully off."""
    time = vector(columns, "time")
    ddvdh, vcl = vector(columns, "ddvdh"), vector(columns, "vcl")
    s4, s6 = [], []
    for side in (1, 2):
        phase = vector(columns, f"xdut.s4_{side}")
        source_gate = [d - g for d, g in zip(ddvdh, vector(columns, f"xdut.g_s4_{side}"))]
        s4 += measure.before_rising_edges(time, phase, 0.5 * max(phase), source_gate, start, stop)
        phase = vector(columns, f"xdut.s6_{side}")
        gate_source = [g - v for g, v in zip(vector(columns, f"xdut.g_s6_{side}"), vcl)]
        s6 += measure.before_rising_edges(time, phase, 0.5 * max(phase), gate_source, start, stop)
    if not s4 or not s6:
        raise ValueError("S4 or S6 never closed in the window")
    return {"s4_off_vsg_v": max(s4), "s6_off_vgs_v": max(s6)}


BENCHES = {"typ": typical, "startup": startup, "load": load, "linestep": linestep, "noload": noload}


def main(argv=None, run_dir=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m leirapump.post {{{','.join(BENCHES)}}}")
    run_dir = Path(run_dir or os.environ.get("SIGNOFF_DIR", "."))
    raw = run_dir / f"{argv[0]}.raw"
    if not raw.is_file():
        raise SystemExit(f"{raw} is missing: the deck did not write it")
    figures, note = BENCHES[argv[0]](read_raw(raw), run_dir)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if note:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
