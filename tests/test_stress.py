import numpy as np
import pytest

import netlist
import stress

CELLS = """
.subckt pair a b c vdd vss
xn a b c vss sg13_hv_nmos w=1u l=0.5u
xp a b inner vdd sg13_hv_pmos w=1u l=0.5u
+ ng=2
.ends pair
.subckt top x y z vdd
xone x y z vdd 0 pair
xtwo z y x vdd gnd pair
ccap x 0 1p
.ends top
"""


def test_flattening_names_every_node():
    devices = netlist.devices([CELLS], "xdut n1 n2 n3 supply top")
    found = {device.path: device for device in devices}
    assert set(found) == {"xdut.xone.xn", "xdut.xone.xp", "xdut.xtwo.xn", "xdut.xtwo.xp"}
    assert found["xdut.xone.xn"] == netlist.Device("xdut.xone.xn", "n", "n1", "n2", "n3", "0")
    assert found["xdut.xtwo.xp"].source == "xdut.xtwo.inner"
    assert found["xdut.xtwo.xp"].bulk == "supply"


def test_wrong_port_count_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.devices([CELLS], "xdut n1 n2 supply top")
    with pytest.raises(netlist.NetlistError):
        netlist.devices([".subckt top a\nxn a a a sg13_hv_nmos\n"], "xdut n1 top")


def test_pmos_well_counts_and_nmos_substrate_does_not():
    nmos = netlist.Device("m1", "n", "d", "g", "s", "0")
    pmos = netlist.Device("m2", "p", "d", "g", "s", "w")
    assert [pair for pair, *_ in netlist.voltages(nmos)] == ["vgs", "vgd", "vds"]
    assert [pair for pair, *_ in netlist.voltages(pmos)] == ["vgs", "vgd", "vds", "vdb", "vsb"]


def wave():
    time = np.linspace(0, 2e-6, 201)
    return {
        "time": time,
        "v(d)": np.where(time < 1e-6, 3.0, 5.0),
        "v(g)": np.full_like(time, 1.0),
        "v(s)": np.zeros_like(time),
        "v(w)": np.where(time < 1e-6, 7.0, 4.5),
    }


def test_scan_finds_the_largest_pair_in_each_window():
    devices = [netlist.Device("m1", "n", "d", "g", "s", "0"), netlist.Device("m2", "p", "s", "g", "s", "w")]
    found = stress.scan(wave(), devices, {"early": (0, 0.9e-6), "late": (1.1e-6, 2e-6)})
    assert found["early"] == (pytest.approx(7.0), "m2", "vdb")
    assert found["late"] == (pytest.approx(5.0), "m1", "vds")


def test_scan_in_the_other_device_order():
    devices = [netlist.Device("m2", "p", "s", "g", "s", "w"), netlist.Device("m1", "n", "d", "g", "s", "0")]
    found = stress.scan(wave(), devices, {"late": (1.1e-6, 2e-6)})
    assert found["late"] == (pytest.approx(5.0), "m1", "vds")


def test_scan_of_a_missing_node_fails():
    devices = [netlist.Device("m1", "n", "d", "g", "gone", "0")]
    with pytest.raises(stress.StressError):
        stress.scan(wave(), devices, {"all": (0, 2e-6)})
    with pytest.raises(stress.StressError):
        stress.scan(wave(), [netlist.Device("m1", "n", "d", "g", "s", "0")], {"none": (3e-6, 4e-6)})


import stress_bench

HIGH = 7.2


def waves(changes, stop):
    return {level: stress_bench.forcing_points(changes, level, HIGH, stop) for level in stress_bench.LEVELS}


def test_schedule_changes_and_windows():
    _, _, stop, changes = stress_bench.schedule()
    assert stop == pytest.approx(12.5e-6)
    assert len(changes) == 6
    assert changes[0] == (pytest.approx(3.0e-6), pytest.approx(3.0e-6))
    assert changes[1] == (pytest.approx(5.5e-6), pytest.approx(5.6e-6))
    windows = stress_bench.forced_windows(changes)
    assert windows[0] == (pytest.approx(2.9e-6), pytest.approx(3.3e-6))
    assert windows[1] == (pytest.approx(5.2e-6), pytest.approx(5.7e-6))


def test_every_change_is_crossed_high_and_low():
    _, _, stop, changes = stress_bench.schedule()
    found = waves(changes, stop)
    stress_bench.check_crossings(changes, found, HIGH)
    for first, last in changes:
        assert stress_bench.value_at(found["high"], first) == pytest.approx(HIGH)
        assert stress_bench.value_at(found["high"], last) == pytest.approx(HIGH)
        assert stress_bench.value_at(found["low"], first) == pytest.approx(0.0)
    # halfway up the edge ahead of the first window, and both levels between the first two changes
    assert stress_bench.value_at(found["high"], 2.85e-6) == pytest.approx(HIGH / 2)
    between = [stress_bench.value_at(found["low"], moment * 1e-9) for moment in range(3300, 5200, 10)]
    assert max(between) == pytest.approx(HIGH) and min(between) == pytest.approx(0.0)


