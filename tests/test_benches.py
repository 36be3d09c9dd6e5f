import numpy as np
import pytest

import compliance_bench
import decks
import pulse_bench
import supply_bench
import measure


def pulse_wave(cathodic=150e-6, anodic=150e-6):
    time = np.arange(0, 56e-6, 5e-9)
    sink = np.where((time > 9e-6) & (time < 29e-6), 1.2, 0.0)
    source = np.where((time > 34e-6) & (time < 54e-6), 1.2, 0.0)
    short = np.where((time < 8.9e-6) | (time > 54.1e-6), 1.2, 0.0)
    load = cathodic * (sink > 0) - anodic * (source > 0)
    supply_current = np.where(sink > 0, -0.6e-3, np.where(source > 0, -0.9e-3, -0.1e-3))
    return {
        "time": time,
        "v(seq_sink_en)": sink,
        "v(seq_source_en)": source,
        "v(seq_we_low)": short,
        "i(vload)": load,
        "v(vdd)": np.full_like(time, 3.3),
        "i(vsupply)": supply_current,
        "v(vddl)": np.full_like(time, 1.2),
        "i(vlogic)": np.zeros_like(time),
        "v(vpump)": np.full_like(time, 6.0),
        "i(@r.xdut.rrail[i])": np.full_like(time, 0.2e-3),
        "i(@r.xdut.rpump_supply[i])": np.full_like(time, 0.5e-3),
    }


def test_pulse_figures_of_a_known_pulse():
    result = pulse_bench.figures(pulse_wave(), 1.2)
    assert result["q_cath_nc"] == pytest.approx(3.0, rel=1e-3)
    assert result["q_anod_nc"] == pytest.approx(3.0, rel=1e-3)
    assert result["i_cath_ua"] == pytest.approx(150, rel=1e-3)
    assert result["charge_error_pct"] < 0.2
    assert result["supply_mw"] == pytest.approx(0.9e-3 * 3.3 * 1e3, rel=1e-2)
    assert result["pump_eff_pct"] == pytest.approx(100 * 6.0 * 0.2 / (3.3 * 0.5), rel=1e-3)
    assert result["idd_cathodic_ua"] == pytest.approx(600, rel=1e-2)
    assert result["idd_gap_ua"] == pytest.approx(100, rel=1e-2)
    assert result["idd_anodic_ua"] == pytest.approx(900, rel=1e-2)
    assert result["iddl_anodic_ua"] == pytest.approx(0, abs=1e-6)


def test_pulse_figures_pick_the_worse_phase_in_both_orders():
    wave = pulse_wave()
    wave["i(vsupply)"] = np.where(wave["v(seq_sink_en)"] > 0, -0.9e-3, np.where(wave["v(seq_source_en)"] > 0, -0.6e-3, 0))
    assert pulse_bench.figures(wave, 1.2)["supply_mw"] == pytest.approx(0.9e-3 * 3.3 * 1e3, rel=1e-2)


def test_pulse_figures_of_a_half_phase():
    result = pulse_bench.figures(pulse_wave(150e-6, 75e-6), 1.2)
    assert result["charge_error_pct"] == pytest.approx(50, rel=1e-2)
    assert result["charge_mismatch_pct"] == pytest.approx(50, rel=1e-2)


def test_pulse_figures_of_a_swapped_direction():
    wave = pulse_wave()
    wave["i(vload)"] = -wave["i(vload)"]
    assert pulse_bench.figures(wave, 1.2)["charge_error_pct"] > 100


def test_pulse_figures_need_every_vector():
    wave = pulse_wave()
    del wave["i(vload)"]
    with pytest.raises(KeyError):
        pulse_bench.figures(wave, 1.2)


def compliance_wave(knee_cathodic, knee_anodic):
    time = np.arange(0, 57e-6, 10e-9)
    ramp = np.interp(time, [0, 10e-6, 30e-6, 32e-6, 33e-6, 36e-6, 56e-6, 57e-6], [0, 0, 6.6, 6.6, 0, 0, -6.6, -6.6])
    pair = 0.6 + np.abs(ramp)
    knee = np.where(time < 33e-6, knee_cathodic, knee_anodic)
    size = np.where(pair < knee, 150e-6, np.maximum(0, 150e-6 * (1 - (pair - knee))))
    cathodic = time < 33e-6
    return {
        "time": time,
        "i(vload)": np.where(cathodic, size, -size),
        "v(ce)": np.where(cathodic, 6.6, 0.0),
        "v(we)": np.where(cathodic, 6.6 - pair, pair),
    }


