"""Clock-loss bench: the enables of a cathodic phase stay asserted, as a stopped sequencer clock leaves them, and the
phase watchdog must return the bridge to rest. The rail is held and the pump clock stopped, so the long phase costs
few time points. At 3.6 V the same phase runs again with either electrode forced high through 1 kohm, and the
largest device voltage of the forced rest is scanned."""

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

SHORTS_OPEN = 4.0e-6
PHASE_START = 4.1e-6
STOP = 160e-6
# the forced runs only reach past the rest, and the scan needs a short step to see its peaks
FORCED_STOP = 90e-6
FORCED_STEP = "2n"
# the rest edge is internal, so no breakpoint prepares the solver for it. at 10 ns the trapezoidal retry failed too
HELD_STEP = "5n"
SCANNED_VDD = 3.6
ELECTRODE_REST = 0.1
ENABLE_REST = 0.1
SCAN_BEFORE = 0.5e-6
SCAN_AFTER = 3e-6
# the forced runs are independent, one run folder each
WORKERS = 2
NEEDED = ("time", "v(vdd)", "v(we)", "v(ce)", "i(vload)", "v(seq_sink_en)", "v(xdut.sink_on)", "v(xdut.ce_high_on)")


def pins():
    return {
        "pump_en": [(0, 1)],
        "we_low": [(0, 1), (SHORTS_OPEN, 0)],
        "ce_low": [(0, 1), (SHORTS_OPEN, 0)],
        "sink_en": [(0, 0), (PHASE_START, 1)],
        "ce_high": [(0, 0), (PHASE_START, 1)],
        "source_en": [(0, 0)],
    }


def deck(setup, title, stop, step, force=None, nodes=()):
    lines = [
        f"* {title}",
        decks.head(setup["header"], setup["netlist"], setup["root"]),
        decks.supplies(ramp=True),
        decks.static_word(15, 0),
        decks.forced_rail(),
        decks.clock(False),
        decks.static_pins(pins()),
        decks.electrode_load("5p"),
    ]
    if force:
        lines += [f"vforce force_source 0 pwl(0 0 {decks.LOADED:g} 0 {PHASE_START:g} {{2*vdd}})",
                  f"rforce force_source {force} 1k"]
    saves = [f"save v({node})" for node in nodes] or [
        "save v(vdd) v(vpump) v(we) v(ce) i(vload) v(seq_sink_en) v(xdut.sink_on) v(xdut.ce_high_on)"]
    return "\n".join([
        *lines,
        decks.MACRO,
        ".control",
        "set filetype=binary",
        *saves,
        f"tran 5n {stop:g} 0 {step}",
        "write clock_loss.raw",
        "quit",
        ".endc",
        ".end",
    ])


def rest_moment(wave, level):
    """(phase start, moment of rest): rest is reached once the sink and CE high enables into the bridge are off and
    both electrodes are back at ground, which they only reach with CE high off and both shorts on."""
    missing = [name for name in NEEDED if name not in wave]
    if missing:
        raise measure.MeasureError(f"the run did not save {', '.join(missing)}")
    time = wave["time"]
    vdd = float(wave["v(vdd)"][-1])
    start = measure.first_crossing(time, wave["v(seq_sink_en)"], level, "rise")
    ends = [
        measure.first_crossing(time, wave["v(xdut.sink_on)"], ENABLE_REST * vdd, "fall", start),
        measure.first_crossing(time, wave["v(xdut.ce_high_on)"], ENABLE_REST * vdd, "fall", start),
        measure.first_crossing(time, wave["v(ce)"], ELECTRODE_REST, "fall", start),
        measure.first_crossing(time, wave["v(we)"], ELECTRODE_REST, "fall", start),
    ]
    return start, max(ends)


def figures(wave, level):
    time = wave["time"]
    start, rest = rest_moment(wave, level)
    settled = min(rest + 5e-6, time[-1])
    return {
        "rest_after_us": (rest - start) * 1e6,
        "charge_nc": measure.integrate(time, wave["i(vload)"], start, rest) * 1e9,
        "current_after_ua": float(abs(wave["i(vload)"][time >= settled]).max()) * 1e6,
    }


def main():
    setup = spicerun.environment()
    root = Path.cwd()
    folder = Path(setup["SIGNOFF_DIR"])
    setup = spicerun.deck_paths(setup, root)
    vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    spicerun.run(deck(setup, "cathodic enables held", STOP, HELD_STEP), folder / "held", "clock_loss")
    wave = rawfile.last(folder / "held" / "clock_loss.raw")
    result = figures(wave, vddl / 2)

    if vdd >= SCANNED_VDD:
        texts = [Path(setup["netlist"]).read_text(), (root / "cells/stimulator.spice").read_text()]
        devices = netlist.devices(texts, decks.MACRO)
        nodes = sorted({*stress.node_names(devices), "vdd", "we", "ce", "seq_sink_en", "xdut.sink_on",
                        "xdut.ce_high_on"})

        def simulate(electrode):
            text = deck(setup, f"cathodic enables held, {electrode} forced high", FORCED_STOP, FORCED_STEP,
                        electrode, nodes)
            spicerun.run(text, folder / f"forced_{electrode}", "clock_loss", spicerun.PEAK_FALLBACKS)
            return electrode

        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for electrode in pool.map(simulate, ("we", "ce")):
                forced = rawfile.last(folder / f"forced_{electrode}" / "clock_loss.raw")
                start = measure.first_crossing(forced["time"], forced["v(seq_sink_en)"], vddl / 2, "rise")
                rest = measure.first_crossing(forced["time"], forced["v(xdut.sink_on)"], ENABLE_REST * vdd, "fall",
                                              start)
                windows = {"rest": (rest - SCAN_BEFORE, min(rest + SCAN_AFTER, forced["time"][-1]))}
                value, path, pair = stress.scan(forced, devices, windows)["rest"]
                result[f"rest_stress_{electrode}_high_v"] = value
                print(f"worst device with {electrode} forced high: {path} {pair}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    spicerun.report(result, cpu)


if __name__ == "__main__":
    spicerun.guard(main, measure.MeasureError, rawfile.RawError, netlist.NetlistError, stress.StressError)
