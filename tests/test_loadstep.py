import math

import pytest

from leirapump import loadstep, ops, resume
from leirapump.raw import read_raw
from tests.test_stress import write_raw

UP, DOWN, STOP = 2e-6, 14e-6, 24e-6
PERIOD = 500e-9


def run_columns(up_offset=0.120, up_hold=3e-6, down_offset=-0.080, down_hold=5e-6, stop=STOP, points=None):
    """A converter run with the load stepped at UP and back at DOWN (100 ns edges). VCL carries a
    10 mV ripple at the pump's cycle, sits 5 mV above -2.40 V at light load, is displaced by each
    offset for its hold after the edge, and rests 20 mV off (inside the band) afterwards."""
    points = points or int(round(stop / 1e-9)) + 1
    time = [stop * k / (points - 1) for k in range(points)]

    def ramp(t, start):
        return min(1.0, max(0.0, (t - start) / 100e-9))

    # the rail moves just after each edge starts, never at the same sample (whole ns compared)
    def offset(t):
        ns = round(t * 1e9)
        if ns <= round(UP * 1e9):
            return 0.005
        if ns <= round((UP + up_hold) * 1e9):
            return up_offset
        if ns <= round(DOWN * 1e9):
            return math.copysign(0.020, up_offset)
        if ns <= round((DOWN + down_hold) * 1e9):
            return down_offset
        return math.copysign(0.020, down_offset)

    return {
        "time": time,
        "v(vcl)": [-2.40 + offset(t) + 0.010 * math.sin(2 * math.pi * t / PERIOD) for t in time],
        "i(vmvcl)": [5e-6 + 45e-6 * (ramp(t, UP) - ramp(t, DOWN)) for t in time],
    }


@pytest.fixture(scope="module")
def run():
    return run_columns()


def test_known_step(run):
    found = loadstep.figures(run)
    assert found["light_load_ua"] == pytest.approx(5, abs=0.01)
    assert found["heavy_load_ua"] == pytest.approx(50, abs=0.01)
    assert found["light_vcl_v"] == pytest.approx(-2.395, abs=1e-4)
    # offset plus the ripple's peak, positive towards ground
    assert found["up_excursion_mv"] == pytest.approx(130, abs=0.1)
    assert found["down_excursion_mv"] == pytest.approx(-90, abs=0.1)
    assert found["up_excursion_avg_mv"] == pytest.approx(120, abs=0.1)
    assert found["down_excursion_avg_mv"] == pytest.approx(-80, abs=0.1)
    assert found["up_settle_us"] == pytest.approx(3.0, abs=0.01)
    assert found["down_settle_us"] == pytest.approx(5.0, abs=0.01)


def test_signs_follow_the_rail():
    found = loadstep.figures(run_columns(up_offset=-0.070, up_hold=1e-6, down_offset=0.100, down_hold=2e-6))
    assert found["up_excursion_mv"] == pytest.approx(-80, abs=0.1)
    assert found["down_excursion_mv"] == pytest.approx(110, abs=0.1)
    assert found["up_settle_us"] == pytest.approx(1.0, abs=0.01)
    assert found["down_settle_us"] == pytest.approx(2.0, abs=0.01)


def test_read_from_a_raw_file(tmp_path, run):
    write_raw(tmp_path / "loadstep.raw", run)
    assert loadstep.figures(read_raw(tmp_path / "loadstep.raw")) == pytest.approx(loadstep.figures(run))


def test_edges_start_where_the_load_leaves_its_level(run):
    up, down, light, heavy = loadstep.edges(run["time"], run["i(vmvcl)"])
    assert up == pytest.approx(UP, abs=2e-9)
    assert down == pytest.approx(DOWN, abs=2e-9)
    assert (light, heavy) == pytest.approx((5e-6, 50e-6), rel=1e-3)


def square(levels, period=PERIOD, samples=100):
    """One level a cycle, each cycle sampled at `samples` points and closed at its own level."""
    time, value = [], []
    for index, level in enumerate(levels):
        for k in range(samples + 1):
            time.append((index + k / samples) * period)
            value.append(level)
    return time, value


