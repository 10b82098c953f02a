"""Model bench: fits the real-number model at the corner and sets it beside the transistors at full load."""
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from leirapump import measure, post
from leirapump.figures import read as read_figures
from leirapump.raw import read_raw
from leirapump.resume import (DEFAULT_IVCL, LOAD_STOP, ROOT, compile_logic, deck, run_deck, signoff_environment,
                              spice_number, stored_point)
from leirapump.trim_sweep import level_windows, slope

DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = ("rtl/model/leira_pump_model_tb.sv", "rtl/model/leira_pump_model.sv", "rtl/model/error_amp_model.sv",
                 "rtl/cal_logic.sv")

# PUMP
C_FLY = 100e-12       # drawn value; the fit reads each corner's own
WIRE = 2e-12          # route of each output rail, as in leira_pump
T_CYCLE = 500e-9
T_ON = 115e-9
FULL_DDVDH = 100e-6
FULL_VCL = 50e-6
VREF = 1.2
WINDOW = post.RAIL_WINDOW
MODEL_STOP_US = 200.0

# SKIP COMPARATOR AND LATCH
# Design values of charge_control and error_amp, not fitted: the trip moves VCL only in skip
# mode, which full load never reaches, and the latch offset is taken as zero.
SKIP_TRIP_FLOOR = -4e-3
SKIP_TRIP_LOOP = -15e-3
LATCH_OFFSET_MV = 0.0

# AMPLIFIER DECK
PARK = 12e-6          # tap held low, demand at the floor
FLOOR_READ = 2e-6     # VX floor read over the end of the park
SERVO_TIME = 8e-6
LEVEL_TIME = 4e-6
TAP_HIGH = 4e-3
TAP_LOW = -4e-3
CODES = (16, 17)

# STAGE DECK
SEGMENT = 1.5e-6
SEGMENT_READ = 1e-6   # two pump cycles at the end of each segment
DDVDH_STEP = 0.15
VCL_STEP = 0.1
VB_STEP = 0.1
SEGMENTS = ("base", "ddvdh", "vcl", "vb")
STAGE_TOP = {"vci_stage", "vci_drivers", "vcore_stage", "vcore_drivers", "vcore_clock", "c1p", "c1n", "c2p", "c2n"}
STAGE_NODE = re.compile(r"(xclk|xdrv|xstage|xwells)\..+|(s1|p2g|p2v|n2|s3|s4|s5|s6)_[12]|g_\w+_[12]")
IC_LINE = re.compile(r"^\.ic v\(([^)]+)\)\s*=\s*(\S+)", re.I | re.M)
STORED_RAILS = re.compile(r"DDVDH ([-+\d.eE]+) V, VCL ([-+\d.eE]+) V")

RON_NAMES = ("charge_ddvdh_ohm", "transfer_ddvdh_ohm", "charge_vcl_ohm", "transfer_vcl_ohm", "tap_at_target", "tap_gain",
             "divider_ohm", "flying_pf", "output_pf")
QUIET = ("IKR too small",)  # the kit's well diodes, as in every converter run


# READING

def echoed(text, names):
    """The values that a deck echoes as 'name = value', one each, all finite."""
    return read_figures(text, names, source="the deck")


def stored_levels(text):
    """DDVDH and VCL over the end of the stored run, and the node voltages that the fit decks use."""
    rails = STORED_RAILS.search(text)
    if not rails:
        raise ValueError("the stored point records no DDVDH and VCL")
    nodes = {node.lower(): float(value) for node, value in IC_LINE.findall(text)}
    for node in ("xdut.vb", "xdut.out"):
        if node not in nodes:
            raise ValueError(f"the stored point holds no level for {node}")
    return {"ddvdh": float(rails[1]), "vcl": float(rails[2]), "vb": nodes["xdut.vb"], "out": nodes["xdut.out"]}