def test_garbled_schedules_fail():
    _, _, stop, changes = stress_bench.schedule()
    found = waves(changes, stop)
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.check_crossings(changes, {"high": found["low"], "low": found["high"]}, HIGH)
    shifted = [(moment + 0.5e-6, value) for moment, value in found["high"]]
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.check_crossings(changes, {"high": shifted, "low": found["low"]}, HIGH)
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.check_crossings(changes, found, 2 * HIGH)
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.check_crossings([], found, HIGH)
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.forcing_points(changes, "middle", HIGH, stop)
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.forcing_points([], "high", HIGH, stop)
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.forcing_points(changes, "high", HIGH, 5e-6)
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.forcing_points([(0.2e-6, 0.2e-6)], "high", HIGH, stop)


def test_schedule_keeps_opposite_enables_apart():
    windows, levels, stop, _ = stress_bench.schedule()
    assert list(windows) == [name for name, *_ in stress_bench.STATES]
    start = windows["cathodic"][0]
    assert (start, 0) in levels["we_low"]
    assert (start + stress_bench.BREAK, 1) in levels["sink_en"]
    assert (windows["idle_pump_on"][0], 1) in levels["pump_en"]


def test_both_levels_inside_every_state():
    windows, _, stop, changes = stress_bench.schedule()
    found = waves(changes, stop)
    for level in stress_bench.LEVELS:
        times = [moment for moment, _ in found[level]]
        assert all(later >= earlier for earlier, later in zip(times, times[1:]))
        for name, (start, end) in windows.items():
            if name == "idle_pump_off":
                continue
            values = [stress_bench.value_at(found[level], start + step * 10e-9) for step in range(int((end - start) / 10e-9))]
            assert max(values) == pytest.approx(HIGH) and min(values) == pytest.approx(0.0), (level, name)


def test_changes_too_close_for_the_wave_fail():
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.forcing_points([(4e-6, 4e-6), (4.3e-6, 4.3e-6)], "high", HIGH, 10e-6)


def test_free_running_wave_holds_each_level_for_its_time():
    points = stress_bench.free_running_points(2.6e-6, 1e-6, HIGH, 10e-6)
    assert stress_bench.value_at(points, 2.0e-6) == pytest.approx(0.0)
    assert stress_bench.value_at(points, 2.65e-6) == pytest.approx(HIGH / 2)
    assert stress_bench.value_at(points, 3.2e-6) == pytest.approx(HIGH)
    assert stress_bench.value_at(points, 4.3e-6) == pytest.approx(0.0)
    assert stress_bench.value_at(points, 5.4e-6) == pytest.approx(HIGH)
    lows = stress_bench.held_levels(points, 0.0)
    assert lows[1] == (pytest.approx(3.8e-6), pytest.approx(4.8e-6))
    highs = stress_bench.held_levels(points, HIGH)
    assert highs[0] == (pytest.approx(2.7e-6), pytest.approx(3.7e-6))
    assert max(moment for moment, _ in points) <= 10e-6


def test_slow_wave_has_a_whole_low_level_in_the_cathodic_phase():
    windows, _, stop, _ = stress_bench.schedule(stress_bench.PULSE_STATES)
    assert windows["cathodic"] == (pytest.approx(6e-6), pytest.approx(14e-6))
    assert stop == pytest.approx(25.5e-6)
    points = stress_bench.free_running_points(stress_bench.SLOW_FIRST_RISE, stress_bench.SLOW_LEVEL, HIGH, stop)
    stress_bench.check_slow_low(points, windows["cathodic"], stress_bench.SLOW_LEVEL)
    # the wave rises shortly before the cathodic phase ends, and runs on past the pulse
    assert stress_bench.value_at(points, 13.55e-6) == pytest.approx(0.0)
    assert stress_bench.value_at(points, 13.75e-6) == pytest.approx(HIGH)
    assert max(moment for moment, _ in points) > windows["anodic"][1]


def test_garbled_slow_waves_fail():
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.free_running_points(2.6e-6, 0.0, HIGH, 20e-6)
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.free_running_points(1e-6, 1e-6, HIGH, 20e-6)
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.free_running_points(2.6e-6, 1e-6, HIGH, 3e-6)
    windows, _, stop, _ = stress_bench.schedule(stress_bench.PULSE_STATES)
    points = stress_bench.free_running_points(2.6e-6, 1e-6, HIGH, stop)
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.check_slow_low(points, (6.1e-6, 7.0e-6), 1e-6)
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.check_slow_low(points, windows["cathodic"], 2e-6)
    # levels held only high do not count as low
    high_only = [(0.0, HIGH), (20e-6, HIGH)]
    with pytest.raises(stress_bench.ScheduleError):
        stress_bench.check_slow_low(high_only, (0.0, 20e-6), 1e-6)