def test_compliance_of_known_knees_in_both_phases():
    result = compliance_bench.figures(compliance_wave(5.0, 4.0))
    assert 4.95 <= result["cathodic_v"] < 5.05
    assert 3.95 <= result["anodic_v"] < 4.05
    result = compliance_bench.figures(compliance_wave(4.0, 5.0))
    assert 3.95 <= result["cathodic_v"] < 4.05
    assert 4.95 <= result["anodic_v"] < 5.05


def startup_wave(rise_us=0.8):
    time = np.linspace(0, 360e-6, 7201)
    pump = np.where(((time > 260.1e-6) & (time < 278.4e-6)) | ((time > 290.1e-6) & (time < 308.4e-6)), 1.2, 0.0)
    sink = np.where((time > 268.2e-6) & (time < 272.2e-6), 1.2, 0.0)
    rail = np.full_like(time, 2.7)
    for start in (260.1e-6, 290.1e-6):
        inside = time >= start
        rail[inside] = np.minimum(6.6, 2.7 + (time[inside] - start) / (rise_us * 1e-6) * (0.9 * 6.6 - 2.7))
    load = np.where((time > 100e-6) & (time < 101e-6), 2e-6, 0.0)
    return {"time": time, "v(seq_pump_en)": pump, "v(seq_sink_en)": sink, "v(vpump)": rail, "i(vload)": load,
            "v(xdut.vmid)": rail / 2}


def test_startup_figures_of_a_known_power_up():
    import startup_bench

    result = startup_bench.figures(startup_wave(0.8), 3.3, 1.2)
    assert result["pump_rise_us"] == pytest.approx(0.8, abs=0.06)
    assert result["pump_rise_second_us"] == pytest.approx(0.8, abs=0.06)
    assert result["stray_charge_pc"] == pytest.approx(2.0, rel=0.05)
    assert result["vpump_idle_v"] == pytest.approx(2.7)
    assert startup_bench.figures(startup_wave(1.6), 3.3, 1.2)["pump_rise_us"] == pytest.approx(1.6, abs=0.06)


def test_startup_figures_need_a_rail_that_rises():
    import measure
    import startup_bench

    wave = startup_wave()
    wave["v(vpump)"] = np.full_like(wave["time"], 3.0)
    with pytest.raises(measure.MeasureError):
        startup_bench.figures(wave, 3.3, 1.2)


def test_shim_step_back_is_the_only_error_let_through():
    import spicerun

    log = "Error: time reversal (1.05e-06->1.04e-06) in Icarus Shim VPI!\nall fine\n"
    assert spicerun.failures(log) == []
    assert spicerun.failures(log + "Error: no such vector v(x)\n") == ["Error: no such vector v(x)"]
    assert spicerun.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")


def stopping_ngspice(monkeypatch, stops):
    """A stand-in for ngspice whose first stops runs end with a time step too small; returns the decks it ran."""
    import subprocess

    import spicerun

    calls = []

    def fake(argv, cwd, capture_output, text):
        calls.append((cwd / argv[-1]).read_text())
        log = "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n" if len(calls) <= stops else "done\n"
        return subprocess.CompletedProcess(argv, 0, log, "")

    monkeypatch.setattr(spicerun.subprocess, "run", fake)
    return calls


def test_a_run_stopped_by_its_time_step_is_repeated_with_another_setting(tmp_path, monkeypatch):
    import spicerun

    calls = stopping_ngspice(monkeypatch, 1)
    log, _ = spicerun.run("* deck\nr1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n", tmp_path, "case")
    assert log == "done\n"
    assert len(calls) == 2
    assert ".options method=trap\n.control" in calls[1]
    assert (tmp_path / "case.retry1.log").exists()


def test_later_settings_cut_the_largest_step(tmp_path, monkeypatch):
    import spicerun

    calls = stopping_ngspice(monkeypatch, 3)
    spicerun.run("* deck\nr1 a 0 1\n.control\ntran 5n 26u 0 10n\n.endc\n.end\n", tmp_path, "case")
    assert len(calls) == 4
    assert "tran 5n 26u 0 10n\n" in calls[0] and "tran 5n 26u 0 10n\n" in calls[1]
    assert "tran 5n 26u 0 2e-09\n" in calls[2] and ".options" not in calls[2]
    assert "tran 5n 26u 0 2e-09\n" in calls[3] and ".options method=trap\n.control" in calls[3]


