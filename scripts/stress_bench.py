"""Stress bench: the largest device voltage of the whole macro through an unforced pulse, a pulse with the electrodes
open, with either electrode forced by a 0-to-2xVDD square wave through 1 kohm across every state change, once
high and once low at each change, pump on and off, and through a whole pulse with WE forced by a slow wave."""

import concurrent.futures
import os
import resource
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
    ("idle_pump_off", 3.0, ("we_low", "ce_low")),
    ("idle_pump_on", 2.5, ("pump_en", "we_low", "ce_low")),
    ("cathodic", 1.5, ("pump_en", "sink_en", "ce_high")),
    ("gap", 1.0, ("pump_en",)),
    ("anodic", 1.5, ("pump_en", "source_en", "ce_low")),
    ("short", 1.5, ("pump_en", "we_low", "ce_low")),
    ("idle_after", 1.5, ("we_low", "ce_low")),
)
# a whole pulse in the sequencer's order under a free-running wave of 1 us levels. a low level that long lets the
# load pull VPUMP and CE down to near VDD in the cathodic phase, where the CE low copy has no device holding it
PULSE_STATES = (
    ("idle_pump_off", 3.0, ("we_low", "ce_low")),
    ("lead", 3.0, ("pump_en", "we_low", "ce_low")),
    ("cathodic", 8.0, ("pump_en", "sink_en", "ce_high")),
    ("gap", 2.0, ("pump_en",)),
    ("anodic", 8.0, ("pump_en", "source_en", "ce_low")),
    ("idle_after", 1.5, ("we_low", "ce_low")),
)
SLOW_LEVEL = 1e-6
SLOW_FIRST_RISE = 2.6e-6
# a gap of one clock between opposite enables, as the sequencer keeps
BREAK = 0.1e-6
EDGE = 100e-9
HALF_PERIOD = 200e-9
# time the forced level holds before the first pin change of a state change and after its last. the two swap from
# one change to the next, so the changes meet the wave early and late in its window
WINDOW_SIDES = ((100e-9, 300e-9), (300e-9, 100e-9))
LEVELS = ("high", "low")
# the scan reads saved points, so a peak shorter than the step would be missed
STEP = "2n"
# a shared machine may allow fewer simulations at a time than CI
WORKERS = int(os.environ.get("STRESS_WORKERS", "3"))


class ScheduleError(ValueError):
    pass


def schedule(states=STATES):
    """State windows in seconds, the pin levels that give them, the stop time and the state changes as
    (first pin change, last pin change)."""
    windows, levels, moment, changes = {}, {pin: [(0, 0)] for pin in decks.PINS}, 0.0, []
    for name, length, high in states:
        start, stop = moment, moment + length * 1e-6
        windows[name] = (start, stop)
        moments = []
        for pin in decks.PINS:
            wanted = int(pin in high)
            if levels[pin][-1][1] != wanted:
                turn_on = wanted and pin != "pump_en"
                levels[pin].append((start + BREAK if turn_on else start, wanted))
                moments.append(levels[pin][-1][0])
        if moments and start > 0:
            changes.append((min(moments), max(moments)))
        moment = stop
    return windows, levels, moment, changes


def forced_windows(changes):
    """(start, stop) of the settled forced level around each state change."""
    result = []
    for index, (first, last) in enumerate(changes):
        lead, trail = WINDOW_SIDES[index % len(WINDOW_SIDES)]
        result.append((first - lead, last + trail))
    return result


def forcing_points(changes, level, high, stop):
    """Corner points of a wave that holds level ("high" is the value high, "low" is 0 V) through every state change
    and swings as a square wave of 2 x HALF_PERIOD between them."""
    if level not in LEVELS:
        raise ScheduleError(f"unknown forcing level {level!r}")
    if not changes:
        raise ScheduleError("no state change to force across")
    held = high if level == "high" else 0.0
    other = 0.0 if level == "high" else high
    points = [(0.0, 0.0)]

    def move(moment, value):
        if points[-1][1] != value:
            points.extend([(moment, points[-1][1]), (moment + EDGE, value)])

    def swing(cursor, until):
        while cursor + 2 * EDGE + HALF_PERIOD <= until:
            move(cursor, other if points[-1][1] == held else held)
            cursor += EDGE + HALF_PERIOD

    cursor = None
    for start, end in forced_windows(changes):
        if cursor is not None:
            swing(cursor, start)
        if start - EDGE < (cursor if cursor is not None else decks.LOADED):
            raise ScheduleError(f"a forced window at {start:g} s leaves no room for its edge")
        move(start - EDGE, held)
        cursor = end
    if cursor + EDGE > stop:
        raise ScheduleError("the forcing runs past the end of the run")
    swing(cursor, stop)
    return points


def free_running_points(first_rise, level_time, high, stop):
    """Corner points of a square wave that starts at 0 V, first rises at first_rise and then holds each level for
    level_time, with edges of EDGE, until stop."""
    if not level_time > 0 or first_rise < decks.LOADED:
        raise ScheduleError(f"a free-running wave needs a positive level time and a first rise after {decks.LOADED:g} s")
    if first_rise + 2 * EDGE + level_time > stop:
        raise ScheduleError("the free-running wave has no whole level before the end of the run")
    points, edge, value = [(0.0, 0.0)], 0, high
    while (moment := first_rise + edge * (EDGE + level_time)) + EDGE <= stop:
        points.extend([(moment, points[-1][1]), (moment + EDGE, value)])
        edge += 1
        value = 0.0 if value else high
    return points


def held_levels(points, value):
    """(start, stop) of every stretch over which the wave holds value."""
    return [(left, right) for (left, low), (right, high) in zip(points, points[1:])
            if right > left and low == high == value]


