"""Deck text for the command benches: the whole macro with its pins, load and stimuli."""

RAMP = 2e-6
LOADED = RAMP + 0.6e-6
RESTING_HIGH = ("ce_low", "we_low")
PINS = ("pump_en", "sink_en", "source_en", "ce_high", "ce_low", "we_low")
MACRO = ("xdut vdd 0 vddl iref clk pump_en sink_en source_en ce_high ce_low we_low "
         "code3 code2 code1 code0 trim3 trim2 trim1 trim0 vpump we ce stimulator")


def trim_bits(trim):
    """TRIM[3:0] in two's complement, as a list from bit 0 up."""
    if not -8 <= trim <= 7 or int(trim) != trim:
        raise ValueError(f"trim {trim} is outside -8 to +7")
    word = int(trim) & 0xF
    return [(word >> bit) & 1 for bit in range(4)]


def code_bits(code):
    if not 0 <= code <= 15 or int(code) != code:
        raise ValueError(f"code {code} is outside 0 to 15")
    return [(int(code) >> bit) & 1 for bit in range(4)]


def head(header, netlist, root, corner_lines=(), others=None):
    """The include lines of a deck; others is a file of the schematic cells that the signoff run does not list."""
    lines = [f'.include "{header}"', f'.include "{netlist}"', *([f'.include "{others}"'] if others else []),
             *corner_lines, f'.include "{root}/cells/stimulator.spice"']
    return "\n".join(lines)


def supplies(ramp=False):
    """Supplies with the SoC's decoupling, and the bench reference current. With ramp, the supplies and the
    reference current rise from zero in the first 2.5 us, so that the run starts from an operating point with
    everything off; the pump's flying capacitors and the high-side latches have no defined DC state otherwise, and a
    full reference current into an unpowered mirror gives a false initial point."""
    if ramp:
        vdd, vddl = f"pwl(0 0 {RAMP:g} {{vdd}})", f"pwl(0 0 {RAMP:g} 0 {RAMP + 0.5e-6:g} {{vddl}})"
        reference = f"pwl(0 0 {RAMP:g} 10u)"
    else:
        vdd, vddl, reference = "{vdd}", "{vddl}", "10u"
    return "\n".join([
        f"vsupply vdd_source 0 {vdd}",
        "rsupply vdd_source vdd 1",
        "cdecouple vdd 0 100p",
        f"vlogic vddl_source 0 {vddl}",
        "rlogic vddl_source vddl 1",
        "cdecouple_logic vddl 0 20p",
        f"vreference reference_supply 0 {vdd}",
        f"ireference reference_supply iref {reference}",
    ])


def forced_rail():
    """VPUMP held by the bench at its working level, as a tester holds it while the pump clock is stopped."""
    return f"vrail rail_source 0 pwl(0 0 {RAMP:g} {{2*vdd-0.25}})\nrrail rail_source vpump 10"


def _loaded(level):
    """A register on the logic supply that resets low and is loaded once that supply has settled."""
    if not level:
        return "0"
    return f"pwl(0 0 {LOADED:g} 0 {LOADED + 3e-9:g} {{vddl}})"


def logic_levels(points):
    """A pwl source from [(time, 0 or 1), ...] on the logic supply, each level held until its edge of 3 ns."""
    text = []
    for index, (moment, level) in enumerate(points):
        if index:
            text.append(f"{moment:g} {{{points[index - 1][1]}*vddl}}")
        text.append(f"{moment + 3e-9 if index else 0:g} {{{level}*vddl}}")
    return f"pwl({' '.join(text)})"


def code_word(code):
    lines = []
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vcode{bit} code{bit}_source 0 {_loaded(level)}")
        lines.append(f"rcode{bit} code{bit}_source code{bit} 1k")
    return "\n".join(lines)


def trim_word(trim):
    lines = []
    for bit, level in enumerate(trim_bits(trim)):
        lines.append(f"vtrim{bit} trim{bit}_source 0 {_loaded(level)}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")
    return "\n".join(lines)


