import pytest

import size
from leirapump import tables


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "ron.csv"
    path.write_text("# generated\ndevice,corner,vgs,ron_ohm_um\n"
                    "nfet,ss_cold,2.0,6000\nnfet,ss_cold,3.0,3000\n"
                    "nfet,tt,2.0,4000\nnfet,tt,3.0,2000\n")
    return tables.ron_table(path)


def test_width_for_a_known_resistance(table):
    # 4500 ohm um at 2.5 V, two in series for 500 ohm: 18 um each
    assert size.size_stack(table, "nfet", 500, "ss_cold", 2.5, 2) == pytest.approx(18.0)


def test_stack_resistance_round_trip(table):
    width = size.size_stack(table, "nfet", 350, "ss_cold", 2.8, 2)
    assert size.stack_resistance(table, "nfet", width, "ss_cold", 2.8, 2) == pytest.approx(350)
    assert size.stack_resistance(table, "nfet", width, "tt", 2.8, 2) < 350


def test_outside_the_table_fails(table):
    with pytest.raises(ValueError):
        size.size_stack(table, "nfet", 500, "ss_cold", 3.5, 2)


def test_unknown_corner_fails(table):
    with pytest.raises(KeyError):
        size.size_stack(table, "nfet", 500, "nokit", 2.5, 2)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ron.csv"
    path.write_text("device,corner,vgs,ron_ohm_um\nnfet,tt,abc,1\n")
    with pytest.raises(ValueError):
        tables.ron_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.ron_table(tmp_path / "absent.csv")


def test_committed_tables_are_monotonic():
    table = tables.ron_table()
    for key, points in table.items():
        resistances = [r for v, r in points if v >= 1.5]
        assert resistances == sorted(resistances, reverse=True), key


def test_cli_prints_every_corner(capsys):
    assert size.main(["--switch", "500"]) == 0
    text = capsys.readouterr().out
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        assert corner in text
