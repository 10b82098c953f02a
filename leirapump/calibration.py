import random
import re
import shutil
import statistics
import subprocess
import sys
from collections import Counter
from pathlib import Path

from leirapump.figures import read as read_figures

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/cal_logic.sv", "rtl/model/error_amp_model.sv")
BENCH = "benches/logic/calibration_bench.sv"
COMMAND = "make calibration"
SAMPLES = 30
DRAWS = 1000
SEED = 20261223
CODES = 32
LIMIT_MV = 2.0  # trimmed offset row of the specification
RUN_FIGURES = ("untrimmed_mv", "trimmed_mv", "found_code")
SWEEP_FIGURES = ("sweep_code", "sweep_mv")
DRAW = re.compile(r"^draw (\S+) offset_mv (\S+) code (\d+|x) residual_mv (\S+)$")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


class CalibrationError(Exception):
    pass


# TRANSISTOR SAMPLES
def parse_figures(text, names):
    """The figures in names, each printed as 'name = number', and printed alike wherever it is
    printed twice; every one must be there."""
    return read_figures(text, names, CalibrationError, "the run", repeats_alike=True)


def trim_code(value, name):
    if value != int(value) or not 0 <= value < CODES:
        raise CalibrationError(f"{name} {value} is not a trim code")
    return int(value)


def parse_run(text):
    """untrimmed_mv, trimmed_mv and found_code of one offset run."""
    found = parse_figures(text, RUN_FIGURES)
    return {"untrimmed_mv": found["untrimmed_mv"], "trimmed_mv": found["trimmed_mv"],
            "code": trim_code(found["found_code"], "found_code")}


def parse_sweep(text):
    """The best code of one trim_sweep run and its offset."""
    found = parse_figures(text, SWEEP_FIGURES)
    return {"sweep_code": trim_code(found["sweep_code"], "sweep_code"), "sweep_mv": found["sweep_mv"]}


def read_samples(folder, count=SAMPLES, log_name="run.log", parse=parse_run):
    """The mismatch samples' runs under folder, by sample number; exactly count of them."""
    samples = {}
    for log in sorted(Path(folder).rglob(log_name)):
        match = SAMPLE_FOLDER.search(log.parent.name)
        if not match:
            continue
        try:
            samples[int(match[1])] = parse(log.read_text())
        except CalibrationError as error:
            raise CalibrationError(f"{log}: {error}") from None
    if sorted(samples) != list(range(1, count + 1)):
        raise CalibrationError(f"{folder} holds {len(samples)} sample runs, not samples 1 to {count}")
    return [dict(sample=number, **samples[number]) for number in sorted(samples)]


def read_sweeps(folder, count=SAMPLES):
    """trim_sweep's best code and offset in each mismatch sample, from its post script's log."""
    return read_samples(folder, count, "post.log", parse_sweep)


def fit(samples):
    """Mean and spread of the untrimmed offset, and the trim step, the median over the samples
    that left the mid code of (trimmed - untrimmed) / (code - 16)."""
    if len(samples) < 2:
        raise CalibrationError("fewer than two samples")
    untrimmed = [sample["untrimmed_mv"] for sample in samples]
    steps = [(sample["trimmed_mv"] - sample["untrimmed_mv"]) / (sample["code"] - 16)
             for sample in samples if sample["code"] != 16]
    if len(steps) < 2:
        raise CalibrationError("fewer than two samples left the mid code, so the step is unknown")
    step = statistics.median(steps)
    if step == 0:
        raise CalibrationError("the trim step is zero")
    return {"mean_mv": statistics.fmean(untrimmed), "sigma_mv": statistics.stdev(untrimmed),
            "step_mv": step, "step_samples": len(steps)}


# MODEL
def draw(mean, sigma, count=DRAWS, seed=SEED):
    generator = random.Random(seed)
    return [generator.gauss(mean, sigma) for _ in range(count)]


