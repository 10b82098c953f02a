import pytest

from leirapump import resume

OP = """* generated
.ic v(xdut.trim4) = 1.79
.ic v(xdut.trim3) = 2e-05
.ic v(xdut.trim2) = 1.8
.ic v(xdut.trim1) = 0.0001
.ic v(xdut.trim0) = 1.7999
.ic v(xdut.vb) = 0.45
"""


def test_spice_numbers():
    assert resume.spice_number("50u") == pytest.approx(50e-6)
    assert resume.spice_number("0") == 0
    assert resume.spice_number("2.8") == pytest.approx(2.8)
    assert resume.spice_number("1meg") == pytest.approx(1e6)
    assert resume.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        resume.spice_number("nokit")


def test_op_names_tell_supply_and_load_apart():
    assert resume.op_name("ss_hot", "2.8", "50u") == "ss_hot_vci2.80_vcl50ua.ic"
    assert resume.op_name("ss_hot", 3.3, "0") == "ss_hot_vci3.30_vcl0ua.ic"
    assert resume.op_name("tt", "3", "50e-6") == "tt_vci3.00_vcl50ua.ic"


def test_trim_code_reads_bits_in_their_places():
    # 1 0 1 0 1 from bit 4 down
    assert resume.trim_code(OP, "1.8") == 21
    swapped = OP.replace("trim4) = 1.79", "trim4) = 0").replace("trim1) = 0.0001", "trim1) = 1.8")
    assert resume.trim_code(swapped, "1.8") == 7


def test_trim_code_refuses_a_missing_or_undecided_bit():
    with pytest.raises(ValueError):
        resume.trim_code(OP.replace(".ic v(xdut.trim2) = 1.8\n", ""), "1.8")
    with pytest.raises(ValueError):
        resume.trim_code(OP.replace("trim2) = 1.8", "trim2) = 0.9"), "1.8")


def test_resume_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "VCORE"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(SystemExit):
        resume.main(["load"])
    with pytest.raises(SystemExit):
        resume.main(["nokit"])


def test_stored_conditions_keep_only_the_converter_nodes():
    from leirapump import ops
    assert ops.kept(".ic v(xdut.xcc.target) = 1.2\n")
    assert ops.kept(".ic v(ddvdh) = 5.6\n")
    assert ops.kept("* Recorded at simulation time: 4.8e-05\n")
    assert not ops.kept(".ic v(vci_src) = 3\n")
    assert not ops.kept(".ic v(ddvdh_load) = 5.6\n")


def test_points_cover_each_row_supply_and_load():
    from leirapump import ops
    found = ops.points()
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        for vdd in (2.8, 3.0, 3.3):
            for ivcl in ("0", "50u"):
                assert (corner, vdd, ivcl) in found
    for corner, vdd in (("tt", 3.0), ("ss_cold", 2.8), ("ss_hot", 2.8), ("ff_hot", 3.3)):
        assert (corner, vdd, "5u") in found
    assert len(found) == 28


def test_stored_points_come_from_the_signed_off_circuit():
    import tomllib
    from leirapump.resume import ROOT
    stored = tomllib.loads((ROOT / "benches" / "op.toml").read_text())
    signed = tomllib.loads((ROOT / "signoff" / "leira_pump.toml").read_text())
    for key in ("include", "library", "cell", "spice"):
        assert stored.get(key) == signed.get(key), key


# STORED POINT SOURCES
def source_copy(tmp_path):
    """The sources of a stored point copied under tmp_path, with one stored point made from them."""
    import shutil
    root = tmp_path / "copy"
    for pattern in resume.SOURCES:
        for path in resume.ROOT.glob(pattern):
            target = root / path.relative_to(resume.ROOT)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
    folder = tmp_path / "op"
    folder.mkdir()
    (folder / "tt_vci3.00_vcl50ua.ic").write_text("* generated\n" + resume.digest_line(root) + OP)
    return root, folder


def test_a_point_made_from_these_sources_is_accepted(tmp_path):
    root, folder = source_copy(tmp_path)
    op_file, code = resume.stored_point({"corner": "tt", "vdd": "3.0", "vcore": "1.8"}, "50u", folder=folder, root=root)
    assert op_file == folder / "tt_vci3.00_vcl50ua.ic"
    assert code == 21


