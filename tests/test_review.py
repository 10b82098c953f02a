import math

import pytest

from leirapump import review
from tests.test_stress import write_raw

NS = 1e-9
US = 1e-6


def grid(stop, step):
    return [k * step for k in range(int(round(stop / step)) + 1)]


# LOGIC LEVELS AND WINDOWS

def test_parked_time_and_values_follow_the_flag():
    time = grid(10 * US, 10 * NS)
    command = [0.0 if 3 * US <= t < 7 * US else 1.8 for t in time]
    flags = [not f for f in review.above_half(command, 3.3)]
    values = [t / US for t in time]
    duration, parked = review.while_set(time, flags, values)
    assert duration == pytest.approx(4 * US - 10 * NS, rel=1e-6)
    assert min(parked) == pytest.approx(3.0) and max(parked) == pytest.approx(7.0 - 0.01)


def test_logic_level_is_read_against_half_of_each_supply_sample():
    assert review.above_half([1.0, 1.0], [1.8, 2.2]) == [True, False]
    with pytest.raises(ValueError):
        review.above_half([1.0, 1.0], [1.8])
    with pytest.raises(ValueError):
        review.while_set([0, 1], [True], [1, 2])


def test_pulse_edges_and_its_refusals():
    time = grid(10 * US, 10 * NS)
    flags = [2 * US <= t < 12 * US for t in time]
    rise, fall = review.pulse(time, [2 * US <= t < 8 * US for t in time])
    assert (rise, fall) == (pytest.approx(2 * US), pytest.approx(8 * US))
    fall, rise = review.low_window(time, [not (3 * US <= t < 8 * US) for t in time])
    assert (fall, rise) == (pytest.approx(3 * US), pytest.approx(8 * US))
    with pytest.raises(ValueError):
        review.pulse(time, flags)            # does not end
    with pytest.raises(ValueError):
        review.pulse(time, [False] * len(time))
    with pytest.raises(ValueError):
        review.pulse(time, [1 * US <= t < 2 * US or 5 * US <= t < 6 * US for t in time])
    with pytest.raises(ValueError):
        review.pulse(time, [t < 2 * US for t in time])   # set from the start


def test_back_time_is_that_of_the_slower_rail_in_either_order():
    time = grid(40 * US, 10 * NS)
    start = 5 * US

    def recover(final, tau):
        return [final if t < start else final * (1 - 0.5 * math.exp(-(t - start) / tau)) for t in time]

    fast, slow = recover(6.2, 1 * US), recover(-2.4, 3 * US)
    expected = 3 * US * math.log(25)
    assert review.back_time(time, [fast, slow], [6.2, -2.4], start) == pytest.approx(expected, abs=20 * NS)
    assert review.back_time(time, [slow, fast], [-2.4, 6.2], start) == pytest.approx(expected, abs=20 * NS)
    stuck = [v if t < 20 * US else 3.0 for t, v in zip(time, fast)]
    assert review.back_time(time, [stuck, slow], [6.2, -2.4], start) is None


def test_held_peak_skips_edge_spikes_in_either_order():
    time = grid(400 * NS, 1 * NS)
    spike_first = [2.0 if 20 * NS <= t < 25 * NS else 0.9 if 100 * NS <= t < 160 * NS else 0.5 for t in time]
    plateau_first = [2.0 if 300 * NS <= t < 305 * NS else 0.9 if 100 * NS <= t < 160 * NS else 0.5 for t in time]
    for value in (spike_first, plateau_first):
        assert review.held_peak(time, value, 10 * NS) == pytest.approx(0.9)
        assert review.longest_above(time, value, 1.0) == pytest.approx(4 * NS)
    assert review.held_peak(time, spike_first, 4 * NS) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        review.held_peak(time, spike_first, 1 * US)


