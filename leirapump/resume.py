"""Run a converter bench from the stored operating point of its corner, supply and load.

A signoff command bench: python3 -m leirapump.resume BENCH, from the project's root, with the
SIGNOFF_* variables set. The load sweep (sweep_load) runs the load deck from the stored point
nearest in VCL load. It places the stored node voltages (op.ic) and the calibration logic,
resumed in its run state with the stored trim code (resume.vvp), beside the deck, runs ngspice
and prints the bench's figures.
"""
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

from leirapump import post

ROOT = Path(__file__).resolve().parent.parent
OP_FOLDER = ROOT / "benches" / "op"
DEFAULT_IVCL = "50u"
LOAD_STOP = "12u"     # the load bench, ending on its 10 us window
SWEEP_STOP = "20u"    # from a point stored at a lighter load: 10 us to settle first
# From a heavier stored load the demand comes down at the loop's own pace, about 6 us of time
# constant, and 20 us left VCL 8 to 13 mV short of its final value across the window.
UNWIND_STOP = "32u"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FAILURE = re.compile(r"error|fatal|abort|too small|no such|unable|undefined", re.I)
TRIM_NODE = re.compile(r"^\.ic v\(xdut\.trim([0-4])\)\s*=\s*(\S+)", re.I | re.M)

# STORED POINT SOURCES
# Everything that a stored point is made from: the cells, the drawing scripts of the extracted
# cells, the deck and its configuration, the logic and the corners.
SOURCES = ("cells/*.spice", "layout/power_stage.py", "layout/gate_drivers.py", "layout/devices.tcl",
           "benches/converter.inc", "benches/opstore.sp", "benches/op.toml", "rtl/cal_logic.sv",
           "signoff/leira_pump.limits.toml")
DIGEST_LINE = re.compile(r"^\* sources sha256 ([0-9a-f]{64})$", re.M)


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*\s*", str(text), re.I)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def op_name(corner, vdd, ivcl):
    """File name of a stored operating point, such as ss_hot_vci2.80_vcl50ua.ic."""
    return f"{corner}_vci{spice_number(vdd):.2f}_vcl{spice_number(ivcl) * 1e6:g}ua.ic"


def trim_code(op_text, vcore):
    """The trim code held by the stored run, read from the logic's five trim outputs."""
    bits = {int(bit): float(volts) for bit, volts in TRIM_NODE.findall(op_text)}
    if sorted(bits) != [0, 1, 2, 3, 4]:
        raise ValueError("the stored operating point lacks one of the trim outputs")
    threshold = spice_number(vcore) / 2
    for bit, volts in bits.items():
        if abs(volts - threshold) < 0.25 * threshold:
            raise ValueError(f"trim bit {bit} is stored at {volts} V, between the logic levels")
    return sum(1 << bit for bit, volts in bits.items() if volts > threshold)


def deck(bench, header, netlist, op_file, ivcl_given, stop=None):
    body = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    rest = rest.replace(".include op.ic", f'.include "{op_file}"')
    rest = re.sub(r"(?im)^\.end\s*$", "", rest)
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if not ivcl_given:
        lines.append(f".param ivcl={DEFAULT_IVCL}")
    if stop is not None:
        lines.append(f".param t_stop={stop}")
    return "\n".join(lines) + "\n" + rest.rstrip() + "\n.end\n"


