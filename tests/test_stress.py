import struct

import pytest

from leirapump import stress
from leirapump.raw import read_raw

CELL = """
.subckt stage_t top bot drv vci vss
* STACK
xa mid drv vci vci sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xb top vss mid pw sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xd pw vci sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=20
.ends
.subckt top_t a b c vci vss
xs a b c vci vss stage_t
.ends
"""


def write_raw(path, columns, binary=True):
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    if binary:
        header.append("Binary:")
        body = b"".join(struct.pack(f"<{len(names)}d", *(columns[n][k] for n in names)) for k in range(points))
        path.write_bytes(("\n".join(header) + "\n").encode() + body)
    else:
        header.append("Values:")
        lines = []
        for k in range(points):
            lines.append(f" {k}\t" + "\n\t".join(str(columns[n][k]) for n in names))
        path.write_text("\n".join(header) + "\n" + "\n".join(lines) + "\n")


@pytest.fixture
def devices(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(CELL)
    cells = stress.parse_cells([cell])
    return stress.flatten(cells, "top_t", "xdut", ["p", "n", "g", "vci", "0"], {"stage_t"})


def test_devices_and_deep_well(devices):
    names = sorted(d["name"] for d in devices)
    assert names == ["xdut.xs.xa", "xdut.xs.xb"]
    nmos = next(d for d in devices if d["name"] == "xdut.xs.xb")
    assert nmos["terminals"] == {"d": "p", "g": "0", "s": "xdut.xs.mid", "b": "xdut.xs.pw", "dnw": "vci"}


@pytest.mark.parametrize("binary", [True, False])
def test_known_worst_pair(tmp_path, devices, binary):
    columns = {
        "time": [0.0, 1e-9, 2e-9],
        "v(p)": [0.0, 5.9, 3.0],
        "v(n)": [0.0, 0.0, 0.0],
        "v(g)": [3.0, 0.0, 3.0],
        "v(vci)": [3.0, 3.0, 3.0],
        "v(xdut.xs.mid)": [3.0, 2.0, 3.0],
        "v(xdut.xs.pw)": [3.0, 2.0, 3.0],
    }
    raw = tmp_path / "run.raw"
    write_raw(raw, columns, binary)
    peak, name, pair = stress.stress(read_raw(raw), devices)
    # drain at 5.9 V against the grounded gate of xb
    assert peak == pytest.approx(5.9)
    assert name == "xdut.xs.xb"
    assert pair == "d-g"


def test_sign_does_not_hide_a_negative_swing(tmp_path, devices):
    columns = {
        "time": [0.0, 1e-9],
        "v(p)": [0.0, 0.0],
        "v(n)": [0.0, 0.0],
        "v(g)": [0.0, -5.7],
        "v(vci)": [0.0, 0.0],
        "v(xdut.xs.mid)": [0.0, 0.0],
        "v(xdut.xs.pw)": [0.0, 0.0],
    }
    raw = tmp_path / "run.raw"
    write_raw(raw, columns)
    peak, name, _ = stress.stress(read_raw(raw), devices)
    assert peak == pytest.approx(5.7)
    assert name == "xdut.xs.xa"


def test_missing_node_fails(tmp_path, devices):
    raw = tmp_path / "run.raw"
    write_raw(raw, {"time": [0.0, 1.0], "v(p)": [0.0, 1.0]})
    with pytest.raises(KeyError):
        stress.stress(read_raw(raw), devices)


def test_truncated_raw_fails(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, {"time": [0.0, 1.0], "v(p)": [0.0, 1.0]})
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(ValueError):
        read_raw(raw)


def test_save_list_names_every_terminal(devices):
    assert stress.save_nets(devices) == ["g", "p", "vci", "xdut.xs.mid", "xdut.xs.pw"]


PASSIVE_CELL = """
.subckt rail_t out vcl vci vss
xcap out vci sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xres vci vcl vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends
"""


def test_capacitor_and_resistor_are_counted(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(PASSIVE_CELL)
    devices = stress.flatten(stress.parse_cells([cell]), "rail_t", "xdut", ["ddvdh", "vcl", "vci", "0"], {"rail_t"})
    assert {d["name"]: d["terminals"] for d in devices} == {
        "xdut.xcap": {"c0": "ddvdh", "c1": "vci"},
        "xdut.xres": {"r1": "vci", "r2": "vcl", "b": "0"},
    }
    for ddvdh, vcl, expected, name in ((6.2, -2.4, 5.4, "xdut.xres"), (9.3, -1.0, 6.3, "xdut.xcap")):
        columns = {"time": [0.0, 1e-9], "v(ddvdh)": [3.0, ddvdh], "v(vcl)": [0.0, vcl], "v(vci)": [3.0, 3.0]}
        write_raw(tmp_path / "run.raw", columns)
        peak, found, _ = stress.stress(read_raw(tmp_path / "run.raw"), devices)
        assert (peak, found) == (pytest.approx(expected), name)


def test_passive_with_wrong_node_count_fails(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt bad_t a b\nxcap a b b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends\n")
    with pytest.raises(ValueError):
        stress.flatten(stress.parse_cells([cell]), "bad_t", "xdut", ["a", "b"], {"bad_t"})
