import os

import klayout.db as db

out_path = os.environ.get("CORE_GDS", "build/core.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m3_pin": (30, 2), "m3_label": (30, 25),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, name, x, y, half):
    rect(cell, name, x - half, y - half, x + half, y + half)


# nets of the electrode and switch currents, up to 8 mA, get wide straps, lanes and spines with doubled vias
HEAVY = {"we", "ce", "vss", "vpump", "hbridge.short_mid", "hbridge.celow_mid", "hbridge.cehigh_mid"}


# lanes and spines are ordered logic, supplies, analog, so the supplies shield the analog nets from the enables
LOGIC = set("""sink_on sink_onb source_on source_onb ce_high_on ce_high_onb ce_low_on ce_low_onb we_low_on we_low_onb
pump_on t0 t1 t2 t3 t0b t1b t2b t3b ce_gate source_gate source_gateb""".split())
SUPPLIES = {"vss", "vdd", "vpump"}


# the complements follow all the true enables, so no enable runs beside its own complement: a pair side by side
# over the core's height still coupled 35 fF, and the falling enable pulled its partner 0.24 V below ground
def shielded(net):
    return (0 if net in LOGIC else 1 if net in SUPPLIES else 2, net in LOGIC and net.endswith("b"), net)


def strap_half(net):
    return 250 if net in HEAVY else 100


def lane_half(net):
    return 600 if net in HEAVY else 100


# the enables come from weak level shifter loads in complementary pairs, and 150 fF between a pair's adjacent
# tracks pulled a rising enable below ground as its partner fell, so logic tracks and spines keep wide gaps
def lane_gap(net):
    return 1500 if net in LOGIC else 300


# the electrode copies and their side-of-reference nodes are held by weak or briefly off devices, and 50 to 70 fF
# from a neighbouring track kicked a low copy 0.7 V above vdd, so these keep a wide gap to every track beside them
QUIET = {f"hbridge.{name}" for name in "low_we low_ce high_we high_ce below_lo_we below_lo_ce below_hi_we below_hi_ce".split()}


def lanes_gap(lower, upper):
    wide = 1200 if {lower, upper} & QUIET else 0
    return max(lane_gap(lower), lane_gap(upper), wide)


def spine_gap(net):
    return 2400 if net in LOGIC else 600


def crossing(cell, name, x, y, net):
    for dy in ((-210, 210) if net in HEAVY else (0,)):
        square(cell, name, x, y + dy, 95)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def boxes(cell, name):
    found = []
    shapes = cell.begin_shapes_rec(layout.find_layer(*LAYERS[name]))
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text():
            found.append(shape.bbox().transformed(shapes.trans()))
        shapes.next()
    return found


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# terminals: (x, y, net, kind); "up" and "down" leave on metal2 through via1, "m5" and "tm1" are capacitor plates
class Item:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.terminals = []
        self.kind = self.bulk = None

    def bbox(self):
        return self.cell.bbox()


