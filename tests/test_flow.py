import shutil
from pathlib import Path

import pytest

from leirapump import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def reversed_paths(text):
    """The report with its paths in the opposite order and its closing line kept last."""
    body, _, closing = text.rstrip().rpartition("\n\n\n")
    blocks = body.split("\n\n\n")
    return "\n\n\n".join(blocks[::-1] + [closing]) + "\n"


def routed_folder(folder, slow_setup="flow_setup.rpt", fast_setup="flow_setup_violated.rpt"):
    shutil.copy(CASES / "flow_checks.rpt", folder / "checks.rpt")
    shutil.copy(CASES / "flow_opens.rpt", folder / "opens.rpt")
    shutil.copy(CASES / "flow_drc.rpt", folder / "drc.rpt")
    shutil.copy(CASES / slow_setup, folder / "setup_slow.rpt")
    shutil.copy(CASES / fast_setup, folder / "setup_fast.rpt")
    shutil.copy(CASES / "flow_hold.rpt", folder / "hold_slow.rpt")
    (folder / "hold_fast.rpt").write_text(reversed_paths(case("flow_hold.rpt")))
    for corner in flow.CORNERS:
        (folder / f"check_setup_{corner}.rpt").write_text("")
    return folder


# SLACK
def test_worst_setup_last_in_report():
    assert flow.worst_slack(case("flow_setup.rpt"), "max") == pytest.approx(9.70)


def test_worst_hold_first_in_report():
    assert flow.worst_slack(case("flow_hold.rpt"), "min") == pytest.approx(0.04)


@pytest.mark.parametrize("name, side, worst", [("flow_setup.rpt", "max", 9.70), ("flow_hold.rpt", "min", 0.04),
                                               ("flow_setup_violated.rpt", "max", -1.25)])
def test_worst_slack_in_either_order(name, side, worst):
    assert flow.worst_slack(reversed_paths(case(name)), side) == pytest.approx(worst)


def test_violated_slack_keeps_its_sign():
    assert flow.worst_slack(case("flow_setup_violated.rpt"), "max") == pytest.approx(-1.25)


def test_report_without_paths_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.worst_slack("No paths found.\nworst slack max 1.0000\n", "max")


def test_report_without_worst_line_fails():
    text = case("flow_setup.rpt").replace("worst slack max 9.7000", "")
    with pytest.raises(flow.FlowError, match="worst slack max"):
        flow.worst_slack(text, "max")


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow.FlowError, match="worst slack max"):
        flow.worst_slack(case("flow_hold.rpt"), "max")


def test_truncated_report_fails():
    text = case("flow_setup.rpt").replace("9.7000   slack (MET)", "9.7000   slack")
    with pytest.raises(flow.FlowError, match="differs"):
        flow.worst_slack(text, "max")


# VIOLATIONS
def test_drc_markers_counted():
    assert flow.drc_violations(case("flow_drc.rpt")) == 3


def test_empty_drc_report_holds_none():
    assert flow.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="no violation"):
        flow.drc_violations("Segmentation fault\n")


def test_check_figures_read():
    found = flow.figures(case("flow_checks.rpt"), flow.CHECK_NAMES)
    assert found == {"antenna_nets": 1, "unrouted_nets": 2, "cells": 178, "area_um2": 1795.5}


@pytest.mark.parametrize("text, message", [
    ("antenna_nets = 0\ncells = 4\narea_um2 = 1.0\n", "lacks unrouted_nets"),
    ("antenna_nets = 0\nantenna_nets = 1\nunrouted_nets = 0\ncells = 4\narea_um2 = 1.0\n", "twice"),
    ("antenna_nets = none\nunrouted_nets = 0\ncells = 4\narea_um2 = 1.0\n", "not a number"),
    ("antenna_nets = nan\nunrouted_nets = 0\ncells = 4\narea_um2 = 1.0\n", "not finite"),
])
def test_bad_check_figures_fail(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(text, flow.CHECK_NAMES)


@pytest.mark.parametrize("value", [-1.0, 1.5])
def test_count_must_be_whole(value):
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.count(value, "antenna_nets")


# OPEN NETS
PIN_A = [("li1", 0, 0, 170, 340)]
PIN_B = [("li1", 2000, 0, 2170, 340)]
VIA_A = [("li1", 0, 100, 170, 270), ("met1", -60, 70, 230, 300)]
VIA_B = [("li1", 2000, 100, 2170, 270), ("met1", 1940, 70, 2230, 300)]
STRAP = [("met1", 0, 115, 2170, 255)]


def test_joined_net_is_closed():
    nets = {"n1": {"terms": [PIN_A, PIN_B], "wires": [VIA_A, STRAP, VIA_B]}}
    assert flow.open_nets(nets) == []


def test_joined_net_in_either_order():
    nets = {"n1": {"terms": [PIN_B, PIN_A], "wires": [VIA_B, VIA_A, STRAP]}}
    assert flow.open_nets(nets) == []


def test_gap_in_wire_is_open():
    short = [("met1", 0, 115, 1900, 255)]
    nets = {"n1": {"terms": [PIN_A, PIN_B], "wires": [VIA_A, short, VIA_B[:1]]}}
    assert flow.open_nets(nets) == ["n1"]


def test_wire_on_other_layer_is_open():
    nets = {"n1": {"terms": [PIN_A, PIN_B], "wires": [[("met2", 0, 115, 2170, 255)]]}}
    assert flow.open_nets(nets) == ["n1"]


def test_only_open_net_named():
    nets = {"closed": {"terms": [PIN_A, PIN_B], "wires": [VIA_A, STRAP, VIA_B]},
            "open": {"terms": [PIN_A, PIN_B], "wires": [VIA_A]}}
    assert flow.open_nets(nets) == ["open"]


# WHOLE RUN
def test_collect_known_figures(tmp_path):
    found = flow.collect(routed_folder(tmp_path))
    assert found["violations"] == 7
    assert found["setup_slack_slow_ns"] == pytest.approx(9.70)
    assert found["setup_slack_fast_ns"] == pytest.approx(-1.25)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.04)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.04)
    assert found["cells"] == 178


@pytest.mark.parametrize("report", ["checks.rpt", "opens.rpt", "drc.rpt", "setup_fast.rpt", "hold_slow.rpt",
                                    "check_setup_slow.rpt"])
def test_missing_report_fails(tmp_path, report):
    (routed_folder(tmp_path) / report).unlink()
    with pytest.raises(flow.FlowError, match="not written"):
        flow.collect(tmp_path)


def test_binary_report_fails(tmp_path):
    (routed_folder(tmp_path) / "hold_fast.rpt").write_bytes(b"\x81\x00\xff")
    with pytest.raises(flow.FlowError, match="not a text report"):
        flow.collect(tmp_path)


def test_unclean_check_setup_fails(tmp_path):
    (routed_folder(tmp_path) / "check_setup_fast.rpt").write_text("Warning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(flow.FlowError, match="check_setup at the fast corner"):
        flow.collect(tmp_path)
