import numpy as np
import pytest

import clock_loss_bench
import measure

TIME = np.linspace(0, 100e-6, 10001)
VDD = 3.3
LEVEL = 0.6


def edge(moment, high_before, high_after):
    return np.interp(TIME, [0, moment, moment + 10e-9, 1], [high_before, high_before, high_after, high_after])


def wave(sink_off=60e-6, ce_high_off=60.5e-6, ce_ground=61e-6, we_ground=61.2e-6):
    start = 4e-6
    drive = (TIME > start) & (TIME < we_ground)
    return {
        "time": TIME,
        "v(vdd)": np.full_like(TIME, VDD),
        "v(seq_sink_en)": edge(start, 0, 1.2),
        "v(xdut.sink_on)": np.minimum(edge(start, 0, VDD), edge(sink_off, VDD, 0)),
        "v(xdut.ce_high_on)": np.minimum(edge(start, 0, VDD), edge(ce_high_off, VDD, 0)),
        "v(ce)": np.minimum(edge(start, 0, 6.3), edge(ce_ground, 6.3, 0)),
        "v(we)": np.minimum(edge(start, 0, 5.7), edge(we_ground, 5.7, 0)),
        "i(vload)": np.where(drive, 150e-6, 0.0),
    }


def test_known_rest_time_and_charge():
    found = clock_loss_bench.figures(wave(), LEVEL)
    assert found["rest_after_us"] == pytest.approx(61.2 - 4.0, abs=0.02)
    assert found["charge_nc"] == pytest.approx(150e-6 * 57.2e-6 * 1e9, rel=0.01)
    assert found["current_after_ua"] == pytest.approx(0, abs=1e-9)


def test_rest_waits_for_the_last_of_the_four_in_either_order():
    late_we = clock_loss_bench.figures(wave(we_ground=70e-6, ce_ground=62e-6), LEVEL)
    late_ce = clock_loss_bench.figures(wave(we_ground=62e-6, ce_ground=70e-6), LEVEL)
    late_sink = clock_loss_bench.figures(wave(sink_off=75e-6), LEVEL)
    assert late_we["rest_after_us"] == pytest.approx(66.0, abs=0.02)
    assert late_ce["rest_after_us"] == pytest.approx(66.0, abs=0.02)
    assert late_sink["rest_after_us"] == pytest.approx(71.0, abs=0.02)


def test_enable_that_never_falls_fails():
    stuck = wave()
    stuck["v(xdut.ce_high_on)"] = edge(4e-6, 0, VDD)
    with pytest.raises(measure.MeasureError):
        clock_loss_bench.figures(stuck, LEVEL)


def test_missing_or_garbled_wave_fails():
    broken = wave()
    del broken["v(we)"]
    with pytest.raises(measure.MeasureError):
        clock_loss_bench.figures(broken, LEVEL)
    garbled = wave()
    garbled["i(vload)"] = garbled["i(vload)"].copy()
    garbled["i(vload)"][500] = np.nan
    with pytest.raises(measure.MeasureError):
        clock_loss_bench.figures(garbled, LEVEL)


def test_phase_deck_holds_the_enables_and_forces_only_when_asked():
    setup = {"header": "h.spice", "netlist": "n.spice", "root": "/project"}
    plain = clock_loss_bench.deck(setup, "held", 160e-6, "5n")
    forced = clock_loss_bench.deck(setup, "forced", 90e-6, "2n", "we", ["we", "ce"])
    assert "rforce" not in plain and "rforce force_source we 1k" in forced
    assert "tran 5n 0.00016 0 5n" in plain and "tran 5n 9e-05 0 2n" in forced
    assert "vsink_en seq_sink_en 0 pwl(0 {0*vddl} 4.1e-06 {0*vddl} 4.103e-06 {1*vddl})" in plain
    assert "vsource_en seq_source_en 0 pwl(0 {0*vddl})" in plain