def stage_ic(text):
    """The stored node voltages of the clock, drivers and stage, named as in benches/model/stage.sp."""
    lines = []
    for node, value in IC_LINE.findall(text):
        if node.lower().startswith("xdut."):
            node = node[5:]
            if node in STAGE_TOP or STAGE_NODE.fullmatch(node):
                lines.append(f".ic v({node}) = {value}")
    if not any(line.startswith(".ic v(xdrv.") for line in lines) or not any(line.startswith(".ic v(c1p)") for line in lines):
        raise ValueError("the stored point holds no driver or plate voltages")
    return "\n".join(lines) + "\n"


# AMPLIFIER

def amp_fit(columns):
    """Offset at code 16 and the step to code 17, from the slope of out at two tap levels at
    each code; the integrator gain of out and of VX; the VX floor; the bias currents."""
    time = post.vector(columns, "time")
    out = post.vector(columns, "out")
    tap = post.vector(columns, "tap")
    vx = [a - b for a, b in zip(post.vector(columns, "vci"), post.vector(columns, "vb"))]
    trim0 = post.vector(columns, "trim0")
    vcore = post.vector(columns, "vcore")
    read = {}
    for start, stop, high in level_windows(time, post.vector(columns, "servo"), post.vector(columns, "level")):
        k = next(k for k, t in enumerate(time) if t >= (start + stop) / 2)
        code = CODES[1] if trim0[k] > vcore[k] / 2 else CODES[0]
        if high in read.setdefault(code, {}):
            raise ValueError(f"code {code} is read twice at one tap level")
        read[code][high] = (measure.mean(time, tap, start, stop), slope(time, out, start, stop), slope(time, vx, start, stop),
                            start, stop)
    if sorted(read) != list(CODES) or any(set(levels) != {True, False} for levels in read.values()):
        raise ValueError(f"the run reads {sorted(read)} codes, not both tap levels at codes {CODES}")
    fit = {}
    gains, vx_gains = [], []
    for code, levels in read.items():
        tap_high, out_high, vx_high = levels[True][:3]
        tap_low, out_low, vx_low = levels[False][:3]
        if tap_high <= tap_low or out_high <= out_low:
            raise ValueError(f"out does not rise with the tap at code {code}")
        gain = (out_high - out_low) / (tap_high - tap_low)
        fit[code] = tap_high - out_high / gain
        gains.append(gain)
        vx_gains.append((vx_high - vx_low) / (tap_high - tap_low))
    start = read[CODES[0]][True][3]
    stop = read[CODES[0]][False][4]
    if start > stop:
        start, stop = read[CODES[0]][False][3], read[CODES[0]][True][4]
    bias = {name: measure.mean(time, post.branch(columns, source), start, stop)
            for name, source in (("amp_vci", "vsense_amp"), ("control_vci", "vsense_control"),
                                 ("amp_vcore", "vsense_amp_core"), ("control_vcore", "vsense_control_core"))}
    return {
        "offset_mv": 1e3 * fit[CODES[0]],
        "step_mv": 1e3 * (fit[CODES[1]] - fit[CODES[0]]),
        "gm_over_c_per_us": 1e-6 * sum(gains) / len(gains),
        "integrator_gain_per_us": 1e-6 * sum(vx_gains) / len(vx_gains),
        "vx_min_v": measure.mean(time, vx, PARK - FLOOR_READ, PARK),
        "i_bias_vci_ua": 1e6 * (bias["amp_vci"] + bias["control_vci"]),
        "i_bias_vcore_ua": 1e6 * (bias["amp_vcore"] + bias["control_vcore"]),
    }


# STAGE

