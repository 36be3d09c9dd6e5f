"""The DC balance of source and sink at one code: a short transient with static pins, the rail and the working
electrode forced by the bench, read after each phase has settled."""

from pathlib import Path

import decks
import measure
import rawfile
import spicerun
import trim

CATHODIC = (4.1e-6, 8.0e-6)
ANODIC = (8.1e-6, 12.0e-6)
SETTLED = 1.0e-6
WE_EDGE = 1.0e-6


def deck(setup, code, trim_code, conditions):
    """setup holds header, netlist and root; conditions are the .temp and .param lines of the trim."""
    pins = {
        "pump_en": [(0, 1)],
        "we_low": [(0, 1), (3.0e-6, 0)],
        "ce_low": [(0, 1), (3.0e-6, 0), (ANODIC[0], 1)],
        "sink_en": [(0, 0), (CATHODIC[0], 1), (CATHODIC[1], 0)],
        "ce_high": [(0, 0), (CATHODIC[0], 1), (CATHODIC[1], 0)],
        "source_en": [(0, 0), (ANODIC[0], 1)],
    }
    # the working electrode moves over 1 us, as a tester's source would, before the cathodic enables and
    # after the anodic ones, so that CE floats no longer than one clock between the phases
    rise, fall = CATHODIC[0] - WE_EDGE - 0.05e-6, CATHODIC[1]
    return "\n".join([
        "* source and sink balance",
        decks.head(setup["header"], setup["netlist"], setup["root"], conditions, setup.get("others")),
        decks.supplies(ramp=True),
        decks.static_word(code, trim_code),
        decks.clock(False),
        decks.static_pins(pins),
        decks.forced_rail(),
        f"vwe we_source 0 pwl(0 0 {rise:g} 0 {rise + WE_EDGE:g} {{2*vdd-0.95}} "
        f"{fall:g} {{2*vdd-0.95}} {fall + WE_EDGE:g} 0.7)",
        "rwe we_source we 100",
        "rce ce 0 10meg",
        # a bare CE on 10 Mohm falls too fast at power-up and stops the solver
        decks.pads(),
        decks.MACRO,
        ".control",
        "set filetype=binary",
        "save i(vwe) v(we)",
        f"tran 5n {ANODIC[1]:g} 0 20n",
        "write balance.raw",
        "quit",
        ".endc",
        ".end",
    ])


def currents(setup, folder, code, trim_code, conditions):
    """(sink, source) currents in amperes, both positive when right."""
    folder = Path(folder)
    log, seconds = spicerun.run(deck(setup, code, trim_code, conditions), folder, "balance")
    wave = rawfile.last(folder / "balance.raw")
    time, current = wave["time"], wave["i(vwe)"]
    sink = -measure.mean(time, current, CATHODIC[1] - SETTLED, CATHODIC[1])
    source = measure.mean(time, current, ANODIC[1] - SETTLED, ANODIC[1])
    return sink, source, seconds


def dc_trim(setup, folder, code, conditions):
    """The trim code whose sink best balances the source at this code, by bisection, as (trim code, {trim code:
    (sink, source)} of every run, CPU seconds)."""
    runs, cpu = {}, 0.0

    def excess(trim_code):
        nonlocal cpu
        sink, source, seconds = currents(setup, Path(folder) / f"trim{trim_code:+d}", code, trim_code, conditions)
        cpu += seconds
        runs[trim_code] = (sink, source)
        return sink - source

    found, _ = trim.bisect(excess)
    return found, runs, cpu
