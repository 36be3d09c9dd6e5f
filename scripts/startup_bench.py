"""Startup bench: power-up with the logic supply late, a long idle with the pump off, two enables, and the loss of
the logic supply, run from the deck benches/startup.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
import rawfile
import spicerun

IDLE_END = 259e-6
LOGIC_LOSS = (325e-6, 355e-6)


def figures(wave, vdd, vddl):
    time, level = wave["time"], vddl / 2
    rail = 0.9 * 2 * vdd
    enable = measure.first_crossing(time, wave["v(seq_pump_en)"], level, "rise")
    first_phase = measure.first_crossing(time, wave["v(seq_sink_en)"], level, "rise", enable)
    second = measure.first_crossing(time, wave["v(seq_pump_en)"], level, "rise", first_phase)
    return {
        "pump_rise_us": (measure.first_crossing(time, wave["v(vpump)"], rail, "rise", enable) - enable) * 1e6,
        "pump_rise_second_us": (measure.first_crossing(time, wave["v(vpump)"], rail, "rise", second) - second) * 1e6,
        "stray_charge_pc": abs(measure.integrate(time, wave["i(vload)"], time[0], first_phase)) * 1e12,
        "logic_loss_charge_pc": abs(measure.integrate(time, wave["i(vload)"], *LOGIC_LOSS)) * 1e12,
        "vpump_idle_v": float(measure.mean(time, wave["v(vpump)"], IDLE_END - 0.5e-6, IDLE_END)),
        "vmid_idle_v": float(measure.mean(time, wave["v(xdut.vmid)"], IDLE_END - 0.5e-6, IDLE_END)),
    }


def main():
    setup = spicerun.environment()
    root = Path.cwd()
    folder = Path(setup["SIGNOFF_DIR"])
    model = spicerun.link_model(folder, root / "build" / "sequencer_brief.vvp")
    deck = spicerun.from_template(root, "startup", setup, (("$ROOT/build/sequencer_brief.vvp", model),))
    log, seconds = spicerun.run(deck, folder, "startup")
    result = figures(rawfile.last(folder / "startup.raw"), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"]))
    spicerun.report(result, seconds)


if __name__ == "__main__":
    spicerun.guard(main, measure.MeasureError, rawfile.RawError)
