from pathlib import Path

import pytest

from leirapump import logic
from leirapump.logic import BenchError

CASES = """
# comment
counts 3 16 5 16 4 12 24 24 8

search mid 0.0 -1.5 0.0 16 0.0
timing sequence_cal cal
restart en_drop_vcl_3 vcl 3 16
sample edge_bit0 -15.65 -1.50 0 14 -2.0 rise 6 7
"""

OUTPUT = """case mid PASS code 16 residual_mv 0.0000
case sequence_cal FAIL cal at cycle 3 cal_arst_strobe_pump_vcl_skip_ready 0000000 expected 1100000
case en_drop_vcl_3 PASS drop_cycle 126
case edge_bit0 PASS code 6
end of cases
"""


def test_cases_in_file_order():
    assert logic.read_cases(CASES) == ["mid", "sequence_cal", "en_drop_vcl_3", "edge_bit0"]


def test_project_case_file_reads():
    names = logic.read_cases((logic.ROOT / logic.CASES).read_text())
    assert len(names) > 300
    assert {"sequence_skip_en", "en_drop_done_20", "boundary_15_16_above_step_neg"} <= set(names)
    assert len(logic.read_reset_cases((logic.ROOT / logic.RESET_CASES).read_text())) >= 10


@pytest.mark.parametrize("text", [
    CASES.replace("search mid 0.0 -1.5 0.0 16 0.0", "search mid 0.0 -1.5 0.0 16"),
    CASES.replace("timing sequence_cal cal", "timed sequence_cal cal"),
    CASES.replace("counts 3 16 5 16 4 12 24 24 8", "counts 3 16 5 16 4 12 24 24 eight"),
    CASES.replace("counts 3 16 5 16 4 12 24 24 8\n", "") + "counts 3 16 5 16 4 12 24 24 8\n",
    CASES + "timing mid ready\n",
    "# nothing\ncounts 3 16 5 16 4 12 24 24 8\n",
    "",
])
def test_garbled_case_file_fails(text):
    with pytest.raises(BenchError):
        logic.read_cases(text)


def test_verdicts_and_failures():
    verdicts = logic.read_verdicts(OUTPUT, logic.VERDICT, "case")
    assert verdicts["mid"][0] == "PASS"
    assert verdicts["sequence_cal"][0] == "FAIL"
    assert logic.tally(logic.read_cases(CASES), verdicts) == 1


def test_missing_verdict_fails():
    verdicts = logic.read_verdicts(OUTPUT.replace("case edge_bit0 PASS code 6\n", ""), logic.VERDICT, "case")
    with pytest.raises(BenchError, match="no verdict"):
        logic.tally(logic.read_cases(CASES), verdicts)


def test_stray_verdict_fails():
    verdicts = logic.read_verdicts(OUTPUT + "case other PASS\n", logic.VERDICT, "case")
    with pytest.raises(BenchError, match="not in the file"):
        logic.tally(logic.read_cases(CASES), verdicts)


@pytest.mark.parametrize("extra", ["case mid PASS code 16\n", "case mid MAYBE\n", "case\n"])
def test_garbled_or_second_verdict_fails(extra):
    with pytest.raises(BenchError):
        logic.read_verdicts(OUTPUT + extra, logic.VERDICT, "case")


def test_reset_verdicts_count_unknowns():
    text = ("reset a PASS unknowns 0\n"
            "reset b FAIL unknowns 2 wrong 17 cal ready\n"
            "reset c FAIL unknowns 0 wrong 3\n")
    verdicts = logic.read_verdicts(text, logic.RESET_VERDICT, "reset")
    assert [int(verdicts[name][1]) for name in "abc"] == [0, 2, 0]
    assert logic.tally(["a", "b", "c"], verdicts) == 2
    with pytest.raises(BenchError):
        logic.read_verdicts("reset d FAIL unknowns many\n", logic.RESET_VERDICT, "reset")


@pytest.mark.parametrize("text", ["reset a 1 0 0 run\n", "run a 1 0 0 run 0\n", "",
                                  "reset a 1 0 0 run 0\nreset a 1 1 1 run 0\n"])
def test_garbled_reset_file_fails(text):
    with pytest.raises(BenchError):
        logic.read_reset_cases(text)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        logic.main([])


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(SystemExit, match="not installed"):
        logic.main([])


def test_truncated_bench_output_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: "/bin/true")
    monkeypatch.setattr(logic, "run", lambda command, log: OUTPUT.replace("end of cases\n", ""))
    assert logic.main([]) == 1