def test_a_setting_that_leaves_the_deck_as_it_was_is_not_run_again(tmp_path, monkeypatch):
    import spicerun

    calls = stopping_ngspice(monkeypatch, 2)
    spicerun.run("* deck\nr1 a 0 1\n.control\ntran 5n 26u 0 2n\n.endc\n.end\n", tmp_path, "case")
    assert len(calls) == 3
    assert ".options method=trap\n.control" in calls[1] and "tran 5n 26u 0 2n\n" in calls[1]
    assert ".options method=gear reltol=3e-4\n.control" in calls[2] and "tran 5n 26u 0 2n\n" in calls[2]
    assert not (tmp_path / "case.retry2.sp").exists() and not (tmp_path / "case.retry3.sp").exists()
    assert (tmp_path / "case.retry4.sp").exists()


def test_peak_runs_use_trapezoidal_integration_only_at_a_fine_step(tmp_path, monkeypatch):
    import spicerun

    assert all(step is not None and step <= 0.5e-9 for options, step in spicerun.PEAK_FALLBACKS if "trap" in options)
    calls = stopping_ngspice(monkeypatch, 2)
    spicerun.run("* deck\nr1 a 0 1\n.control\ntran 1n 10u 0 2n\n.endc\n.end\n", tmp_path, "case",
                 spicerun.PEAK_FALLBACKS)
    assert len(calls) == 3
    assert "tran 1n 10u 0 1e-09\n" in calls[1] and ".options" not in calls[1]
    assert "tran 1n 10u 0 5e-10\n" in calls[2] and ".options method=trap\n.control" in calls[2]


def test_retries_count_only_the_runs_repeated(tmp_path, monkeypatch, capsys):
    import spicerun

    monkeypatch.setattr(spicerun, "retries", 0)
    stopping_ngspice(monkeypatch, 0)
    spicerun.run("* deck\nr1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n", tmp_path / "first", "case")
    assert spicerun.retries == 0

    calls = stopping_ngspice(monkeypatch, 3)
    spicerun.run("* deck\nr1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n", tmp_path / "second", "case")
    assert len(calls) == 4 and spicerun.retries == 3

    # a setting that leaves the deck unchanged is skipped and not counted
    calls = stopping_ngspice(monkeypatch, 2)
    spicerun.run("* deck\nr1 a 0 1\n.control\ntran 5n 26u 0 2n\n.endc\n.end\n", tmp_path / "third", "case")
    assert len(calls) == 3 and spicerun.retries == 5

    spicerun.report({"charge_nc": 3.0}, 12.0)
    printed = capsys.readouterr().out.splitlines()
    assert printed[-2:] == ["cpu_s = 12.0", "retries = 5"]


def test_step_limit_keeps_a_shorter_step_and_refuses_an_unreadable_tran():
    import spicerun

    assert spicerun.limit_step("tran 1n 1u\n", 2e-9) == "tran 1n 1u 0 2e-09\n"
    assert spicerun.limit_step("tran 1n 1u 0 1n uic\n", 2e-9) == "tran 1n 1u 0 1n uic\n"
    assert spicerun.limit_step("tran 5n 360u 10u 20n\n", 2e-9) == "tran 5n 360u 10u 2e-09\n"
    assert spicerun.seconds_of("20n") == pytest.approx(2e-8)
    for deck in ("op\n", "tran 1n 1u\ntran 1n 2u\n", "tran 1n 1u 0 ten\n", "tran 1n 1u uic\n"):
        with pytest.raises(spicerun.SpiceError):
            spicerun.limit_step(deck, 2e-9)


def test_a_run_that_fails_otherwise_is_not_repeated(tmp_path, monkeypatch):
    import subprocess

    import spicerun

    calls = []

    def fake(argv, cwd, capture_output, text):
        calls.append(argv)
        return subprocess.CompletedProcess(argv, 0, "Error: unknown subckt\n", "")

    monkeypatch.setattr(spicerun.subprocess, "run", fake)
    with pytest.raises(spicerun.SpiceError):
        spicerun.run("* deck\n.control\n.endc\n", tmp_path, "case")
    assert len(calls) == 1


def test_every_setting_stopping_fails(tmp_path, monkeypatch):
    import subprocess

    import spicerun

    def fake(argv, cwd, capture_output, text):
        return subprocess.CompletedProcess(argv, 0, "Timestep too small\n", "")

    monkeypatch.setattr(spicerun.subprocess, "run", fake)
    with pytest.raises(spicerun.SpiceError):
        spicerun.run("* deck\n.control\n.endc\n", tmp_path, "case")


