import cmath
import math

import numpy
import pytest

from leirapump import pumplag

T0, STOP = 2e-6, 14e-6
OMEGA = 2 * math.pi * pumplag.CHECK_HZ


def run(gain=0.9, delay=300e-9, tau=1.2e-6, stop=STOP, ripple=0.01, step=1.0, points=None):
    """VB steps down by 20 mV at T0 with a 20 ns edge and a ripple at the pump's cycle; VCL follows
    through a delay and one pole, with a ripple of its own, and drifts by 15 mV from its start
    whether or not VB steps."""
    time = numpy.linspace(0, stop, points or int(round(stop / 1e-9)) + 1)
    vb = 0.40 - step * 0.020 * numpy.clip((time - T0) / 20e-9, 0, 1) + ripple * numpy.sin(2 * math.pi * time / 500e-9)
    late = numpy.clip(time - T0 - delay, 0, None)
    drift = -0.015 * (1 - numpy.exp(-time / 1.5e-6))
    vcl = -2.38 + drift - step * gain * 0.020 * (1 - numpy.exp(-late / tau)) + ripple * numpy.cos(2 * math.pi * time / 250e-9)
    out = 0.9 + step * 0.02 * (time >= T0)
    return {"time": list(time), "v(xdut.vb)": list(vb), "v(vcl)": list(vcl), "v(xdut.out)": list(out)}


def measured(**change):
    return pumplag.figures(run(**change), run(step=0.0, points=9001, **{k: v for k, v in change.items() if k != "step"}))


def expected(gain=0.9, delay=300e-9, tau=1.2e-6):
    return gain * cmath.exp(-1j * OMEGA * delay) / (1 + 1j * OMEGA * tau)


def test_model_is_the_averaged_stage_of_amp_ac():
    assert abs(pumplag.model(1.0)) == pytest.approx(48e3 / 52.2e3, rel=1e-6)
    # 250 ns of delay and a pole at 1/(2 pi 300 pF 3.86 kohm), both at 25 kHz
    assert pumplag.lag_degrees(pumplag.model(25e3)) == pytest.approx(2.25 + 10.31, abs=0.02)


def test_known_delay_and_pole_are_found():
    found = measured()
    assert found["pump_lag_deg"] == pytest.approx(pumplag.lag_degrees(expected()), abs=0.3)
    assert found["pump_gain"] == pytest.approx(abs(expected()), rel=0.01)
    assert found["lag_margin_deg"] == pytest.approx(found["model_lag_deg"] - found["pump_lag_deg"])


def test_twice_the_gain_and_a_slower_pole_are_told_apart():
    assert measured(gain=1.8)["pump_gain"] == pytest.approx(abs(expected(gain=1.8)), rel=0.01)
    # the window ends five time constants after the step, so the cut tail costs about half a degree
    slow = measured(tau=2.4e-6)
    assert slow["pump_lag_deg"] == pytest.approx(pumplag.lag_degrees(expected(tau=2.4e-6)), abs=1.0)
    assert slow["lag_margin_deg"] < 0


def test_an_inverted_response_is_half_a_turn_off():
    found = measured(gain=-0.9)
    assert abs(found["pump_lag_deg"]) == pytest.approx(180 - pumplag.lag_degrees(expected()), abs=0.5)


def test_a_response_still_moving_fails():
    with pytest.raises(ValueError, match="settled"):
        measured(tau=6e-6)


def test_no_step_and_a_missing_vector_fail():
    with pytest.raises(ValueError, match="never steps"):
        pumplag.figures(run(step=0.0), run(step=0.0))
    columns = run()
    del columns["v(xdut.vb)"]
    with pytest.raises(KeyError):
        pumplag.figures(columns, run(step=0.0))


def test_a_short_run_without_the_step_fails():
    with pytest.raises(ValueError, match="shorter"):
        pumplag.figures(run(), run(step=0.0, stop=10e-6))


def test_a_window_outside_the_run_fails():
    with pytest.raises(ValueError, match="inside the run"):
        pumplag.averaged([0, 1e-6], [0, 1], 0.1e-6, 1e-6)
