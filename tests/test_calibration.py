import pytest

from leirapump import calibration
from leirapump.calibration import CalibrationError

RUN = """No. of Data Rows : 13916
trimmed_mv = 0.287539
untrimmed_mv = 6.55271
found_code = 20
out_start_v = 0.0438134
Note: Simulation executed from .control section
trimmed_mv = 0.287539
"""


def test_run_known_answer():
    assert calibration.parse_run(RUN) == {"untrimmed_mv": 6.55271, "trimmed_mv": 0.287539, "code": 20}


@pytest.mark.parametrize("text", [
    RUN.replace("found_code = 20\n", ""),
    RUN.replace("untrimmed_mv = 6.55271", "untrimmed_mv = nan"),
    RUN.replace("untrimmed_mv = 6.55271", "untrimmed_mv = 6.5.5"),
    RUN.replace("found_code = 20", "found_code = 32"),
    RUN.replace("found_code = 20", "found_code = 20.5"),
    RUN + "trimmed_mv = 0.3\n",
    "",
])
def test_garbled_run_fails(text):
    with pytest.raises(CalibrationError):
        calibration.parse_run(text)


def sample(number, untrimmed, trimmed, code):
    return {"sample": number, "untrimmed_mv": untrimmed, "trimmed_mv": trimmed, "code": code}


def test_fit_known_answer():
    # steps -1.5, -1.6 and -1.7 mV; the sample at the mid code gives none
    samples = [sample(1, 6.0, 0.0, 20), sample(2, -3.2, 0.0, 14), sample(3, 5.1, 0.0, 19),
               sample(4, 0.5, 0.5, 16)]
    fitted = calibration.fit(samples)
    assert fitted["step_mv"] == pytest.approx(-1.6)
    assert fitted["step_samples"] == 3
    assert fitted["mean_mv"] == pytest.approx(2.1)
    assert fitted["sigma_mv"] == pytest.approx(4.2763, abs=1e-4)


def test_fit_needs_samples_off_the_mid_code():
    with pytest.raises(CalibrationError):
        calibration.fit([sample(1, 0.2, 0.2, 16), sample(2, 1.0, -0.5, 17)])


def test_read_samples_from_folder(tmp_path):
    for number, (untrimmed, code) in enumerate([(6.0, 20), (-3.2, 14)], 1):
        folder = tmp_path / "spec" / "offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"untrimmed_mv = {untrimmed}\ntrimmed_mv = 0.1\nfound_code = {code}\n")
    (tmp_path / "spec" / "offset" / "tt").mkdir()
    (tmp_path / "spec" / "offset" / "tt" / "run.log").write_text("untrimmed_mv = 99\n")
    samples = calibration.read_samples(tmp_path, count=2)
    assert [(s["sample"], s["untrimmed_mv"], s["code"]) for s in samples] == [(1, 6.0, 20), (2, -3.2, 14)]
    with pytest.raises(CalibrationError, match="not samples 1 to 3"):
        calibration.read_samples(tmp_path, count=3)


def test_draws_repeat_with_the_seed():
    first = calibration.draw(0.0, 6.0, count=2000, seed=5)
    assert first == calibration.draw(0.0, 6.0, count=2000, seed=5)
    assert calibration.summary(first)["sigma"] == pytest.approx(6.0, rel=0.05)


DRAWS = """draw draw_1 offset_mv 6.552710 code 20 residual_mv 0.288710
draw draw_2 offset_mv -30.000000 code 0 residual_mv -4.944000
end of draws
"""


def test_draws_known_answer():
    results = calibration.parse_draws(DRAWS, ["draw_1", "draw_2"])
    assert results["draw_1"] == (6.55271, 20, 0.28871)
    assert results["draw_2"] == (-30.0, 0, -4.944)


@pytest.mark.parametrize("text", [
    DRAWS.replace("code 0", "code x"),
    DRAWS.replace("draw draw_2 offset_mv -30.000000 code 0 residual_mv -4.944000\n", ""),
    DRAWS.replace("end of draws\n", ""),
    DRAWS + "draw draw_1 offset_mv 6.552710 code 20 residual_mv 0.288710\n",
    DRAWS.replace("residual_mv -4.944000", "residual -4.944000"),
])
def test_garbled_draws_fail(text):
    with pytest.raises(CalibrationError):
        calibration.parse_draws(text, ["draw_1", "draw_2"])


@pytest.mark.parametrize("values", [[0.3, -0.9, 0.5], [0.5, -0.9, 0.3], [-0.9, 0.5, 0.3]])
def test_worst_keeps_its_sign_in_any_order(values):
    result = calibration.summary(values)
    assert result["worst"] == -0.9
    assert (result["low"], result["high"]) == (-0.9, 0.5)


def test_worst_positive_in_both_orders():
    assert calibration.summary([0.9, -0.2])["worst"] == 0.9
    assert calibration.summary([-0.2, 0.9])["worst"] == 0.9


def test_histogram_counts_every_code():
    counts = calibration.histogram([16, 16, 0, 31, 17])
    assert len(counts) == 32
    assert (counts[0], counts[16], counts[17], counts[31]) == (1, 2, 1, 1)
    with pytest.raises(CalibrationError):
        calibration.histogram([32])


SWEEP = """sweep_code = 20
sweep_mv = 0.302542
code0_mv = 32.2324
code31_mv = -17.4266
offset by code in mV: 0:32.23 1:30.56
"""


def test_sweep_known_answer():
    assert calibration.parse_sweep(SWEEP) == {"sweep_code": 20, "sweep_mv": 0.302542}


@pytest.mark.parametrize("text", [
    SWEEP.replace("sweep_code = 20\n", ""),
    SWEEP.replace("sweep_mv = 0.302542", "sweep_mv = -"),
    SWEEP.replace("sweep_code = 20", "sweep_code = -1"),
    "",
])
def test_garbled_sweep_fails(text):
    with pytest.raises(CalibrationError):
        calibration.parse_sweep(text)


def test_read_sweeps_from_post_logs(tmp_path):
    for number, code in ((1, 20), (2, 13)):
        folder = tmp_path / "spec" / "trim_sweep" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(SWEEP.replace("sweep_code = 20", f"sweep_code = {code}"))
        (folder / "run.log").write_text("sweep_code = 5\n")
    sweeps = calibration.read_sweeps(tmp_path, count=2)
    assert [sweep["sweep_code"] for sweep in sweeps] == [20, 13]


def test_report_counts_codes_away_from_the_sweep():
    samples = [sample(1, 6.0, 0.2, 20), sample(2, -3.0, 0.4, 14), sample(3, 9.0, 0.1, 22)]
    sweeps = [{"sample": 1, "sweep_code": 20, "sweep_mv": 0.3},
              {"sample": 2, "sweep_code": 13, "sweep_mv": -0.5},
              {"sample": 3, "sweep_code": 24, "sweep_mv": 0.2}]
    model = {"draw_1": (1.0, 15, 0.5), "draw_2": (-2.0, 17, -0.5)}
    sample_model = {f"sample_{n}": (0.0, 16, 0.0) for n in (1, 2, 3)}
    fitted = {"mean_mv": 0.0, "sigma_mv": 5.0, "step_mv": -1.5, "step_samples": 3}
    text = calibration.markdown("make calibration", "offset", fitted, model, samples, sample_model, sweeps, "sweep")
    assert "best code in 1 of 3 samples, one code away in 1 and further in 1" in text
    assert "at most 0.500 mV" in text
    with pytest.raises(CalibrationError):
        calibration.markdown("make calibration", "offset", fitted, model, samples, sample_model, sweeps[:2], "sweep")