def test_drawn_current_keeps_the_sign_of_the_largest_magnitude():
    time = grid(10 * US, 10 * NS)
    for order in ((5e-6, -7e-6), (-7e-6, 5e-6)):
        current = [order[0] if 4 * US <= t < 4.5 * US else order[1] if 6 * US <= t < 6.5 * US else 1e-6 for t in time]
        peak, period_peak, average = review.drawn(time, current, 2 * US, 8 * US, period=1 * US)
        assert peak == pytest.approx(-7e-6)
        assert period_peak == pytest.approx(1e-6 + 0.5 * (-7e-6 - 1e-6), abs=2e-8)
        assert average == pytest.approx(1e-6 + (0.5 * (5e-6 - 1e-6) + 0.5 * (-7e-6 - 1e-6)) / 6, abs=2e-8)
    with pytest.raises(ValueError):
        review.drawn(time, current, 20 * US, 30 * US)


def supplies(vci_delay, vcore_delay, time):
    def ramp(delay, final):
        return [0.0 if t <= delay else final * min(1.0, (t - delay) / US) for t in time]
    return ramp(vci_delay, 3.3), ramp(vcore_delay, 1.95)


def test_one_supply_window_in_both_orders():
    time = grid(16 * US, 10 * NS)
    for vci_delay, vcore_delay in ((0, 10 * US), (10 * US, 0)):
        vci, vcore = supplies(vci_delay, vcore_delay, time)
        start, stop = review.one_supply_window({"time": time, "v(vci_src)": vci, "v(vcore_src)": vcore})
        assert start == pytest.approx(1.99 * US, abs=20 * NS)
        assert stop == pytest.approx(9.91 * US, abs=20 * NS)
    vci, vcore = supplies(0, 0, time)
    with pytest.raises(ValueError):
        review.one_supply_window({"time": time, "v(vci_src)": vci, "v(vcore_src)": vcore})
    with pytest.raises(ValueError):
        review.one_supply_window({"time": time, "v(vci_src)": vci, "v(vcore_src)": [0.0] * len(time)})


# BENCH FIGURES

def disable_columns():
    time = grid(36 * US, 10 * NS)
    off, on = 3 * US, 8 * US
    ddvdh, vcl, s4_enable, s6_hold = [], [], [], []
    for t in time:
        if t < off:
            d, c = 6.5, -2.43
        elif t < on:
            d, c = 6.5 - 0.4 * (t - off) / US, -2.43 + 0.45 * (t - off) / US
        else:
            d = 6.5 - 2.0 * math.exp(-(t - on) / (2 * US))
            c = -2.43 + 2.25 * math.exp(-(t - on) / (4 * US))
        ddvdh.append(d)
        vcl.append(c)
        s4_enable.append(0.0 if 7 * US <= t < 9 * US else 3.3)
        s6_hold.append(3.3 if 6 * US <= t < 10 * US else 0.0)
    return {"time": time, "v(en)": [0.0 if off <= t < on else 1.95 for t in time], "v(vci)": [3.3] * len(time),
            "v(ddvdh)": ddvdh, "v(vcl)": vcl, "v(xdut.xdrv.s4_enable)": s4_enable, "v(xdut.xdrv.s6_hold)": s6_hold}


