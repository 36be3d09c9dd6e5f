"""Compliance bench: the deck benches/compliance.sp holds each phase while a source in series with the load ramps
the pair voltage. The figures are cycle means of the pair voltage and the phase current, and the largest pair
voltage at which the current stays within 2% of its value at 1 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
import rawfile
import spicerun

PERIOD = 200e-9
RAMPS = {"cathodic": (10e-6, 30e-6, 1), "anodic": (36e-6, 56e-6, -1)}


def figures(wave):
    time, current = wave["time"], wave["i(vload)"]
    pair = wave["v(ce)"] - wave["v(we)"]
    result = {}
    for phase, (start, stop, sign) in RAMPS.items():
        voltages = measure.cycle_means(time, sign * pair, start, stop, PERIOD)
        currents = measure.cycle_means(time, sign * current, start, stop, PERIOD)
        result[f"{phase}_v"] = measure.compliance(voltages, currents)
        result[f"{phase}_current_ua"] = float(currents[:5].mean()) * 1e6
    return result


def main():
    setup = spicerun.environment()
    folder = Path(setup["SIGNOFF_DIR"])
    log, seconds = spicerun.run(spicerun.from_template(Path.cwd(), "compliance", setup), folder, "compliance")
    spicerun.report(figures(rawfile.last(folder / "compliance.raw")), seconds)


if __name__ == "__main__":
    spicerun.guard(main, measure.MeasureError, rawfile.RawError)
