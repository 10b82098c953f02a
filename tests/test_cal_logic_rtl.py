import shutil
import subprocess
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parent.parent / "rtl" / "cal_logic.sv"
SETTLE, TRIAL, RESET, STROBE, VCL_DELAY, SKIP_DELAY, AMP_HOLD = 16, 16, 4, 12, 24, 8, 24  # clock cycles

# The stand-in amplifier reads high for trial codes above the threshold, one
# cycle after the strobe, as the latch and the synchroniser would see it.
BENCH = r"""
`timescale 1ns/1ps
module bench;
  logic clk = 0, rst_n = 0, en = 0, cmp = 0;
  logic [4:0] trim;
  logic cal, arst, strobe, pump_en, vcl_en, skip_en, ready;
  integer threshold, cycle = 0;

  cal_logic dut (.*);

  always #62.5 clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;
  always @(posedge strobe) #30 cmp = trim > threshold;

  always @(posedge clk) begin
    #1;
    if (^{trim, cal, arst, strobe, pump_en, vcl_en, skip_en, ready} === 1'bx)
      $display("unknown %0d", cycle);
    $display("cycle %0d trim %0d cal %b arst %b strobe %b pump %b vcl %b skip %b ready %b",
             cycle, trim, cal, arst, strobe, pump_en, vcl_en, skip_en, ready);
  end

  initial begin
    if (!$value$plusargs("threshold=%d", threshold)) threshold = 21;
    #300 rst_n = 1;
    #700 en = 1;
    #31000 en = 0;
    #1000 $finish;
  end
endmodule
"""


def run(tmp_path, threshold):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    bench = tmp_path / "bench.sv"
    bench.write_text(BENCH)
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(bench)], check=True)
    text = subprocess.run(["vvp", "-n", str(image), f"+threshold={threshold}"], check=True,
                          capture_output=True, text=True).stdout
    rows = []
    for line in text.splitlines():
        assert not line.startswith("unknown"), line
        if line.startswith("cycle"):
            words = line.split()
            rows.append({words[i]: int(words[i + 1]) for i in range(0, len(words), 2)})
    assert rows, "the bench printed nothing"
    return rows


def first(rows, name, value=1, after=0):
    return next(row["cycle"] for row in rows if row["cycle"] >= after and row[name] == value)


@pytest.mark.parametrize("threshold", [0, 9, 21, 22, 31])
def test_search_finds_the_threshold(tmp_path, threshold):
    rows = run(tmp_path, threshold)
    start = first(rows, "pump")
    assert [row["trim"] for row in rows if row["cycle"] == start] == [threshold]


def test_search_order_msb_first(tmp_path):
    rows = run(tmp_path, 21)
    trials = [row["trim"] for row in rows if row["strobe"]]
    assert trials == [16, 24, 20, 22, 21]


def test_sequence_timing(tmp_path):
    rows = run(tmp_path, 21)
    cal_on = first(rows, "cal")
    pump = first(rows, "pump")
    vcl = first(rows, "vcl")
    ready = first(rows, "ready")
    assert pump - cal_on == SETTLE + 5 * TRIAL
    assert first(rows, "cal", 0, cal_on) == vcl + AMP_HOLD
    held = [row["arst"] for row in rows if pump <= row["cycle"] < vcl + AMP_HOLD]
    assert held == [1] * (VCL_DELAY + AMP_HOLD)
    assert vcl - pump == VCL_DELAY
    assert ready - vcl == AMP_HOLD
    assert first(rows, "skip") == vcl + SKIP_DELAY


def test_reset_pulses_per_trial(tmp_path):
    rows = run(tmp_path, 21)
    cal_on = first(rows, "cal")
    arst = [row["arst"] for row in rows if cal_on <= row["cycle"] < cal_on + SETTLE + 5 * TRIAL]
    assert arst[:SETTLE] == [1] * SETTLE
    for trial in range(5):
        window = arst[SETTLE + TRIAL * trial:SETTLE + TRIAL * (trial + 1)]
        assert window == [1] * RESET + [0] * (TRIAL - RESET)
    strobes = [row["cycle"] - cal_on for row in rows if row["strobe"]]
    assert strobes == [SETTLE + TRIAL * trial + STROBE for trial in range(5)]


def test_enable_low_returns_to_reset(tmp_path):
    rows = run(tmp_path, 9)
    last = rows[-1]
    assert last["trim"] == 16
    assert not any(last[name] for name in ("cal", "arst", "strobe", "pump", "vcl", "skip", "ready"))
    before = [row for row in rows if row["cycle"] < 7]
    assert all(row["trim"] == 16 and not row["cal"] and not row["pump"] for row in before)
