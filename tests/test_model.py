import math
import shutil

import pytest

from leirapump import model, model_sweep

VCI = 3.0
VCORE = 1.8
STEP = 20e-9
RON = {"charge_ddvdh": 160.0, "transfer_ddvdh": 380.0, "charge_vcl": 150.0, "transfer_vcl": 560.0}
C_FLY = 110e-12  # a corner's own, off the drawn value

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus is not installed")


# DECK OUTPUT

def test_echoed_values():
    text = "Doing analysis\ncharge_ddvdh_ohm = 165.78\ntap_gain = 0.333333\nother = 1\n"
    assert model.echoed(text, ("charge_ddvdh_ohm", "tap_gain")) == {"charge_ddvdh_ohm": 165.78, "tap_gain": 0.333333}


@pytest.mark.parametrize("text", ["tap_gain = 0.33\n", "charge_ddvdh_ohm = abc\ntap_gain = 0.33\n",
                                  "charge_ddvdh_ohm = nan\ntap_gain = 0.33\n",
                                  "charge_ddvdh_ohm = 1\ncharge_ddvdh_ohm = 2\ntap_gain = 0.33\n"])
def test_echoed_missing_or_garbled(text):
    with pytest.raises(ValueError):
        model.echoed(text, ("charge_ddvdh_ohm", "tap_gain"))


STORED = """* corner tt, VCI 3.0 V, VCL load 50uA, DDVDH load 100 uA: DDVDH 5.6866 V, VCL -2.4002 V over the last 2 us
.ic v(ddvdh) = 5.70105
.ic v(xdut.vb) = 0.414953
.ic v(xdut.out) = 0.895832
.ic v(xdut.c1p) = 0.0098
.ic v(xdut.g_s4_1) = 6.1
.ic v(xdut.s5_2) = 1.8
.ic v(xdut.xdrv.xn1_1.node) = 5.9
.ic v(xdut.xamp.first) = 0.85
.ic v(xdut.tap) = 0
"""


def test_stored_levels():
    assert model.stored_levels(STORED) == {"ddvdh": 5.6866, "vcl": -2.4002, "vb": 0.414953, "out": 0.895832}


@pytest.mark.parametrize("cut", ["DDVDH 5.6866 V, VCL -2.4002 V", ".ic v(xdut.out) = 0.895832"])
def test_stored_levels_missing(cut):
    with pytest.raises(ValueError):
        model.stored_levels(STORED.replace(cut, ""))


def test_stage_ic_keeps_the_stage_nodes_only():
    lines = model.stage_ic(STORED).splitlines()
    assert lines == [".ic v(c1p) = 0.0098", ".ic v(g_s4_1) = 6.1", ".ic v(s5_2) = 1.8", ".ic v(xdrv.xn1_1.node) = 5.9"]


def test_stage_ic_without_drivers_fails():
    with pytest.raises(ValueError):
        model.stage_ic(STORED.replace("xdut.xdrv.", "xdut.xamp."))


def ron_figures(**change):
    figures = {"charge_ddvdh_ohm": 166.0, "transfer_ddvdh_ohm": 383.0, "charge_vcl_ohm": 158.0, "transfer_vcl_ohm": 563.0,
               "tap_at_target": 1e-3, "tap_gain": 1 / 3, "divider_ohm": 3.86e6, "flying_pf": 112.0, "output_pf": 335.0}
    figures.update(change)
    return figures


def test_ron_fit_known_answer():
    # a tap 1 mV high at -2.40 V puts the zero 3 mV lower
    ron = model.ron_fit(ron_figures())
    assert ron["vcl_zero_v"] == pytest.approx(-2.403, abs=1e-9)
    assert ron["c_fly"] == pytest.approx(112e-12)
    assert ron["c_output"] == pytest.approx(335e-12)
    assert ron["transfer_vcl"] == 563.0


def test_ron_fit_inverted_divider_fails():
    with pytest.raises(ValueError):
        model.ron_fit(ron_figures(tap_gain=-1 / 3))


# AMPLIFIER FIT

