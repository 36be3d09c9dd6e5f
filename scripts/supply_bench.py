"""Supply bench: VDD and VDDL current of the whole macro at rest, with the pump off and then enabled, from a
transient."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks
import measure
import rawfile
import spicerun

PUMP_ON = 20e-6
STOP = 40e-6
SETTLED = 5e-6
WINDOWS = {"idle_pump_off": (PUMP_ON - SETTLED, PUMP_ON), "idle_pump_on": (STOP - SETTLED, STOP)}


def deck(setup):
    pins = {pin: [(0, 0)] for pin in decks.PINS}
    pins |= {"we_low": [(0, 1)], "ce_low": [(0, 1)], "pump_en": [(0, 0), (PUMP_ON, 1)]}
    return "\n".join([
        "* rest with the pump off and on",
        decks.head(setup["header"], setup["netlist"], setup["root"]),
        decks.supplies(ramp=True),
        decks.static_word(15, 0),
        decks.clock(True, decks.RAMP + 0.5e-6),
        decks.static_pins(pins),
        decks.electrode_load(),
        decks.MACRO,
        ".control",
        "set filetype=binary",
        "save v(vpump) i(vsupply) i(vlogic)",
        f"tran 5n {STOP:g} 0 20n",
        "write supply.raw",
        "quit",
        ".endc",
        ".end",
    ])


def figures(wave):
    """Mean supply currents in uA, drawn from VDD and VDDL (positive into the macro), and the rail, per window."""
    time, result = wave["time"], {}
    for name, (start, stop) in WINDOWS.items():
        result[f"idd_{name}_ua"] = -measure.mean(time, wave["i(vsupply)"], start, stop) * 1e6
        result[f"iddl_{name}_ua"] = -measure.mean(time, wave["i(vlogic)"], start, stop) * 1e6
        result[f"vpump_{name}_v"] = measure.mean(time, wave["v(vpump)"], start, stop)
    return result


def main():
    setup = spicerun.environment()
    folder = Path(setup["SIGNOFF_DIR"])
    setup = spicerun.deck_paths(setup, Path.cwd())
    log, seconds = spicerun.run(deck(setup), folder, "supply")
    for name, value in figures(rawfile.last(folder / "supply.raw")).items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"retries = {spicerun.retries}")


if __name__ == "__main__":
    spicerun.guard(main, measure.MeasureError, rawfile.RawError)
