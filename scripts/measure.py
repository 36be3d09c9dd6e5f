"""Figures taken from simulated waveforms: edges, windows, charges, power and compliance."""

import numpy as np


class MeasureError(Exception):
    pass


def _arrays(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def crossings(time, values, level, edge):
    """Times at which the waveform passes level, rising or falling, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    time, values = _arrays(time, values)
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = values[index], values[index + 1]
    share = (level - start) / (stop - start)
    return list(time[index] + share * (time[index + 1] - time[index]))


def first_crossing(time, values, level, edge, after=-np.inf):
    found = [moment for moment in crossings(time, values, level, edge) if moment > after]
    if not found:
        raise MeasureError(f"the waveform never has a {edge} through {level:g} after {after:g} s")
    return found[0]


def _value_at(time, values, moment):
    return float(np.interp(moment, time, values))


def integrate(time, values, start, stop):
    """Trapezoidal integral over [start, stop], both inside the waveform."""
    time, values = _arrays(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([_value_at(time, values, start)], values[inside], [_value_at(time, values, stop)]))
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2))


def mean(time, values, start, stop):
    return integrate(time, values, start, stop) / (stop - start)


def phase_windows(time, sink_enable, source_enable, short_enable, level):
    """Cathodic and anodic windows of the first pulse, split at the middle of the gap.

    Each window also carries the span over which its enable is high."""
    cathodic_on = first_crossing(time, sink_enable, level, "rise")
    cathodic_off = first_crossing(time, sink_enable, level, "fall", cathodic_on)
    anodic_on = first_crossing(time, source_enable, level, "rise", cathodic_off)
    anodic_off = first_crossing(time, source_enable, level, "fall", anodic_on)
    short_on = first_crossing(time, short_enable, level, "rise", anodic_off)
    middle = (cathodic_off + anodic_on) / 2
    return {
        "cathodic": {"enable": (cathodic_on, cathodic_off), "charge": (cathodic_on - 50e-9, middle)},
        "anodic": {"enable": (anodic_on, anodic_off), "charge": (middle, short_on)},
    }


def phase_charges(time, load_current, windows):
    """Charge of each phase in the direction that the phase drives it (positive when right).

    load_current is positive when it flows from the counter to the working electrode through the load."""
    cathodic = integrate(time, load_current, *windows["cathodic"]["charge"])
    anodic = -integrate(time, load_current, *windows["anodic"]["charge"])
    return cathodic, anodic


def charge_error_pct(charge, nominal):
    """Error of a phase charge against its nominal, in percent; a charge of the wrong sign gives over 100."""
    if nominal <= 0:
        raise MeasureError("the nominal charge must be positive")
    return 100 * abs(charge - nominal) / nominal


def mismatch_pct(reference, other):
    if reference == 0:
        raise MeasureError("mismatch against a zero reference")
    return 100 * abs(reference - other) / abs(reference)


def middle_mean(time, values, window, span):
    """Mean over span seconds centred in the window."""
    start, stop = window
    centre = (start + stop) / 2
    if span > stop - start:
        raise MeasureError("the averaging span is longer than the window")
    return mean(time, values, centre - span / 2, centre + span / 2)


def cycle_means(time, values, start, stop, period):
    """Means over whole periods from start up to stop."""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole period fits the window")
    return np.array([mean(time, values, start + k * period, start + (k + 1) * period) for k in range(count)])


def compliance(pair_voltage, current, reference_voltage=1.0, droop=0.02):
    """Largest pair voltage, in ramp order, before the current first falls by more than droop.

    pair_voltage and current are cycle means in ramp order; the reference current is interpolated at
    reference_voltage, which the ramp must pass."""
    pair_voltage = np.asarray(pair_voltage, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if pair_voltage.shape != current.shape or len(pair_voltage) < 2:
        raise MeasureError("compliance needs matching voltage and current series of two cycles or more")
    if not (np.all(np.isfinite(pair_voltage)) and np.all(np.isfinite(current))):
        raise MeasureError("compliance data hold a value that is not finite")
    passed = np.nonzero((pair_voltage[:-1] - reference_voltage) * (pair_voltage[1:] - reference_voltage) <= 0)[0]
    if not len(passed):
        raise MeasureError(f"the ramp never passes {reference_voltage:g} V across the pair")
    k = passed[0]
    span = pair_voltage[k + 1] - pair_voltage[k]
    share = 0.0 if span == 0 else (reference_voltage - pair_voltage[k]) / span
    reference = current[k] + share * (current[k + 1] - current[k])
    if reference <= 0:
        raise MeasureError("no current flows at the reference voltage")
    low = np.nonzero(current[k:] < (1 - droop) * reference)[0]
    if not len(low):
        raise MeasureError("the current never drooped, so the ramp ended before the compliance limit")
    end = k + low[0]
    if end == 0:
        raise MeasureError("the current is already low at the start of the ramp")
    return float(pair_voltage[end - 1])


def worst(values):
    """The largest of named values, as (name, value); unequal values are needed to name one."""
    if not values:
        raise MeasureError("nothing to choose a worst from")
    name = max(values, key=lambda key: values[key])
    return name, values[name]
