"""Mismatch bench: for one mismatch sample, the DC trim at 27 C and 3.3 V, then the source and sink currents at full
scale at the corner, trimmed and untrimmed."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import balance
import measure
import rawfile
import spicerun
import trim

CODE = 15
TRIM_CONDITIONS = (".temp 27", ".param vdd=3.3", ".param vddl=1.2")


def main():
    setup = spicerun.environment()
    folder = Path(setup["SIGNOFF_DIR"])
    setup = spicerun.deck_paths(setup, Path.cwd())
    code, _, cpu = balance.dc_trim(setup, folder, CODE, TRIM_CONDITIONS)
    results, measured = {}, {}
    for name, value in (("trimmed", code), ("untrimmed", 0)):
        # at trim code 0 the untrimmed deck is the trimmed one, so its run is not repeated
        if value not in measured:
            sink, source, seconds = balance.currents(setup, folder / name, CODE, value, ())
            cpu += seconds
            measured[value] = sink, source
        sink, source = measured[value]
        results[name] = measure.mismatch_pct(sink, source)
        print(f"i_sink_{name}_ua = {sink * 1e6:.4f}")
        print(f"i_source_{name}_ua = {source * 1e6:.4f}")
    print(f"trim_code = {code}")
    print(f"mismatch_pct = {results['trimmed']:.4f}")
    print(f"mismatch_untrimmed_pct = {results['untrimmed']:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"retries = {spicerun.retries}")


if __name__ == "__main__":
    spicerun.guard(main, measure.MeasureError, rawfile.RawError, trim.TrimError)