def parse_draws(text, labels):
    """{label: (offset, code, residual)} with every label present once and decided."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("draw "):
            continue
        match = DRAW.match(line)
        if not match:
            raise CalibrationError(f"garbled draw: {line!r}")
        if match[3] == "x":
            raise CalibrationError(f"draw {match[1]} did not end the search with a known code")
        if match[1] in results:
            raise CalibrationError(f"draw {match[1]} is printed twice")
        results[match[1]] = (float(match[2]), int(match[3]), float(match[4]))
    missing = [label for label in labels if label not in results]
    if missing:
        raise CalibrationError(f"{len(missing)} draws have no result, first {missing[0]}")
    if "end of draws" not in text.splitlines():
        raise CalibrationError("the testbench stopped before the end of its draws")
    return results


def run_model(offsets, step, work):
    """Runs every (label, offset) through the logic and the model in one Icarus run."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise CalibrationError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)
    listing = work / "offsets.txt"
    listing.write_text("".join(f"{label} {offset:.6f}\n" for label, offset in offsets))
    image = work / "calibration_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *RTL, BENCH], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+offsets={listing}", f"+step_mv={step:.6f}"],
                            cwd=ROOT, capture_output=True, text=True)
    (work / "calibration_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CalibrationError(f"vvp exited {result.returncode}")
    return parse_draws(result.stdout, [label for label, _ in offsets])


# STATISTICS
def summary(values):
    """Mean, spread, least, greatest and worst (largest magnitude, with its sign)."""
    if len(values) < 2:
        raise CalibrationError("fewer than two values")
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "low": min(values), "high": max(values), "worst": max(values, key=abs)}


def histogram(codes):
    counts = Counter(codes)
    stray = [code for code in counts if not 0 <= code < CODES]
    if stray:
        raise CalibrationError(f"codes outside the trim range: {stray}")
    return [counts.get(code, 0) for code in range(CODES)]


# REPORT
ROW = "| {} | {mean:.3f} | {sigma:.3f} | {low:.3f} | {high:.3f} | {worst:.3f} |"