def amp_columns(offset16_mv=0.3, step_mv=-1.5, gain=0.35e6, vx_gain=1.3, floor=2.52, swap_levels=False):
    """The amplifier deck as it runs: tap low while parked, a servo that holds out, then the two
    tap levels at code 16 and again at code 17, with out integrating the tap less the offset."""
    period = model.SERVO_TIME + 2 * model.LEVEL_TIME
    stop = model.PARK + 2 * period
    high, low = (model.TAP_LOW, model.TAP_HIGH) if swap_levels else (model.TAP_HIGH, model.TAP_LOW)
    names = ("time", "v(out)", "v(tap)", "v(vci)", "v(vb)", "v(trim0)", "v(vcore)", "v(servo)", "v(level)",
             "i(vsense_amp)", "i(vsense_control)", "i(vsense_amp_core)", "i(vsense_control_core)")
    columns = {name: [] for name in names}
    out = 0.05
    for k in range(int(stop / STEP) + 1):
        t = k * STEP
        code = 17 if t >= model.PARK + period else 16
        phase = (t - model.PARK) % period if t >= model.PARK else 0.0
        servo = 1.0 if t < model.PARK or phase < model.SERVO_TIME else 0.0
        level = high if phase < model.SERVO_TIME + model.LEVEL_TIME else low
        tap = -0.3 if t < model.PARK else (0.0 if servo else level)
        offset = 1e-3 * (offset16_mv + (code - 16) * step_mv)
        if servo and t >= model.PARK:
            out = 0.9
        elif t >= model.PARK:
            out += gain * (tap - offset) * STEP
        # the deck's tap leaves its park level over 10 ns after PARK
        vx = floor if t <= model.PARK else floor + 0.05 + vx_gain * (out - 0.9)
        row = (t, out, tap, VCI, VCI - vx, VCORE if code == 17 else 0.0, VCORE, servo, level, 8e-6, 28e-6, 1e-9, 2e-9)
        for name, value in zip(names, row):
            columns[name].append(value)
    return columns


def test_amp_fit_known_answer():
    fit = model.amp_fit(amp_columns())
    assert fit["offset_mv"] == pytest.approx(0.3, abs=0.01)
    assert fit["step_mv"] == pytest.approx(-1.5, abs=0.01)
    assert fit["gm_over_c_per_us"] == pytest.approx(0.35, rel=0.01)
    assert fit["integrator_gain_per_us"] == pytest.approx(0.35 * 1.3, rel=0.01)
    assert fit["vx_min_v"] == pytest.approx(2.52, abs=1e-6)
    assert fit["i_bias_vci_ua"] == pytest.approx(36.0, rel=1e-6)
    assert fit["i_bias_vcore_ua"] == pytest.approx(0.003, rel=1e-6)


def test_amp_fit_sign_of_offset_and_step():
    fit = model.amp_fit(amp_columns(offset16_mv=-0.6, step_mv=1.4))
    assert fit["offset_mv"] == pytest.approx(-0.6, abs=0.01)
    assert fit["step_mv"] == pytest.approx(1.4, abs=0.01)


def test_amp_fit_with_the_tap_levels_swapped():
    # the low level first: each window is still read at its own tap
    fit = model.amp_fit(amp_columns(swap_levels=True))
    assert fit["offset_mv"] == pytest.approx(0.3, abs=0.01)
    assert fit["step_mv"] == pytest.approx(-1.5, abs=0.01)


def test_amp_fit_inverted_amplifier_fails():
    with pytest.raises(ValueError):
        model.amp_fit(amp_columns(gain=-0.35e6))


def test_amp_fit_without_the_second_code_fails():
    columns = amp_columns()
    columns["v(trim0)"] = [0.0] * len(columns["time"])
    with pytest.raises(ValueError):
        model.amp_fit(columns)


def test_amp_fit_missing_vector_fails():
    columns = amp_columns()
    del columns["v(vb)"]
    with pytest.raises(KeyError):
        model.amp_fit(columns)


# STAGE FIT

def test_ideal_rails_settled_limit():
    # switches far faster than the on-time: every plate reaches its target
    fast = {path: 1e-3 for path in RON}
    rails = model.ideal_rails(fast, VCI, 5.7, -2.4, 2.6, C_FLY)
    per_cycle = 2 * C_FLY / model.T_CYCLE
    assert rails["ddvdh"] == pytest.approx(per_cycle * (2 * VCI - 5.7), rel=1e-9)
    assert rails["vcl"] == pytest.approx(per_cycle * (2.6 - 2.4), rel=1e-9)
    assert rails["stage"] == pytest.approx(per_cycle * ((VCI - 2.4) + (2 * VCI - 5.7) + (2.6 - 5.7 + VCI)), rel=1e-9)


