"""Stress bench: the largest device voltage of the whole macro through an unforced pulse and with either electrode
forced by a 0-to-2xVDD square wave through 1 kohm in every state, pump on and off."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks
import measure
import netlist
import rawfile
import spicerun
import stress

STATES = (  # name, length in us, pins high
    ("idle_pump_off", 5, ("we_low", "ce_low")),
    ("idle_pump_on", 6, ("pump_en", "we_low", "ce_low")),
    ("cathodic", 3, ("pump_en", "sink_en", "ce_high")),
    ("gap", 3, ("pump_en",)),
    ("anodic", 3, ("pump_en", "source_en", "ce_low")),
    ("short", 3, ("pump_en", "we_low", "ce_low")),
    ("idle_after", 3, ("we_low", "ce_low")),
)
EDGE = 100e-9
# one slow period of 1 us, then two of 400 ns, at the end of every state
WIDTHS = (0.5e-6, 0.5e-6, 0.2e-6, 0.2e-6, 0.2e-6, 0.2e-6)
MARGIN = 0.2e-6
# a gap of one clock between opposite enables, as the sequencer keeps
BREAK = 0.1e-6
# the scan reads saved points, so a peak shorter than the step would be missed
STEP = "2n"


def schedule():
    """State windows in seconds and the pin levels that give them."""
    windows, levels, moment = {}, {pin: [(0, 0)] for pin in decks.PINS}, 0.0
    for name, length, high in STATES:
        start, stop = moment, moment + length * 1e-6
        windows[name] = (start, stop)
        for pin in decks.PINS:
            wanted = int(pin in high)
            if levels[pin][-1][1] != wanted:
                turn_on = wanted and pin not in ("pump_en",)
                levels[pin].append((start + BREAK if turn_on else start, wanted))
        moment = stop
    return windows, levels, moment


def forcing(windows, vdd):
    """A square wave of 0 to 2 x vdd in the last part of every state, once the state has settled."""
    points, high = [(0.0, 0.0)], 2 * vdd
    for start, stop in windows.values():
        moment = stop - MARGIN - sum(WIDTHS) - EDGE
        if moment < start + MARGIN:
            raise ValueError(f"a state from {start:g} to {stop:g} s is too short for the forcing")
        for width in WIDTHS:
            level = high if points[-1][1] == 0 else 0.0
            points += [(moment, points[-1][1]), (moment + EDGE, level)]
            moment += width
    return "pwl(" + " ".join(f"{moment:.4g} {level:.4g}" for moment, level in points) + ")"


def save_lines(nodes):
    lines, chunk = [], []
    for node in nodes:
        chunk.append(f"v({node})")
        if len(chunk) == 12:
            lines.append("save " + " ".join(chunk))
            chunk = []
    if chunk:
        lines.append("save " + " ".join(chunk))
    return lines


def forced_deck(setup, electrode, nodes, vdd):
    windows, levels, stop = schedule()
    return "\n".join([
        f"* {electrode} forced through every state",
        decks.head(setup["header"], setup["netlist"], setup["root"]),
        decks.supplies(ramp=True),
        decks.static_word(15, 0),
        decks.clock(True, decks.RAMP + 0.5e-6),
        decks.static_pins(levels),
        decks.electrode_load("5p"),
        f"vforce force_source 0 {forcing(windows, vdd)}",
        f"rforce force_source {electrode} 1k",
        decks.MACRO,
        ".control",
        "set filetype=binary",
        *save_lines(nodes),
        f"tran 5n {stop:g} 0 {STEP}",
        "write stress.raw",
        "quit",
        ".endc",
        ".end",
    ]), windows


def pulse_deck(setup, nodes, model):
    return "\n".join([
        "* unforced pulse",
        decks.head(setup["header"], setup["netlist"], setup["root"]),
        decks.supplies(ramp=True),
        decks.static_word(15, 0),
        decks.clock(True, decks.RAMP + 0.5e-6),
        decks.sequencer(model, 3e-6),
        decks.electrode_load("5p"),
        decks.MACRO,
        ".control",
        "set filetype=binary",
        *save_lines(nodes),
        "save v(seq_pump_en) v(seq_sink_en) v(seq_source_en) v(seq_we_low)",
        f"tran 5n 25u 0 {STEP}",
        "write stress.raw",
        "quit",
        ".endc",
        ".end",
    ])


def pulse_windows(wave, level):
    time = wave["time"]
    pump = measure.first_crossing(time, wave["v(seq_pump_en)"], level, "rise")
    phases = measure.phase_windows(time, wave["v(seq_sink_en)"], wave["v(seq_source_en)"], wave["v(seq_we_low)"], level)
    cathodic, anodic = phases["cathodic"]["enable"], phases["anodic"]["enable"]
    short = phases["anodic"]["charge"][1]
    windows = {
        "pulse_idle": (time[0], pump),
        "pulse_lead": (pump, cathodic[0]),
        "pulse_cathodic": cathodic,
        "pulse_gap": (cathodic[1], anodic[0]),
        "pulse_anodic": anodic,
        "pulse_short": (short, time[-1]),
    }
    for name, moment in (("cathodic_start", cathodic[0]), ("cathodic_end", cathodic[1]), ("anodic_start", anodic[0]),
                         ("anodic_end", anodic[1]), ("short_start", short)):
        windows[f"edge_{name}"] = (moment, moment + 300e-9)
    return windows


def main():
    setup = spicerun.environment()
    root = Path.cwd()
    folder = Path(setup["SIGNOFF_DIR"])
    setup = {"header": setup["SIGNOFF_HEADER"], "netlist": setup["SIGNOFF_NETLIST"], "root": str(root)}
    vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    texts = [Path(setup["netlist"]).read_text(), (root / "cells/stimulator.spice").read_text()]
    devices = netlist.devices(texts, decks.MACRO)
    nodes = stress.node_names(devices)
    results, cpu = {}, 0.0

    run = folder / "pulse"
    model = spicerun.link_model(run, root / "build" / "sequencer_brief.vvp")
    log, seconds = spicerun.run(pulse_deck(setup, nodes, model), run, "stress")
    cpu += seconds
    wave = rawfile.last(run / "stress.raw")
    results |= stress.scan(wave, devices, pulse_windows(wave, vddl / 2))

    for electrode in ("we", "ce"):
        run = folder / f"forced_{electrode}"
        deck, windows = forced_deck(setup, electrode, nodes, vdd)
        log, seconds = spicerun.run(deck, run, "stress")
        cpu += seconds
        wave = rawfile.last(run / "stress.raw")
        results |= {f"{electrode}_forced_{state}": found for state, found in stress.scan(wave, devices, windows).items()}

    for state, (value, path, pair) in results.items():
        print(f"max_v_{state} = {value:.4f}")
    state, (value, path, pair) = max(results.items(), key=lambda item: item[1][0])
    print(f"worst device {path} {pair} in state {state}")
    print(f"devices_scanned = {len(devices)}")
    print(f"max_v = {value:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    spicerun.guard(main, measure.MeasureError, rawfile.RawError, netlist.NetlistError, stress.StressError)
