"""Largest device voltages over the stress bench's states."""

import numpy as np

import netlist


class StressError(Exception):
    pass


def node_names(devices):
    return sorted({node for device in devices for node in (device.drain, device.gate, device.source, device.bulk)} - {"0"})


def scan(wave, devices, windows):
    """{state: (largest voltage, device path, pair)} over the time windows {state: (start, stop)}."""
    time = wave["time"]
    zero = np.zeros_like(time)

    def node(name):
        if name == "0":
            return zero
        key = f"v({name})" if f"v({name})" in wave else name
        if key not in wave:
            raise StressError(f"node {name} was not saved")
        return wave[key]

    result = {}
    for state, (start, stop) in windows.items():
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise StressError(f"state {state} has no time points between {start:g} and {stop:g} s")
        best = (-1.0, "", "")
        for device in devices:
            for pair, one, other in netlist.voltages(device):
                value = float(np.max(np.abs(node(one)[inside] - node(other)[inside])))
                if not np.isfinite(value):
                    raise StressError(f"{device.path} {pair} is not finite in state {state}")
                if value > best[0]:
                    best = (value, device.path, pair)
        result[state] = best
    return result
