"""Loss of VDD while the pump runs: the largest device voltage of the whole macro while VPUMP and VMID discharge."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks
import measure
import netlist
import rawfile
import spicerun
import stress

FALL_START = 8e-6
FALL = 1e-6
STOP = 20e-6
SETTLED = 6e-6
PERIOD = 200e-9
STEP = "2n"
# below a PMOS threshold above vdd no MOS path is left that can pull the rail down faster than it leaks
DOWN_MARGIN = 1.0


def fading(level):
    """A level that follows the supplies: up once the logic supply has settled, down with VDD."""
    if not level:
        return "0"
    return (f"pwl(0 0 {decks.LOADED:g} 0 {decks.LOADED + 3e-9:g} {{{level}}} "
            f"{FALL_START:g} {{{level}}} {FALL_START + FALL:g} 0)")


def supplies():
    """VDD and VDDL up in the first 2.5 us, both lost in 1 us at FALL_START through the supply's own 1 ohm."""
    down = f"{FALL_START:g} {{vdd}} {FALL_START + FALL:g} 0"
    return "\n".join([
        f"vsupply vdd_source 0 pwl(0 0 {decks.RAMP:g} {{vdd}} {down})",
        "rsupply vdd_source vdd 1",
        "cdecouple vdd 0 100p",
        f"vlogic vddl_source 0 pwl(0 0 {decks.RAMP:g} 0 {decks.RAMP + 0.5e-6:g} {{vddl}} "
        f"{FALL_START:g} {{vddl}} {FALL_START + FALL:g} 0)",
        "rlogic vddl_source vddl 1",
        "cdecouple_logic vddl 0 20p",
        f"vreference reference_supply 0 pwl(0 0 {decks.RAMP:g} {{vdd}} {down})",
        f"ireference reference_supply iref pwl(0 0 {decks.RAMP:g} 10u {FALL_START:g} 10u {FALL_START + FALL:g} 0)",
    ])


def pins():
    """Full scale, trim 0, the pump enabled and both shorts on, all from logic that loses its supply with VDD."""
    lines = []
    for bit in range(4):
        lines += [f"vcode{bit} code{bit}_source 0 {fading('vddl')}", f"rcode{bit} code{bit}_source code{bit} 1k",
                  f"vtrim{bit} trim{bit}_source 0 0", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    for pin in decks.PINS:
        if pin in decks.RESTING_HIGH:
            level = (f"pwl(0 0 {decks.RAMP:g} 0 {decks.RAMP + 0.5e-6:g} {{vddl}} "
                     f"{FALL_START:g} {{vddl}} {FALL_START + FALL:g} 0)")
        else:
            level = fading("vddl" if pin == "pump_en" else 0)
        lines += [f"v{pin} seq_{pin} 0 {level}", f"r{pin} seq_{pin} {pin} 1k"]

    # the clock stops low as the logic supply falls
    start = decks.RAMP + 0.5e-6
    cycles = int((FALL_START - start) / PERIOD)
    lines += [f"vclock clk_source 0 pulse(0 {{vddl}} {start:g} 3n 3n 97n 200n {cycles})", "rclock clk_source clk 100"]
    return "\n".join(lines)


def deck(setup, nodes):
    return "\n".join([
        "* loss of vdd with the pump running",
        decks.head(setup["header"], setup["netlist"], setup["root"]),
        supplies(),
        pins(),
        decks.electrode_load("5p"),
        decks.MACRO,
        ".control",
        "set filetype=binary",
        *save_lines(nodes),
        "save v(vdd) v(vpump) v(xdut.vmid)",
        f"tran 5n {STOP:g} 0 {STEP}",
        "write power_down.raw",
        "quit",
        ".endc",
        ".end",
    ])


def save_lines(nodes):
    return [f"save {' '.join(f'v({node})' for node in nodes[index:index + 12])}" for index in range(0, len(nodes), 12)]


def windows():
    return {"running": (SETTLED, FALL_START), "power_down": (FALL_START, STOP)}


def macro_devices(setup):
    root = Path(setup["root"])
    texts = [Path(setup["netlist"]).read_text(), (root / "cells/stimulator.spice").read_text()]
    return netlist.devices(texts, decks.MACRO)


def run(setup, folder):
    """({state: (largest voltage, device path, pair)}, CPU seconds) over the run before and after VDD falls; setup
    holds header, netlist and root."""
    folder = Path(folder)
    devices = macro_devices(setup)
    log, seconds = spicerun.run(deck(setup, stress.node_names(devices)), folder, "power_down",
                                   spicerun.PEAK_FALLBACKS)
    wave = rawfile.last(folder / "power_down.raw")
    return stress.scan(wave, devices, windows()), seconds


def rail_after(wave, delay):
    """VPUMP and VMID a given time after VDD started to fall."""
    time = wave["time"]
    moment = FALL_START + delay
    return (measure.mean(time, wave["v(vpump)"], moment - 0.1e-6, moment),
            measure.mean(time, wave["v(xdut.vmid)"], moment - 0.1e-6, moment))


def largest(results):
    """The largest device voltage over every state of run()."""
    if not results:
        raise stress.StressError("no state was scanned")
    return max(value for value, _, _ in results.values())


def down_after(wave, margin=DOWN_MARGIN):
    """Time from the start of the fall until VPUMP stays less than margin above VDD to the end of the run."""
    time = np.asarray(wave["time"], dtype=float)
    gap = np.asarray(wave["v(vpump)"], dtype=float) - np.asarray(wave["v(vdd)"], dtype=float)
    if np.interp(FALL_START, time, gap) < margin:
        raise measure.MeasureError(f"vpump is not {margin:g} V above vdd when vdd starts to fall")
    if gap[-1] >= margin:
        raise measure.MeasureError(f"vpump is still {gap[-1]:.3f} V above vdd at the end of the run")
    return measure.crossings(time, gap, margin, "fall")[-1] - FALL_START


def main():
    setup = spicerun.environment()
    folder = Path(setup["SIGNOFF_DIR"])
    setup = spicerun.deck_paths(setup, Path.cwd())
    results, seconds = run(setup, folder)
    print(f"max_v = {largest(results):.4f}")
    for state, (value, path, pair) in results.items():
        print(f"max_v_{state} = {value:.4f}")
        print(f"worst device {path} {pair} in state {state}")
    wave = rawfile.last(folder / "power_down.raw")
    for delay in (1e-6, 5e-6, 10e-6):
        vpump, vmid = rail_after(wave, delay)
        print(f"vpump_{delay * 1e6:.0f}us_v = {vpump:.4f}")
        print(f"vmid_{delay * 1e6:.0f}us_v = {vmid:.4f}")
    print(f"vpump_down_us = {down_after(wave) * 1e6:.4f}")
    print(f"vpump_end_v = {float(wave['v(vpump)'][-1]):.4f}")
    spicerun.report({}, seconds)


if __name__ == "__main__":
    spicerun.guard(main, measure.MeasureError, rawfile.RawError, netlist.NetlistError, stress.StressError)
