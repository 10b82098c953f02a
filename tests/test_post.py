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


def converter_columns(points=4001, stop=40e-6):
    time = [stop * k / (points - 1) for k in range(points)]
    start = 5e-6

    def rise(final, tau):
        return [final * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0 for t in time]

    ddvdh = [v + 0.02 * math.sin(2 * math.pi * 2e6 * t) for v, t in zip(rise(5.2, 2e-6), time)]
    vcl = rise(-2.4, 3e-6)
    return {
        "time": time,
        "v(en)": [1.8 if t >= start else 0.0 for t in time],
        "v(ddvdh)": ddvdh,
        "v(vcl)": vcl,
        "v(vci)": [3.0] * points,
        "v(vci_src)": [3.0] * points,
        "i(vvci)": [-500e-6] * points,
        "i(vmddvdh)": [100e-6] * points,
        "i(vmvcl)": [50e-6] * points,
    }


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
    write_raw(tmp_path / "load.raw", converter_columns())
    from leirapump.raw import read_raw
    figures, _ = post.load(read_raw(tmp_path / "load.raw"), tmp_path)
    assert figures["ddvdh_ripple_mv"] == pytest.approx(40, rel=0.02)
    expected = (5.2 * 100e-6 + 2.4 * 50e-6) / (3.0 * 500e-6)
    assert figures["efficiency_pct"] == pytest.approx(100 * expected, rel=1e-3)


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
    columns = converter_columns()
    write_raw(tmp_path / "noload.raw", columns)
    figures, _ = post.noload(read_raw(tmp_path / "noload.raw"), tmp_path)
    assert figures["ivci_ua"] == pytest.approx(500)
    # the slower rail, VCL, with 3 us: 3 us * ln(50) after enable
    assert figures["time_us"] == pytest.approx(3 * math.log(50), abs=0.05)
    assert figures["vcl_v"] == pytest.approx(-2.4, abs=1e-3)


def drifting_columns(drift_per_us, stop=12e-6, points=12001):
    time = [stop * k / (points - 1) for k in range(points)]
    ripple = [0.015 * math.sin(2 * math.pi * 4e6 * t) for t in time]
    return {
        "time": time,
        "v(ddvdh)": [5.3 + r for r in ripple],
        "v(vcl)": [-2.40 - drift_per_us * 1e6 * (t - 2e-6) + r for t, r in zip(time, ripple)],
        "v(vci_src)": [3.0] * points,
        "i(vvci)": [-500e-6] * points,
        "i(vmddvdh)": [100e-6] * points,
        "i(vmvcl)": [50e-6] * points,
    }


@pytest.mark.parametrize("sign", [1, -1])
def test_load_reads_a_moving_rail_at_its_worst_cycle(tmp_path, sign):
    from leirapump.raw import read_raw
    write_raw(tmp_path / "load.raw", drifting_columns(sign * 3e-3))
    figures, _ = post.load(read_raw(tmp_path / "load.raw"), tmp_path)
    # 3 mV/us from 2 us: the last cycle (centre 11.75 us) is 29.25 mV off, the first 0.75 mV
    assert figures["vcl_v"] == pytest.approx(-2.40 - sign * 29.25e-3, abs=2e-4)
    assert figures["vcl_drift_mv"] == pytest.approx(-sign * 28.5, abs=0.2)
    assert figures["ddvdh_v"] == pytest.approx(5.3, abs=1e-3)
    assert figures["ddvdh_drift_mv"] == pytest.approx(0, abs=0.2)


def test_load_needs_the_whole_window(tmp_path):
    from leirapump.raw import read_raw
    write_raw(tmp_path / "load.raw", drifting_columns(0, stop=8e-6, points=8001))
    with pytest.raises(ValueError):
        post.load(read_raw(tmp_path / "load.raw"), tmp_path)