@pytest.mark.parametrize("levels, expected", [
    ([0, 0.06, 0, -0.09, 0], -0.09),
    ([0, -0.09, 0, 0.06, 0], -0.09),
    ([0, 0.09, 0, -0.06, 0], 0.09),
    ([0, -0.06, 0, 0.09, 0], 0.09),
])
def test_excursion_picks_the_farthest_either_way(levels, expected):
    time, value = square([-2.40 + level for level in levels])
    assert loadstep.excursion(time, value, 0, time[-1]) == pytest.approx(expected, abs=1e-9)
    assert loadstep.cycle_excursion(time, value, 0, time[-1]) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("levels, expected", [
    ([0.1, 0.1, 0, 0, -0.06, 0, 0, 0], 2.5e-6),
    ([-0.06, 0, 0, 0.1, 0.1, 0, 0, 0], 2.5e-6),
    ([0.03, -0.04, 0, 0, 0, 0, 0, 0], 0.0),
])
def test_settling_counts_to_the_last_cycle_outside(levels, expected):
    time, value = square([-2.40 + level for level in levels])
    assert loadstep.settling(time, value, 0, time[-1]) == pytest.approx(expected, abs=1e-12)


def test_a_rail_outside_at_the_end_has_not_settled():
    time, value = square([-2.40 + level for level in [0.1, 0, 0, 0.05]])
    with pytest.raises(ValueError):
        loadstep.settling(time, value, 0, time[-1])


@pytest.mark.parametrize("broken", [
    lambda run: {k: v for k, v in run.items() if k != "i(vmvcl)"},
    lambda run: {k: v for k, v in run.items() if k != "v(vcl)"},
    lambda run: run | {"i(vmvcl)": [5e-6] * len(run["time"])},
    lambda run: run | {"i(vmvcl)": [50e-6 if t > UP else 5e-6 for t in run["time"]]},
    lambda run: run | {"i(vmvcl)": [55e-6 - i for i in run["i(vmvcl)"]]},
    lambda run: run | {"i(vmvcl)": [5e-6 + 8e-6 * (t > UP) - 8e-6 * (t > DOWN) for t in run["time"]]},
    lambda run: run | {"time": run["time"][::-1]},
    lambda run: run | {"v(vcl)": run["v(vcl)"][:-5]},
])
def test_missing_or_garbled_input_fails(run, broken):
    with pytest.raises((KeyError, ValueError)):
        loadstep.figures(broken(run))


def test_a_run_that_ends_early_or_never_settles_fails():
    with pytest.raises(ValueError):
        loadstep.figures(run_columns(stop=20e-6))
    with pytest.raises(ValueError):
        loadstep.figures(run_columns(down_hold=20e-6))


def test_truncated_raw_fails(tmp_path, run):
    write_raw(tmp_path / "loadstep.raw", run)
    data = (tmp_path / "loadstep.raw").read_bytes()
    (tmp_path / "loadstep.raw").write_bytes(data[:-800])
    with pytest.raises(ValueError):
        read_raw(tmp_path / "loadstep.raw")


def test_refuses_to_run_outside_signoff_or_without_its_point(tmp_path, monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "VCORE", "IVCL"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(SystemExit):
        loadstep.main([])
    for name, value in (("DIR", tmp_path), ("HEADER", "h"), ("NETLIST", "n"), ("CORNER", "tt"),
                        ("VDD", "3.0"), ("VCORE", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(resume, "OP_FOLDER", tmp_path)
    with pytest.raises(SystemExit, match="tt_vci3.00_vcl5ua.ic"):
        loadstep.main([])
    monkeypatch.setenv("SIGNOFF_IVCL", "50u")
    with pytest.raises(SystemExit, match="ivcl"):
        loadstep.main([])
    with pytest.raises(SystemExit):
        loadstep.main(["extra"])


def test_every_corner_stores_its_light_load_point():
    light = [(corner, vdd) for corner, vdd, ivcl in ops.points() if ivcl == ops.STEP_LOAD]
    assert sorted(light) == [("ff_hot", 3.3), ("ss_cold", 2.8), ("ss_hot", 2.8), ("tt", 3.0)]
