import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/cal_logic.sv", "rtl/model/error_amp_model.sv")
BENCH = "benches/logic/cal_logic_bench.sv"
RESET_BENCH = "benches/logic/reset_bench.sv"
CASES = "tests/cases/logic_cases.txt"
RESET_CASES = "tests/cases/logic_reset.txt"

# Fields on a line of each kind, the kind included.
FIELDS = {"counts": 10, "search": 7, "timing": 3, "restart": 5, "sample": 10}
RESET_FIELDS = 7
VERDICT = re.compile(r"^case (\S+) (PASS|FAIL)(?: (.*))?$")
RESET_VERDICT = re.compile(r"^reset (\S+) (PASS|FAIL) unknowns (\d+)(?: (.*))?$")
END = "end of cases"


class BenchError(Exception):
    pass


def case_lines(text):
    """(line number, words) of every line that is not blank or a comment."""
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and not words[0].startswith("#"):
            yield number, words


def read_cases(text):
    """Names of the testbench's cases in file order; the counts line must come first."""
    names, counts = [], False
    for number, words in case_lines(text):
        kind = words[0]
        if kind not in FIELDS:
            raise BenchError(f"line {number}: unknown kind {kind!r}")
        if len(words) != FIELDS[kind]:
            raise BenchError(f"line {number}: {kind} takes {FIELDS[kind]} fields, not {len(words)}")
        if kind == "counts":
            if counts:
                raise BenchError(f"line {number}: a second counts line")
            if not all(word.isdigit() for word in words[1:]):
                raise BenchError(f"line {number}: a count is not a whole number")
            counts = True
            continue
        if not counts:
            raise BenchError(f"line {number}: a case ahead of the counts line")
        names.append(words[1])
    if not names:
        raise BenchError("the case file holds no case")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise BenchError("cases named twice: " + " ".join(duplicates))
    return names


def read_reset_cases(text):
    names = []
    for number, words in case_lines(text):
        if words[0] != "reset" or len(words) != RESET_FIELDS:
            raise BenchError(f"line {number}: not a reset case of {RESET_FIELDS} fields")
        names.append(words[1])
    if not names:
        raise BenchError("the reset case file holds no case")
    if len(set(names)) != len(names):
        raise BenchError("a reset case is named twice")
    return names


def read_verdicts(text, pattern, word):
    """{name: groups} for every verdict line; a line that starts with the word but does not
    parse, or a second verdict for one case, is an error."""
    verdicts = {}
    for line in text.splitlines():
        if line.split()[:1] != [word]:
            continue
        match = pattern.match(line)
        if not match:
            raise BenchError(f"garbled verdict: {line!r}")
        if match[1] in verdicts:
            raise BenchError(f"case {match[1]} has two verdicts")
        verdicts[match[1]] = match.groups()[1:]
    return verdicts


def tally(names, verdicts):
    """Number of failed cases; every case must have a verdict and every verdict a case."""
    missing = [name for name in names if name not in verdicts]
    if missing:
        raise BenchError(f"{len(missing)} cases printed no verdict, first {missing[0]}")
    stray = sorted(set(verdicts) - set(names))
    if stray:
        raise BenchError(f"verdicts for cases not in the file: {' '.join(stray)}")
    return sum(verdicts[name][0] == "FAIL" for name in names)


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited {result.returncode}, see {log}")
    return result.stdout


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit("usage: python3 -m leirapump.logic")
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SystemExit(f"{tool} is not installed")

    try:
        names = read_cases((ROOT / CASES).read_text())
        reset_names = read_reset_cases((ROOT / RESET_CASES).read_text())

        # COMPILE
        image, reset_image = work / "logic_bench.vvp", work / "reset_bench.vvp"
        run(["iverilog", "-g2012", "-o", str(image), *RTL, BENCH], work / "compile.log")
        run(["iverilog", "-g2012", "-o", str(reset_image), RTL[0], RESET_BENCH], work / "compile_reset.log")

        # SELF-CHECKING BENCH
        text = run(["vvp", "-n", str(image), f"+cases={CASES}"], work / "logic_bench.log")
        if END not in text.splitlines():
            raise BenchError("the testbench stopped before the end of its cases")
        verdicts = read_verdicts(text, VERDICT, "case")
        failures = tally(names, verdicts)

        # RESET TEST
        reset_text = ""
        for name in reset_names:
            reset_text += run(["vvp", "-n", str(reset_image), f"+cases={RESET_CASES}", f"+case={name}"],
                              work / f"reset_{name}.log")
        reset_verdicts = read_verdicts(reset_text, RESET_VERDICT, "reset")
        failures += tally(reset_names, reset_verdicts)
        unknowns = sum(int(reset_verdicts[name][1]) for name in reset_names)
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines() + reset_text.splitlines():
        if line.startswith(("case ", "reset ")):
            print(line)
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
