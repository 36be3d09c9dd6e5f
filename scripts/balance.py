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
DWELL = 0.8e-6
DWELL_SETTLED = 0.4e-6


def deck(setup, word, cathodic, anodic, conditions):
    """setup holds header, netlist and root; word is the code and trim pins; conditions are the .temp and .param
    lines of the trim."""
    pins = {
        "pump_en": [(0, 1)],
        "we_low": [(0, 1), (3.0e-6, 0)],
        "ce_low": [(0, 1), (3.0e-6, 0), (anodic[0], 1)],
        "sink_en": [(0, 0), (cathodic[0], 1), (cathodic[1], 0)],
        "ce_high": [(0, 0), (cathodic[0], 1), (cathodic[1], 0)],
        "source_en": [(0, 0), (anodic[0], 1)],
    }
    # the working electrode moves over 1 us, as a tester's source would, before the cathodic enables and
    # after the anodic ones, so that CE floats no longer than one clock between the phases
    rise, fall = cathodic[0] - WE_EDGE - 0.05e-6, cathodic[1]
    return "\n".join([
        "* source and sink balance",
        decks.head(setup["header"], setup["netlist"], setup["root"], conditions, setup.get("others")),
        decks.supplies(ramp=True),
        word,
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
        f"tran 5n {anodic[1]:g} 0 20n",
        "write balance.raw",
        "quit",
        ".endc",
        ".end",
    ])


def currents(setup, folder, code, trim_code, conditions):
    """(sink, source) currents in amperes, both positive when right."""
    folder = Path(folder)
    word = decks.static_word(code, trim_code)
    log, seconds = spicerun.run(deck(setup, word, CATHODIC, ANODIC, conditions), folder, "balance")
    wave = rawfile.last(folder / "balance.raw")
    time, current = wave["time"], wave["i(vwe)"]
    sink = -measure.mean(time, current, CATHODIC[1] - SETTLED, CATHODIC[1])
    source = measure.mean(time, current, ANODIC[1] - SETTLED, ANODIC[1])
    return sink, source, seconds


def sweep(setup, folder, code, conditions):
    """The sink current at every trim code, stepped through in one cathodic phase, and the source current, as
    ({trim code: sink}, source, CPU seconds). The source mirror carries no trim, so one anodic phase serves."""
    folder = Path(folder)
    trims = list(range(trim.LOW, trim.HIGH + 1))
    cathodic = (CATHODIC[0], CATHODIC[0] + DWELL * len(trims))
    anodic = (cathodic[1] + 0.1e-6, cathodic[1] + 0.1e-6 + (ANODIC[1] - ANODIC[0]))
    word = decks.code_word(code) + "\n" + decks.stepped_trim(trims, cathodic[0], DWELL)
    log, seconds = spicerun.run(deck(setup, word, cathodic, anodic, conditions), folder, "balance")
    wave = rawfile.last(folder / "balance.raw")
    time, current = wave["time"], wave["i(vwe)"]
    sinks = {}
    for step, trim_code in enumerate(trims):
        end = cathodic[0] + (step + 1) * DWELL - 20e-9
        sinks[trim_code] = -measure.mean(time, current, end - DWELL_SETTLED, end)
    source = measure.mean(time, current, anodic[1] - SETTLED, anodic[1])
    return sinks, source, seconds


def dc_trim(setup, folder, code, conditions):
    """The trim code whose sink best balances the source at this code, from one staircase run, as (trim code,
    {trim code: (sink, source)}, CPU seconds)."""
    sinks, source, cpu = sweep(setup, Path(folder) / "sweep", code, conditions)
    found, _ = trim.bisect(lambda trim_code: sinks[trim_code] - source)
    return found, {trim_code: (sink, source) for trim_code, sink in sinks.items()}, cpu
