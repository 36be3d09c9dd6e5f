import re

import numpy as np
import pytest

import power_down

SETUP = {"header": "/run/header.spice", "netlist": "/run/cells.spice", "root": "/project"}


def pwl_points(deck, name):
    found = re.search(rf"^{name} \S+ \S+ pwl\(([^)]*)\)", deck, re.M)
    numbers = [float(word) if not word.startswith("{") else word for word in found.group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_vdd_falls_in_one_microsecond_through_the_supply_resistance():
    deck = power_down.deck(SETUP, ["vdd", "vpump"])
    points = pwl_points(deck, "vsupply")
    assert points[-2:] == [(power_down.FALL_START, "{vdd}"), (power_down.FALL_START + 1e-6, 0.0)]
    assert "rsupply vdd_source vdd 1\n" in deck
    assert pwl_points(deck, "vlogic")[-1] == (power_down.FALL_START + 1e-6, 0.0)
    assert "save v(vdd) v(vpump)\n" in deck


def test_pins_and_clock_stop_with_their_supply():
    deck = power_down.deck(SETUP, ["vdd"])
    for pin in ("vpump_en", "vwe_low", "vce_low", "vcode0"):
        assert pwl_points(deck, pin)[-1] == (power_down.FALL_START + 1e-6, 0.0)
    assert re.search(r"^vsink_en seq_sink_en 0 0$", deck, re.M)
    start, cycles = re.search(r"pulse\(0 \{vddl\} (\S+) 3n 3n 97n 200n (\d+)\)", deck).groups()
    last_fall = float(start) + (int(cycles) - 1) * 200e-9 + 100e-9
    assert power_down.FALL_START - 200e-9 - 1e-12 <= last_fall < power_down.FALL_START


def test_windows_split_at_the_fall():
    windows = power_down.windows()
    assert windows["running"][1] == windows["power_down"][0] == power_down.FALL_START
    assert windows["power_down"][1] == power_down.STOP


def test_rail_after_reads_each_rail_at_its_moment():
    time = np.linspace(0, power_down.STOP, 20001)
    after = np.clip(time - power_down.FALL_START, 0, None)
    wave = {"time": time, "v(vpump)": 7.0 - 0.5e6 * after, "v(xdut.vmid)": 3.5 - 0.1e6 * after}
    vpump, vmid = power_down.rail_after(wave, 2e-6)
    assert vpump == pytest.approx(6.0, abs=0.03)
    assert vmid == pytest.approx(3.3, abs=0.01)
    assert power_down.rail_after(wave, 4e-6)[0] == pytest.approx(5.0, abs=0.03)


def test_rail_after_needs_both_rails():
    time = np.linspace(0, power_down.STOP, 2001)
    with pytest.raises(KeyError):
        power_down.rail_after({"time": time, "v(vpump)": np.ones_like(time)}, 1e-6)


def falling_rails(vpump):
    time = np.linspace(0, power_down.STOP, 20001)
    vdd = np.interp(time, [0, power_down.FALL_START, power_down.FALL_START + 1e-6], [3.6, 3.6, 0.0])
    return {"time": time, "v(vdd)": vdd, "v(vpump)": vpump(time, vdd)}


def test_down_after_takes_the_last_fall_below_the_margin():
    # 3 V above vdd until 0.5 us into the fall, then 1.5 V until 3 us, then 0.3 V
    def vpump(time, vdd):
        after = time - power_down.FALL_START
        return vdd + np.where(after < 0.5e-6, 3.0, np.where(after < 3e-6, 1.5, 0.3))

    wave = falling_rails(vpump)
    assert power_down.down_after(wave) == pytest.approx(3e-6, abs=0.01e-6)
    assert power_down.down_after(wave, margin=2.5) == pytest.approx(0.5e-6, abs=0.01e-6)


def test_down_after_fails_on_a_rail_that_stays_up_or_was_never_up():
    with pytest.raises(power_down.measure.MeasureError):
        power_down.down_after(falling_rails(lambda time, vdd: np.full_like(time, 4.0)))
    with pytest.raises(power_down.measure.MeasureError):
        power_down.down_after(falling_rails(lambda time, vdd: vdd - 0.4))
    with pytest.raises(KeyError):
        power_down.down_after({"time": np.linspace(0, 1, 5), "v(vpump)": np.ones(5)})


def test_largest_takes_the_worst_state_in_either_order():
    running, falling = (3.6, "xa", "vds"), (4.2, "xb", "vgs")
    assert power_down.largest({"running": running, "power_down": falling}) == 4.2
    assert power_down.largest({"power_down": falling, "running": running}) == 4.2
    assert power_down.largest({"running": (5.0, "xc", "vgd"), "power_down": falling}) == 5.0
    with pytest.raises(power_down.stress.StressError):
        power_down.largest({})