def test_disable_figures():
    columns = disable_columns()
    figures, notes = review.disable(columns)
    assert notes == []
    assert figures["ddvdh_before_v"] == pytest.approx(6.5)
    assert figures["ddvdh_off_min_v"] == pytest.approx(4.5, abs=0.01)
    assert figures["vcl_off_max_v"] == pytest.approx(-0.18, abs=0.01)
    # VCL is the slower rail (4 us against 2 us), judged against its steady state ahead of the disable
    assert figures["rails_back"] == 1
    assert figures["back_us"] == pytest.approx(4 * math.log(2.25 / (0.02 * 2.43)), abs=0.02)
    assert figures["vcl_v"] == pytest.approx(-2.43 + 2.25 * 2 * (math.exp(-6.5) - math.exp(-7)), abs=1e-4)
    assert figures["vcl_after_max_v"] == pytest.approx(-0.18, abs=1e-3)
    assert figures["vcl_after_min_v"] == pytest.approx(-2.43 + 2.25 * math.exp(-7), abs=1e-4)
    assert figures["ddvdh_after_max_v"] == pytest.approx(6.5 - 2.0 * math.exp(-14), abs=1e-4)
    assert figures["s4_park_us"] == pytest.approx(2.0, abs=0.02)
    assert figures["s6_park_us"] == pytest.approx(4.0, abs=0.02)
    # DDVDH over VCI is highest at the end of S4's parking (8.99 us, on the way back) and VCL lowest at
    # the start of S6's (6 us)
    assert figures["s4_park_ddvdh_over_vci_v"] == pytest.approx(6.5 - 2.0 * math.exp(-0.99 / 2) - 3.3, abs=1e-3)
    assert figures["s6_park_vcl_min_v"] == pytest.approx(-2.43 + 0.45 * 3, abs=1e-3)


def test_disable_notes_a_switch_that_never_parks_and_a_rail_not_back():
    columns = disable_columns()
    columns["v(xdut.xdrv.s6_hold)"] = [0.0] * len(columns["time"])
    figures, notes = review.disable(columns)
    assert "s6_park_vcl_min_v" not in figures and notes == ["S6 is never parked"]
    assert figures["s6_park_us"] == 0
    # a VCL that steps past its steady state and is still creeping back at the end
    columns["v(vcl)"] = [v - 0.2 * (t > 20 * US) for t, v in zip(columns["time"], columns["v(vcl)"])]
    figures, notes = review.disable(columns)
    assert figures["rails_back"] == 0 and "back_us" not in figures
    assert notes[0].startswith("the rails are not back")
    columns = disable_columns()
    del columns["v(xdut.xdrv.s4_enable)"]
    with pytest.raises(KeyError):
        review.disable(columns)


def short_columns(trips=True):
    time = grid(30 * US, 10 * NS)
    start, stop = 2 * US, 12 * US
    ddvdh, ok = [], []
    for t in time:
        if t < start:
            d = 6.2
        elif t < stop:
            d = 1.0 + 5.2 * math.exp(-(t - start) / (0.1 * US))
        else:
            d = 6.2 - 5.2 * math.exp(-(t - stop) / (2 * US))
        ddvdh.append(d)
        ok.append(0.0 if trips and start + 300 * NS <= t < stop + 1 * US else 3.3)
    return {"time": time, "v(fault)": [1.0 if start <= t < stop else 0.0 for t in time], "v(vci)": [3.3] * len(time),
            "v(ddvdh)": ddvdh, "v(xdut.xdrv.xenables.ddvdh_ok)": ok}