def mos(name, kind, w, l, ng, strips, gates, bulk):
    """Multi-finger device with one poly bar a run of equal gate nets and a tap strip below."""
    item = Item(name)
    device = pcell("pmosHV" if kind == "p" else "nmosHV", w=um(w), l=um(l), ng=ng)
    if isinstance(strips, str):
        source, drain = strips.split()
        strips = [source if k % 2 == 0 else drain for k in range(ng + 1)]
    if isinstance(gates, str):
        gates = [gates] * ng
    assert len(strips) == ng + 1 and len(gates) == ng
    finger = nm(w / ng)
    tap_height, tap_gap = 1000, 1200
    base = tap_height + tap_gap
    item.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(0, base)))

    active = max(boxes(device, "activ"), key=lambda box: box.area())
    metal = sorted((box for box in boxes(device, "m1") if box.height() == finger), key=lambda box: box.left)
    fingers = sorted(boxes(device, "poly"), key=lambda box: box.left)
    assert len(metal) == ng + 1 and len(fingers) == ng, (name, len(metal), len(fingers))
    right = active.right

    # source and drain pads
    for strip, net in zip(metal, strips):
        x = strip.center().x
        y = base + finger - 145
        rect(item.cell, "m1", x - 105, y - 145, x + 105, y + 145)
        item.terminals.append((x, y, net, "up"))
        if net in HEAVY:
            rect(item.cell, "m1", x - 105, base, x + 105, base + finger)
            rect(item.cell, "m2", x - 250, base, x + 250, base + finger)
            for via_y in range(base + 145, y - 409, 410):
                square(item.cell, "via1", x, via_y, 95)

    # gate bars, one a run of equal nets; long gates take their contact over a finger, short ones past the end
    top = base + finger + 180
    runs, start = [], 0
    for k in range(1, ng + 1):
        if k == ng or gates[k] != gates[start]:
            runs.append((start, k - 1, gates[start]))
            start = k
    for first, last, net in runs:
        x0, x1 = fingers[first].left, fingers[last].right
        if l >= 0.8:
            picks = range(first, last + 1, 8) if last > first + 8 else [(first + last) // 2]
            places = [fingers[k].center().x for k in picks]
        else:
            assert len(runs) == 1, name
            places = [right + 500]
            x1 = right + 650
        rect(item.cell, "poly", x0, top - 20, x1, top + 360)
        for x in places:
            y = top + 180
            square(item.cell, "cont", x, y, 80)
            rect(item.cell, "m1", x - 150, y - 160, x + 150, y + 160)
            item.terminals.append((x, y, net, "gate"))

    # tap strip below, tied down to the channel under the row
    tap = pcell("ntap1" if kind == "p" else "ptap1", w=um(max(right, 2000) / 1000), l="1u")
    item.cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, 0)))
    width = max(right, 2000)
    count = max(1, width // 10000)
    for k in range(count):
        x = 600 + k * (width - 1200) // max(1, count - 1) if count > 1 else width // 2
        x -= x % 10
        item.terminals.append((x, 500, bulk, "down"))

    high = top + 360 + 300
    item.kind, item.bulk = kind, bulk
    if kind == "p":
        item.well = db.Box(-620, -620, width + 900, base + finger + 620)
        item.cell.shapes(layer["nwell"]).insert(item.well)
    rect(item.cell, "tgo", -700, -700, width + 900, high)
    return item


def resistor(name, w, pieces, length, ends, pitch=None):
    """Straight rppd pieces in series, both ends on top."""
    assert pieces % 2 == 0
    item = Item(name)
    piece = pcell("rppd", w=um(w), l=um(length), b=0)
    pitch = pitch or nm(w) + 1500
    pads = sorted(boxes(piece, "m1"), key=lambda box: box.bottom)
    lift = -pads[0].bottom + 300
    for k in range(pieces):
        item.cell.insert(db.CellInstArray(piece.cell_index(), db.Trans(k * pitch, lift)))
    low, high = pads[0].moved(0, lift), pads[1].moved(0, lift)
    for k in range(0, pieces - 1, 2):
        rect(item.cell, "m1", low.left + k * pitch, low.bottom, low.right + (k + 1) * pitch, low.top)
    for k in range(1, pieces - 1, 2):
        rect(item.cell, "m1", high.left + k * pitch, high.bottom, high.right + (k + 1) * pitch, high.top)
    y = high.center().y
    item.terminals.append((high.center().x, y, ends[0], "up"))
    item.terminals.append((high.center().x + (pieces - 1) * pitch, y, ends[1], "up"))
    return item


def capacitor(name, side, top_net, bottom_net):
    """cap_cmim with both plates brought down: the bottom plate on metal5, the top plate on topmetal1."""
    item = Item(name)
    size = nm(side)
    plate = pcell("cmim", w=um(side), l=um(side))
    item.cell.insert(db.CellInstArray(plate.cell_index(), db.Trans(600, 600)))
    bottom_x, top_x = 600 + size // 4, 600 + 3 * size // 4
    item.terminals.append((bottom_x - bottom_x % 10, min(box.bottom for box in boxes(plate, "m5")) + 600, bottom_net, "m5"))
    item.terminals.append((top_x - top_x % 10, min(box.bottom for box in boxes(plate, "tm1")) + 600, top_net, "tm1"))
    return item


# rows and channels
GAP = 2000


def stack_rows(rows, block_cells):
    """Stack the rows with a channel under each; draw the straps and return the lanes each net was given."""
    placed = []
    width = 0
    for items in rows:
        x, row = 0, []
        for block, item in items:
            box = item.bbox()
            row.append([block, item, x - box.left, 0])
            x += box.width() + GAP
            x += -x % 10
        width = max(width, x)
        placed.append(row)

    stops = []
    y = 0
    below = []
    for index in range(len(placed) + 1):
        row = placed[index] if index < len(placed) else []
        plates = any(term[3] in ("m5", "tm1") for _, item, _, _ in row for term in item.terminals)
        up = sorted({term[2] for _, item, _, _ in below for term in item.terminals if term[3] in ("up", "gate")},
                    key=shielded)
        down = sorted({term[2] for _, item, _, _ in row for term in item.terminals if term[3] not in ("up", "gate")},
                      key=shielded)
        lanes = {}
        lane = y + 1000
        for net, following in zip(up, [*up[1:], None]):
            lanes["up", net] = lane + lane_half(net)
            lane += 2 * lane_half(net) + (lanes_gap(net, following) if following else lane_gap(net))
        lane += 600 if up and down else 0
        for net, following in zip(down, [*down[1:], None]):
            step = max(2 * lane_half(net) + (lanes_gap(net, following) if following else lane_gap(net)),
                       1500 if plates else 0)
            lanes["down", net] = lane + step // 2
            lane += step
        base = lane + (2500 if plates else 1000)

        # straps up from the row below
        for block, item, dx, dy in below:
            cell = block_cells[block]
            for tx, ty, net, kind in item.terminals:
                if kind not in ("up", "gate"):
                    continue
                x, y0, stop = tx + dx, ty + dy, lanes["up", net]
                half = 100 if kind == "gate" else strap_half(net)
                square(cell, "via1", x, y0, 95)
                rect(cell, "m2", x - half, y0 - 145, x + half, stop + (355 if net in HEAVY else 145))
                crossing(cell, "via2", x, stop, net)
                stops.append((net, stop, x))

        # the row, and straps down from it
        for entry in row:
            block, item, dx, _ = entry
            entry[3] = dy = base - item.bbox().bottom
            cell = block_cells[block]
            cell.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(dx, dy)))
            for tx, ty, net, kind in item.terminals:
                if kind in ("up", "gate"):
                    continue
                x, y0, stop = tx + dx, ty + dy, lanes["down", net]
                if kind == "down":
                    half = strap_half(net)
                    square(cell, "via1", x, y0, 95)
                    rect(cell, "m2", x - half, stop - (355 if net in HEAVY else 145), x + half, y0 + 145)
                    crossing(cell, "via2", x, stop, net)
                else:
                    if kind == "m5":
                        rect(cell, "m5", x - 500, stop - 400, x + 500, y0 + 100)
                    else:
                        rect(cell, "tm1", x - 820, stop - 650, x + 820, y0 + 100)
                        square(cell, "topvia1", x, stop, 210)
                        square(cell, "m5", x, stop, 310)
                    square(cell, "via4", x, stop, 95)
                    square(cell, "m4", x, stop, 190)
                    square(cell, "via3", x, stop, 95)
                stops.append((net, stop, x))
        # neighbours on one well net share their n-well
        for (block, left, left_x, left_y), (_, right, right_x, right_y) in zip(row, row[1:]):
            if left.kind == right.kind == "p" and left.bulk == right.bulk:
                a, b = left.well.moved(left_x, left_y), right.well.moved(right_x, right_y)
                for name in ("nwell", "tgo"):
                    rect(block_cells[block], name, a.right - 100, max(a.bottom, b.bottom), b.left + 100, min(a.top, b.top))
        y = base + max((item.bbox().height() for _, item, _, _ in row), default=0)
        below = row
    return stops, width, y


