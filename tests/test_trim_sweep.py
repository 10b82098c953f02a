import pytest

from leirapump import trim_sweep
from tests.test_stress import write_raw

VCORE = 1.8
START, SERVO, LEVEL = 10e-6, 6e-6, 5e-6
PERIOD = SERVO + 2 * LEVEL
GAIN = 0.36e6  # slope of out per volt of tap less offset, V/s per V
STEP = 50e-9


def offset_mv(code):
    return 1.5 * (code - 13) + 0.2


def sweep_columns(offset=offset_mv, codes=32, gain=GAIN):
    """A sweep as the deck runs it: out integrates the tap less the code's offset while the servo
    is off, and sits at 1.2 V while it is on."""
    points = int((START + codes * PERIOD) / STEP) + 1
    columns = {name: [] for name in ("time", "v(out)", "v(tap_src)", "v(servo)", "v(level)", "v(vcore)",
                                     "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)")}
    out = 1.2
    for k in range(points):
        t = k * STEP
        code = max(0, int((t - START) // PERIOD))
        phase = (t - START) % PERIOD if t >= START else 0.0
        servo = 1.0 if t < START or phase < SERVO else 0.0
        level = 4e-3 if phase < SERVO + LEVEL else -4e-3
        tap = level if servo < 0.5 else 0.0
        if servo > 0.5:
            out = 1.2
        else:
            out += gain * (tap - 1e-3 * offset(code)) * STEP
        columns["time"].append(t)
        columns["v(out)"].append(out)
        columns["v(tap_src)"].append(tap)
        columns["v(servo)"].append(servo)
        columns["v(level)"].append(level)
        columns["v(vcore)"].append(VCORE)
        for bit in range(5):
            columns[f"v(trim{bit})"].append(VCORE if code >> bit & 1 else 0.0)
    return columns


def test_known_offsets():
    found, by_code = trim_sweep.figures(sweep_columns())
    assert found["sweep_code"] == 13
    assert found["sweep_mv"] == pytest.approx(0.2, abs=0.02)
    assert found["code0_mv"] == pytest.approx(-19.3, abs=0.05)
    assert found["code31_mv"] == pytest.approx(27.2, abs=0.05)
    assert by_code[20] == pytest.approx(1e-3 * offset_mv(20), abs=2e-5)


def test_best_code_of_either_sign():
    found, _ = trim_sweep.figures(sweep_columns(offset=lambda code: -1.5 * (code - 22) - 0.4))
    assert found["sweep_code"] == 22
    assert found["sweep_mv"] == pytest.approx(-0.4, abs=0.02)
    assert found["code0_mv"] == pytest.approx(32.6, abs=0.05)


def test_gain_does_not_scale_the_offset():
    found, _ = trim_sweep.figures(sweep_columns(gain=2 * GAIN))
    assert found["code31_mv"] == pytest.approx(27.2, abs=0.05)


def test_missing_code_fails():
    with pytest.raises(ValueError, match="every code"):
        trim_sweep.figures(sweep_columns(codes=31))


def test_missing_vector_fails():
    columns = sweep_columns(codes=2)
    del columns["v(trim2)"]
    with pytest.raises(ValueError, match="trim2"):
        trim_sweep.figures(columns)


def test_bit_between_levels_fails():
    columns = sweep_columns()
    columns["v(trim3)"] = [0.9] * len(columns["time"])
    with pytest.raises(ValueError, match="between the logic levels"):
        trim_sweep.figures(columns)


def test_out_at_a_rail_fails():
    columns = sweep_columns()
    columns["v(out)"] = [2.9] * len(columns["time"])
    with pytest.raises(ValueError, match="linear range"):
        trim_sweep.figures(columns)


def test_main_prints_figures(tmp_path, capsys):
    write_raw(tmp_path / trim_sweep.RAW, sweep_columns())
    assert trim_sweep.main([], tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(printed["sweep_code"]) == 13
    assert float(printed["code0_mv"]) == pytest.approx(-19.3, abs=0.05)


def test_main_without_raw_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        trim_sweep.main([], tmp_path)
