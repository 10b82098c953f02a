import pytest

from leirapump import sweep


def log_text(vcl_mean=-2.40, efficiency=50.0, extra=""):
    values = {name: 1.0 for name in sweep.WANTED}
    values.update(vcl_mean_v=vcl_mean, efficiency_pct=efficiency)
    return ("stored operating point tt_vci3.00_vcl50ua.ic, trim code 16\n"
            + "".join(f"{name} = {value:.6g}\n" for name, value in values.items()) + extra)


def write_sweep(root, skip=None, garble=None):
    for corner in sweep.CORNERS:
        for vdd in sweep.SUPPLIES:
            for load in sweep.LOADS_UA:
                if (corner, vdd, load) == skip:
                    continue
                name = f"{corner}_vdd_{vdd}_ivcl_{load:g}" + ("u" if load else "")
                folder = root / "spec" / "sweep_load" / name
                folder.mkdir(parents=True)
                # a mean that tells each point apart
                text = log_text(vcl_mean=-2.4 - load * 1e-4 - vdd * 1e-3, efficiency=40 + load / 10)
                if (corner, vdd, load) == garble:
                    text = text.replace("vcl_ripple_mv = 1", "vcl_ripple_mv = nan?")
                (folder / "run.log").write_text(text)


def test_run_folders_name_their_point():
    assert sweep.point("tt_vdd_3.0_ivcl_35u") == ("tt", 3.0, 35.0)
    assert sweep.point("ss_cold_vdd_2.8_ivcl_0") == ("ss_cold", 2.8, 0.0)
    assert sweep.point("ff_hot_vdd_3.3_ivcl_5u") == ("ff_hot", 3.3, 5.0)
    for wrong in ("nokit_vdd_3.0_ivcl_5u", "tt_vdd_3.0", "tt_vdd_3.0_ivcl_5"):
        with pytest.raises(ValueError):
            sweep.point(wrong)


def test_figures_are_read_once_each_and_must_be_numbers():
    found = sweep.figures(log_text(vcl_mean=-2.4123))
    assert found["vcl_mean_v"] == pytest.approx(-2.4123)
    with pytest.raises(ValueError, match="twice"):
        sweep.figures(log_text(extra="vcl_v = -2.41\n"))
    with pytest.raises(ValueError, match="not a number"):
        sweep.figures(log_text().replace("ddvdh_v = 1", "ddvdh_v = 1.0.0"))
    with pytest.raises(ValueError, match="not a number"):
        sweep.figures(log_text().replace("ddvdh_v = 1", "ddvdh_v = nan"))
    with pytest.raises(ValueError, match="ivcore_ua"):
        sweep.figures(log_text().replace("ivcore_ua = 1\n", ""))


def test_collect_keeps_each_point_apart(tmp_path):
    write_sweep(tmp_path)
    records = sweep.collect(tmp_path)
    assert len(records) == 72
    assert records[("ss_hot", 3.3, 35.0)]["vcl_mean_v"] == pytest.approx(-2.4 - 35e-4 - 3.3e-3)
    assert records[("tt", 2.8, 0.0)]["efficiency_pct"] == pytest.approx(40)
    text = sweep.table(records)
    assert text.count("\n") == 74
    assert "| ss_hot | 3.3 | 35 | -2.4068 |" in text


def test_a_missing_or_garbled_point_fails(tmp_path):
    write_sweep(tmp_path / "missing", skip=("ff_hot", 3.0, 20.0))
    with pytest.raises(ValueError, match="no run"):
        sweep.collect(tmp_path / "missing")
    write_sweep(tmp_path / "garbled", garble=("tt", 3.0, 10.0))
    with pytest.raises(ValueError, match="not a number"):
        sweep.collect(tmp_path / "garbled")
    with pytest.raises(ValueError):
        sweep.collect(tmp_path / "empty")


def test_the_plot_is_written(tmp_path):
    write_sweep(tmp_path)
    sweep.plot(sweep.collect(tmp_path), tmp_path / "sweep.png")
    assert (tmp_path / "sweep.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