def test_short_figures():
    figures, notes = review.short(short_columns())
    assert notes == []
    assert figures["fault_us"] == pytest.approx(10, abs=0.02)
    assert figures["ddvdh_before_v"] == pytest.approx(6.2)
    assert figures["ddvdh_short_min_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["pump_stopped"] == 1
    assert figures["uv_trip_ns"] == pytest.approx(300, abs=11)
    assert figures["uv_release_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["ddvdh_back"] == 1
    assert figures["back_us"] == pytest.approx(2 * math.log(5.2 / (0.02 * 6.2)), abs=0.03)


def test_short_without_a_trip_or_a_recovery():
    figures, notes = review.short(short_columns(trips=False))
    assert figures["pump_stopped"] == 0 and "uv_trip_ns" not in figures
    assert notes == ["the undervoltage detector does not trip during the short"]
    columns = short_columns()
    columns["v(ddvdh)"] = [v if t < 12 * US else 4.0 for t, v in zip(columns["time"], columns["v(ddvdh)"])]
    figures, notes = review.short(columns)
    assert figures["ddvdh_back"] == 0 and "back_us" not in figures
    tripped_early = short_columns()
    tripped_early["v(xdut.xdrv.xenables.ddvdh_ok)"][0] = 0.0
    with pytest.raises(ValueError):
        review.short(tripped_early)


def test_powerup_figures_take_the_drawn_current_of_each_supply():
    time = grid(16 * US, 10 * NS)
    vci, vcore = supplies(0, 10 * US, time)
    columns = {"time": time, "v(vci_src)": vci, "v(vcore_src)": vcore,
               "v(xdut.pump_en)": [1.95 if t >= 12.4 * US else 0.0 for t in time],
               # ngspice counts a source's current into its positive terminal
               "i(vvci)": [-40e-6 if t < 10 * US else -60e-6 if t < 12.5 * US else -500e-6 for t in time],
               "i(vvcore)": [2e-6 if 5 * US <= t < 5.1 * US else 0.5e-6 for t in time],
               "i(vvref)": [-1e-6] * len(time)}
    figures, _ = review.powerup(columns)
    assert figures["pump_en_us"] == pytest.approx(12.4, abs=0.011)
    assert figures["ivci_both_ua"] == pytest.approx(60, abs=0.5)
    assert figures["ivcore_both_ua"] == pytest.approx(-0.5)
    assert figures["ivci_avg_ua"] == pytest.approx(40)
    assert figures["ivci_peak_ua"] == pytest.approx(40)
    assert figures["ivcore_peak_ua"] == pytest.approx(-2)
    # one clock period holds the whole pulse, within a sample of the grid
    assert figures["ivcore_period_peak_ua"] == pytest.approx(-(0.5 + 1.5 * 0.1 / 0.125), abs=0.1)
    assert figures["ivcore_avg_ua"] == pytest.approx(-0.5 - 1.5 * 0.1 / 7.92, abs=0.005)
    assert figures["ivref_avg_ua"] == pytest.approx(1)
    early = dict(columns, **{"v(xdut.pump_en)": [1.95 if t >= 11 * US else 0.0 for t in time]})
    with pytest.raises(ValueError):
        review.powerup(early)
    del columns["i(vvref)"]
    with pytest.raises(KeyError):
        review.powerup(columns)


# RUNNER

def test_read_run_refuses_a_short_or_garbled_run(tmp_path):
    deck = tmp_path / "unload.sp"
    deck.write_text("title\n.control\ntran 2n 20u 0 20n uic\n.endc\n")
    write_raw(tmp_path / "unload.raw", {"time": grid(20 * US, 1 * US), "v(vcl)": [-2.4] * 21})
    assert len(review.read_run(deck, tmp_path / "unload.raw")["time"]) == 21
    write_raw(tmp_path / "short.raw", {"time": grid(12 * US, 1 * US), "v(vcl)": [-2.4] * 13})
    with pytest.raises(ValueError):
        review.read_run(deck, tmp_path / "short.raw")
    (tmp_path / "garbled.raw").write_text("Title: test\nNo. Points: 3\n")
    with pytest.raises(ValueError):
        review.read_run(deck, tmp_path / "garbled.raw")
    deck.write_text("title\n.end\n")
    with pytest.raises(ValueError):
        review.read_run(deck, tmp_path / "unload.raw")


def test_main_refuses_to_run_outside_signoff_or_without_its_stored_point(tmp_path, monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "VCORE"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(SystemExit):
        review.main(["disable"])
    with pytest.raises(SystemExit):
        review.main(["nokit"])
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "h"), ("NETLIST", tmp_path / "n"),
                        ("CORNER", "nokit"), ("VDD", "3.3"), ("VCORE", "1.95")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(SystemExit):
        review.main(["unload"])


def test_remeasure_refuses_a_folder_without_its_run(tmp_path):
    with pytest.raises((FileNotFoundError, ValueError)):
        review.main(["unload", "--from-run", str(tmp_path)])
    with pytest.raises(SystemExit):
        review.main(["unload", "--from", str(tmp_path)])
