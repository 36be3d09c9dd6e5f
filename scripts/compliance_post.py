"""Compliance figures from the compliance deck's waveforms: cycle means of the pair voltage and the phase current,
and the largest pair voltage at which the current stays within 2% of its value at 1 V."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
import rawfile

PERIOD = 200e-9
RAMPS = {"cathodic": (10e-6, 60e-6, 1), "anodic": (66e-6, 116e-6, -1)}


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
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, value in figures(rawfile.last(folder / "compliance.raw")).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, rawfile.RawError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
