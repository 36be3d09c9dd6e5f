"""Production trim: the sink-gain code that balances source and sink, and its charge-based correction."""

LOW, HIGH = -8, 7


class TrimError(Exception):
    pass


def bisect(excess, low=LOW, high=HIGH):
    """The trim code whose sink excess over the source is nearest zero.

    excess(code) must rise with the code (a higher code gives more sink current). Returns (code, {code: excess}) for
    every code that was simulated."""
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = float(excess(code))
        return seen[code]

    if at(high) < at(low):
        raise TrimError(f"the sink excess falls from code {low} to {high}: the trim runs the wrong way")
    if at(low) >= 0:
        return low, seen
    if at(high) <= 0:
        return high, seen
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) < 0:
            low = middle
        else:
            high = middle
    best = low if abs(at(low)) < abs(at(high)) else high
    return best, seen


def corrected(code, net_charge, step_charge, low=LOW, high=HIGH):
    """The code less the net charge in steps, rounded and kept in range. A positive net charge means that the
    cathodic phase (the sink) delivered more, so the code goes down."""
    if not step_charge > 0:
        raise TrimError(f"the charge of one trim step must be positive, not {step_charge!r}")
    return max(low, min(high, code - round(net_charge / step_charge)))