def check_slow_low(points, window, level_time):
    """The cathodic window must hold a whole low level of the free-running wave."""
    start, stop = window
    if not any(start <= left and right <= stop and right - left >= level_time - 1e-12
               for left, right in held_levels(points, 0.0)):
        raise ScheduleError(f"no low level of {level_time:g} s lies inside the cathodic phase")


def value_at(points, moment):
    """The piecewise-linear wave at moment."""
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= moment <= right:
            return low if right == left else low + (high - low) * (moment - left) / (right - left)
    return points[-1][1]


def check_crossings(changes, waves, high):
    """Every state change must lie inside a settled high window of one wave and a settled low window of another;
    waves maps a level to its points."""
    if not changes:
        raise ScheduleError("no state change to cross")
    for first, last in changes:
        for level, value in (("high", high), ("low", 0.0)):
            points = waves[level]
            corners = [moment for moment, _ in points if first - EDGE / 2 < moment < last + EDGE / 2]
            samples = [first, last, (first + last) / 2, *corners]
            if any(abs(value_at(points, moment) - value) > 1e-9 for moment in samples):
                raise ScheduleError(f"the state change at {first:g} s is not inside a forced-{level} window")


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.5g} {value:.4g}" for moment, value in points) + ")"


def save_lines(nodes):
    lines = []
    for first in range(0, len(nodes), 12):
        lines.append("save " + " ".join(f"v({node})" for node in nodes[first:first + 12]))
    return lines


def control(nodes, stop, extra=()):
    return [
        ".control",
        "set filetype=binary",
        *save_lines(nodes),
        *extra,
        f"tran 5n {stop:g} 0 {STEP}",
        "write stress.raw",
        "quit",
        ".endc",
        ".end",
    ]


def static_deck(setup, title, nodes, load, force=None, states=STATES):
    _, levels, stop, _ = schedule(states)
    lines = [
        f"* {title}",
        decks.head(setup["header"], setup["netlist"], setup["root"]),
        decks.supplies(ramp=True),
        decks.static_word(15, 0),
        decks.clock(True, decks.RAMP + 0.5e-6),
        decks.static_pins(levels),
        load,
    ]
    if force:
        electrode, points = force
        lines += [f"vforce force_source 0 {pwl(points)}", f"rforce force_source {electrode} 1k"]
    return "\n".join([*lines, decks.MACRO, *control(nodes, stop)])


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
        *control(nodes, 25e-6, ["save v(seq_pump_en) v(seq_sink_en) v(seq_source_en) v(seq_we_low)"]),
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


def jobs(setup, nodes, vdd, model):
    """(folder name, deck, prefix, state windows) of every independent run, longest first; a prefix of None marks the
    pulse with its sequencer."""
    state_windows, _, stop, changes = schedule()
    high = 2 * vdd
    waves = {level: forcing_points(changes, level, high, stop) for level in LEVELS}
    check_crossings(changes, waves, high)
    slow_windows, _, slow_stop, _ = schedule(PULSE_STATES)
    slow = free_running_points(SLOW_FIRST_RISE, SLOW_LEVEL, high, slow_stop)
    check_slow_low(slow, slow_windows["cathodic"], SLOW_LEVEL)
    found = [("pulse", pulse_deck(setup, nodes, model), None, None),
             ("forced_we_slow", static_deck(setup, "we forced by a slow wave through a whole pulse", nodes,
                                            decks.electrode_load("5p"), ("we", slow), PULSE_STATES),
              "we_slow", slow_windows),
             ("open", static_deck(setup, "electrodes open", nodes, decks.pads()), "open", state_windows)]
    for electrode in ("we", "ce"):
        for level in LEVELS:
            deck = static_deck(setup, f"{electrode} forced {level} across every state change", nodes,
                               decks.electrode_load("5p"), (electrode, waves[level]))
            found.append((f"forced_{electrode}_{level}", deck, f"{electrode}_{level}", state_windows))
    return found


def main():
    setup = spicerun.environment()
    root = Path.cwd()
    folder = Path(setup["SIGNOFF_DIR"])
    setup = spicerun.deck_paths(setup, root)
    vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    texts = [Path(setup["netlist"]).read_text(), (root / "cells/stimulator.spice").read_text()]
    devices = netlist.devices(texts, decks.MACRO)
    nodes = stress.node_names(devices)
    model = spicerun.link_model(folder / "pulse", root / "build" / "sequencer_brief.vvp")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # one run folder a worker, and each ngspice on one thread through the header
    def simulate(job):
        name, deck, prefix, state_windows = job
        spicerun.run(deck, folder / name, "stress", spicerun.PEAK_FALLBACKS)
        return name, prefix, state_windows

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, prefix, state_windows in pool.map(simulate, jobs(setup, nodes, vdd, model)):
            wave = rawfile.last(folder / name / "stress.raw")
            if prefix is None:
                results |= stress.scan(wave, devices, pulse_windows(wave, vddl / 2))
            else:
                results |= {f"{prefix}_{state}": found for state, found in stress.scan(wave, devices, state_windows).items()}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    for state, (value, path, pair) in results.items():
        print(f"max_v_{state} = {value:.4f}")
    state, (value, path, pair) = max(results.items(), key=lambda item: item[1][0])
    print(f"worst device {path} {pair} in state {state}")
    print(f"devices_scanned = {len(devices)}")
    print(f"max_v = {value:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"retries = {spicerun.retries}")


if __name__ == "__main__":
    spicerun.guard(main, measure.MeasureError, rawfile.RawError, netlist.NetlistError, stress.StressError, ScheduleError)
