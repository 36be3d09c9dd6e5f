"""Pulse bench: production trim at 27 C and 3.3 V at the corner's process, then one full-scale pulse of the whole
macro with its sequencer at the corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import balance
import decks
import measure
import rawfile
import spicerun
import trim

CODE = 15
PHASE = 20e-6
NOMINAL = 150e-6 * PHASE
TRIM_CONDITIONS = (".temp 27", ".param vdd=3.3", ".param vddl=1.2")
START = 3.0e-6
STOP = 58e-6


def pulse_deck(setup, model, trim_code, conditions=(), rail_forced=False):
    return "\n".join([
        "* full-scale pulse",
        decks.head(setup["header"], setup["netlist"], setup["root"], conditions),
        decks.supplies(ramp=True),
        decks.static_word(CODE, trim_code),
        decks.forced_rail() if rail_forced else "",
        decks.clock(not rail_forced, decks.RAMP + 0.5e-6),
        decks.sequencer(model, START),
        decks.electrode_load(),
        decks.MACRO,
        ".control",
        "set filetype=binary",
        "save v(vdd) v(vddl) v(vpump) v(we) v(ce) i(vload) i(vsupply) i(vlogic)",
        "save @r.xdut.rrail[i] @r.xdut.rpump_supply[i] v(seq_sink_en) v(seq_source_en) v(seq_we_low)",
        f"tran 5n {STOP:g} 0 10n",
        "write pulse.raw",
        "quit",
        ".endc",
        ".end",
    ])


def charges(wave, vddl):
    """Phase windows and the cathodic and anodic charges of one pulse run."""
    time = wave["time"]
    windows = measure.phase_windows(time, wave["v(seq_sink_en)"], wave["v(seq_source_en)"], wave["v(seq_we_low)"], vddl / 2)
    return windows, *measure.phase_charges(time, wave["i(vload)"], windows)


def figures(wave, vddl):
    """Phase charges, current, power and pump efficiency of one pulse run."""
    time, load = wave["time"], wave["i(vload)"]
    windows, q_cath, q_anod = charges(wave, vddl)
    result = {
        "q_cath_nc": q_cath * 1e9,
        "q_anod_nc": q_anod * 1e9,
        "charge_mismatch_pct": measure.mismatch_pct(q_cath, q_anod),
        "charge_error_pct": max(measure.charge_error_pct(q_cath, NOMINAL), measure.charge_error_pct(q_anod, NOMINAL)),
        "i_cath_ua": measure.middle_mean(time, load, windows["cathodic"]["enable"], 10e-6) * 1e6,
        "i_anod_ua": -measure.middle_mean(time, load, windows["anodic"]["enable"], 10e-6) * 1e6,
    }
    power = -(wave["v(vdd)"] * wave["i(vsupply)"] + wave["v(vddl)"] * wave["i(vlogic)"])
    rail = wave["v(vpump)"] * wave["i(@r.xdut.rrail[i])"]
    pump = wave["v(vdd)"] * wave["i(@r.xdut.rpump_supply[i])"]
    phases = {name: measure.mean(time, power, *window["enable"]) for name, window in windows.items()}
    gap = (windows["cathodic"]["enable"][1], windows["anodic"]["enable"][0])
    for name, (start, stop) in (("cathodic", windows["cathodic"]["enable"]), ("gap", gap),
                                ("anodic", windows["anodic"]["enable"])):
        result[f"idd_{name}_ua"] = -measure.mean(time, wave["i(vsupply)"], start, stop) * 1e6
        result[f"iddl_{name}_ua"] = -measure.mean(time, wave["i(vlogic)"], start, stop) * 1e6
    worse, result["supply_mw"] = measure.worst(phases)
    result["supply_mw"] *= 1e3
    enable = windows[worse]["enable"]
    result["pump_eff_pct"] = 100 * measure.mean(time, rail, *enable) / measure.mean(time, pump, *enable)
    result["vpump_min_v"] = float(min(wave["v(vpump)"][(time > enable[0]) & (time < enable[1])]))
    return result


def pulse(setup, folder, model, trim_code, conditions=(), rail_forced=False):
    folder = Path(folder)
    model_link = spicerun.link_model(folder, model)
    log, seconds = spicerun.run(pulse_deck(setup, model_link, trim_code, conditions, rail_forced), folder, "pulse")
    return rawfile.last(folder / "pulse.raw"), seconds


def main():
    setup = spicerun.environment()
    root = Path.cwd()
    setup = spicerun.deck_paths(setup, root) | {"folder": Path(setup["SIGNOFF_DIR"])}
    model = root / "build" / "sequencer_cosim.vvp"
    vddl = float(os.environ["SIGNOFF_VDDL"])
    cpu = 0.0

    # dc trim at 27 C and 3.3 V
    dc_code, steps, seconds = balance.dc_trim(setup, setup["folder"], CODE, TRIM_CONDITIONS)
    cpu += seconds
    neighbour = dc_code + 1 if dc_code < trim.HIGH else dc_code - 1
    if neighbour not in steps:
        sink, source, seconds = balance.currents(setup, setup["folder"] / f"trim{neighbour:+d}", CODE, neighbour,
                                                 TRIM_CONDITIONS)
        cpu += seconds
        steps[neighbour] = (sink, source)
    step_charge = abs(steps[neighbour][0] - steps[dc_code][0]) * PHASE

    # charge-based correction
    # the tester holds the rail and stops the pump clock, so this pulse needs no pump
    wave, seconds = pulse(setup, setup["folder"] / "trim_pulse", model, dc_code, TRIM_CONDITIONS, rail_forced=True)
    cpu += seconds
    _, q_cath, q_anod = charges(wave, 1.2)
    net = q_cath - q_anod
    final = trim.corrected(dc_code, net, step_charge)

    wave, seconds = pulse(setup, setup["folder"] / "pulse", model, final)
    cpu += seconds
    result = figures(wave, vddl)

    print(f"trim_dc_code = {dc_code}")
    print(f"trim_step_pc = {step_charge * 1e12:.4f}")
    print(f"trim_net_pc = {net * 1e12:.4f}")
    print(f"trim_code = {final}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"retries = {spicerun.retries}")


if __name__ == "__main__":
    spicerun.guard(main, measure.MeasureError, rawfile.RawError, trim.TrimError)