def ideal_rails(resistance, vci, ddvdh, vcl, vx, c_fly=C_FLY):
    """DDVDH current, VCL current (drawn out of VCL) and stage VCI current of the periodic steady
    state with every rail held, each capacitor running the four quarters once a cycle. The VCI
    current counts S1 in the VCL charge with its sign, as a held VB sees it."""
    settle = {path: math.exp(-T_ON / (ohm * c_fly)) for path, ohm in resistance.items()}
    plate = vci
    for _ in range(200):
        charged = vci + (plate - vci) * settle["charge_ddvdh"]
        transferred = (ddvdh - vci) + (charged - (ddvdh - vci)) * settle["transfer_ddvdh"]
        regulated = vx + (transferred - vx) * settle["charge_vcl"]
        last, plate = plate, -vcl + (regulated + vcl) * settle["transfer_vcl"]
        if abs(plate - last) < 1e-12:
            break
    else:
        raise ValueError("the plate voltages do not converge")
    per_cycle = 2 * c_fly / T_CYCLE
    return {
        "ddvdh": per_cycle * (charged - transferred),
        "vcl": per_cycle * (regulated - plate),
        "stage": per_cycle * ((charged - plate) + (charged - transferred) + (regulated - transferred)),
    }


def scale_for(target, value_at, low=0.05, high=20.0):
    """The scale in [low, high] at which value_at(scale) equals target; value_at must fall as
    the scale rises."""
    if not value_at(low) >= target >= value_at(high):
        raise ValueError(f"no scale between {low} and {high} gives {target:.4g}")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if value_at(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def stage_currents(columns):
    """Mean currents of the held rails and supplies over the end of each segment."""
    time = post.vector(columns, "time")
    sources = {"ddvdh": ("vddvdh", 1), "vcl": ("vvcl", -1), "stage": ("vsense_stage", 1), "drivers": ("vsense_drivers", 1),
               "stage_core": ("vsense_stage_core", 1), "drivers_core": ("vsense_drivers_core", 1), "clock": ("vsense_clock", 1)}
    if time[-1] < len(SEGMENTS) * SEGMENT * (1 - 1e-6):
        raise ValueError(f"the stage run ends at {time[-1]:.3g} s, before its last segment")
    read = {}
    for k, segment in enumerate(SEGMENTS):
        stop = (k + 1) * SEGMENT
        read[segment] = {name: sign * measure.mean(time, post.branch(columns, source), stop - SEGMENT_READ, stop)
                         for name, (source, sign) in sources.items()}
    return read


def stage_fit(ron, levels, read, vci):
    """Path resistances scaled so that the held-rail steady state has the measured output
    conductance to each rail, the currents that the scaled paths still miss at the full-load
    levels as losses, and the stage's own VCI current beyond its packets."""
    ddvdh, vcl, vx = levels["ddvdh"], levels["vcl"], vci - levels["vb"]
    base = dict(ron)
    c_fly = ron["c_fly"]

    def rails(paths, ddvdh, vcl, vx):
        return ideal_rails(paths, vci, ddvdh, vcl, vx, c_fly)

    def scaled(ddvdh_scale, vcl_scale):
        return {"charge_ddvdh": base["charge_ddvdh"] * ddvdh_scale, "transfer_ddvdh": base["transfer_ddvdh"] * ddvdh_scale,
                "charge_vcl": base["charge_vcl"] * vcl_scale, "transfer_vcl": base["transfer_vcl"] * vcl_scale}

    ddvdh_conductance = (read["ddvdh"]["ddvdh"] - read["base"]["ddvdh"]) / DDVDH_STEP
    vcl_conductance = (read["vcl"]["vcl"] - read["base"]["vcl"]) / VCL_STEP
    if ddvdh_conductance <= 0 or vcl_conductance <= 0:
        raise ValueError("a rail's current does not fall as the rail approaches its open-circuit level")

    def ddvdh_slope(scale):
        paths = scaled(scale, 1.0)
        return (rails(paths, ddvdh - DDVDH_STEP, vcl, vx)["ddvdh"] - rails(paths, ddvdh, vcl, vx)["ddvdh"]) / DDVDH_STEP

    def vcl_slope(scale):
        paths = scaled(ddvdh_scale, scale)
        return (rails(paths, ddvdh, vcl + VCL_STEP, vx)["vcl"] - rails(paths, ddvdh, vcl, vx)["vcl"]) / VCL_STEP

    ddvdh_scale = scale_for(ddvdh_conductance, ddvdh_slope)
    vcl_scale = scale_for(vcl_conductance, vcl_slope)
    paths = scaled(ddvdh_scale, vcl_scale)
    model = rails(paths, ddvdh, vcl, vx)
    stepped = rails(paths, ddvdh, vcl, vx + VB_STEP)
    return {
        **{f"r_{path}_ohm": ohm for path, ohm in paths.items()},
        "ddvdh_scale": ddvdh_scale,
        "vcl_scale": vcl_scale,
        "i_ddvdh_loss_ua": 1e6 * (model["ddvdh"] - read["base"]["ddvdh"]),
        "i_vcl_loss_ua": 1e6 * (model["vcl"] - read["base"]["vcl"]),
        "i_stage_vci_ua": 1e6 * (read["base"]["stage"] - model["stage"]),
        "i_drive_vci_ua": 1e6 * read["base"]["drivers"],
        "i_drive_vcore_ua": 1e6 * (read["base"]["clock"] + read["base"]["drivers_core"] + read["base"]["stage_core"]),
        "vx_conductance_us": 1e6 * (read["vb"]["vcl"] - read["base"]["vcl"]) / VB_STEP,
        "model_vx_conductance_us": 1e6 * (stepped["vcl"] - model["vcl"]) / VB_STEP,
    }


# MODEL

def model_plusargs(values):
    return [f"+{name}={value:.9g}" for name, value in values.items()]


def compile_model(folder, defines=()):
    image = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), *(str(ROOT / source) for source in MODEL_SOURCES)],
                   check=True)
    return image