def test_ideal_rails_doubler_limit_matches_eq4():
    # VCL paths that never settle leave the doubler alone, which is eq. (4) with the on-time
    ohm = 500.0
    paths = {"charge_ddvdh": ohm, "transfer_ddvdh": ohm, "charge_vcl": 1e12, "transfer_vcl": 1e12}
    ddvdh = 5.6
    current = model.ideal_rails(paths, VCI, ddvdh, -2.4, 2.6)["ddvdh"]
    settle = math.exp(-model.T_ON / (ohm * model.C_FLY))
    expected = (2 * VCI - ddvdh) * 2 * model.C_FLY / model.T_CYCLE * (1 - settle) / (1 + settle)
    assert current == pytest.approx(expected, rel=1e-6)


def test_scale_for_known_root():
    assert model.scale_for(2.0, lambda scale: 10.0 / scale) == pytest.approx(5.0, rel=1e-9)


def test_scale_for_out_of_range_fails():
    with pytest.raises(ValueError):
        model.scale_for(1000.0, lambda scale: 10.0 / scale)


LEVELS = {"ddvdh": 5.69, "vcl": -2.40, "vb": 0.41, "out": 0.9}


def stage_read(scale_ddvdh=1.3, scale_vcl=0.8, ddvdh_loss=12e-6, vcl_loss=-9e-6, overhead=20e-6):
    """The stage deck's four segments made from the held-rail steady state of known paths."""
    paths = {"charge_ddvdh": RON["charge_ddvdh"] * scale_ddvdh, "transfer_ddvdh": RON["transfer_ddvdh"] * scale_ddvdh,
             "charge_vcl": RON["charge_vcl"] * scale_vcl, "transfer_vcl": RON["transfer_vcl"] * scale_vcl}
    vx = VCI - LEVELS["vb"]
    cases = {"base": (LEVELS["ddvdh"], LEVELS["vcl"], vx), "ddvdh": (LEVELS["ddvdh"] - model.DDVDH_STEP, LEVELS["vcl"], vx),
             "vcl": (LEVELS["ddvdh"], LEVELS["vcl"] + model.VCL_STEP, vx), "vb": (LEVELS["ddvdh"], LEVELS["vcl"], vx + model.VB_STEP)}
    read = {}
    for segment, (ddvdh, vcl, level) in cases.items():
        rails = model.ideal_rails(paths, VCI, ddvdh, vcl, level, C_FLY)
        read[segment] = {"ddvdh": rails["ddvdh"] - ddvdh_loss, "vcl": rails["vcl"] - vcl_loss, "stage": rails["stage"] + overhead,
                         "drivers": 66e-6, "stage_core": 0.0, "drivers_core": 1.7e-6, "clock": 10.8e-6}
    return read


def test_stage_fit_recovers_known_paths():
    fit = model.stage_fit(dict(RON, c_fly=C_FLY), LEVELS, stage_read(), VCI)
    assert fit["ddvdh_scale"] == pytest.approx(1.3, rel=1e-3)
    assert fit["vcl_scale"] == pytest.approx(0.8, rel=1e-3)
    assert fit["r_transfer_ddvdh_ohm"] == pytest.approx(380.0 * 1.3, rel=1e-3)
    assert fit["i_ddvdh_loss_ua"] == pytest.approx(12.0, abs=0.05)
    assert fit["i_vcl_loss_ua"] == pytest.approx(-9.0, abs=0.05)
    assert fit["i_stage_vci_ua"] == pytest.approx(20.0, abs=0.05)
    assert fit["i_drive_vci_ua"] == pytest.approx(66.0)
    assert fit["i_drive_vcore_ua"] == pytest.approx(12.5)
    assert fit["vx_conductance_us"] == pytest.approx(fit["model_vx_conductance_us"], rel=1e-3)


def test_stage_fit_scales_in_both_orders():
    fit = model.stage_fit(dict(RON, c_fly=C_FLY), LEVELS, stage_read(scale_ddvdh=0.7, scale_vcl=1.6), VCI)
    assert fit["ddvdh_scale"] == pytest.approx(0.7, rel=1e-3)
    assert fit["vcl_scale"] == pytest.approx(1.6, rel=1e-3)


def test_stage_fit_rail_current_of_wrong_sign_fails():
    read = stage_read()
    read["ddvdh"]["ddvdh"], read["base"]["ddvdh"] = read["base"]["ddvdh"], read["ddvdh"]["ddvdh"]
    with pytest.raises(ValueError):
        model.stage_fit(dict(RON, c_fly=C_FLY), LEVELS, read, VCI)


