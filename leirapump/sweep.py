"""Load sweep records from the runs of make sweep-load, as a table and a plot.

python3 -m leirapump.sweep TABLE PNG RUNS [RUNS ...] reads RUNS/spec/sweep_load/*/command.log, one
run for each corner, VCI and VCL load over all the folders, and writes the markdown table and the
plot.
"""
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SUPPLIES = (2.8, 3.0, 3.3)
LOADS_UA = (0, 5, 10, 20, 35, 50)
LOAD = re.compile(r"(\d+(?:\.\d+)?)(u?)")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# TABLE
# Each point's corner, supply and load, then the figures that its run must print
POINT_TITLES = ("corner", "VCI (V)", "VCL load (uA)")
COLUMNS = (("VCL mean (V)", "vcl_mean_v", "{:.4f}"), ("VCL worst cycle (V)", "vcl_v", "{:.4f}"),
           ("VCL ripple (mV)", "vcl_ripple_mv", "{:.1f}"), ("VCL drift (mV)", "vcl_drift_mv", "{:+.1f}"),
           ("cycle spread (mV)", "vcl_cycle_spread_mv", "{:.1f}"), ("VCL packets", "vcl_packets", "{:.0f}"),
           ("DDVDH (V)", "ddvdh_v", "{:.3f}"), ("DDVDH ripple (mV)", "ddvdh_ripple_mv", "{:.1f}"),
           ("efficiency (%)", "efficiency_pct", "{:.1f}"), ("VCI only (%)", "efficiency_vci_pct", "{:.1f}"),
           ("VCI (uA)", "ivci_ua", "{:.1f}"), ("VCORE (uA)", "ivcore_ua", "{:.1f}"),
           ("stage (uA)", "ivci_stage_ua", "{:.1f}"), ("drivers (uA)", "ivci_drivers_ua", "{:.1f}"),
           ("amplifier (uA)", "ivci_amp_ua", "{:.1f}"), ("control (uA)", "ivci_control_ua", "{:.1f}"))
WANTED = tuple(name for _, name, _ in COLUMNS)


def point(folder_name):
    """(corner, VCI, VCL load in uA) from a run folder's name, such as tt_ivcl_35u_vdd_3.0."""
    corner = next((name for name in CORNERS if folder_name.startswith(name + "_")), None)
    words = folder_name[len(corner) + 1:].split("_") if corner else []
    settings = dict(zip(words[::2], words[1::2]))
    if len(words) != 4 or set(settings) != {"vdd", "ivcl"}:
        raise ValueError(f"run folder {folder_name!r} names no corner, supply and load")
    match = LOAD.fullmatch(settings["ivcl"])
    if not match or (not match[2] and float(match[1]) != 0):
        raise ValueError(f"run folder {folder_name!r} gives no load in uA")
    try:
        vdd = float(settings["vdd"])
    except ValueError:
        raise ValueError(f"run folder {folder_name!r} gives no supply") from None
    return corner, vdd, float(match[1])


def figures(log_text):
    """The figures that a run printed, each once; a figure that is not a number fails."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"{name} = {value} is not a number")
    missing = [name for name in WANTED if name not in found]
    if missing:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    return found


def collect(*runs):
    """{(corner, VCI, load): figures} for every corner, supply and load of the sweep, from one or
    more run folders; a point missing or run twice fails."""
    records = {}
    logs = [log for folder in runs for log in sorted(Path(folder).glob("spec/sweep_load/*/command.log"))]
    for log in logs:
        key = point(log.parent.name)
        if key in records:
            raise ValueError(f"{key} was run twice")
        try:
            records[key] = figures(log.read_text())
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
    wanted = {(corner, vdd, load) for corner in CORNERS for vdd in SUPPLIES for load in LOADS_UA}
    missing = sorted(wanted - set(records))
    if missing:
        raise ValueError(f"{len(missing)} points of the sweep have no run, the first {missing[0]}")
    return records


def table(records):
    titles = POINT_TITLES + tuple(title for title, _, _ in COLUMNS)
    lines = ["| " + " | ".join(titles) + " |", "|" + "---|" * len(titles)]
    for corner in CORNERS:
        for vdd in SUPPLIES:
            for load in LOADS_UA:
                found = records[(corner, vdd, load)]
                cells = [corner, f"{vdd:.1f}", f"{load:g}"]
                cells += [form.format(found[name]) for _, name, form in COLUMNS]
                lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def plot(records, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    colors = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
    styles = {2.8: ":", 3.0: "-", 3.3: "--"}
    for corner in CORNERS:
        for vdd in SUPPLIES:
            rows = [records[(corner, vdd, load)] for load in LOADS_UA]
            label = f"{corner} {vdd:.1f} V"
            top.plot(LOADS_UA, [row["vcl_mean_v"] for row in rows], styles[vdd], color=colors[corner], marker=".", label=label)
            bottom.plot(LOADS_UA, [row["efficiency_pct"] for row in rows], styles[vdd], color=colors[corner], marker=".")
    for limit in (-2.472, -2.328):
        top.axhline(limit, color="grey", linewidth=0.8)
    top.set_ylabel("VCL mean (V)")
    bottom.set_ylabel("efficiency, VCI and VCORE (%)")
    bottom.set_xlabel("VCL load (uA), DDVDH at 100 uA")
    top.legend(fontsize=6, ncol=3)
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    figure.suptitle("Load sweep, stage and drivers extracted (make sweep-load)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m leirapump.sweep TABLE PNG RUNS [RUNS ...]")
    table_file, png, *runs = argv
    records = collect(*runs)
    Path(table_file).write_text("<!-- generated by python3 -m leirapump.sweep (make sweep-load) -->\n\n" + table(records))
    plot(records, png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
