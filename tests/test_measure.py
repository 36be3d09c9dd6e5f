import numpy as np
import pytest

import measure


def ramp():
    time = np.linspace(0, 10e-6, 1001)
    return time, time * 1e5


def test_crossing_of_a_ramp_and_its_edge():
    time, values = ramp()
    assert measure.first_crossing(time, values, 0.5, "rise") == pytest.approx(5e-6)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, values, 0.5, "fall")


def test_falling_edge_is_not_a_rising_one():
    time = np.array([0, 1, 2, 3, 4.0])
    values = np.array([0, 1, 1, 0, 0.0])
    assert measure.crossings(time, values, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, values, 0.5, "fall") == pytest.approx([2.5])


def test_integral_of_a_constant_and_of_a_ramp():
    time = np.linspace(0, 4, 9)
    assert measure.integrate(time, np.full(9, 2.0), 1, 3) == pytest.approx(4.0)
    assert measure.integrate(time, time, 0.25, 2.25) == pytest.approx((2.25**2 - 0.25**2) / 2)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 4, 9)
    with pytest.raises(measure.MeasureError):
        measure.integrate(time, time, 1, 5)


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.integrate([0, 1, 2], [0, np.nan, 1], 0, 2)
    with pytest.raises(measure.MeasureError):
        measure.integrate([0, 1, 2], [0, 1], 0, 2)
    with pytest.raises(measure.MeasureError):
        measure.integrate([0, 2, 1], [0, 1, 2], 0, 1)


def pulse_wave(cathodic=150e-6, anodic=150e-6):
    time = np.arange(0, 60e-6, 5e-9)
    sink = ((time > 9e-6) & (time < 29e-6)).astype(float)
    source = ((time > 34e-6) & (time < 54e-6)).astype(float)
    short = ((time < 8.9e-6) | (time > 54.1e-6)).astype(float)
    load = cathodic * sink - anodic * source
    return time, sink, source, short, load


def test_phase_charges_of_a_balanced_pulse():
    time, sink, source, short, load = pulse_wave()
    windows = measure.phase_windows(time, sink, source, short, 0.5)
    q_cath, q_anod = measure.phase_charges(time, load, windows)
    assert q_cath == pytest.approx(3e-9, rel=1e-3)
    assert q_anod == pytest.approx(3e-9, rel=1e-3)
    assert windows["cathodic"]["enable"][0] < windows["anodic"]["enable"][0]


def test_unequal_phases_give_their_own_charges():
    time, sink, source, short, load = pulse_wave(150e-6, 75e-6)
    q_cath, q_anod = measure.phase_charges(time, load, measure.phase_windows(time, sink, source, short, 0.5))
    assert q_cath == pytest.approx(3e-9, rel=1e-3)
    assert q_anod == pytest.approx(1.5e-9, rel=1e-3)
    assert measure.mismatch_pct(q_cath, q_anod) == pytest.approx(50, rel=1e-3)


def test_wrong_sign_phase_counts_over_100():
    time, sink, source, short, load = pulse_wave()
    q_cath, q_anod = measure.phase_charges(time, -load, measure.phase_windows(time, sink, source, short, 0.5))
    assert measure.charge_error_pct(q_cath, 3e-9) > 100
    assert measure.charge_error_pct(q_anod, 3e-9) > 100


def test_charge_error_catches_a_factor_of_two():
    assert measure.charge_error_pct(1.5e-9, 3e-9) == pytest.approx(50)
    assert measure.charge_error_pct(6e-9, 3e-9) == pytest.approx(100)
    assert measure.charge_error_pct(3.03e-9, 3e-9) == pytest.approx(1)
    with pytest.raises(measure.MeasureError):
        measure.charge_error_pct(1e-9, 0)


def test_mismatch_in_both_orders():
    assert measure.mismatch_pct(100, 99) == pytest.approx(1.0)
    assert measure.mismatch_pct(99, 100) == pytest.approx(100 / 99)
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pct(0, 1)


def test_worst_in_both_orders():
    assert measure.worst({"cathodic": 2.0, "anodic": 3.0}) == ("anodic", 3.0)
    assert measure.worst({"anodic": 3.0, "cathodic": 2.0}) == ("anodic", 3.0)
    assert measure.worst({"cathodic": 3.0, "anodic": 2.0}) == ("cathodic", 3.0)
    with pytest.raises(measure.MeasureError):
        measure.worst({})


def test_cycle_means_of_a_square_wave():
    time = np.linspace(0, 1e-6, 10001)
    square = np.where((time % 200e-9) < 100e-9, 2.0, 0.0)
    means = measure.cycle_means(time, square, 0, 1e-6, 200e-9)
    assert len(means) == 5
    assert means == pytest.approx(np.ones(5), rel=2e-3)


def test_middle_mean_takes_the_centre():
    time = np.linspace(0, 20e-6, 2001)
    values = np.where((time > 5e-6) & (time < 15e-6), 150e-6, 0.0)
    assert measure.middle_mean(time, values, (0, 20e-6), 10e-6) == pytest.approx(150e-6, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.middle_mean(time, values, (0, 5e-6), 10e-6)


def compliance_ramp(limit):
    volts = np.linspace(0.5, 6.0, 111)
    current = np.where(volts < limit, 150e-6, 150e-6 * (1 - (volts - limit) * 0.2))
    return volts, current


def test_compliance_finds_the_knee():
    volts, current = compliance_ramp(5.0)
    found = measure.compliance(volts, current)
    assert 5.0 < found < 5.15
    volts, current = compliance_ramp(2.5)
    assert 2.5 < measure.compliance(volts, current) < 2.65


def test_compliance_of_a_negative_current_uses_its_size():
    volts, current = compliance_ramp(5.0)
    assert measure.compliance(volts, -current) == measure.compliance(volts, current)


def test_compliance_needs_the_reference_and_a_droop():
    volts, current = compliance_ramp(5.0)
    with pytest.raises(measure.MeasureError):
        measure.compliance(volts + 1.0, current)
    with pytest.raises(measure.MeasureError):
        measure.compliance(volts, np.full_like(volts, 150e-6))
    with pytest.raises(measure.MeasureError):
        measure.compliance(volts, current[:-1])