def test_a_point_is_refused_after_one_character_of_a_cell_changes(tmp_path):
    root, folder = source_copy(tmp_path)
    cell = root / "cells" / "vcl_divider.spice"
    text = cell.read_text()
    cell.write_text(text.replace("1", "2", 1))
    with pytest.raises(SystemExit, match="make ops"):
        resume.stored_point({"corner": "tt", "vdd": "3.0", "vcore": "1.8"}, "50u", folder=folder, root=root)


def test_a_point_is_refused_after_a_layout_script_or_the_logic_changes(tmp_path):
    for changed in ("layout/gate_drivers.py", "rtl/cal_logic.sv", "benches/converter.inc"):
        root, folder = source_copy(tmp_path / changed.replace("/", "_"))
        path = root / changed
        path.write_text(path.read_text() + " ")
        with pytest.raises(SystemExit, match="make ops"):
            resume.stored_point({"corner": "tt", "vdd": "3.0", "vcore": "1.8"}, "50u", folder=folder, root=root)


def test_a_point_without_a_digest_or_with_two_is_refused(tmp_path):
    root, folder = source_copy(tmp_path)
    stored = folder / "tt_vci3.00_vcl50ua.ic"
    stored.write_text(OP)
    with pytest.raises(SystemExit, match="make ops"):
        resume.stored_point({"corner": "tt", "vdd": "3.0", "vcore": "1.8"}, "50u", folder=folder, root=root)
    stored.write_text(resume.digest_line(root) + resume.digest_line(root) + OP)
    with pytest.raises(SystemExit, match="make ops"):
        resume.stored_point({"corner": "tt", "vdd": "3.0", "vcore": "1.8"}, "50u", folder=folder, root=root)


def test_the_digest_needs_its_sources(tmp_path):
    with pytest.raises(ValueError):
        resume.source_digest(tmp_path)


def test_every_committed_point_matches_the_sources_now():
    from leirapump import ops
    stored = sorted(resume.OP_FOLDER.glob("*.ic"))
    assert sorted(path.name for path in stored) == sorted(resume.op_name(*point) for point in ops.points())
    for path in stored:
        resume.check_sources(path, path.read_text())


# LOAD SWEEP
def test_the_sweep_starts_from_the_nearest_stored_load(tmp_path):
    for name in ("tt_vci3.00_vcl0ua.ic", "tt_vci3.00_vcl5ua.ic", "tt_vci3.00_vcl50ua.ic", "tt_vci2.80_vcl20ua.ic",
                 "ss_hot_vci3.00_vcl20ua.ic"):
        (tmp_path / name).write_text(OP)
    expected = {"0": 0, "5u": 5e-6, "10u": 5e-6, "20u": 5e-6, "35u": 50e-6, "50u": 50e-6, "27.5u": 5e-6, "28u": 50e-6}
    for ivcl, start in expected.items():
        assert resume.nearest_stored("tt", "3.0", ivcl, tmp_path) == pytest.approx(start, abs=1e-12), ivcl
    assert resume.nearest_stored("tt", "2.8", "0", tmp_path) == pytest.approx(20e-6)
    with pytest.raises(SystemExit):
        resume.nearest_stored("ff_hot", "3.0", "20u", tmp_path)
    with pytest.raises(ValueError):
        resume.nearest_stored("tt", "3.0", "nokit", tmp_path)


def test_the_load_and_sweep_decks_set_their_length():
    text = resume.deck("load", "header.spice", "netlist.spice", "op.ic", True, resume.SWEEP_STOP)
    assert ".param t_stop=20u" in text
    assert "tran 2n $&t_stop" in text
    assert resume.spice_number(resume.SWEEP_STOP) - resume.spice_number(resume.LOAD_STOP) == pytest.approx(8e-6)


def test_the_sweep_runs_longer_from_another_load_and_longest_from_a_heavier_one():
    assert resume.sweep_stop(50e-6, 50e-6) == resume.LOAD_STOP
    assert resume.sweep_stop(5e-6, 20e-6) == resume.SWEEP_STOP
    assert resume.sweep_stop(50e-6, 35e-6) == resume.UNWIND_STOP
    assert resume.sweep_stop(0, 5e-6) == resume.SWEEP_STOP
    assert resume.spice_number(resume.UNWIND_STOP) > resume.spice_number(resume.SWEEP_STOP)
