"""Production trim at one process corner: the code found at 27 C and 3.3 V, then held over supply and temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import balance
import measure
import pulse_bench
import rawfile
import spicerun
import trim

CODE = 15
TRIM_CONDITIONS = (".temp 27", ".param vdd=3.3", ".param vddl=1.2")
HELD = {  # name: (supply, temperature)
    "3v0_cold": (3.0, -20),
    "3v0_hot": (3.0, 85),
    "3v6_cold": (3.6, -20),
    "3v6_hot": (3.6, 85),
    "3v3_room": (3.3, 27),
}


def conditions(supply, temperature):
    return (f".temp {temperature:g}", f".param vdd={supply:g}", ".param vddl=1.2")


def main():
    setup = spicerun.environment()
    folder = Path(setup["SIGNOFF_DIR"])
    root = Path.cwd()
    setup = spicerun.deck_paths(setup, root)
    code, _, cpu = balance.dc_trim(setup, folder, CODE, TRIM_CONDITIONS)
    print(f"trim_code = {code}")

    held = {}
    for name, (supply, temperature) in HELD.items():
        sink, source, seconds = balance.currents(setup, folder / name, CODE, code, conditions(supply, temperature))
        cpu += seconds
        held[name] = measure.mismatch_pct(sink, source)
        print(f"i_sink_{name}_ua = {sink * 1e6:.4f}")
        print(f"mismatch_{name}_pct = {held[name]:.4f}")
    worst, value = measure.worst(held)
    print(f"worst condition {worst}")
    print(f"mismatch_worst_pct = {value:.4f}")

    # one pulse on the held rail at the worst condition
    model = root / "build" / "sequencer_cosim.vvp"
    wave, seconds = pulse_bench.pulse(setup, folder / "pulse", model, code, conditions(*HELD[worst]), rail_forced=True)
    cpu += seconds
    _, q_cath, q_anod = pulse_bench.charges(wave, 1.2)
    print(f"charge_mismatch_worst_pct = {measure.mismatch_pct(q_cath, q_anod):.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"retries = {spicerun.retries}")


if __name__ == "__main__":
    spicerun.guard(main, measure.MeasureError, rawfile.RawError, trim.TrimError)
