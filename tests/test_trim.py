import pytest

import decks
import trim


def test_bisection_finds_the_nearest_code():
    calls = []

    def excess(code):
        calls.append(code)
        return code - 2.3

    code, seen = trim.bisect(excess)
    assert code == 2
    assert len(calls) <= 6
    code, _ = trim.bisect(lambda code: code - 2.7)
    assert code == 3


def test_bisection_stops_at_the_ends():
    assert trim.bisect(lambda code: code + 11)[0] == -8
    assert trim.bisect(lambda code: code - 11)[0] == 7


def test_bisection_refuses_a_reversed_trim():
    with pytest.raises(trim.TrimError):
        trim.bisect(lambda code: 0.3 - code)


def test_correction_by_net_charge():
    assert trim.corrected(3, 30e-12, 15e-12) == 1
    assert trim.corrected(3, -30e-12, 15e-12) == 5
    assert trim.corrected(3, 5e-12, 15e-12) == 3
    assert trim.corrected(6, -60e-12, 15e-12) == 7
    assert trim.corrected(-7, 60e-12, 15e-12) == -8
    with pytest.raises(trim.TrimError):
        trim.corrected(3, 1e-12, 0)


def test_trim_bits_in_twos_complement():
    assert decks.trim_bits(0) == [0, 0, 0, 0]
    assert decks.trim_bits(-1) == [1, 1, 1, 1]
    assert decks.trim_bits(-8) == [0, 0, 0, 1]
    assert decks.trim_bits(7) == [1, 1, 1, 0]
    assert decks.trim_bits(1) == [1, 0, 0, 0]
    with pytest.raises(ValueError):
        decks.trim_bits(8)
    with pytest.raises(ValueError):
        decks.code_bits(16)


def test_static_pins_hold_each_level_until_its_edge():
    text = decks.static_pins({pin: [(0, 0), (1e-6, 1)] if pin == "sink_en" else [(0, 1)] for pin in decks.PINS})
    assert "vsink_en seq_sink_en 0 pwl(0 {0*vddl} 1e-06 {0*vddl} 1.003e-06 {1*vddl})" in text
    assert "vwe_low seq_we_low 0 pwl(0 {1*vddl})" in text


def test_enables_that_start_high_wait_for_the_logic_supply():
    levels = {pin: [(0, 0)] for pin in decks.PINS} | {"pump_en": [(0, 1)], "we_low": [(0, 1)]}
    text = decks.static_pins(levels)
    loaded = decks.LOADED
    assert f"vpump_en seq_pump_en 0 pwl(0 {{0*vddl}} {loaded:g} {{0*vddl}} {loaded + 3e-9:g} {{1*vddl}})" in text
    assert "vwe_low seq_we_low 0 pwl(0 {1*vddl})" in text
    with pytest.raises(ValueError):
        decks.static_pins(levels | {"sink_en": [(0, 1), (1e-6, 0)]})


def test_code_bits_wait_for_the_logic_supply():
    text = decks.static_word(1, 0)
    assert f"vcode0 code0_source 0 pwl(0 0 {decks.LOADED:g} 0" in text
    assert "vcode1 code1_source 0 0\n" in text


def test_dc_trim_finds_the_balancing_code_and_keeps_every_run(monkeypatch):
    import balance

    def currents(setup, folder, code, trim_code, conditions):
        return 150e-6 * (1 + 0.005 * (trim_code - 2)), 150e-6, 10.0

    monkeypatch.setattr(balance, "currents", currents)
    found, runs, cpu = balance.dc_trim({}, "unused", 15, ())
    assert found == 2
    assert runs[2] == (150e-6, 150e-6)
    assert cpu == 10.0 * len(runs)
    assert -8 in runs and 7 in runs