def markdown(command, folder, fitted, model, samples, sample_model, sweeps, sweep_folder):
    untrimmed = summary([offset for offset, _, _ in model.values()])
    trimmed = summary([residual for _, _, residual in model.values()])
    sample_trimmed = summary([sample["trimmed_mv"] for sample in samples])
    codes = histogram([code for _, code, _ in model.values()])
    half = abs(fitted["step_mv"]) / 2
    inside_half = sum(abs(residual) <= half + 1e-9 for _, _, residual in model.values())
    inside_limit = sum(abs(residual) <= LIMIT_MV for _, _, residual in model.values())
    saturated = codes[0] + codes[-1]
    same_code = sum(sample["code"] == sample_model[f"sample_{sample['sample']}"][1] for sample in samples)

    lines = [
        f"Generated by `{command}` (`python3 -m leirapump.calibration {folder} {sweep_folder}`); do not edit.",
        "",
        "# Calibration over mismatch",
        "",
        f"The offset bench was run for {len(samples)} mismatch samples at tt, and each run gave the "
        "amplifier's untrimmed offset (mid code 16), the code found by the search and the trimmed "
        "offset at that code. From those runs we took the untrimmed offset's mean and spread, and "
        f"the trim step as the median of (trimmed - untrimmed) / (code - 16) over the "
        f"{fitted['step_samples']} samples that left the mid code.",
        "",
        "| from the transistor samples | value |",
        "|---|---|",
        f"| untrimmed offset, mean | {fitted['mean_mv']:.3f} mV |",
        f"| untrimmed offset, sigma | {fitted['sigma_mv']:.3f} mV |",
        f"| trim step (one code up) | {fitted['step_mv']:.4f} mV |",
        "",
        f"We then drew {len(model):,} offsets from a normal distribution of that mean and sigma "
        f"(Python's random, seed {SEED}) and ran each through the calibration logic's RTL around the "
        "amplifier's real-number model, with that step and no latch offset, in one Icarus run. "
        "Every search ended on a known code.",
        "",
        "| offset (mV) | mean | sigma | least | greatest | worst |",
        "|---|---|---|---|---|---|",
        ROW.format("model, untrimmed", **untrimmed),
        ROW.format("model, trimmed", **trimmed),
        ROW.format("transistor samples, trimmed", **sample_trimmed),
        "",
        f"- {inside_half:,} of {len(model):,} trimmed offsets of the model are within half a step "
        f"({half:.3f} mV), and {inside_limit:,} within the {LIMIT_MV:g} mV limit.",
        f"- Draws that ended on code 0 or 31, where the offset may lie beyond the trim range: {saturated}.",
        f"- The worst trimmed offset is {trimmed['worst']:.3f} mV in the model and "
        f"{sample_trimmed['worst']:.3f} mV in the transistor samples.",
        f"- Run through the model, the transistor samples' own untrimmed offsets give the "
        f"transistor's code in {same_code} of {len(samples)} samples.",
        "",
        "The model has a uniform step and a decision without offset, so it stays within half a "
        "step by construction. The transistor samples spread further because their code steps "
        "differ from the median and their decision is not taken exactly at the balance of normal "
        "operation.",
        "",
        "## Codes found",
        "",
        "| code | draws |",
        "|---|---|",
    ]
    lines += [f"| {code} | {count} |" for code, count in enumerate(codes) if count]
    if [sweep["sample"] for sweep in sweeps] != [sample["sample"] for sample in samples]:
        raise CalibrationError("the trim sweep's samples are not the offset bench's")
    distance = [abs(sample["code"] - sweep["sweep_code"]) for sample, sweep in zip(samples, sweeps)]
    lines += [
        "",
        "## Transistor samples beside the model and the sweep",
        "",
        "The model column runs the sample's own untrimmed offset through the logic and the model. "
        f"The sweep columns come from the trim_sweep bench run for the same {len(sweeps)} samples "
        f"({sweep_folder}), which draws the same devices in each sample: it reads the offset at "
        "each of the 32 codes in normal operation, and its best code is the one nearest zero.",
        "",
        f"- The search ends on the sweep's best code in {distance.count(0)} of {len(samples)} "
        f"samples, one code away in {distance.count(1)} and further in "
        f"{len(distance) - distance.count(0) - distance.count(1)}.",
        f"- The sweep's best offset is at most {max(abs(sweep['sweep_mv']) for sweep in sweeps):.3f} mV "
        "from zero over the samples.",
        "",
        "| sample | untrimmed (mV) | code | trimmed (mV) | model code | model trimmed (mV) | sweep code | sweep best (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for sample, sweep in zip(samples, sweeps):
        _, code, residual = sample_model[f"sample_{sample['sample']}"]
        lines.append(f"| {sample['sample']} | {sample['untrimmed_mv']:.3f} | {sample['code']} | "
                     f"{sample['trimmed_mv']:.3f} | {code} | {residual:.3f} | {sweep['sweep_code']} | "
                     f"{sweep['sweep_mv']:.3f} |")
    lines += ["", "![Offsets before and after the trim](calibration.png)", ""]
    return "\n".join(lines)


def plot(path, fitted, model, samples):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    untrimmed = [offset for offset, _, _ in model.values()]
    trimmed = [residual for _, _, residual in model.values()]
    half = abs(fitted["step_mv"]) / 2
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3), dpi=100)
    left.hist(untrimmed, bins=40, color="tab:gray")
    left.set_xlabel("untrimmed offset (mV)")
    left.set_ylabel("draws")
    right.hist(trimmed, bins=40, color="tab:blue", label=f"model, {len(trimmed):,} draws")
    right.plot([sample["trimmed_mv"] for sample in samples], [-5] * len(samples), "|", color="tab:red",
               markersize=10, label="transistor samples")
    for edge in (-half, half):
        right.axvline(edge, color="black", linestyle=":", linewidth=1)
    right.set_xlabel("trimmed offset (mV)")
    right.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m leirapump.calibration OFFSET_RUNS TRIM_SWEEP_RUNS REPORT.md PLOT.png")
    folder, sweep_folder, report, picture = argv
    try:
        samples = read_samples(folder)
        sweeps = read_sweeps(sweep_folder)
        fitted = fit(samples)
        print(f"took the untrimmed offset (mean {fitted['mean_mv']:.3f} mV, "
              f"sigma {fitted['sigma_mv']:.3f} mV) and the trim step ({fitted['step_mv']:.4f} mV) from {len(samples)} offset runs in {folder}")
        offsets = [(f"draw_{index}", value) for index, value in
                   enumerate(draw(fitted["mean_mv"], fitted["sigma_mv"]), 1)]
        offsets += [(f"sample_{sample['sample']}", sample["untrimmed_mv"]) for sample in samples]
        results = run_model(offsets, fitted["step_mv"], ROOT / "build" / "calibration" / "model")
        model = {label: value for label, value in results.items() if label.startswith("draw_")}
        sample_model = {label: value for label, value in results.items() if label.startswith("sample_")}
        text = markdown(COMMAND, folder, fitted, model, samples, sample_model, sweeps, sweep_folder)
    except (CalibrationError, OSError, subprocess.CalledProcessError) as error:
        print(f"calibration error: {error}", file=sys.stderr)
        return 1
    Path(report).write_text(text)
    plot(picture, fitted, model, samples)
    print(f"wrote {report} and {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