def stage_columns(currents):
    stop = len(model.SEGMENTS) * model.SEGMENT
    columns = {"time": [], **{f"i({source})": [] for source in ("vddvdh", "vvcl", "vsense_stage", "vsense_drivers",
                                                               "vsense_stage_core", "vsense_drivers_core", "vsense_clock")}}
    for k in range(int(stop / STEP) + 1):
        t = k * STEP
        # each step of the deck starts at the end of its segment
        segment = min(max(math.ceil(t / model.SEGMENT) - 1, 0), len(model.SEGMENTS) - 1)
        columns["time"].append(t)
        for name in columns:
            if name != "time":
                columns[name].append(currents[segment] if name in ("i(vddvdh)", "i(vvcl)") else 1e-6)
    return columns


def test_stage_currents_by_segment():
    read = model.stage_currents(stage_columns([100e-6, 160e-6, -84e-6, 50e-6]))
    assert read["base"]["ddvdh"] == pytest.approx(100e-6)
    assert read["ddvdh"]["ddvdh"] == pytest.approx(160e-6)
    # VCL's source current is negative while the stage draws from VCL
    assert read["vcl"]["vcl"] == pytest.approx(84e-6)
    assert read["vb"]["stage"] == pytest.approx(1e-6)


def test_stage_currents_short_run_fails():
    columns = stage_columns([1e-6] * 4)
    cut = len(columns["time"]) // 2
    with pytest.raises(ValueError):
        model.stage_currents({name: values[:cut] for name, values in columns.items()})


# MODEL TRACE

HEADER = "time_us,ddvdh_v,vcl_v,vx_v,ivci_ua,ivcore_ua,pout_uw,vcl_packets,trim,ready\n"


def write_trace(path, rows=200, ready=1, vcl=lambda k: -2.40 + (0.01 if k % 2 else -0.01)):
    lines = [HEADER]
    for k in range(rows):
        lines.append(f"{0.125 * (k + 1):.4f},5.7,{vcl(k):.6f},2.6,400,12,690,{k // 2},17,{ready}\n")
    path.write_text("".join(lines))
    return path


def test_trace_figures_known_means(tmp_path):
    figures = model.trace_figures(write_trace(tmp_path / "trace.csv"), VCI, VCORE)
    assert figures["vcl_v"] == pytest.approx(-2.40, abs=1e-9)
    assert figures["ddvdh_v"] == pytest.approx(5.7)
    assert figures["efficiency_pct"] == pytest.approx(100 * 690 / (VCI * 400 + VCORE * 12))
    assert figures["trim_code"] == 17
    assert figures["vcl_drift_mv"] == pytest.approx(0.0, abs=1e-9)
    # one packet every second quarter: 40 in the last 80 quarters
    assert figures["vcl_packets"] == 40


def test_trace_figures_window_is_the_end(tmp_path):
    # VCL steps 20 mV at 20 us; the last 10 us see only the new level
    trace = write_trace(tmp_path / "trace.csv", rows=240, vcl=lambda k: -2.38 if k >= 160 else -2.40)
    assert model.trace_figures(trace, VCI, VCORE)["vcl_v"] == pytest.approx(-2.38, abs=1e-9)


@pytest.mark.parametrize("damage", ["short", "not_ready", "garbled"])
def test_trace_figures_bad_trace_fails(tmp_path, damage):
    path = write_trace(tmp_path / "trace.csv", rows=40 if damage == "short" else 200, ready=0 if damage == "not_ready" else 1)
    if damage == "garbled":
        path.write_text(path.read_text().replace("5.7,", "5.7x,", 1))
    with pytest.raises(ValueError):
        model.trace_figures(path, VCI, VCORE)


# MODEL IN ICARUS

def doubler_values(ohm=500.0, load=100e-6):
    ron = {"tap_gain": 1 / 3, "vcl_zero_v": -2.4, "divider_ohm": 3.6e6, "c_fly": 100e-12, "c_output": 300e-12}
    stage = {"r_charge_ddvdh_ohm": ohm, "r_transfer_ddvdh_ohm": ohm, "r_charge_vcl_ohm": 150.0, "r_transfer_vcl_ohm": 560.0,
             "i_ddvdh_loss_ua": 0.0, "i_vcl_loss_ua": 0.0, "i_stage_vci_ua": 0.0, "i_drive_vci_ua": 0.0, "i_drive_vcore_ua": 0.0}
    amp = {"offset_mv": 2.0, "step_mv": -1.5, "integrator_gain_per_us": 0.45, "vx_min_v": 2.52, "i_bias_vci_ua": 0.0,
           "i_bias_vcore_ua": 0.0}
    values = model.model_values(VCI, VCORE, stage, amp, ron, load_ddvdh=load)
    return values


