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


SETUP = {"header": "h", "netlist": "n", "root": "/project"}


def staircase(balanced_at, source=150e-6, step=0.005):
    """A balance run's WE current: the sink at every trim code in turn, then the source."""
    import numpy as np

    import balance

    start = balance.CATHODIC[0]
    end = start + balance.DWELL * 16
    time = np.linspace(0, end + 4.5e-6, 200001)
    current = np.zeros_like(time)
    for step_index, code in enumerate(range(-8, 8)):
        inside = (time >= start + step_index * balance.DWELL) & (time < start + (step_index + 1) * balance.DWELL)
        current[inside] = -source * (1 + step * (code - balanced_at))
    current[time > end + 0.1e-6] = source
    return {"time": time, "i(vwe)": current}


@pytest.fixture
def balance_run(monkeypatch):
    import balance

    def use(wave):
        monkeypatch.setattr(balance.spicerun, "run", lambda deck, folder, name: ("", 12.5))
        monkeypatch.setattr(balance.rawfile, "last", lambda path: wave)
        return balance

    return use


@pytest.mark.parametrize("balanced_at", [2.3, -3.4, 6.8, -7.9])
def test_dc_trim_reads_every_step_of_the_staircase(balance_run, balanced_at):
    balance = balance_run(staircase(balanced_at))
    found, runs, cpu = balance.dc_trim(SETUP, "unused", 15, ())
    assert found == round(balanced_at)
    assert len(runs) == 16 and cpu == 12.5
    assert runs[-8][0] == pytest.approx(150e-6 * (1 + 0.005 * (-8 - balanced_at)))
    assert runs[7][0] == pytest.approx(150e-6 * (1 + 0.005 * (7 - balanced_at)))
    assert all(source == pytest.approx(150e-6) for _, source in runs.values())


def test_dc_trim_stops_at_the_end_of_its_range(balance_run):
    assert balance_run(staircase(-20)).dc_trim(SETUP, "unused", 15, ())[0] == -8
    assert balance_run(staircase(20)).dc_trim(SETUP, "unused", 15, ())[0] == 7


def test_dc_trim_refuses_a_trim_that_runs_the_wrong_way(balance_run):
    with pytest.raises(trim.TrimError):
        balance_run(staircase(1.0, step=-0.005)).dc_trim(SETUP, "unused", 15, ())


def test_dc_trim_needs_the_electrode_current(balance_run):
    wave = staircase(1.0)
    del wave["i(vwe)"]
    with pytest.raises(KeyError):
        balance_run(wave).dc_trim(SETUP, "unused", 15, ())


def test_trim_staircase_holds_each_code_for_its_dwell():
    text = decks.stepped_trim([-8, 0, 7], 4e-6, 1e-6)
    assert ("vtrim3 trim3_source 0 pwl(0 {0*vddl} 2.6e-06 {0*vddl} 2.603e-06 {1*vddl} 5e-06 {1*vddl} "
            "5.003e-06 {0*vddl} 6e-06 {0*vddl} 6.003e-06 {0*vddl})") in text
    assert ("vtrim0 trim0_source 0 pwl(0 {0*vddl} 2.6e-06 {0*vddl} 2.603e-06 {0*vddl} 5e-06 {0*vddl} "
            "5.003e-06 {0*vddl} 6e-06 {0*vddl} 6.003e-06 {1*vddl})") in text
    with pytest.raises(ValueError):
        decks.stepped_trim([0, 8], 4e-6, 1e-6)
    with pytest.raises(ValueError):
        decks.stepped_trim([0, 1], 4e-6, 0)
    with pytest.raises(ValueError):
        decks.stepped_trim([], 4e-6, 1e-6)