def wire(core, stops, width, height, ports):
    """Metal3 tracks along each lane, metal4 spines joining a net's lanes, and the port labels."""
    lanes = {}
    for net, stop, x in stops:
        lanes.setdefault(net, {}).setdefault(stop, []).append(x)
    spine_x = width + 2000
    spines = {}
    spine_half = {net: 1000 if net in HEAVY else 100 for net in set(lanes) | set(ports)}
    # an inner net with lanes in more than one channel gets a short spine just past its own rightmost strap, so
    # its tracks stay short. ports and heavy nets keep their spines at the right-hand side
    local = []
    for net in sorted(lanes, key=shielded):
        if len(lanes[net]) > 1 and net not in ports and net not in HEAVY:
            x = max(x for xs in lanes[net].values() for x in xs) + 700
            low, high = min(lanes[net]) - 600, max(lanes[net]) + 600
            while any(abs(x - other) < 800 and low < other_high and other_low < high for other, other_low, other_high in local):
                x += 800
            local.append((x, low, high))
            spines[net] = x
        elif len(lanes[net]) > 1 or net in ports:
            spines[net] = spine_x + spine_half[net]
            spine_x += 2 * spine_half[net] + spine_gap(net)
    for net, by_lane in lanes.items():
        for stop, xs in by_lane.items():
            right = spines.get(net, max(xs)) + spine_half[net] + 100
            half = lane_half(net)
            rect(core, "m3", min(min(xs) - 300, right - 800), stop - half, right, stop + half)
        if net in spines:
            x = spines[net]
            rect(core, "m4", x - spine_half[net], min(by_lane) - 600, x + spine_half[net], max(by_lane) + 600)
            for stop in by_lane:
                for dx in ((-300, 300) if net in HEAVY else (0,)):
                    crossing(core, "via3", x + dx, stop, net)

    # ports: a short metal3 pin at the top of every spine, so unused ports get one as well
    top = height + 2000
    for net in ports:
        if net not in spines:
            spines[net] = spine_x + spine_half[net]
            spine_x += 2 * spine_half[net] + spine_gap(net)
        x = spines[net]
        if net in lanes:
            rect(core, "m4", x - spine_half[net], max(lanes[net]) - 145, x + spine_half[net], top + 145)
        square(core, "via3", x, top, 95)
        square(core, "m4", x, top, 190)
        rect(core, "m3", x - 250, top - 150, x + 250, top + 150)
        rect(core, "m3_pin", x - 250, top - 150, x + 250, top + 150)
        core.shapes(layer["m3_pin"]).insert(db.Text(net, db.Trans(x, top)))
        core.shapes(layer["m3_label"]).insert(db.Text(net, db.Trans(x, top)))
    return spine_x


