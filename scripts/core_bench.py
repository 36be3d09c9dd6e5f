"""Core bench: the DC trim at 27 C and 3.3 V, then the sink current at full scale at the corner, with the rail held
and WE at its cathodic level."""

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
# the blocks around the core stay schematic in this configuration
OTHER_CELLS = ("level_shifter", "level_shifter_high", "vddl_detector", "phase_watchdog", "pump", "rail_discharge", "dac",
               "high_side_driver")


def main():
    setup = spicerun.environment()
    folder = Path(setup["SIGNOFF_DIR"])
    root = Path.cwd()
    netlist = folder / "others.spice"
    netlist.write_text("".join(f'.include "{root}/cells/{cell}.spice"\n' for cell in OTHER_CELLS))
    setup = spicerun.deck_paths(setup, root) | {"others": str(netlist)}
    code, _, cpu = balance.dc_trim(setup, folder, CODE, TRIM_CONDITIONS)
    sink, source, seconds = balance.currents(setup, folder / "corner", CODE, code, ())
    cpu += seconds
    print(f"trim_code = {code}")
    print(f"i_sink_ua = {sink * 1e6:.4f}")
    print(f"i_source_ua = {source * 1e6:.4f}")
    print(f"balance_pct = {measure.mismatch_pct(sink, source):.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"retries = {spicerun.retries}")


if __name__ == "__main__":
    spicerun.guard(main, measure.MeasureError, rawfile.RawError, trim.TrimError)