def signoff_environment():
    """The SIGNOFF_* variables that a command bench needs."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner", "vdd", "vcore")}
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def source_digest(root=ROOT):
    """sha256 over the path and bytes of every file in SOURCES under root."""
    files = sorted({path for pattern in SOURCES for path in root.glob(pattern)})
    if not files:
        raise ValueError(f"no source of a stored point under {root}")
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def digest_line(root=ROOT):
    return f"* sources sha256 {source_digest(root)}\n"


def check_sources(op_file, text, root=ROOT):
    """Refuse a stored point made from other sources than those under root now."""
    found = DIGEST_LINE.findall(text)
    if len(found) != 1:
        raise SystemExit(f"{op_file.name} records no digest of its sources: remake it with make ops")
    if found[0] != source_digest(root):
        raise SystemExit(f"{op_file.name} was made from other cells, layout scripts, decks or logic than "
                         f"these: remake it with make ops")


def stored_point(env, ivcl, hint="make ops stores it", folder=None, root=ROOT):
    """The stored operating point of the corner, supply and VCL load, and its trim code."""
    op_file = (folder or OP_FOLDER) / op_name(env["corner"], env["vdd"], ivcl)
    if not op_file.is_file():
        raise SystemExit(f"{op_file} is missing: {hint}")
    text = op_file.read_text()
    check_sources(op_file, text, root)
    code = trim_code(text, env["vcore"])
    print(f"stored operating point {op_file.name}, trim code {code}")
    return op_file, code


def nearest_stored(corner, vdd, ivcl, folder=None):
    """The VCL load, in A, of the stored point at this corner and supply nearest to ivcl; the
    lighter of two equally near."""
    prefix = op_name(corner, vdd, 0).removesuffix("0ua.ic")
    loads = []
    for path in (folder or OP_FOLDER).glob(f"{prefix}*ua.ic"):
        match = re.fullmatch(re.escape(prefix) + r"(\d+(?:\.\d+)?)ua\.ic", path.name)
        if match:
            loads.append(float(match[1]) * 1e-6)
    if not loads:
        raise SystemExit(f"no stored point at {corner} and {vdd} V: make ops stores them")
    wanted = spice_number(ivcl)
    return min(sorted(loads), key=lambda load: abs(load - wanted))


def sweep_stop(start, load):
    """Length of a load sweep run from a point stored at start to a VCL load of load, in A."""
    if abs(start - load) < 1e-9:
        return LOAD_STOP
    return UNWIND_STOP if start > load else SWEEP_STOP


def compile_logic(code, folder):
    """The calibration logic with its bench-side wrapper, resumed with the stored trim code."""
    subprocess.run(["iverilog", "-g2012", f"-Pcal_logic_resume.TRIM={code}", "-o", str(folder / "resume.vvp"),
                    str(ROOT / "benches" / "cal_logic_resume.sv"), str(ROOT / "rtl" / "cal_logic.sv")], check=True)


def run_deck(folder, deck_name, log_name, quiet=()):
    """Run ngspice on a deck in folder and keep its output in log_name. Only the lines that tell
    of a failure are printed, so that no value that ngspice prints is taken for a figure."""
    # ngspice reads $ROOT in the included files from the environment
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"ROOT": str(ROOT)})
    (folder / log_name).write_text(done.stdout + done.stderr)
    for line in (done.stdout + done.stderr).split("\n"):
        if FAILURE.search(line) and not any(text in line for text in quiet):
            print(line)
    if done.returncode != 0:
        raise SystemExit(f"ngspice exited with {done.returncode}; see {folder / log_name}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("load", "linestep", "sweep_load"):
        raise SystemExit("usage: python3 -m leirapump.resume {load,linestep,sweep_load}")
    bench = argv[0]
    env = signoff_environment()
    ivcl = os.environ.get("SIGNOFF_IVCL")
    folder = Path(env["dir"])
    if bench == "sweep_load":
        # the load deck from the nearest stored load, run longer where the load differs
        if ivcl is None:
            raise SystemExit("the load sweep needs ivcl from the row's at")
        start = nearest_stored(env["corner"], env["vdd"], ivcl)
        print(f"load sweep at {spice_number(ivcl) * 1e6:g} uA from the point stored at {start * 1e6:g} uA")
        op_file, code = stored_point(env, f"{start * 1e6:g}u")
        bench, stop = "load", sweep_stop(start, spice_number(ivcl))
    else:
        op_file, code = stored_point(env, ivcl or DEFAULT_IVCL)
        stop = LOAD_STOP if bench == "load" else None
    compile_logic(code, folder)
    (folder / "resume.sp").write_text(deck(bench, env["header"], env["netlist"], op_file, ivcl is not None, stop))
    run_deck(folder, "resume.sp", "resume.log")
    return post.main([bench], folder)


if __name__ == "__main__":
    sys.exit(main())