@needs_icarus
@pytest.mark.parametrize("ohm", [300.0, 800.0])
def test_model_doubler_matches_eq4(tmp_path, ohm):
    # VCL held off: each capacitor only charges and transfers, as in the paper's eq. (4)
    values = doubler_values(ohm)
    values["stop_us"] = 1500.0
    values["c_ddvdh"] = 30e-9
    trace = model.run_model(tmp_path, values, 1400.0, extra=["+vcl_hold=1"])
    ddvdh = model.trace_figures(trace, VCI, VCORE)["ddvdh_v"]
    settle = math.exp(-model.T_ON / (ohm * model.C_FLY))
    frequency = 1 / model.T_CYCLE
    expected = 2 * VCI - 100e-6 / (2 * frequency * model.C_FLY) * (1 + settle) / (1 - settle)
    assert ddvdh == pytest.approx(expected, abs=3e-3)


@needs_icarus
def test_model_regulates_to_its_trimmed_residual(tmp_path):
    # offset 2.0 mV, step -1.5 mV: the search ends at code 17 with 0.5 mV left, VCL 1.5 mV high
    values = doubler_values()
    trace = model.run_model(tmp_path, values, model.MODEL_STOP_US - 11)
    figures = model.trace_figures(trace, VCI, VCORE)
    assert figures["trim_code"] == 17
    assert figures["vcl_v"] == pytest.approx(-2.4 + 3 * 0.5e-3, abs=0.3e-3)


@needs_icarus
def test_model_missing_value_fails(tmp_path):
    values = doubler_values()
    del values["vx_min"]
    with pytest.raises(ValueError):
        model.run_model(tmp_path, values, 0.0)


# LOAD SWEEP

def sweep_rows(corner="tt", vcl=lambda dd, cl: -2.40 + 1e-4 * cl, efficiency=lambda dd, cl: 0.3 * dd + 0.2 * cl):
    return [{"corner": corner, "vci_v": VCI, "ddvdh_load_ua": float(dd), "vcl_load_ua": float(cl), "ddvdh_v": 5.7 - 1e-3 * dd,
             "vcl_v": vcl(dd, cl), "vx_v": 2.6, "ivci_ua": 400.0, "ivcore_ua": 12.0, "efficiency_pct": efficiency(dd, cl),
             "vcl_packets": 40.0}
            for dd in model_sweep.DDVDH_LOADS_UA for cl in model_sweep.VCL_LOADS_UA]


def test_sweep_csv_round_trip(tmp_path):
    model_sweep.write_csv(tmp_path / "sweep.csv", sweep_rows())
    assert model_sweep.read_csv(tmp_path / "sweep.csv") == sweep_rows()


@pytest.mark.parametrize("damage", ["garbled", "missing_pair", "twice"])
def test_sweep_csv_damaged_fails(tmp_path, damage):
    rows = sweep_rows()
    if damage == "missing_pair":
        rows = rows[:-1]
    if damage == "twice":
        rows = rows + rows[:1]
    model_sweep.write_csv(tmp_path / "sweep.csv", rows)
    if damage == "garbled":
        text = (tmp_path / "sweep.csv").read_text()
        (tmp_path / "sweep.csv").write_text(text.replace("5.7,", "5.7V,", 1))
    with pytest.raises(ValueError):
        model_sweep.read_csv(tmp_path / "sweep.csv")


@pytest.mark.parametrize("sign", [1, -1])
def test_sweep_worst_vcl_either_side(sign):
    # the farthest VCL from target within 50 uA, above or below it; 75 and 100 uA are outside
    found = model_sweep.figures(sweep_rows(vcl=lambda dd, cl: -2.40 + sign * (0.02 if (dd, cl) == (25, 50) else 0.001)
                                           + (0.5 if cl > 50 else 0.0)))
    assert found["vcl_worst_v"] == pytest.approx(-2.40 + sign * 0.02)
    assert found["efficiency_full_pct"] == pytest.approx(0.3 * 100 + 0.2 * 50)
    assert found["efficiency_best_pct"] == pytest.approx(0.3 * 100 + 0.2 * 100)


def test_sweep_table_needs_every_corner():
    with pytest.raises(ValueError):
        model_sweep.table({"tt": sweep_rows()})
    text = model_sweep.table({corner: sweep_rows(corner) for corner in model_sweep.CORNERS})
    # 0.3 x 100 + 0.2 x the VCL load, across 0, 5, 10, 20, 25, 35, 50, 75 and 100 uA
    assert "| 100 uA | 30.0 | 31.0 | 32.0 | 34.0 | 35.0 | 37.0 | 40.0 | 45.0 | 50.0 |" in text
