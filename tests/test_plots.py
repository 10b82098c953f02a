import pytest

from leirapump import model_sweep, plots, sweep
from tests.test_stress import write_raw


def start_run(folder, corners, names=("time", "v(ddvdh)", "v(vcl)")):
    for index, corner in enumerate(corners):
        raw = folder / "spec" / "startup" / corner / "startup.raw"
        raw.parent.mkdir(parents=True)
        columns = {"time": [k * 1e-6 for k in range(41)],
                   "v(ddvdh)": [5.0 + index] * 41,
                   "v(vcl)": [-2.4 - 0.01 * index] * 41}
        write_raw(raw, {name: columns[name] for name in names})


def test_traces_keep_each_corner_in_microseconds(tmp_path):
    start_run(tmp_path / "a", ["tt", "ss_cold"])
    start_run(tmp_path / "b", ["ss_hot", "ff_hot"])
    traces = plots.startup_traces([tmp_path / "a", tmp_path / "b"])
    assert sorted(traces) == sorted(plots.CORNERS)
    time, ddvdh, vcl = traces["ss_cold"]
    assert time[1] == pytest.approx(20.0)
    assert ddvdh[0] == pytest.approx(6.0)
    assert vcl[0] == pytest.approx(-2.41)


def test_a_missing_corner_fails(tmp_path):
    start_run(tmp_path / "a", ["tt", "ss_cold", "ss_hot"])
    with pytest.raises(SystemExit, match="ff_hot"):
        plots.startup_traces([tmp_path / "a"])


def test_a_corner_found_twice_fails(tmp_path):
    start_run(tmp_path / "a", list(plots.CORNERS))
    start_run(tmp_path / "b", ["tt"])
    with pytest.raises(SystemExit, match="more than one"):
        plots.startup_traces([tmp_path / "a", tmp_path / "b"])


def test_a_raw_without_vcl_fails(tmp_path):
    start_run(tmp_path / "a", list(plots.CORNERS), names=("time", "v(ddvdh)"))
    with pytest.raises(SystemExit, match="v\\(vcl\\)"):
        plots.startup_traces([tmp_path / "a"])


def model_run(folder, corners, vci=3.0):
    for corner in corners:
        rows = [{"corner": corner, "vci_v": vci, "ddvdh_load_ua": float(dd), "vcl_load_ua": float(cl),
                 "ddvdh_v": 5.7, "vcl_v": -2.40 - 1e-4 * cl, "vx_v": 2.6, "ivci_ua": 400.0, "ivcore_ua": 12.0,
                 "efficiency_pct": 0.3 * dd + 0.1 * cl, "vcl_packets": 40.0}
                for dd in model_sweep.DDVDH_LOADS_UA for cl in model_sweep.VCL_LOADS_UA]
        path = folder / "spec" / "model_sweep" / corner / model_sweep.CSV_NAME
        path.parent.mkdir(parents=True)
        model_sweep.write_csv(path, rows)


def sweep_run(folder, skip=None):
    for corner in sweep.CORNERS:
        for vdd in sweep.SUPPLIES:
            for load in sweep.LOADS_UA:
                if (corner, vdd, load) == skip:
                    continue
                log = folder / "spec" / "sweep_load" / f"{corner}_ivcl_{load:g}u_vdd_{vdd}" / "command.log"
                log.parent.mkdir(parents=True)
                figures = {name: 1.0 for name in sweep.WANTED}
                figures["vcl_mean_v"] = -2.41 + 0.001 * load + 0.1 * vdd
                figures["efficiency_pct"] = 40 + load / 10 + vdd
                log.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_load_points_pair_model_and_transistors_at_the_corner_supply(tmp_path):
    model_run(tmp_path / "model", plots.CORNERS)
    sweep_run(tmp_path / "sweep")
    points = plots.load_points(tmp_path / "model", [tmp_path / "sweep"])
    vci, modelled, measured = points["tt"]
    assert vci == 3.0
    assert [p[0] for p in modelled] == list(model_sweep.VCL_LOADS_UA)
    assert modelled[-1] == pytest.approx((100, -2.41, 40.0))
    assert [p[0] for p in measured] == list(sweep.LOADS_UA)
    # the 3.0 V runs only: -2.41 + 0.3 and 40 + 3.0 at no load
    assert measured[0] == pytest.approx((0, -2.11, 43.0))


def test_load_points_fail_without_a_corner_or_a_point(tmp_path):
    model_run(tmp_path / "model", plots.CORNERS[:3])
    sweep_run(tmp_path / "sweep")
    with pytest.raises(SystemExit, match="ff_hot"):
        plots.load_points(tmp_path / "model", [tmp_path / "sweep"])
    model_run(tmp_path / "model2", plots.CORNERS)
    sweep_run(tmp_path / "sweep2", skip=("tt", 3.0, 20))
    with pytest.raises(SystemExit, match="load sweep"):
        plots.load_points(tmp_path / "model2", [tmp_path / "sweep2"])
