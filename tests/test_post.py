import math

import pytest

from leirapump import post
from tests.test_stress import write_raw

DECK = """
converter trial
xdut vci ddvdh vcl 0 leira_pump
.subckt leira_pump vci ddvdh vcl vss
xstage vci ddvdh vcl vss dsdo_stage
.ends
.subckt dsdo_stage vci ddvdh vcl vss
xs ddvdh vci vcl vss switch_cell
.ends
.subckt switch_cell a g b vss
xm a g b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends
"""


# SUPPLY SPLIT
# Each block's share of the VCI and VCORE totals
VCI_SHARES = {"stage": 0.84, "drivers": 0.12, "amp": 0.016, "control": 0.024}
VCORE_SHARES = {"stage": 0.05, "drivers": 0.10, "amp": 0.025, "control": 0.075, "clock": 0.60, "logic": 0.15}


def split_supplies(columns, vci_shares=VCI_SHARES, vcore_shares=VCORE_SHARES):
    """Sense-source currents that share out the supplies' own, VCORE drawing 20 uA unless set."""
    columns = dict(columns)
    columns.setdefault("i(vvcore)", [-20e-6] * len(columns["time"]))
    for source, shares, senses in (("i(vvci)", vci_shares, post.VCI_BLOCKS), ("i(vvcore)", vcore_shares, post.VCORE_BLOCKS)):
        for block, share in shares.items():
            columns[f"i(v.xdut.{senses[block]})"] = [-share * i for i in columns[source]]
    return columns


def converter_columns(points=4001, stop=40e-6):
    time = [stop * k / (points - 1) for k in range(points)]
    start = 5e-6

    def rise(final, tau):
        return [final * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0 for t in time]

    ddvdh = [v + 0.02 * math.sin(2 * math.pi * 2e6 * t) for v, t in zip(rise(5.2, 2e-6), time)]
    vcl = rise(-2.4, 3e-6)
    return split_supplies({
        "time": time,
        "v(en)": [1.8 if t >= start else 0.0 for t in time],
        "v(ddvdh)": ddvdh,
        "v(vcl)": vcl,
        "v(vci)": [3.0] * points,
        "v(vci_src)": [3.0] * points,
        "i(vvci)": [-500e-6] * points,
        "i(vmddvdh)": [100e-6] * points,
        "i(vmvcl)": [50e-6] * points,
    })


def with_quarters(columns, vx=(2.60, 2.55), sink=(2e-4, 1e-4), transfers=True):
    """Phase, plate, sink and VCORE vectors for the load bench's charge-quarter figures: each
    capacitor's VCL charge quarter (p2v) is followed by its VCL transfer (s5), capacitor 1 in
    the second half of each 500 ns cycle and capacitor 2 in the first."""
    time = columns["time"]
    phase = [t % 500e-9 for t in time]
    def high(lo, hi):
        return [1.8 if lo <= f < hi else 0.0 for f in phase]
    columns = dict(columns)
    columns["v(xdut.p2v_1)"] = high(125e-9, 250e-9)
    columns["v(xdut.s5_1)"] = high(250e-9, 375e-9) if transfers else [0.0] * len(time)
    columns["v(xdut.p2v_2)"] = high(375e-9, 500e-9)
    columns["v(xdut.s5_2)"] = high(0.0, 125e-9) if transfers else [0.0] * len(time)
    columns["v(xdut.c1p)"] = [vx[0]] * len(time)
    columns["v(xdut.c1n)"] = [0.0] * len(time)
    columns["v(xdut.c2p)"] = [vx[1] + 0.5] * len(time)
    columns["v(xdut.c2n)"] = [0.5] * len(time)
    columns[post.SINK_CURRENT] = [sink[0] * (a > 0.9) + sink[1] * (b > 0.9)
                                  for a, b in zip(columns["v(xdut.p2v_1)"], columns["v(xdut.p2v_2)"])]
    # S2's inner node peaks 0.3 V above VCORE once, on capacitor 2
    columns["v(vcore)"] = [1.8] * len(time)
    columns["v(vcore_src)"] = [1.8] * len(time)
    peak_at = time[-1] - 3e-6
    columns["v(xdut.xstage.s2_1)"] = [0.2] * len(time)
    columns["v(xdut.xstage.s2_2)"] = [2.1 if abs(t - peak_at) < 5e-9 else 0.2 for t in time]
    # VCORE draws 1 uA except for one cycle in which 2 uA are fed into it
    columns["i(vvcore)"] = [2e-6 if peak_at <= t < peak_at + 500e-9 else -1e-6 for t in time]
    return split_supplies(columns)