def test_template_takes_the_run_header_and_netlist(tmp_path):
    import spicerun

    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "case.sp").write_text("* case\n.include ../cells/stimulator.spice\nx1 a b $ROOT/model\n")
    setup = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    text = spicerun.from_template(tmp_path, "case", setup, (("$ROOT/model", "./model"),))
    assert '.include "/run/header.spice"\n.include "/run/cells.spice"\n' in text
    assert f'.include "{tmp_path}/cells/stimulator.spice"' in text
    assert "x1 a b ./model" in text
    with pytest.raises(spicerun.SpiceError):
        spicerun.from_template(tmp_path, "case", setup, (("$ROOT/other", "x"),))
    with pytest.raises(OSError):
        spicerun.from_template(tmp_path, "missing", setup)


def test_guard_turns_a_bench_error_into_a_failed_exit(capsys):
    import measure
    import spicerun

    def broken():
        raise measure.MeasureError("no crossing")

    with pytest.raises(SystemExit) as stop:
        spicerun.guard(broken, measure.MeasureError)
    assert stop.value.code == 1
    assert "no crossing" in capsys.readouterr().err
    with pytest.raises(ZeroDivisionError):
        spicerun.guard(lambda: 1 / 0, measure.MeasureError)


def test_trim_pulse_holds_the_rail_and_stops_the_clock():
    setup = {"header": "header.spice", "netlist": "cells.spice", "root": "/project"}
    forced = pulse_bench.pulse_deck(setup, "./sequencer.vvp", 0, rail_forced=True)
    running = pulse_bench.pulse_deck(setup, "./sequencer.vvp", 0)
    assert "vrail rail_source 0" in forced and "vclock clk_source 0 0\n" in forced
    assert "vrail" not in running and "vclock clk_source 0 pulse(" in running


def idle_wave(off=-44e-6, on=-400e-6):
    time = np.arange(0, 40e-6, 10e-9)
    supply = np.where(time < 20.1e-6, off, on)
    return {"time": time, "i(vsupply)": supply, "i(vlogic)": np.full_like(time, -0.5e-6),
            "v(vpump)": np.where(time < 20.1e-6, 2.9, 6.5)}


def test_supply_figures_of_known_idle_currents():
    result = supply_bench.figures(idle_wave())
    assert result["idd_idle_pump_off_ua"] == pytest.approx(44, rel=1e-3)
    assert result["idd_idle_pump_on_ua"] == pytest.approx(400, rel=1e-3)
    assert result["iddl_idle_pump_on_ua"] == pytest.approx(0.5, rel=1e-3)
    assert result["vpump_idle_pump_on_v"] == pytest.approx(6.5, rel=1e-3)


def test_supply_figures_keep_the_windows_apart():
    result = supply_bench.figures(idle_wave(off=-400e-6, on=-44e-6))
    assert result["idd_idle_pump_off_ua"] == pytest.approx(400, rel=1e-3)
    assert result["idd_idle_pump_on_ua"] == pytest.approx(44, rel=1e-3)


def test_supply_figures_need_the_whole_run():
    wave = idle_wave()
    short = {name: values[:1000] for name, values in wave.items()}
    with pytest.raises(measure.MeasureError):
        supply_bench.figures(short)
    del wave["i(vlogic)"]
    with pytest.raises(KeyError):
        supply_bench.figures(wave)


def test_balance_deck_moves_we_over_a_microsecond_outside_the_windows():
    import re

    import balance

    deck = balance.deck({"header": "h", "netlist": "n", "root": "/project"}, decks.static_word(15, 0),
                        balance.CATHODIC, balance.ANODIC, ())
    numbers = re.search(r"^vwe we_source 0 pwl\(([^)]*)\)", deck, re.M).group(1).split()
    times = [float(word) for word in numbers[0::2]]
    assert times[2] - times[1] == pytest.approx(1e-6)
    assert times[4] - times[3] == pytest.approx(1e-6)
    assert times[2] < balance.CATHODIC[0] and times[3] == pytest.approx(balance.CATHODIC[1])
    assert balance.ANODIC[0] - balance.CATHODIC[1] <= 0.1e-6 + 1e-12
    assert balance.CATHODIC[1] - balance.SETTLED - balance.CATHODIC[0] >= 2.5e-6
    assert balance.ANODIC[1] - balance.SETTLED - times[4] >= 1.5e-6


def test_deck_paths_name_the_header_netlist_and_root():
    import spicerun

    paths = spicerun.deck_paths({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "d"}, "/p")
    assert paths == {"header": "h.spice", "netlist": "n.spice", "root": "/p"}
    with pytest.raises(KeyError):
        spicerun.deck_paths({"SIGNOFF_HEADER": "h.spice"}, "/p")