def run_model(folder, values, trace_from_us, extra=(), defines=(), image=None, name="model"):
    """Run the model with the given values, compiled first unless an image is given, and return
    the path of its trace."""
    image = image or compile_model(folder, defines)
    trace = folder / f"{name}_trace.csv"
    done = subprocess.run(["vvp", "-n", str(image), *model_plusargs(values), f"+trace={trace}",
                           f"+trace_from_us={trace_from_us}", *extra], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise ValueError(f"the model run failed: {(done.stdout + done.stderr).strip()}")
    return trace


def trace_figures(path, vci, vcore, window_us=1e6 * WINDOW):
    """Means over the last window of the model's trace, one row a quarter, and its final state."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no quarter")
    try:
        table = [{key: float(value) for key, value in row.items()} for row in rows]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path} holds a value that is not a number: {error}") from None
    end = table[-1]["time_us"]
    window = [row for row in table if row["time_us"] > end - window_us + 1e-6]
    if len(window) >= len(table) or len(window) < 2:
        raise ValueError(f"the trace is shorter than the {window_us:g} us window")

    def mean(key):
        return sum(row[key] for row in window) / len(window)

    p_in = sum(vci * row["ivci_ua"] + vcore * row["ivcore_ua"] for row in window) / len(window)
    cycle = round(1e6 * T_CYCLE / (window[1]["time_us"] - window[0]["time_us"]))
    cycles = [sum(row["vcl_v"] for row in window[k:k + cycle]) / cycle for k in range(0, len(window) - cycle + 1, cycle)]
    if table[-1]["ready"] != 1:
        raise ValueError("the model's logic is not ready at the end of the run")
    return {
        "ddvdh_v": mean("ddvdh_v"),
        "vcl_v": mean("vcl_v"),
        "vx_v": mean("vx_v"),
        "ivci_ua": mean("ivci_ua"),
        "ivcore_ua": mean("ivcore_ua"),
        "efficiency_pct": 100 * mean("pout_uw") / p_in,
        "vcl_drift_mv": 1e3 * (cycles[-1] - cycles[0]),
        "vcl_packets": window[-1]["vcl_packets"] - table[len(table) - len(window) - 1]["vcl_packets"],
        "trim_code": int(table[-1]["trim"]),
    }


def model_values(vci, vcore, stage, amp, ron, load_ddvdh=FULL_DDVDH, load_vcl=FULL_VCL):
    return {
        "vci": vci, "vcore": vcore, "vref": VREF, "i_ddvdh_load": load_ddvdh,
        "r_vcl_load": 2.4 / max(load_vcl, 1e-12),
        "c_fly": ron["c_fly"], "c_ddvdh": ron["c_output"] + WIRE, "c_vcl": ron["c_output"] + WIRE,
        "r_charge_ddvdh": stage["r_charge_ddvdh_ohm"], "r_transfer_ddvdh": stage["r_transfer_ddvdh_ohm"],
        "r_charge_vcl": stage["r_charge_vcl_ohm"], "r_transfer_vcl": stage["r_transfer_vcl_ohm"],
        "i_ddvdh_loss": 1e-6 * stage["i_ddvdh_loss_ua"], "i_vcl_loss": 1e-6 * stage["i_vcl_loss_ua"],
        "i_stage_vci": 1e-6 * stage["i_stage_vci_ua"], "i_drive_vci": 1e-6 * stage["i_drive_vci_ua"],
        "i_drive_vcore": 1e-6 * stage["i_drive_vcore_ua"],
        "offset_mv": amp["offset_mv"], "step_mv": amp["step_mv"], "latch_offset_mv": LATCH_OFFSET_MV,
        "integrator_gain": 1e6 * amp["integrator_gain_per_us"], "vx_min": amp["vx_min_v"],
        "tap_gain": ron["tap_gain"], "vcl_zero": ron["vcl_zero_v"], "r_divider": ron["divider_ohm"],
        "skip_trip_floor": SKIP_TRIP_FLOOR, "skip_trip_loop": SKIP_TRIP_LOOP,
        "i_bias_vci": 1e-6 * amp["i_bias_vci_ua"], "i_bias_vcore": 1e-6 * amp["i_bias_vcore_ua"],
        "stop_us": MODEL_STOP_US,
    }


# BLOCK RUNS

def block_deck(name, header, netlist, params):
    body = (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    return "\n".join(lines) + "\n" + rest


def simulate(folder, name, env, params):
    (folder / f"{name}.sp").write_text(block_deck(name, env["header"], env["netlist"], params))
    run_deck(folder, f"{name}.sp", f"{name}.log", quiet=QUIET)
    return (folder / f"{name}.log").read_text()


def read_run(folder, name):
    raw = folder / f"{name}.raw"
    if not raw.is_file():
        raise ValueError(f"{raw} is missing: the deck did not write it")
    return read_raw(raw)


def ron_fit(figures):
    if figures["tap_gain"] <= 0:
        raise ValueError("the divider tap does not follow VCL")
    return {
        "charge_ddvdh": figures["charge_ddvdh_ohm"], "transfer_ddvdh": figures["transfer_ddvdh_ohm"],
        "charge_vcl": figures["charge_vcl_ohm"], "transfer_vcl": figures["transfer_vcl_ohm"],
        "tap_gain": figures["tap_gain"], "vcl_zero_v": -2.4 - figures["tap_at_target"] / figures["tap_gain"],
        "divider_ohm": figures["divider_ohm"],
        "c_fly": 1e-12 * figures["flying_pf"], "c_output": 1e-12 * figures["output_pf"],
    }


def fit_corner(env, folder):
    """Run the block decks at the corner and fit the model from them. Returns the model's values at
    full load, the fitted and measured figures, and the stored point."""
    vci, vcore = spice_number(env["vdd"]), spice_number(env["vcore"])
    op_file, stored_code = stored_point(env, DEFAULT_IVCL)
    stored = op_file.read_text()
    levels = stored_levels(stored)

    # SWITCH PATHS AND DIVIDER
    figures = echoed(simulate(folder, "ron", env, {"ddvdh_level": levels["ddvdh"], "vb_level": levels["vb"]}), RON_NAMES)
    ron = ron_fit(figures)

    # AMPLIFIER
    simulate(folder, "amp", env, {"out_level": levels["out"], "t_park": PARK, "servo_time": SERVO_TIME,
                                  "level_time": LEVEL_TIME, "tap_high": TAP_HIGH, "tap_low": TAP_LOW})
    amp = amp_fit(read_run(folder, "amp"))

    # STAGE
    (folder / "stage.ic").write_text(stage_ic(stored))
    simulate(folder, "stage", env, {"ddvdh_level": levels["ddvdh"], "vcl_level": levels["vcl"], "vb_level": levels["vb"],
                                    "t_segment": SEGMENT, "ddvdh_step": DDVDH_STEP, "vcl_step": VCL_STEP,
                                    "vb_step": VB_STEP})
    read = stage_currents(read_run(folder, "stage"))
    stage = stage_fit(ron, levels, read, vci)

    fits = {
        **{f"ron_{name}": value for name, value in figures.items()},
        **{f"fit_{name}": value for name, value in amp.items()},
        **{f"fit_{name}": value for name, value in stage.items()},
        "fit_tap_gain": ron["tap_gain"],
        "fit_vcl_zero_v": ron["vcl_zero_v"],
        "fit_divider_mohm": 1e-6 * ron["divider_ohm"],
    }
    for segment, currents in read.items():
        fits.update({f"stage_{segment}_{name}_ua": 1e6 * value for name, value in currents.items()})
    return model_values(vci, vcore, stage, amp, ron), fits, op_file, stored_code


def print_figures(results):
    for name, value in results.items():
        if not math.isfinite(value):
            raise SystemExit(f"{name} is {value}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit("usage: python3 -m leirapump.model")
    env = signoff_environment()
    folder = Path(env["dir"])
    try:
        values, fits, op_file, stored_code = fit_corner(env, folder)

        # MODEL AT FULL LOAD
        trace = run_model(folder, values, MODEL_STOP_US - 1e6 * WINDOW - 1)
        model = trace_figures(trace, values["vci"], values["vcore"])

        # TRANSISTORS AT FULL LOAD
        compile_logic(stored_code, folder)
        ivcl_given = os.environ.get("SIGNOFF_IVCL") is not None
        (folder / "resume.sp").write_text(deck("load", env["header"], env["netlist"], op_file, ivcl_given, LOAD_STOP))
        run_deck(folder, "resume.sp", "resume.log", quiet=QUIET)
        columns = read_run(folder, "load")
        transistor, _ = post.load(columns, folder)
        time = post.vector(columns, "time")
        transistor_ddvdh = measure.mean(time, post.vector(columns, "ddvdh"), time[-1] - WINDOW, time[-1])
    except (ValueError, KeyError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"model bench failed: {error}") from None

    results = {
        "vcl_error_mv": 1e3 * abs(model["vcl_v"] - transistor["vcl_mean_v"]),
        "model_vcl_v": model["vcl_v"],
        "transistor_vcl_v": transistor["vcl_mean_v"],
        "model_ddvdh_v": model["ddvdh_v"],
        "transistor_ddvdh_v": transistor_ddvdh,
        "model_ivci_ua": model["ivci_ua"],
        "transistor_ivci_ua": transistor["ivci_ua"],
        "model_ivcore_ua": model["ivcore_ua"],
        "transistor_ivcore_ua": transistor["ivcore_ua"],
        "model_efficiency_pct": model["efficiency_pct"],
        "transistor_efficiency_pct": transistor["efficiency_pct"],
        "model_trim_code": model["trim_code"],
        "stored_trim_code": stored_code,
        "model_vx_v": model["vx_v"],
        "transistor_vx_end_v": transistor["vx_end_min_v"],
        "model_vcl_drift_mv": model["vcl_drift_mv"],
        "transistor_vcl_drift_mv": transistor["vcl_drift_mv"],
        "model_vcl_packets": model["vcl_packets"],
        "transistor_vcl_packets": transistor["vcl_packets"],
        **fits,
    }
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