def with_off_drive(columns, s4_off=(0.25, 0.20), s6_off=(-0.60, -0.50), closing=True):
    """S4 and S6 phases and outer gates: each switch closes once a cycle, and between closings
    its gate sits at the given off level from its rail (S4 source-gate, S6 gate-source)."""
    time = columns["time"]
    phase = [t % 500e-9 for t in time]
    columns = dict(columns)
    for side, (lo, hi) in ((1, (125e-9, 250e-9)), (2, (375e-9, 500e-9))):
        on = [closing and lo <= f < hi for f in phase]
        columns[f"v(xdut.s4_{side})"] = [1.8 if o else 0.0 for o in on]
        columns[f"v(xdut.s6_{side})"] = [1.8 if o else 0.0 for o in on]
        columns[f"v(xdut.g_s4_{side})"] = [d - (2.3 if o else s4_off[side - 1]) for d, o in zip(columns["v(ddvdh)"], on)]
        columns[f"v(xdut.g_s6_{side})"] = [v + (2.4 if o else s6_off[side - 1]) for v, o in zip(columns["v(vcl)"], on)]
    return columns


def test_startup_figures(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    write_raw(tmp_path / "startup.raw", converter_columns())
    from leirapump.raw import read_raw
    figures, note = post.startup(read_raw(tmp_path / "startup.raw"), tmp_path)
    # VCL is the slower rail: 3 us * ln(50)
    assert figures["time_us"] == pytest.approx(3 * math.log(50), abs=0.05)
    assert figures["vcl_v"] == pytest.approx(-2.4, abs=1e-3)
    assert figures["ddvdh_v"] == pytest.approx(5.2, abs=2e-3)
    # drain (DDVDH, 5.2 V) against source (VCL, -2.4 V)
    assert figures["stress_v"] == pytest.approx(7.6 + 0.02, abs=0.01)
    assert "xdut.xstage.xs.xm" in note


def test_load_figures(tmp_path):
    write_raw(tmp_path / "load.raw", with_quarters(converter_columns()))
    from leirapump.raw import read_raw
    figures, _ = post.load(read_raw(tmp_path / "load.raw"), tmp_path)
    assert figures["ddvdh_ripple_mv"] == pytest.approx(40, rel=0.02)
    # VCORE draws 1 uA for 19 of the window's 20 cycles and gives back 2 uA in one
    p_out = 5.2 * 100e-6 + 2.4 * 50e-6
    p_vcore = 1.8 * (19 * 1e-6 - 2e-6) / 20
    assert figures["efficiency_pct"] == pytest.approx(100 * p_out / (3.0 * 500e-6 + p_vcore), rel=1e-4)
    assert figures["efficiency_vci_pct"] == pytest.approx(100 * p_out / (3.0 * 500e-6), rel=1e-4)


def test_efficiency_counts_both_supplies(tmp_path):
    from leirapump.raw import read_raw
    columns = with_quarters(converter_columns())
    points = len(columns["time"])
    columns["v(vcore_src)"] = [1.6] * points
    columns["i(vvcore)"] = [-250e-6] * points
    write_raw(tmp_path / "load.raw", split_supplies(columns))
    figures, _ = post.load(read_raw(tmp_path / "load.raw"), tmp_path)
    p_out = 5.2 * 100e-6 + 2.4 * 50e-6
    assert figures["efficiency_pct"] == pytest.approx(100 * p_out / (3.0 * 500e-6 + 1.6 * 250e-6), rel=1e-4)
    assert figures["efficiency_vci_pct"] == pytest.approx(100 * p_out / (3.0 * 500e-6), rel=1e-4)
    assert figures["efficiency_pct"] < figures["efficiency_vci_pct"]


def test_efficiency_needs_the_vcore_source(tmp_path):
    from leirapump.raw import read_raw
    columns = with_quarters(converter_columns())
    del columns["v(vcore_src)"]
    write_raw(tmp_path / "load.raw", columns)
    with pytest.raises(KeyError):
        post.load(read_raw(tmp_path / "load.raw"), tmp_path)


def test_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        post.main(["startup"])


def test_unknown_bench_fails():
    with pytest.raises(SystemExit):
        post.main(["nokit"])


def test_linestep_excursion_of_either_sign(tmp_path):
    from leirapump.raw import read_raw
    for sign in (1, -1):
        time = [k * 1e-8 for k in range(3001)]
        vci = [3.0 if t < 20e-6 else 3.0 + 0.1 * min(1.0, (t - 20e-6) / 1e-6) for t in time]
        bump = [sign * 0.025 * math.exp(-(t - 20e-6) / 2e-6) * (1 - math.exp(-(t - 20e-6) / 0.3e-6))
                if t > 20e-6 else 0.0 for t in time]
        vcl = [-2.4 + b for b in bump]
        columns = {"time": time, "v(vci_src)": vci, "v(vcl)": vcl}
        write_raw(tmp_path / "linestep.raw", columns)
        figures, _ = post.linestep(read_raw(tmp_path / "linestep.raw"), tmp_path)
        assert figures["vcl_mv"] == pytest.approx(1e3 * max(abs(b) for b in bump), abs=0.05)
        assert 10 < figures["vcl_mv"] < 25


def test_linestep_without_a_step_fails(tmp_path):
    from leirapump.raw import read_raw
    time = [k * 1e-7 for k in range(400)]
    write_raw(tmp_path / "linestep.raw", {"time": time, "v(vci_src)": [3.0] * 400, "v(vcl)": [-2.4] * 400})
    with pytest.raises(ValueError):
        post.linestep(read_raw(tmp_path / "linestep.raw"), tmp_path)


def test_noload_current(tmp_path):
    from leirapump.raw import read_raw
    columns = with_off_drive(converter_columns())
    write_raw(tmp_path / "noload.raw", columns)
    figures, _ = post.noload(read_raw(tmp_path / "noload.raw"), tmp_path)
    assert figures["ivci_ua"] == pytest.approx(500)
    # the slower rail, VCL, with 3 us: 3 us * ln(50) after enable
    assert figures["time_us"] == pytest.approx(3 * math.log(50), abs=0.05)
    assert figures["vcl_v"] == pytest.approx(-2.4, abs=1e-3)


def drifting_columns(drift_per_us, stop=12e-6, points=12001):
    time = [stop * k / (points - 1) for k in range(points)]
    ripple = [0.015 * math.sin(2 * math.pi * 4e6 * t) for t in time]
    return split_supplies({
        "time": time,
        "v(ddvdh)": [5.3 + r for r in ripple],
        "v(vcl)": [-2.40 - drift_per_us * 1e6 * (t - 2e-6) + r for t, r in zip(time, ripple)],
        "v(vci_src)": [3.0] * points,
        "i(vvci)": [-500e-6] * points,
        "i(vmddvdh)": [100e-6] * points,
        "i(vmvcl)": [50e-6] * points,
    })


@pytest.mark.parametrize("sign", [1, -1])
def test_load_reads_a_moving_rail_at_its_worst_cycle(tmp_path, sign):
    from leirapump.raw import read_raw
    write_raw(tmp_path / "load.raw", with_quarters(drifting_columns(sign * 3e-3)))
    figures, _ = post.load(read_raw(tmp_path / "load.raw"), tmp_path)
    # 3 mV/us from 2 us: the last cycle (centre 11.75 us) is 29.25 mV off, the first 0.75 mV
    assert figures["vcl_v"] == pytest.approx(-2.40 - sign * 29.25e-3, abs=2e-4)
    assert figures["vcl_drift_mv"] == pytest.approx(-sign * 28.5, abs=0.2)
    assert figures["ddvdh_v"] == pytest.approx(5.3, abs=1e-3)
    assert figures["ddvdh_drift_mv"] == pytest.approx(0, abs=0.2)
    # the window from 2 to 12 us averages 15 mV of the ramp; its cycles span 28.5 mV
    assert figures["vcl_mean_v"] == pytest.approx(-2.40 - sign * 15e-3, abs=2e-4)
    assert figures["vcl_cycle_spread_mv"] == pytest.approx(28.5, abs=0.2)


def test_load_shows_a_limit_cycle_as_spread_without_drift(tmp_path):
    from leirapump.raw import read_raw
    columns = drifting_columns(0)
    # 10 mV either way, flipping every 2 us, on top of the 4 MHz ripple
    columns["v(vcl)"] = [v + (0.010 if int(t / 2e-6) % 2 else -0.010) for v, t in zip(columns["v(vcl)"], columns["time"])]
    write_raw(tmp_path / "load.raw", with_quarters(columns))
    figures, _ = post.load(read_raw(tmp_path / "load.raw"), tmp_path)
    assert figures["vcl_cycle_spread_mv"] == pytest.approx(20, abs=0.3)
    # three of the window's five 2 us segments are high
    assert figures["vcl_mean_v"] == pytest.approx(-2.398, abs=3e-4)
    assert abs(figures["vcl_drift_mv"]) < 0.3


def test_load_needs_the_whole_window(tmp_path):
    from leirapump.raw import read_raw
    write_raw(tmp_path / "load.raw", with_quarters(drifting_columns(0, stop=8e-6, points=8001)))
    with pytest.raises(ValueError):
        post.load(read_raw(tmp_path / "load.raw"), tmp_path)


@pytest.mark.parametrize("vx, sink", [((2.60, 2.55), (2e-4, 1e-4)), ((2.55, 2.60), (1e-4, 2e-4))])
def test_load_charge_quarters_in_both_orders(tmp_path, vx, sink):
    from leirapump.raw import read_raw
    write_raw(tmp_path / "load.raw", with_quarters(drifting_columns(0), vx=vx, sink=sink))
    figures, _ = post.load(read_raw(tmp_path / "load.raw"), tmp_path)
    # 10 us window: 20 transfers on each capacitor, give or take the window's edges
    assert 38 <= figures["vcl_packets"] <= 40
    assert figures["vx_end_min_v"] == pytest.approx(2.55, abs=1e-6)
    assert figures["vx_end_max_v"] == pytest.approx(2.60, abs=1e-6)
    # 0.2 mA over the 125 ns quarter
    assert figures["sink_charge_max_pc"] == pytest.approx(25, rel=0.02)
    assert figures["s2_above_vcore_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["vcore_fed_ua"] == pytest.approx(2, rel=0.02)


def test_load_without_transfers_counts_none(tmp_path):
    from leirapump.raw import read_raw
    write_raw(tmp_path / "load.raw", with_quarters(drifting_columns(0), transfers=False))
    figures, _ = post.load(read_raw(tmp_path / "load.raw"), tmp_path)
    assert figures["vcl_packets"] == 0
    assert "vx_end_min_v" not in figures


def test_load_without_the_sink_current_fails(tmp_path):
    from leirapump.raw import read_raw
    columns = with_quarters(drifting_columns(0))
    del columns[post.SINK_CURRENT]
    write_raw(tmp_path / "load.raw", columns)
    with pytest.raises(KeyError):
        post.load(read_raw(tmp_path / "load.raw"), tmp_path)


@pytest.mark.parametrize("s4_off, s6_off", [((0.25, 0.20), (-0.60, -0.50)), ((0.20, 0.25), (-0.50, -0.60))])
def test_noload_off_drive_in_both_orders(tmp_path, s4_off, s6_off):
    from leirapump.raw import read_raw
    write_raw(tmp_path / "noload.raw", with_off_drive(converter_columns(), s4_off, s6_off))
    figures, _ = post.noload(read_raw(tmp_path / "noload.raw"), tmp_path)
    assert figures["s4_off_vsg_v"] == pytest.approx(0.25, abs=2e-3)
    assert figures["s6_off_vgs_v"] == pytest.approx(-0.50, abs=2e-3)


def test_noload_without_a_closing_fails(tmp_path):
    from leirapump.raw import read_raw
    write_raw(tmp_path / "noload.raw", with_off_drive(converter_columns(), closing=False))
    with pytest.raises(ValueError):
        post.noload(read_raw(tmp_path / "noload.raw"), tmp_path)


def test_noload_block_currents(tmp_path):
    from leirapump.raw import read_raw
    write_raw(tmp_path / "noload.raw", with_off_drive(converter_columns()))
    figures, _ = post.noload(read_raw(tmp_path / "noload.raw"), tmp_path)
    # 500 uA from VCI and 20 uA from VCORE, shared out as VCI_SHARES and VCORE_SHARES
    assert figures["ivci_stage_ua"] == pytest.approx(420)
    assert figures["ivci_drivers_ua"] == pytest.approx(60)
    assert figures["ivci_amp_ua"] == pytest.approx(8)
    assert figures["ivci_control_ua"] == pytest.approx(12)
    assert figures["ivci_blocks_ua"] == pytest.approx(500)
    assert figures["ivcore_clock_ua"] == pytest.approx(12)
    assert figures["ivcore_logic_ua"] == pytest.approx(3)
    assert figures["ivcore_blocks_ua"] == pytest.approx(20)
    assert figures["ivcore_ua"] == pytest.approx(20)


def test_load_block_currents_with_current_fed_into_vcore(tmp_path):
    from leirapump.raw import read_raw
    write_raw(tmp_path / "load.raw", with_quarters(drifting_columns(0)))
    figures, _ = post.load(read_raw(tmp_path / "load.raw"), tmp_path)
    # VCORE draws 1 uA but for one 500 ns cycle of 10 us in which 2 uA are fed into it
    assert figures["ivcore_ua"] == pytest.approx(0.95 * 1 - 0.05 * 2, rel=0.02)
    assert figures["ivcore_clock_ua"] == pytest.approx(0.6 * figures["ivcore_ua"], rel=1e-6)
    assert figures["ivci_ua"] == pytest.approx(500)
    assert figures["ivci_stage_ua"] == pytest.approx(420)


@pytest.mark.parametrize("stage_share, holds", [(0.845, True), (0.86, False), (0.82, False)])
def test_block_currents_must_add_up_to_the_total(tmp_path, stage_share, holds):
    from leirapump.raw import read_raw
    columns = split_supplies(with_off_drive(converter_columns()), vci_shares=VCI_SHARES | {"stage": stage_share})
    write_raw(tmp_path / "noload.raw", columns)
    if holds:
        figures, _ = post.noload(read_raw(tmp_path / "noload.raw"), tmp_path)
        assert figures["ivci_blocks_ua"] == pytest.approx(502.5)
    else:
        with pytest.raises(ValueError, match="add up"):
            post.noload(read_raw(tmp_path / "noload.raw"), tmp_path)


def test_block_currents_without_a_sense_source_fail(tmp_path):
    from leirapump.raw import read_raw
    columns = with_off_drive(converter_columns())
    del columns["i(v.xdut.vsense_logic)"]
    write_raw(tmp_path / "noload.raw", columns)
    with pytest.raises(KeyError, match="vsense_logic"):
        post.noload(read_raw(tmp_path / "noload.raw"), tmp_path)
