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
        for vdd in (2.8, 3.3):
            for ivcl in ("0", "50u"):
                assert (corner, vdd, ivcl) in found
    assert ("tt", 3.0, "50u") in found
    for corner, vdd in (("tt", 3.0), ("ss_cold", 2.8), ("ss_hot", 2.8), ("ff_hot", 3.3)):
        assert (corner, vdd, "5u") in found
    assert len(found) == 21


def test_stored_points_come_from_the_signed_off_circuit():
    import tomllib
    from leirapump.resume import ROOT
    stored = tomllib.loads((ROOT / "benches" / "op.toml").read_text())
    signed = tomllib.loads((ROOT / "signoff" / "leira_pump.toml").read_text())
    for key in ("include", "library", "cell", "spice"):
        assert stored.get(key) == signed.get(key), key
