import math
import pathlib
import shutil
import subprocess

import pytest

from leirapump.loops import LoopError, build_deck, faults, figures, open_loop

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELL = """* other cell first
.subckt other a b
r1 a b 1k
.ends other
.subckt block in out vdd vss
xpair mid in tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pair
xpass out mid
+ tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload mid mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends block
"""


# OPENING A CELL

def test_open_cuts_only_the_named_terminal():
    opened = open_loop(CELL, "block", "xload", "gate").splitlines()
    assert opened[0] == ".subckt block_open in out vdd vss mid loop_probe"
    assert opened[-1] == ".ends block_open"
    load = next(line for line in opened if line.startswith("xload"))
    assert load.split()[1:5] == ["mid", "loop_probe", "vdd", "vdd"]
    pair = next(line for line in opened if line.startswith("xpair"))
    assert pair.split()[1:5] == ["mid", "in", "tail", "vss"]


def test_open_adds_the_cut_net_then_the_probe():
    opened = open_loop(CELL, "block", "xpass", "gate").splitlines()
    assert opened[0].split()[-2:] == ["mid", "loop_probe"]
    passing = next(line for line in opened if line.startswith("xpass"))
    assert passing.split()[1:5] == ["out", "loop_probe", "tail", "vss"]


def test_open_follows_continuation_lines():
    opened = open_loop(CELL, "block", "xpass", "source")
    passing = next(line for line in opened.splitlines() if line.startswith("xpass"))
    assert passing.split()[1:5] == ["out", "mid", "loop_probe", "vss"]
    assert "\n+" not in opened


def test_open_drain_and_body_positions():
    drain = next(line for line in open_loop(CELL, "block", "xload", "drain").splitlines() if line.startswith("xload"))
    assert drain.split()[1:5] == ["loop_probe", "mid", "vdd", "vdd"]


@pytest.mark.parametrize("cell, device, terminal", [
    ("missing", "xpair", "gate"),
    ("block", "xmissing", "gate"),
    ("block", "xpair", "collector"),
    ("block", "xpair", "gate"),  # on the port in
    ("block", "xpair", "body"),  # on the port vss
    ("other", "r1", "gate"),     # r1 has no third node word
])
def test_open_refuses(cell, device, terminal):
    with pytest.raises(LoopError):
        open_loop(CELL, cell, device, terminal)


def test_open_refuses_two_definitions_and_no_end():
    with pytest.raises(LoopError):
        open_loop(CELL + CELL, "block", "xpair", "gate")
    with pytest.raises(LoopError):
        open_loop(CELL.replace(".ends block", ""), "block", "xpair", "gate")


# READING THE LOG

def test_figures_reads_echo_and_meas_lines():
    log = "\n".join([
        "Circuit: amp bias loop: loop gain of the error_amp bias amplifier",
        "unity_first         =  2.855800e+06",
        "phase_margin_deg = 87.634",
        "dc_loop_gain_db = -3.5E+01",
        "phase_first = -9.2e+01 at= 1.0e+06",
        "garbled = 12abc",
        "empty =",
        "phase_margin_deg = 31.2",
    ])
    found = figures(log)
    assert found == {"unity_first": 2.8558e6, "phase_margin_deg": 31.2, "dc_loop_gain_db": -35.0}


def test_faults_see_errors_but_not_cell_names():
    assert faults("Circuit: error_amp open\nxamp uses error_amp_open\n") == []
    assert faults("Error: measure unity when(WHEN) : out of interval\n")
    assert faults(" meas ac unity when loop_db=0 failed!\n")
    assert faults("loop phase at 10 Hz is 180 degrees, error\n")
    assert faults("doAnalyses: TRAN:  Timestep too small\n")


def test_deck_needs_a_title():
    assert build_deck("title\nr1 a 0 1\n", "h.spice", "n.spice").splitlines()[:3] == [
        "title", ".include h.spice", ".include n.spice"]
    with pytest.raises(LoopError):
        build_deck("\nr1 a 0 1\n", "h.spice", "n.spice")


# DOUBLE INJECTION ON A KNOWN LOOP
# Two poles from controlled sources with loading on both sides of the cut. The loop gain is
# gm1 R1 / (1 + s R1 C1) times gm2 / (1/R2 + 1/Rin + s C2).

def known_margin(gain_scale):
    best = None
    for step in range(200001):
        frequency = 10 ** (step * 9 / 200000)
        s = 2j * math.pi * frequency
        loop = gain_scale * 100 / (1 + s * 100e3 * 1.59155e-9) * 2e-3 / (1 / 10e3 + 1 / 10e3 + s * 3.1831e-12)
        if abs(loop) < 1:
            best = 180 + math.degrees(math.atan2(loop.imag, loop.real))
            break
    return best


def control_block():
    text = (ROOT / "benches/blocks/amp_bias_loop.sp").read_text()
    start = text.index("* DOUBLE INJECTION")
    end = text.index(".endc")
    return text[start:end]


def synthetic(tmp_path, gm1, gm2):
    deck = f"""synthetic loop
.options num_threads=1
g1 0 n1 loop_probe 0 {gm1}
r1 n1 0 100k
c1 n1 0 1.59155n
g2 loop_node 0 n1 0 {gm2}
r2 loop_node 0 10k
rin loop_probe 0 10k
c2 loop_node 0 3.1831p
vloop loop_node loop_probe dc 0 ac 0
iloop 0 loop_probe dc 0 ac 0
.control
set noaskquit
{control_block()}.endc
.end
"""
    path = tmp_path / "synthetic.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    return result.stdout + result.stderr


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
@pytest.mark.parametrize("scale", [1, 2])
def test_margin_of_a_known_loop(tmp_path, scale):
    log = synthetic(tmp_path, -1e-3 * scale, -2e-3)
    assert faults(log) == []
    found = figures(log)
    assert found["phase_margin_deg"] == pytest.approx(known_margin(scale), abs=0.5)
    assert found["dc_loop_gain_db"] == pytest.approx(20 * math.log10(1000 * scale), abs=0.05)


def test_margins_differ_for_a_factor_of_two():
    assert known_margin(1) - known_margin(2) > 10 * 0.5


@needs_ngspice
def test_positive_feedback_is_an_error(tmp_path):
    log = synthetic(tmp_path, 1e-3, -2e-3)
    assert faults(log)