def static_word(code, trim):
    return code_word(code) + "\n" + trim_word(trim)


def stepped_trim(trims, start, dwell):
    """TRIM stepping through trims, the first loaded with the logic supply and each next one at start + k * dwell."""
    trims = list(trims)
    if not trims or not dwell > 0 or start <= LOADED:
        raise ValueError(f"a trim staircase needs codes, a positive dwell and a start after {LOADED:g} s")
    words = [trim_bits(trim) for trim in trims]
    lines = []
    for bit in range(4):
        points = [(0, 0), (LOADED, words[0][bit])]
        for step, word in enumerate(words[1:], start=1):
            points.append((start + step * dwell, word[bit]))
        lines.append(f"vtrim{bit} trim{bit}_source 0 {logic_levels(points)}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")
    return "\n".join(lines)


def clock(running, delay=1e-6):
    if not running:
        return "vclock clk_source 0 0\nrclock clk_source clk 100"
    return f"vclock clk_source 0 pulse(0 {{vddl}} {delay:g} 3n 3n 97n 200n)\nrclock clk_source clk 100"


def sequencer(model_path, start_time):
    """The sequencer in d_cosim, released from reset at 0.2 us and started once."""
    stop = start_time + 0.2e-6
    return "\n".join([
        "vreset reset_source 0 pwl(0 0 0.2u 0 0.203u {vddl})",
        f"vstart start_source 0 pwl(0 0 {start_time:g} 0 {start_time + 3e-9:g} {{vddl}} {stop:g} {{vddl}} {stop + 3e-9:g} 0)",
        "abridge_in [start_source reset_source] [start_bit reset_bit] bridge_in",
        ".model bridge_in adc_bridge(in_low={0.3*vddl} in_high={0.7*vddl})",
        "asequencer [start_bit reset_bit] [busy_bit pump_bit sink_bit source_bit ce_high_bit ce_low_bit we_low_bit] sequencer",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{model_path}"]',
        "abridge_out [busy_bit pump_bit sink_bit source_bit ce_high_bit ce_low_bit we_low_bit]"
        " [seq_busy seq_pump_en seq_sink_en seq_source_en seq_ce_high seq_ce_low seq_we_low] bridge_out",
        ".model bridge_out dac_bridge(out_low=0 out_high={vddl} t_rise=3n t_fall=3n)",
        "rbusy seq_busy 0 100k",
        *(f"r{pin} seq_{pin} {pin} 1k" for pin in PINS),
    ])


def static_pins(levels):
    """Pins held by piecewise-linear sources: levels maps a pin to [(time, 0 or 1), ...]. The pins come from logic on
    the logic supply, so an enable that starts high is low until that supply has settled. The shorts rest high in
    their level shifters, so they may start high."""
    lines = []
    for pin in PINS:
        points = list(levels[pin])
        if points[0][1] and pin not in RESTING_HIGH:
            if len(points) > 1 and points[1][0] <= LOADED:
                raise ValueError(f"pin {pin} changes before the logic supply has settled")
            points = [(0, 0), (LOADED, 1), *points[1:]]
        lines.append(f"v{pin} seq_{pin} 0 {logic_levels(points)}")
        lines.append(f"r{pin} seq_{pin} {pin} 1k")
    return "\n".join(lines)


def pads(parasitic="2p"):
    """Pad and wiring capacitance of both electrodes."""
    return f"cwe we 0 {parasitic}\ncce ce 0 {parasitic}"


def electrode_load(parasitic="2p"):
    """Electrode pair: 4 kohm of solution, 500 nF of double layer parallel 10 Mohm faradaic."""
    return "\n".join([
        "vload ce load_ce 0",
        "rsolution load_ce load_middle 4k",
        "cdouble load_middle we 500n",
        "rfaradaic load_middle we 10meg",
        pads(parasitic),
    ])
