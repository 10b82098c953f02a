"""Datasheet plots made from the runs that the Makefile names.

python3 -m leirapump.plots startup PNG RUNS...   both rails through start-up, one line a corner,
                                                from RUNS/spec/startup/CORNER/startup.raw
python3 -m leirapump.plots loads PNG MODEL_RUNS SWEEP_RUNS...
                                                VCL and efficiency against the VCL load with DDVDH
                                                at 100 uA, the model's lines from
                                                MODEL_RUNS/spec/model_sweep/CORNER/model_sweep.csv
                                                and the transistor points of the load sweep
"""
import sys
from pathlib import Path

from leirapump import model_sweep, sweep
from leirapump.raw import read_raw

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
DDVDH_MIN = 4.80
VCL_BAND = (-2.472, -2.328)
EVERY = 20  # points kept for the plot, of the 2 ns steps


def startup_traces(runs):
    """corner -> (time in us, DDVDH, VCL) from each corner's startup.raw under the run folders;
    every corner must be found once."""
    traces = {}
    for run in runs:
        for corner in CORNERS:
            raw = Path(run) / "spec" / "startup" / corner / "startup.raw"
            if not raw.is_file():
                continue
            if corner in traces:
                raise SystemExit(f"{corner} is in more than one of {runs}")
            columns = read_raw(raw)
            for name in ("time", "v(ddvdh)", "v(vcl)"):
                if name not in columns:
                    raise SystemExit(f"{raw} has no {name}")
            time = [1e6 * t for t in columns["time"][::EVERY]]
            traces[corner] = (time, columns["v(ddvdh)"][::EVERY], columns["v(vcl)"][::EVERY])
    missing = [corner for corner in CORNERS if corner not in traces]
    if missing:
        raise SystemExit(f"no start-up run for {', '.join(missing)} under {', '.join(map(str, runs))}")
    return traces


def two_panels(height):
    """A figure of two panels on one time or load axis, drawn without a display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(2, 1, sharex=True, figsize=(6.4, height), dpi=100)


def finish(figure, png, title, labels, xlabel):
    top, bottom = figure.axes
    top.set_title(title, fontsize=9)
    top.set_ylabel(labels[0])
    bottom.set_ylabel(labels[1])
    bottom.set_xlabel(xlabel)
    for axis in figure.axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


def startup(png, runs):
    traces = startup_traces(runs)
    figure, (top, bottom) = two_panels(4.8)
    for corner, (time, ddvdh, vcl) in traces.items():
        top.plot(time, ddvdh, linewidth=0.8, label=corner)
        bottom.plot(time, vcl, linewidth=0.8, label=corner)
    top.axhline(DDVDH_MIN, color="grey", linestyle="--", linewidth=0.8)
    for limit in VCL_BAND:
        bottom.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    top.legend(fontsize=8, ncol=4, loc="lower right")
    finish(figure, png, "start-up at full load, stage and drivers extracted", ("DDVDH (V)", "VCL (V)"),
           "time (us), enable at 2 us")


def load_points(model_runs, sweep_runs, ddvdh_load=100):
    """corner -> (VCI, model [(VCL load, VCL, efficiency)], transistor [(VCL load, VCL, efficiency)]),
    both at the corner's own VCI and the given DDVDH load. Every corner needs both."""
    tables = {}
    for path in sorted(Path(model_runs).glob(f"spec/model_sweep/*/{model_sweep.CSV_NAME}")):
        rows = model_sweep.read_csv(path)
        corner = rows[0]["corner"]
        if corner in tables:
            raise SystemExit(f"two model sweeps at {corner} under {model_runs}")
        tables[corner] = rows
    try:
        records = sweep.collect(*sweep_runs)
    except ValueError as error:
        raise SystemExit(f"load sweep: {error}") from None
    points = {}
    for corner in CORNERS:
        if corner not in tables:
            raise SystemExit(f"no model sweep at {corner} under {model_runs}")
        vci = tables[corner][0]["vci_v"]
        modelled = sorted((row["vcl_load_ua"], row["vcl_v"], row["efficiency_pct"]) for row in tables[corner]
                          if row["ddvdh_load_ua"] == ddvdh_load)
        measured = sorted((load, figures["vcl_mean_v"], figures["efficiency_pct"])
                          for (name, supply, load), figures in records.items()
                          if name == corner and abs(supply - vci) < 1e-6)
        if not modelled or not measured:
            raise SystemExit(f"no model or transistor points at {corner} and {vci} V")
        points[corner] = (vci, modelled, measured)
    return points


def loads(png, model_runs, sweep_runs):
    points = load_points(model_runs, sweep_runs)
    figure, (top, bottom) = two_panels(5.2)
    for index, (corner, (vci, modelled, measured)) in enumerate(points.items()):
        colour = f"C{index}"
        label = f"{corner}, {vci:.1f} V"
        top.plot([p[0] for p in modelled], [p[1] for p in modelled], color=colour, linewidth=0.9, label=f"{label}, model")
        top.plot([p[0] for p in measured], [p[1] for p in measured], "o", color=colour, markersize=4,
                 label=f"{label}, transistors")
        bottom.plot([p[0] for p in modelled], [p[2] for p in modelled], color=colour, linewidth=0.9)
        bottom.plot([p[0] for p in measured], [p[2] for p in measured], "o", color=colour, markersize=4)
    for limit in VCL_BAND:
        top.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    bottom.axhline(60, color="grey", linestyle=":", linewidth=0.8)
    top.axvline(50, color="grey", linestyle=":", linewidth=0.8)
    bottom.axvline(50, color="grey", linestyle=":", linewidth=0.8)
    top.legend(fontsize=6, ncol=2, loc="upper right")
    finish(figure, png, "model (lines) and transistor load sweep (points), stage and drivers extracted",
           ("VCL mean (V)", "efficiency (%)"), "VCL load (uA), DDVDH at 100 uA")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) >= 3 and argv[0] == "startup":
        return startup(argv[1], argv[2:])
    if len(argv) >= 4 and argv[0] == "loads":
        return loads(argv[1], argv[2], argv[3:])
    raise SystemExit("usage: python3 -m leirapump.plots startup PNG RUNS... | loads PNG MODEL_RUNS SWEEP_RUNS...")


if __name__ == "__main__":
    main()