def spread(counts):
    """Drains of each net spread evenly along a row."""
    total = sum(counts.values())
    order, used = [], dict.fromkeys(counts, 0)
    for k in range(total):
        net = max(counts, key=lambda name: ((k + 1) * counts[name] / total - used[name], counts[name]))
        used[net] += 1
        order.append(net)
    return order


def mirror_rows(name, kind, l, finger, drains, gate, rail):
    """Common-centroid pair of rows, one the other reversed, with a dummy finger at each end and two fingers a drain."""
    order = spread({net: count // 2 for net, count in drains.items()})
    odd = [net for net, count in drains.items() if count % 2]
    middle = len(order) // 2
    rows = []
    for suffix, drains_of_row in (("lower", order[:middle] + odd + order[middle:]), ("upper", order[::-1])):
        strips = [rail, rail]
        for net in drains_of_row:
            strips += [net, rail]
        strips.append(rail)
        ng = len(strips) - 1
        gates = [rail] + [gate] * (ng - 2) + [rail]
        rows.append(mos(f"{name}_{suffix}", kind, finger * ng, l, ng, strips, gates, rail))
    return rows


class Block:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports

    def net(self, local):
        return self.ports.get(local, f"{self.name}.{local}")

    def mos(self, name, kind, strips, gate, bulk, w, l, ng=1):
        source, drain = strips.split()
        return self.name, mos(f"{self.name}.{name}", kind, w, l, ng, f"{self.net(source)} {self.net(drain)}",
                              self.net(gate), self.net(bulk))

    def resistor(self, name, w, pieces, length, ends):
        return self.name, resistor(f"{self.name}.{name}", w, pieces, length, [self.net(end) for end in ends])

    def capacitor(self, name, side, top, bottom):
        return self.name, capacitor(f"{self.name}.{name}", side, self.net(top), self.net(bottom))


PORTS = ("we ce iin vpump vmid ce_gate source_gate source_gateb sink_on sink_onb source_on source_onb ce_high_on "
         "ce_high_onb ce_low_on ce_low_onb we_low_on we_low_onb pump_on t0 t1 t2 t3 t0b t1b t2b t3b vdd vss").split()

sink = Block("sink_mirror", {
    "iin": "iin", "sink": "sink", "copy": "copy", "t0": "t0", "t1": "t1", "t2": "t2", "t3": "t3", "t0b": "t0b",
    "t1b": "t1b", "t2b": "t2b", "t3b": "t3b", "sink_en": "sink_on", "sink_enb": "sink_onb", "pump_en": "pump_on",
    "vdd": "vdd", "vss": "vss"})
source = Block("source_mirror", {
    "copy": "copy", "src": "src", "hs": "source_gate", "hsb": "source_gateb", "vpump": "vpump", "vmid": "vmid",
    "vdd": "vdd", "vss": "vss"})
midrail = Block("midrail", {
    "vpump": "vpump", "we": "we", "ce": "ce", "hr": "highest", "vmid": "vmid", "vmidf": "vmid_follow",
    "vddf": "vdd_follow", "vdd": "vdd", "vss": "vss"})
bridge = Block("hbridge", {
    "we": "we", "ce": "ce", "sink": "sink", "src": "src", "ce_hs": "ce_gate", "sink_en": "sink_on",
    "sink_enb": "sink_onb", "source_en": "source_on", "source_enb": "source_onb", "ce_high": "ce_high_on",
    "ce_highb": "ce_high_onb", "ce_low": "ce_low_on", "ce_lowb": "ce_low_onb", "we_low": "we_low_on",
    "we_lowb": "we_low_onb", "vpump": "vpump", "hr": "highest", "vmid": "vmid", "vmidf": "vmid_follow",
    "vddf": "vdd_follow", "vdd": "vdd", "vss": "vss"})

# sink mirror
# input, output, copy and trim fingers share a common-centroid pair of rows in one orientation, the upper row the
# lower one reversed. the odd trim1 drain sits in the middle of the lower row, and the one-finger trim0 can't
# share a drain strip, so it sits just past the lower row's right-hand dummy
sink_lower, sink_upper = mirror_rows("sink_mirror.mirror", "n", 2, 1.5, {
    sink.net("input_tap"): 20, sink.net("output_tap"): 96, sink.net("copy_tap"): 20, sink.net("trim1_tap"): 1,
    sink.net("trim2_tap"): 2, sink.net("trim3_tap"): 4}, sink.net("mirror"), "vss")
sink_rows = [
    [("sink_mirror", sink_lower), sink.mos("xtrim0_mirror", "n", "vss trim0_tap", "mirror", "vss", 1.5, 2)],
    [("sink_mirror", sink_upper)],
]
sink_stack = [
    sink.resistor("xbias", 1, 2, 20, ["iin", "mirror"]),
    sink.mos("xin_cascode", "n", "input_tap mirror", "iin", "vss", 40, 1, 8),
    sink.mos("xcopy_cascode", "n", "copy_tap copy_top", "iin", "vss", 40, 1, 8),
    sink.mos("xcopy_gap", "n", "copy_top copy_switch", "sink_enb", "vss", 10, 0.45, 2),
    sink.mos("xcopy_pump", "n", "copy_switch copy", "pump_en", "vss", 10, 0.45, 2),
    sink.mos("xkeep_pump", "p", "vdd copy", "pump_en", "vdd", 1, 1),
    sink.mos("xkeep_sink", "p", "vdd copy", "sink_enb", "vdd", 1, 1),
    sink.mos("xsink_pass", "n", "iin cascode", "sink_en", "vss", 2, 0.45),
    sink.mos("xsink_pull", "n", "vss cascode", "sink_enb", "vss", 2, 0.45),
    sink.mos("xout_cascode", "n", "output_tap output_top", "cascode", "vss", 192, 1, 32),
    sink.mos("xout_shield", "n", "output_top sink", "vdd", "vss", 20, 0.45, 4),
    sink.mos("xtrim0_cascode", "n", "trim0_tap trim0_top", "cascode", "vss", 1, 1),
    sink.mos("xtrim0_switch", "n", "trim0_top output_top", "t0", "vss", 1, 0.45),
    sink.mos("xtrim1_cascode", "n", "trim1_tap trim1_top", "cascode", "vss", 2, 1),
    sink.mos("xtrim1_switch", "n", "trim1_top output_top", "t1", "vss", 1, 0.45),
    sink.mos("xtrim2_cascode", "n", "trim2_tap trim2_top", "cascode", "vss", 4, 1),
    sink.mos("xtrim2_switch", "n", "trim2_top output_top", "t2", "vss", 2, 0.45),
    sink.mos("xtrim3_cascode", "n", "trim3_tap trim3_top", "cascode", "vss", 8, 1, 2),
    sink.mos("xtrim3_switch", "n", "trim3_top output_top", "t3b", "vss", 4, 0.45),
]

# source mirror
# input and output fingers in a common-centroid pair of rows, as in the sink mirror
source_rows = [[("source_mirror", row)] for row in mirror_rows("source_mirror.mirror", "p", 2, 2, {
    source.net("input_tap"): 20, source.net("output_tap"): 100}, source.net("mirror"), "vpump")]
source_stack = [
    source.resistor("xbias", 1, 2, 20, ["mirror", "bias"]),
    source.mos("xin_cascode", "p", "input_tap mirror", "bias", "vpump", 60, 1, 4),
    source.mos("xoutput_on", "p", "bias cascode", "hs", "vpump", 2, 0.4),
    source.mos("xoutput_off", "p", "vpump cascode", "hsb", "vpump", 8, 0.4),
    source.mos("xout_cascode", "p", "output_tap output_top", "cascode", "vpump", 300, 1, 20),
    # the output shield and its well selectors share one n-well
    source.mos("xout_shield", "p", "output_top src", "vdd", "shield_well", 200, 0.4, 20),
    source.mos("xshield_well_top", "p", "output_top shield_well", "src", "shield_well", 1, 0.4),
    source.mos("xshield_well_src", "p", "src shield_well", "output_top", "shield_well", 1, 0.4),
    source.mos("xshield", "n", "shield bias", "bias", "vss", 20, 1, 4),
    source.mos("xstack", "n", "copy shield", "vdd", "vss", 20, 1, 4),
]

# midrail
# each divider resistor is two sections of four straight 48.125 um pieces, placed A B B A so both see the same
# gradient, and the follower resistor is sixteen 50 um pieces; LVS merges the pieces back into one resistor each
midrail_row = [
    midrail.resistor("xres_top_a", 0.5, 4, 48.125, ["hr", "top_half"]),
    midrail.resistor("xres_bottom_a", 0.5, 4, 48.125, ["vmidf", "bottom_half"]),
    midrail.resistor("xres_bottom_b", 0.5, 4, 48.125, ["bottom_half", "vss"]),
    midrail.resistor("xres_top_b", 0.5, 4, 48.125, ["top_half", "upper"]),
    midrail.resistor("xres_follow", 0.5, 16, 50, ["hr", "vddf"]),
    midrail.mos("xcopy_we", "p", "copy_we we", "vmid", "copy_we", 2, 0.4),
    midrail.mos("xkeep_we", "p", "copy_we vmid", "we", "copy_we", 1, 0.4),
    midrail.mos("xsel_we", "p", "copy_we hr", "vpump", "hr", 8, 0.4),
    midrail.mos("xsel_pump", "p", "vpump hr", "vmid", "hr", 4, 0.4),
    midrail.mos("xsel_ce", "p", "copy_ce hr", "vpump", "hr", 8, 0.4),
    midrail.mos("xkeep_ce", "p", "copy_ce vmid", "ce", "copy_ce", 1, 0.4),
    midrail.mos("xcopy_ce", "p", "copy_ce ce", "vmid", "copy_ce", 2, 0.4),
    midrail.mos("xdiode_upper", "p", "upper vmid", "vmid", "upper", 10.8, 0.4),
    midrail.mos("xdiode_lower", "p", "vmid vmidf", "vmidf", "vmid", 10.8, 0.4),
    midrail.mos("xdiode_vddf", "n", "vdd vddf", "vddf", "vss", 0.8, 0.45),
]
# each 30 pF capacitor is four 70.5 um squares in parallel (the kit allows 5625 um2 a device), in a
# common-centroid array of two rows, A B B A over B A A B, so the two halves of the divider match
midrail_caps = [[], []]
for k, which in enumerate("ABBABAAB"):
    if which == "A":
        midrail_caps[k // 4].append(midrail.capacitor(f"xcap_top_{k}", 70.5, "hr", "vmid"))
    else:
        midrail_caps[k // 4].append(midrail.capacitor(f"xcap_bottom_{k}", 70.5, "vmid", "vss"))
midrail_caps[0].append(midrail.capacitor("xcap_follow", 35, "vmidf", "vmid"))
midrail_caps[1].append(midrail.capacitor("xcap_vddf", 35, "vddf", "vdd"))


# h-bridge, one device a line: name, kind, then d g s b w l ng for mos, top bottom side for cmim,
# ends w l for rppd; rows run from the bottom, and a device takes its place in its row in table order.
# each coupling and miller capacitor sits in the row of the latch or gate that it kicks, next to it, so that its
# nets stay short; spread over the row the latch nodes carried 140 to 160 fF and the kicks no longer flipped them
BRIDGE = """
row 1: vdd domain
low_copy_we          n we               vdd            low_we           vss           2  0.45   1
low_keep_we          n vdd              we             low_we           vss           1  0.45   1
low_copy_ce          n ce               vdd            low_ce           vss           2  0.45   1
low_keep_ce          n vdd              ce             low_ce           vss           1  0.45   1
below_lo_we_p        p below_lo_we      low_we         vdd              vdd           4   0.4   1
below_lo_ce_p        p below_lo_ce      low_ce         vdd              vdd           4   0.4   1
below_lo_we_n        n below_lo_we      low_we         vss              vss         0.5     1   1
below_lo_ce_n        n below_lo_ce      low_ce         vss              vss         0.5     1   1
sink_stack           n we               gate_sink      sink             vss          20  0.45   2
sink_keep_side       n sink_keep        we             sink             vss           2  0.45   1
sink_keep_on         n sink_keep        sink_en        sink             vss         0.5  0.45   1
sink_keep_cmd        p sink_keep        sink_en        vdd              vdd           2   0.4   1
short_keep_cmd       p short_keep       short_gate     vdd              vdd           2   0.4   1
short_keep_side      n short_keep       we             short_mid        vss           2  0.45   1
short_keep_on        n short_keep       short_gate     short_mid        vss         0.5  0.45   1
short_stack          n we               gate_short     short_mid        vss          40  0.45   4
short_switch         n short_mid        short_gate     vss              vss          40  0.45   4
short_up             p short_gate       we_lowb        vdd              vdd           1    10   1
short_down           n short_gate       we_lowb        vss              vss           1     1   1
celow_switch         n celow_mid        celow_gate     vss              vss          40  0.45   4
celow_stack          n ce               gate_celow     celow_mid        vss          40  0.45   4
celow_keep_side      n celow_keep       ce             celow_mid        vss           6  0.45   1
celow_keep_on        n celow_keep       celow_gate     celow_mid        vss         0.5  0.45   1
celow_keep_cmd       p celow_keep       celow_gate     vdd              vdd           6  0.45   1
celow_up             p celow_gate       ce_lowb        vdd              vdd           1    10   1
celow_hold_cmd       p celow_hold       ce_lowb        vdd              vdd           4   0.4   1
celow_hold           p celow_gate       celow_held     celow_hold       vdd           4   0.4   1
celow_held_p         p celow_held       celow_gate     vdd              vdd           1   0.4   1
celow_held_n         n celow_held       celow_gate     vss              vss         0.5     1   1
celow_down           n celow_gate       ce_lowb        vss              vss           4  0.45   1
edge_nor_n1          n edge_on          ce_highb       vss              vss           1  0.45   1
edge_nor_n2          n edge_on          edge_delayed   vss              vss           1  0.45   1
edge_inv_n           n edge_off         edge_on        vss              vss           1  0.45   1
edge_nor_p1          p edge_nor_link    ce_highb       vdd              vdd           2   0.4   1
edge_nor_p2          p edge_on          edge_delayed   edge_nor_link    vdd           2   0.4   1
edge_inv_p           p edge_off         edge_on        vdd              vdd           2   0.4   1
source_keep_shield   n source_keep      vddf           source_keep_link vss           2  0.45   1
miller_low           c ce               celow_gate     12
miller_short         c we               short_gate     12
low_ballast_we       c low_we           vss            8
low_ballast_ce       c low_ce           vss            8
low_bias_we          p low_bias_we      low_bias_we    vdd              vdd          20     1   2
low_sink_we          p vss              below_lo_we    low_bias_we      vdd         0.5    10   1
low_clamp_we         p low_we           low_bias_we    vdd              vdd         0.5     1   1
low_bias_ce          p low_bias_ce      low_bias_ce    vdd              vdd          20     1   2
low_sink_ce          p vss              below_lo_ce    low_bias_ce      vdd         0.5    10   1
low_clamp_ce         p low_ce           low_bias_ce    vdd              vdd         0.5     1   1

row 2: high domain
sink_push_on_p       p sink_push_on     sink_enb       vmid             vmid          2   0.4   1
sink_push_on_n       n sink_push_on     sink_enb       vss              vss           1  0.45   1
sink_kick_on         c sink_push_on     sink_on        18
sink_on_p            p sink_on          sink_off       hr               hr          0.5    10   1
sink_on_n            n sink_on          sink_off       vmid             vss         0.5     6   1
sink_off_n           n sink_off         sink_on        vmid             vss         0.5    10   1
sink_off_p           p sink_off         sink_on        hr               hr          0.5     6   1
sink_kick_off        c sink_push_off    sink_off       18
sink_cmd_n           n sink_cmd         sink_on        vmid             vss           2  0.45   1
sink_cmd_p           p sink_cmd         sink_on        hr               hr          0.5     2   1
sink_push_off_n      n sink_push_off    sink_en        vss              vss           1  0.45   1
sink_push_off_p      p sink_push_off    sink_en        vmid             vmid          2   0.4   1
short_push_on_p      p short_push_on    we_lowb        vdd              vdd           2   0.4   1
short_push_on_n      n short_push_on    we_lowb        vss              vss           1  0.45   1
short_kick_on        c short_push_on    short_on       18
short_on_p           p short_on         short_off      hr               hr          0.5    10   1
short_on_n           n short_on         short_off      vmid             vss         0.5     6   1
short_off_n          n short_off        short_on       vmid             vss         0.5    10   1
short_off_p          p short_off        short_on       hr               hr          0.5     6   1
short_kick_off       c short_push_off   short_off      18
short_cmd_n          n short_cmd        short_on       vmid             vss           2  0.45   1
short_cmd_p          p short_cmd        short_on       hr               hr          0.5     2   1
short_push_off_n     n short_push_off   we_low         vss              vss           1  0.45   1
short_push_off_p     p short_push_off   we_low         vdd              vdd           2   0.4   1
celow_push_p         p celow_push       ce_lowb        vdd              vdd           2   0.4   1
celow_push_n         n celow_push       ce_lowb        vss              vss           1  0.45   1
celow_kick           c celow_push       celow_on       13
celow_on_p           p celow_on         celow_off      hr               hr          0.5     4   1
celow_on_n           n celow_on         celow_off      vmid             vss         0.5     4   1
celow_clear          n celow_on         below_hi_ce    vmid             vss           4  0.45   1
celow_off_n          n celow_off        celow_on       vmid             vss           1  0.45   1
celow_off_p          p celow_off        celow_on       hr               hr          0.5     4   1
high_copy_we         p we               vmid           high_we          high_we       2   0.4   1
high_keep_we         p vmid             we             high_we          high_we       1   0.4   1
high_copy_ce         p ce               vmid           high_ce          high_ce       2   0.4   1
high_keep_ce         p vmid             ce             high_ce          high_ce       1   0.4   1
below_hi_we_p        p below_hi_we      high_we        hr               hr          0.5     6   1
below_hi_ce_p        p below_hi_ce      high_ce        hr               hr          0.5     6   1
below_hi_we_n        n below_hi_we      high_we        vmid             vss           2  0.45   1
below_hi_ce_n        n below_hi_ce      high_ce        vmid             vss           2  0.45   1
below_ballast_ce     c below_hi_ce      hr             6
cehigh_keep_cmd      n cehigh_keep      ce_hs          vmid             vss           1     2   1
sink_rest_cmd        n vdd              sink_cmd       gate_sink        vss         0.5     2   1
sink_rest_side       n vdd              below_hi_we    gate_sink        vss         0.5     2   1
short_rest_cmd       n vdd              short_cmd      gate_short       vss         0.5     2   1
short_rest_side      n vdd              below_hi_we    gate_short       vss         0.5     2   1
celow_rest_cmd       n vdd              celow_off      gate_celow       vss           2  0.45   1
celow_rest_side      n vdd              below_hi_ce    gate_celow       vss           2  0.45   1
sink_rest_pump       p gate_sink        high_we        vdd              gate_sink     2   0.4   1
celow_rest_pump      p gate_celow       high_ce        vdd              gate_celow    2   0.4   1
sink_follow_cmd      p sink_link        sink_cmd       vddf             vddf          4   0.4   1
sink_follow_side     p gate_sink        below_hi_we    sink_link        vddf          4   0.4   1
short_rest_pump      p gate_short       high_we        vdd              gate_short    2   0.4   1
short_follow_cmd     p short_link       short_cmd      vddf             vddf          4   0.4   1
short_follow_side    p gate_short       below_hi_we    short_link       vddf          4   0.4   1
celow_follow_side    p celow_link       below_hi_ce    vddf             vddf          2   0.4   1
celow_follow_cmd     p gate_celow       celow_off      celow_link       vddf          2   0.4   1
source_rest_cmd      p gate_source      source_en      vmid             vmid        0.5    10   1
source_rest_side     p gate_source      below_lo_we    vmid             vmid          2   0.4   1
source_follow_cmd    p source_link      source_enb     vmidf            vmid          4   0.4   1
source_follow_side   p gate_source      low_we         source_link      vmid          4   0.4   1
cehigh_rest_cmd      p gate_cehigh      edge_on        vmid             vmid          2   0.4   1
cehigh_rest_side     p gate_cehigh      below_lo_ce    vmid             vmid          2   0.4   1
cehigh_follow_cmd    p cehigh_link      edge_off       vmidf            vmid        0.5     3   1
cehigh_follow_side   p gate_cehigh      low_ce         cehigh_link      vmid        0.5     3   1
cehigh_link_rest     p cehigh_link      edge_on        vmid             vmid        0.5   0.4   1

row 3: stacked pmos, each in its own n-well with its well selectors
source_stack         p we               gate_source    src              well_source  50   0.4   4
source_well_src      p well_source      we             src              well_source   1   0.4   1
source_well_we       p well_source      src            we               well_source   1   0.4   1
source_keep_side     p src              we             source_keep      src           2   0.4   1
source_keep_cmd      p source_keep_link source_en      vmid             source_keep_link  2  0.4  1
cehigh_switch        p cehigh_mid       ce_hs          vpump            vpump       100   0.4  10
cehigh_stack         p ce               gate_cehigh    cehigh_mid       well_cehigh  90   0.4   9
cehigh_well_mid      p well_cehigh      ce             cehigh_mid       well_cehigh   1   0.4   1
cehigh_well_ce       p well_cehigh      cehigh_mid     ce               well_cehigh   1   0.4   1
cehigh_keep_side     p cehigh_mid       ce             cehigh_keep      cehigh_mid    2   0.4   1
cehigh_keep_on       p cehigh_mid       ce_hs          cehigh_keep      cehigh_mid  0.5   0.4   1

row 4: capacitors and the edge delay
miller_high          c ce               ce_hs          12
edge_cap             c edge_delayed     vss            26
edge_res             r ce_high          edge_delayed   0.5 1000
"""


def bridge_rows():
    rows = []
    for line in BRIDGE.strip().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "row":
            rows.append([])
            continue
        name, kind, first, second = fields[:4]
        if kind == "c":
            rows[-1].append(bridge.capacitor(name, float(fields[4]), first, second))
        elif kind == "r":
            # 1000 um as twenty straight 50 um pieces in series, which LVS merges back into one
            rows[-1].append(bridge.resistor(name, float(fields[4]), 20, float(fields[5]) / 20, [first, second]))
        else:
            source, bulk, w, l, ng = fields[4], fields[5], float(fields[6]), float(fields[7]), int(fields[8])
            rows[-1].append(bridge.mos(name, kind, f"{source} {first}", second, bulk, w, l, ng))
    return rows


rows = {
    "sink_mirror": sink_rows + [sink_stack],
    "source_mirror": source_rows + [source_stack],
    "midrail": [midrail_row] + midrail_caps,
    "hbridge": bridge_rows(),
}

# assemble
core = layout.create_cell("core")
block_cells = {}
for name in ("sink_mirror", "source_mirror", "midrail", "hbridge"):
    block_cells[name] = layout.create_cell(name)
    core.insert(db.CellInstArray(block_cells[name].cell_index(), db.Trans()))
stops, width, height = stack_rows([row for block_rows in rows.values() for row in block_rows], block_cells)
wire(core, stops, width, height, PORTS)
os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
box = core.dbbox()
print(f"core {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")
