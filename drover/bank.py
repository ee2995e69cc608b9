# Switch bank placer and router
from dataclasses import dataclass

import klayout.db as db

from drover import devices, leafcells, switchbank

DBU = 0.001
GRID = 5

# Spacing by layer, and for shapes wider than WIDE_FROM um
SPACE = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
WIDE_SPACE = {"met1": 0.28, "met2": 0.28, "met3": 0.4, "met4": 0.4, "met5": 1.6}
WIDE_FROM = 3.0
METALS = ("met1", "met2", "met3", "met4")

# Slice geometry (um, from the slice's bottom edge)
ROW = leafcells.ROW_HEIGHT
SLICE_HEIGHT = round(2 * ROW, 3)
SLICE_GAP = 1.0
BAND = 5.74                     # every switch's node strap starts STRAP_LOW above this
STRAP_LOW = 0.035
TRACK = 0.26
TRACK_PITCH = leafcells.PITCH
TRACKS = 11

# A small switch cell lands its gate strips only right beside its straps, so the lower row's top track runs
# 0.14 um under the straps and the upper row's lowest track 0.14 um over them, each reaching past its own row's
# pin strips on a met1 patch (PAD_REACH)
LOW_TRACK = 5.505
HIGH_TRACK = 7.065
RAIL = leafcells.ROW_RAIL
LINE = 0.34                     # met3 lines and verticals
LINE_PITCH = 0.68
PAD_REACH = 0.2
STRAP_CLEAR = 0.27              # a track's centre from a switch strap
SOURCE_INSET = 0.15             # source met3 pad inside the cell edge
VIA2_PITCH = 0.6
VIA2_HALF = 0.1
VIA2_MET3_ENCLOSURE = 0.065
STATE_ORDER = ("IN", "CM", "RP", "RN")


class BankError(ValueError):
    pass


def um(value):
    return int(round(value / DBU))


def on_grid(value):
    return round(round(value / (GRID * DBU)) * GRID * DBU, 3)


def dbox(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def centred(x, y, width, height):
    return dbox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


class Occupancy:
    """Metal boxes by layer and net in a bucket grid, to refuse a shape that comes too near another net."""

    BUCKET = 4000

    def __init__(self):
        self.buckets = {}

    def _keys(self, layer, box):
        size = self.BUCKET
        for i in range(box.left // size, box.right // size + 1):
            for j in range(box.bottom // size, box.top // size + 1):
                yield (layer, i, j)

    def add(self, layer, box, net):
        for key in self._keys(layer, box):
            self.buckets.setdefault(key, []).append((box, net))

    def clash(self, layer, box, net):
        """The net of a shape of another net within spacing of box, or None."""
        wide = min(box.width(), box.height()) > um(WIDE_FROM)
        space = um(WIDE_SPACE[layer] if wide else SPACE[layer])
        grown = box.enlarged(um(WIDE_SPACE[layer]), um(WIDE_SPACE[layer]))
        seen = set()
        for key in self._keys(layer, grown):
            for other, other_net in self.buckets.get(key, ()):
                if other_net == net or id(other) in seen:
                    continue
                seen.add(id(other))
                gap = space
                if min(other.width(), other.height()) > um(WIDE_FROM):
                    gap = um(WIDE_SPACE[layer])
                dx = max(other.left - box.right, box.left - other.right)
                dy = max(other.bottom - box.top, box.bottom - other.top)
                if dx < gap and dy < gap:
                    return other_net
        return None


class Canvas:
    """Shapes of the bank by layer key, with the occupancy of its metal and the leaf cells it places."""

    def __init__(self, layout, layers):
        self.layout = layout
        self.layers = layers
        self.regions = {}
        self.occupancy = Occupancy()
        self.instances = []
        self.leaf_metal = {}
        self.nets = {}
        self.placed = []

    def draw(self, key, box, net):
        self.regions.setdefault(key, db.Region()).insert(box)
        if key in METALS:
            self.occupancy.add(key, box, net)
        if net is not None:
            self.nets.setdefault(net, []).append((key, box))

    def draw_all(self, shapes):
        for key, box, net in shapes:
            self.draw(key, box, net)

    def clash(self, shapes):
        for key, box, net in shapes:
            if key in METALS:
                found = self.occupancy.clash(key, box, net)
                if found is not None:
                    return (key, box, found)
        return None

    def place(self, leaf, trans, owner):
        """Place a leaf cell; trans is a db.Trans in dbu. Its metal enters the occupancy under the nets of its pins."""
        self.instances.append((leaf.cell, trans))
        self.placed.append((leaf, trans))
        for key, box, net in self.metal_of(leaf, owner):
            box = box.transformed(trans)
            self.occupancy.add(key, box, net)
            if not net.startswith("~"):
                self.nets.setdefault(net, []).append((key, box))

    def metal_of(self, leaf, owner):
        """Met1 and met2 boxes of a leaf, each under the net of the pin it overlaps or else under the owner."""
        name = leaf.cell.name
        if name not in self.leaf_metal:
            found = []
            for key in ("met1", "met2"):
                region = db.Region(leaf.cell.begin_shapes_rec(self.layout.layer(*self.layers[key]))).merged()
                for polygon in region.each():
                    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                        found.append((key, piece.bbox()))
            self.leaf_metal[name] = found
        pins = []
        for net, shapes in leaf.pins.items():
            for key, pin in shapes:
                pins.append((key, dbox(pin.left, pin.bottom, pin.right, pin.top), net))
        placed = []
        for key, box in self.leaf_metal[name]:
            net = next((pin_net for pin_key, pin, pin_net in pins if pin_key == key and pin.overlaps(box)), None)
            placed.append((key, box, net if net is not None else f"~{owner}"))
        return placed


# Via stacks: cut, lower pad and upper pad, with the longer enclosure along x unless along is "y"
def via1(x, y, net, along="y"):
    lower = centred(x, y, 0.26, 0.32) if along == "y" else centred(x, y, 0.32, 0.26)
    upper = centred(x, y, 0.32, 0.26) if along == "y" else centred(x, y, 0.26, 0.32)
    return [("via1", centred(x, y, 0.15, 0.15), None), ("met1", lower, net), ("met2", upper, net)]


def via2(x, y, net, met3=True):
    shapes = [("via2", centred(x, y, 0.2, 0.2), None), ("met2", centred(x, y, 0.37, 0.28), net)]
    if met3:
        shapes.append(("met3", centred(x, y, 0.34, 0.34), net))
    return shapes


def via3(x, y, net, met3=True):
    shapes = [("via3", centred(x, y, 0.2, 0.2), None), ("met4", centred(x, y, 0.34, 0.34), net)]
    if met3:
        shapes.append(("met3", centred(x, y, 0.38, 0.32), net))
    return shapes


def source_via_xs(left, width):
    """Centres of the via2 row along a source pad from left + SOURCE_INSET to left + width - SOURCE_INSET, each
    enclosed by the pad's met3."""
    span = width - 2 * SOURCE_INSET - 0.3 - VIA2_HALF - VIA2_MET3_ENCLOSURE
    count = max(1, int(span / VIA2_PITCH + 1e-9) + 1)
    return [round(left + SOURCE_INSET + 0.3 + k * VIA2_PITCH, 3) for k in range(count)]


@dataclass
class Terminal:
    net: str
    row: str
    x: float
    low: float
    high: float
    kind: str                   # "pin": via1 onto a met1 strip; "line": via2 onto a met3 line
    ends: tuple = ()            # a pin strip's bottom and top, which a landing past them stretches


@dataclass
class Mirror:
    """Maps an x of the P half's drawing to the cell: itself for P, mirrored about the axis for N."""
    side: str
    axis: float

    def x(self, value):
        return value if self.side == "P" else round(2 * self.axis - value, 3)

    def span(self, low, high):
        a, b = self.x(low), self.x(high)
        return min(a, b), max(a, b)

    def trans(self, left, bottom, width, flip=False):
        """Trans of a leaf whose drawn box starts at left (P coordinates); flip mirrors it about its bottom edge,
        which then lies at bottom as its top."""
        # Rotation in quarter turns after an optional mirror about the x axis
        if self.side == "P":
            return db.Trans(0, flip, um(left), um(bottom))
        return db.Trans(2, not flip, um(self.x(left)), um(bottom))


def leaf_pins(leaf, trans):
    """Pins of a placed leaf in um, by net."""
    found = {}
    for net, shapes in leaf.pins.items():
        for key, pin in shapes:
            box = dbox(pin.left, pin.bottom, pin.right, pin.top).transformed(trans)
            found.setdefault(net, []).append((key, box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
    return found


class Router:
    """Tracks of one slice: met2 lines in two rows, met3 verticals between them, landings on pins and lines."""

    def __init__(self, canvas, name, base, x_limits):
        self.canvas = canvas
        self.name = name
        self.base = base
        self.x_limits = x_limits
        self.terminals = []
        self.rows = {"A": [round(base + LOW_TRACK - k * TRACK_PITCH, 3) for k in range(TRACKS)],
                     "B": [round(base + HIGH_TRACK + k * TRACK_PITCH, 3) for k in range(TRACKS)]}
        self.result = {}

    def add(self, terminal):
        self.terminals.append(terminal)

    def route(self):
        nets = {}
        for terminal in self.terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        lines = {net for net, found in nets.items() if any(t.kind == "line" for t in found)}

        # Choose the vertical of every net that has pins in both rows and no line of its own
        verticals = {}
        for net in sorted(nets, key=lambda n: min(t.x for t in nets[n])):
            found = nets[net]
            rows = {t.row for t in found}
            if len(rows) < 2 or net in lines:
                continue
            verticals[net] = self.vertical(net, found)

        # Order: fewest feasible tracks first, then the longest
        jobs = []
        for net, found in nets.items():
            for row in sorted({t.row for t in found}):
                here = [t for t in found if t.row == row]
                xs = [t.x for t in here] + ([verticals[net]] if net in verticals else [])
                if len(xs) < 2 and net not in verticals:
                    raise BankError(f"{self.name}: net {net} has a single terminal in row {row}")
                feasible = [y for y in self.rows[row] if all(t.low - 1e-6 <= y <= t.high + 1e-6 for t in here)]
                if not feasible:
                    raise BankError(f"{self.name}: no track of row {row} reaches every pin of {net}")
                jobs.append((len(feasible), -(max(xs) - min(xs)), net, row, here, xs, feasible))
        jobs.sort(key=lambda job: job[:3])
        for _, _, net, row, here, xs, feasible in jobs:
            for y in feasible:
                shapes = self.track(net, here, xs, y, verticals.get(net))
                if self.canvas.clash(shapes) is None:
                    self.canvas.draw_all(shapes)
                    self.result[(net, row)] = y
                    break
            else:
                clash = self.canvas.clash(self.track(net, here, xs, feasible[0], verticals.get(net)))
                raise BankError(f"{self.name}: no free track in row {row} for {net} (first try meets {clash[2]} on "
                                f"{clash[0]} at {clash[1]})")

        # Draw the verticals between the two tracks of each net
        for net, x in verticals.items():
            low, high = sorted((self.result[(net, "A")], self.result[(net, "B")]))
            shapes = [("met3", dbox(x - LINE / 2, low - LINE / 2, x + LINE / 2, high + LINE / 2), net)]
            clash = self.canvas.clash(shapes)
            if clash is not None:
                raise BankError(f"{self.name}: vertical of {net} at x {x} meets {clash[2]}")
            self.canvas.draw_all(shapes)
        return self.result

    def vertical(self, net, found):
        """An x for the met3 vertical of a net, kept free of other met3 along the whole slice height until the
        tracks fix its ends."""
        low_a = min(t.x for t in found if t.row == "A")
        high_a = max(t.x for t in found if t.row == "A")
        low_b = min(t.x for t in found if t.row == "B")
        high_b = max(t.x for t in found if t.row == "B")
        start, end = max(low_a, low_b), min(high_a, high_b)
        if start > end:
            start, end = min(high_a, high_b), max(low_a, low_b)
        middle = (start + end) / 2
        candidates = sorted({on_grid(start + k * TRACK_PITCH / 2) for k in range(int((end - start) / 0.23) + 1)}
                            | {on_grid(t.x) for t in found}, key=lambda x: abs(x - middle))
        extra = [on_grid(middle + sign * k * TRACK_PITCH / 2) for k in range(1, 40) for sign in (1, -1)]
        for x in candidates + extra:
            if not self.x_limits[0] + 0.5 <= x <= self.x_limits[1] - 0.5:
                continue
            probe = [("met3", dbox(x - LINE / 2, self.base + 0.5, x + LINE / 2, self.base + SLICE_HEIGHT - 0.5),
                      net)]
            if self.canvas.clash(probe) is None:
                self.canvas.occupancy.add(*probe[0])
                return x
        raise BankError(f"{self.name}: no room for the vertical of {net}")

    def track(self, net, terminals, xs, y, vertical):
        left, right = min(xs) - 0.16, max(xs) + 0.16
        shapes = [("met2", dbox(left, y - TRACK / 2, right, y + TRACK / 2), net)]
        for terminal in terminals:
            if terminal.kind == "pin":
                shapes += via1(terminal.x, y, net)
                bottom, top = terminal.ends
                half = leafcells.PIN_WIDTH / 2
                if y > top:
                    shapes.append(("met1", dbox(terminal.x - half, top - 0.01, terminal.x + half, y), net))
                elif y < bottom:
                    shapes.append(("met1", dbox(terminal.x - half, y, terminal.x + half, bottom + 0.01), net))
            else:
                shapes += via2(terminal.x, y, net, met3=False)
        if vertical is not None:
            shapes += via2(vertical, y, net)
        return shapes


def band_of(leaf):
    """Bottom and top of the met2 straps in the cell."""
    straps = [pin for shapes in leaf.pins.values() for key, pin in shapes if key == "met2"]
    return min(pin.bottom for pin in straps), max(pin.top for pin in straps)


def fill_rails(canvas, mirror, switch, left, leaf, base):
    """Join a switch's rails to the slice's VSS rail below and VREFP rail above, in strips narrow enough to keep
    the kit's wide-metal spacing out of play."""
    bottom = round(base + BAND + STRAP_LOW - band_of(leaf)[0], 3)
    fills = []
    if switchbank.has_nmos(switch.kind):
        fills.append((base, bottom + RAIL, "VSS"))
    if switchbank.has_pmos(switch.kind):
        fills.append((bottom + leaf.height - RAIL, base + SLICE_HEIGHT, switchbank.SWITCH_WELL))
    for low, high, net in fills:
        width = leaf.width if high - low < WIDE_FROM - 0.1 else min(leaf.width - 0.4, 2.0)
        x1, x2 = mirror.span(left + leaf.width - (leaf.width - width) / 2 - width,
                             left + leaf.width - (leaf.width - width) / 2)
        canvas.draw("met1", dbox(x1, low, x2, high), net)


def switch_terminals(placed_pins, switch):
    """The gate landings of a placed switch: the NMOS gate under its straps, the PMOS gate over them."""
    found = []
    straps = [box for shapes in placed_pins.values() for key, *box in shapes if key == "met2"]
    band_low = min(box[1] for box in straps)
    band_high = max(box[3] for box in straps)
    if switchbank.has_nmos(switch.kind):
        key, x1, y1, x2, y2 = placed_pins[switch.on][0]
        found.append(Terminal(switch.on, "A", round((x1 + x2) / 2, 3), y1 - PAD_REACH, band_low - STRAP_CLEAR,
                              "pin", (y1, y2)))
    if switchbank.has_pmos(switch.kind):
        key, x1, y1, x2, y2 = placed_pins[switch.on_bar][0]
        found.append(Terminal(switch.on_bar, "B", round((x1 + x2) / 2, 3), band_high + STRAP_CLEAR, y2 + PAD_REACH,
                              "pin", (y1, y2)))
    return found


def gate_terminals(placed_pins, gate, row):
    found = []
    for net in list(gate.inputs) + [gate.output]:
        key, x1, y1, x2, y2 = placed_pins[net][0]
        found.append(Terminal(net, row, round((x1 + x2) / 2, 3), y1 - PAD_REACH, y2 + PAD_REACH, "pin", (y1, y2)))
    return found


def plate_rows(plate):
    """Gates of a plate for the lower row (second drivers, first feedback inverters, the first drivers' buffers,
    decoding) and the upper row (first drivers, second feedback inverters, enables)."""
    by_part = {gate.name[len(plate.name) + 1:]: gate for gate in plate.gates}
    states = [state.lower() for state in STATE_ORDER if f"g_{state.lower()}" in by_part]
    row_a = [by_part[f"{part}_{state}"] for part in ("g", "f1", "d", "c", "b", "a") for state in states
             if f"{part}_{state}" in by_part]
    row_a += [by_part[part] for part in ("wc", "wn", "wp", "db", "ub") if part in by_part]
    row_b = [by_part[f"{part}_{state}"] for part in ("d1", "fb", "en") for state in states if f"{part}_{state}" in by_part]
    used = {id(gate) for gate in row_a + row_b}
    missing = [gate.name for gate in plate.gates if id(gate) not in used]
    if missing:
        raise BankError(f"plate {plate.name}: gates {', '.join(missing)} have no place in a row")
    return row_a, row_b


class Leaves:
    """Leaf cells of the bank, drawn once into the output layout."""

    def __init__(self, layout, kit):
        self.layout = layout
        self.layers = devices.read_layers(kit)

    def gate(self, gate):
        return leafcells.gate_cell(self.layout, self.layers, gate)

    def switch(self, switch):
        return leafcells.switch_cell(self.layout, self.layers, switch)


@dataclass
class Frame:
    """Where the array leaves room for the bank, from the tiler; x in the P half's drawing, y in the cell."""
    axis: float
    trunks: dict                # net of the P half: x of its trunk
    bank_top: float
    switch_left: float
    guard_left: float           # inner edge of the guard ring's left side


class BankDrawer:
    """Slices of both halves below the array, the channel of shared controls at the axis, the bus zone below."""

    BUSES = (("VDDD", 1.5), ("VCM", 2.0), ("VREFP", 2.0), ("VREFN", 2.0), ("VIN", 2.0), ("SAMPLE_TOP", 0.6))
    BUS_SPACE = 0.6
    OUTER = ("VCM", "VREFP", "VDDD", "SAMPLE_TOP")

    def __init__(self, array, bank, leaves):
        self.array = array
        self.bank = bank
        self.leaves = leaves
        self.plates = {side: [plate for plate in bank.plates if plate.side == side] for side in ("P", "N")}
        if len(self.plates["P"]) != len(self.plates["N"]):
            raise BankError("the halves hold different numbers of plates")
        self.sample_gates = {side: [gate for gate in bank.sample_gates if gate.name[0] == side] for side in ("P", "N")}

        # Column widths of the switches, and the gate block
        self.columns = {}
        for plate in bank.plates:
            for switch in plate.switches:
                state = switch.name.rsplit("_", 1)[1].upper()
                leaf = leaves.switch(switch)
                self.columns[state] = max(self.columns.get(state, 0.0), leaf.width)
        self.column_gap = leafcells.PITCH
        self.block = 0.0
        for plate in bank.plates:
            row_a, row_b = plate_rows(plate)
            extra = self.sample_gates[plate.side] if plate.bit is None else []
            self.block = max(self.block, sum(leaves.gate(gate).width for gate in row_a + extra),
                             sum(leaves.gate(gate).width for gate in row_b))
        self.slice_count = len(self.plates["P"])

    @property
    def switch_width(self):
        return round(sum(self.columns.get(state, 0.0) + self.column_gap for state in STATE_ORDER
                         if state in self.columns), 3)

    def slice_bases(self, top):
        """Bottom edges of the slices, the first (bit 8's) under top."""
        return [round(top - (index + 1) * SLICE_HEIGHT - index * SLICE_GAP, 3) for index in range(self.slice_count)]

    def slices_height(self):
        return round(self.slice_count * SLICE_HEIGHT + (self.slice_count - 1) * SLICE_GAP, 3)

    def zone_height(self):
        return round(1.5 + sum(width + self.BUS_SPACE for _, width in self.BUSES), 3)

    def height(self):
        """From the top of the first slice to the bottom of the bus zone."""
        return round(self.slices_height() + self.zone_height(), 3)

    def channel_nets(self):
        bits = self.array.weighted_bits
        nets = [f"UP[{bit}]" for bit in range(bits - 1, -1, -1)] + [f"DN[{bit}]" for bit in range(bits - 1, -1, -1)]
        return nets + ["SAMPLE", "P_SB", "N_SB", "VDDD", "VSS"]

    def channel_width(self):
        return round(len(self.channel_nets()) * LINE_PITCH, 3)

    def needed_width(self):
        """From the switch group's left edge to the axis."""
        return round(self.switch_width + leafcells.SWITCH_GAP + self.block + 2.0 + self.channel_width() / 2, 3)

    # Drawing
    def draw(self, canvas, frame):
        self.canvas = canvas
        self.frame = frame
        axis = frame.axis
        self.bases = self.slice_bases(frame.bank_top)
        self.bottom = self.bases[-1]
        nets = self.channel_nets()
        first = axis - (len(nets) - 1) * LINE_PITCH / 2
        self.lines = {net: on_grid(first + index * LINE_PITCH) for index, net in enumerate(nets)}
        self.zone()
        self.line_spans = {}

        # Each node line runs straight from its trunk, so the trunks must step outward slice by slice
        xs = [frame.trunks[plate.node] for plate in self.plates["P"]] + [frame.trunks["BPT"]]
        if any(inner <= outer for inner, outer in zip(xs, xs[1:])):
            raise BankError("the trunks do not step outward from the first slice to the last")
        for side in ("P", "N"):
            mirror = Mirror(side, axis)
            for index, plate in enumerate(self.plates[side]):
                self.draw_slice(mirror, plate, self.bases[index])
        self.draw_lines()
        self.source_buses()
        self.termination()

    def zone(self):
        """Met3 buses across the cell under the slices, and where each one lies."""
        y = self.bottom - 1.5
        self.buses = {}
        for net, width in self.BUSES:
            self.buses[net] = (round(y - width, 3), round(y, 3))
            y = round(y - width - self.BUS_SPACE, 3)
        self.zone_bottom = y

    def draw_slice(self, mirror, plate, base):
        canvas, frame = self.canvas, self.frame
        name = f"slice {plate.name}"
        gate_left = round(frame.switch_left + self.switch_width - self.column_gap + leafcells.SWITCH_GAP, 3)
        router = Router(canvas, name, base, mirror.span(gate_left, frame.axis - self.channel_width() / 2 - 0.5))
        node_y = (round(base + BAND + STRAP_LOW, 3), round(base + BAND + STRAP_LOW + leafcells.STRAP, 3))

        # Switches, band-aligned in their columns, with their rails filled to the slice's rails
        left = frame.switch_left
        right_end = left
        by_state = {switch.name.rsplit("_", 1)[1].upper(): switch for switch in plate.switches}
        for state in STATE_ORDER:
            if state not in self.columns:
                continue
            switch = by_state.get(state)
            if switch is not None:
                leaf = self.leaves.switch(switch)
                strap_low, _ = band_of(leaf)
                bottom = round(node_y[0] - strap_low, 3)
                trans = mirror.trans(left, bottom, leaf.width)
                canvas.place(leaf, trans, f"{plate.name}_{state}")
                pins = leaf_pins(leaf, trans)
                for terminal in switch_terminals(pins, switch):
                    router.add(terminal)
                fill_rails(canvas, mirror, switch, left, leaf, base)
                self.source_stack(mirror, left, leaf.width, pins[switch.source], switch.source, state)
                right_end = left + leaf.width
            left = round(left + self.columns[state] + self.column_gap, 3)
        group_right = round(left - self.column_gap, 3)

        # Node line from the trunk over every node strap
        trunk = frame.trunks[plate.node.replace("BN", "BP")]
        x1, x2 = mirror.span(trunk - 0.185, right_end - 0.07)
        canvas.draw("met2", dbox(x1, node_y[0], x2, node_y[1]), plate.node)

        # Rails: VSS under everything, VREFP over the switches, VDDD and the upper VSS over the gates
        guard = frame.guard_left - 0.3
        x1, x2 = mirror.span(guard, frame.axis)
        canvas.draw("met1", dbox(x1, base, x2, base + RAIL), "VSS")
        x1, x2 = mirror.span(frame.switch_left, group_right)
        canvas.draw("met1", dbox(x1, base + SLICE_HEIGHT - RAIL, x2, base + SLICE_HEIGHT), switchbank.SWITCH_WELL)
        x1, x2 = mirror.span(gate_left, frame.axis)
        canvas.draw("met1", dbox(x1, base + ROW - RAIL, x2, base + ROW + RAIL), "VDDD")
        canvas.draw("met1", dbox(x1, base + SLICE_HEIGHT - RAIL, x2, base + SLICE_HEIGHT), "VSS")

        # Tie the VREFP rail up to its bus
        column = self.column_span("RP")
        x = mirror.x((column[0] + column[1]) / 2)
        y = base + SLICE_HEIGHT - RAIL / 2
        canvas.draw_all(via1(x, y, "VREFP", along="x") + via2(x, y, "VREFP") + via3(x, y, "VREFP")
                        + [("met3", centred(x, y, 0.6, 0.42), "VREFP")])

        # Gates in two rows, the lower one upright and the upper one mirrored onto it
        row_a, row_b = plate_rows(plate)
        if plate.bit is None:
            row_a = row_a + self.sample_gates[plate.side]
        for row, gates in (("A", row_a), ("B", row_b)):
            x = gate_left
            for gate in gates:
                leaf = self.leaves.gate(gate)
                trans = mirror.trans(x, base if row == "A" else base + SLICE_HEIGHT, leaf.width, flip=row == "B")
                canvas.place(leaf, trans, gate.name)
                for terminal in gate_terminals(leaf_pins(leaf, trans), gate, row):
                    router.add(terminal)
                x = round(x + leaf.width, 3)

        # Lines of the channel that this slice uses
        used = {}
        for terminal in router.terminals:
            if terminal.net in self.lines:
                used.setdefault(terminal.net, set()).add(terminal.row)
        for net, rows in used.items():
            for row in rows:
                router.add(Terminal(net, row, self.lines[net], -1e9, 1e9, "line"))
            low, high = self.line_spans.get(net, (1e9, -1e9))
            self.line_spans[net] = (min(low, base + 0.5), max(high, base + SLICE_HEIGHT - 0.5))
        router.route()

        # Supply lines of the channel onto the rails
        for net, ys in (("VSS", (base + RAIL / 2, base + SLICE_HEIGHT - RAIL / 2)), ("VDDD", (base + ROW,))):
            x = self.lines[net]
            for y in ys:
                canvas.draw_all(via1(x, y, net, along="x") + via2(x, y, net))
            low, high = self.line_spans.get(net, (1e9, -1e9))
            self.line_spans[net] = (min(low, base), max(high, base + SLICE_HEIGHT))

    def column_span(self, state):
        left = self.frame.switch_left
        for name in STATE_ORDER:
            if name not in self.columns:
                continue
            if name == state:
                narrow = min(self.leaves.switch(switch).width for plate in self.bank.plates
                             for switch in plate.switches if switch.name.rsplit("_", 1)[1].upper() == state)
                return round(left + 0.3, 3), round(left + narrow - 0.3, 3)
            left = round(left + self.columns[name] + self.column_gap, 3)
        raise BankError(f"no switch column {state}")

    def source_stack(self, mirror, left, width, pins, net, state):
        """Via2 onto the source strap, a met3 pad over it and via3 up to the column's met4 bus."""
        key, _, y1, _, y2 = next(pin for pin in pins if pin[0] == "met2")
        y = round((y1 + y2) / 2, 3)
        x1, x2 = mirror.span(left + SOURCE_INSET, left + width - SOURCE_INSET)
        self.canvas.draw("met3", dbox(x1, y1, x2, y2), net)
        for x in source_via_xs(left, width):
            self.canvas.draw("via2", centred(mirror.x(x), y, 0.2, 0.2), None)
        column = self.column_span(state)
        k = 0
        while column[0] + 0.25 + k * 0.6 + 0.1 <= column[1] - 0.15:
            x = mirror.x(column[0] + 0.25 + k * 0.6)
            self.canvas.draw("via3", centred(x, y, 0.2, 0.2), None)
            k += 1

    def source_buses(self):
        """Met4 buses up the switch columns, from their met3 bus through every slice."""
        top = self.frame.bank_top - 0.2
        for side in ("P", "N"):
            mirror = Mirror(side, self.frame.axis)
            for state in STATE_ORDER:
                if state not in self.columns:
                    continue
                net = switchbank.state_source(side, state)
                bus = "VIN" if state == "IN" else net
                x1, x2 = mirror.span(*self.column_span(state))
                low, high = self.buses[bus]
                self.canvas.draw("met4", dbox(x1, low, x2, top), net)
                self.via3_array(x1, low, x2, high, net)

    def via3_array(self, x1, y1, x2, y2, net):
        x = x1 + 0.15
        while x + 0.2 <= x2 - 0.15:
            y = y1 + 0.15
            while y + 0.2 <= y2 - 0.15:
                self.canvas.draw("via3", dbox(x, y, x + 0.2, y + 0.2), None)
                y += 0.5
            x += 0.5

    def draw_lines(self):
        """The channel's met3 lines; the controls turn to met2 above the bus zone and end in pins on the bottom
        edge, and VDDD lands on its bus. The slices' rails tie VSS to the guard ring."""
        turn = round(self.bottom - 0.75, 3)
        self.pins = []
        for net, x in self.lines.items():
            low, high = self.line_spans.get(net, (None, None))
            if low is None:
                raise BankError(f"channel line {net} serves no slice")
            if net in ("P_SB", "N_SB", "VSS"):
                self.canvas.draw("met3", dbox(x - LINE / 2, low, x + LINE / 2, high), net)
                continue
            if net == "VDDD":
                self.canvas.draw("met3", dbox(x - LINE / 2, self.buses["VDDD"][0], x + LINE / 2, high), net)
                continue
            self.canvas.draw("met3", dbox(x - LINE / 2, turn - 0.2, x + LINE / 2, high), net)
            self.canvas.draw_all(via2(x, turn, net))
            self.pins.append((net, x, turn))

    def termination(self):
        """The termination's trunks run down to the VCM bus."""
        net = "BPT"
        x = self.frame.trunks[net]
        low, high = self.buses["VCM"]
        for side in ("P", "N"):
            mirror = Mirror(side, self.frame.axis)
            xs = mirror.x(x)
            self.canvas.draw("met2", dbox(xs - 0.185, low + 0.2, xs + 0.185, self.bottom), f"B{side}T")
            y = low + 0.4
            while y + 0.2 <= high - 0.2:
                self.canvas.draw_all(via2(xs, y + 0.1, f"B{side}T", met3=False))
                y += 0.5


class ResetDrawer:
    """The strip above the array: top-plate and ladder reset switches on their floating nodes, with their drivers."""

    LINES = ("SAMPLE_TOP", "VDDD", "VREFP", "VCM")     # met3 lines over the strip, the lowest first
    LINE_WIDTH = 0.5
    LINE_STEP = 0.9
    NODE_PAD = (0.6, 0.4)
    DROP_OFFSET = 2.5           # a ladder switch's VCM drop from its left edge

    def __init__(self, bank, leaves):
        self.bank = bank
        self.leaves = leaves

    def height(self):
        """From the strip's bottom to the top of its lines."""
        return round(SLICE_HEIGHT + 0.6 + len(self.LINES) * self.LINE_STEP, 3)

    def line_y(self, base, net):
        index = self.LINES.index(net)
        low = base + SLICE_HEIGHT + 0.6 + index * self.LINE_STEP
        return round(low, 3), round(low + self.LINE_WIDTH, 3)

    def node_y(self, base):
        return round(base + BAND + STRAP_LOW + leafcells.STRAP / 2, 3)

    def draw(self, canvas, base, axis, guard_left, outer, driver_left, exits, bus_centre, bus_edge=None):
        """outer maps a line to the x of its met4 line up the side, exits maps a ladder node of the P half to the x
        of its exit, bus_centre is the x of the top-plate bus and bus_edge the x beside it that the top-plate
        switch ends at (the axis unless the halves were moved apart), all in the P half's drawing."""
        self.canvas = canvas
        for side in ("P", "N"):
            mirror = Mirror(side, axis)
            self.draw_half(mirror, side, base, axis, guard_left, outer, driver_left, exits, bus_centre,
                           axis if bus_edge is None else bus_edge)

    def draw_half(self, mirror, side, base, axis, guard_left, outer, driver_left, exits, bus_centre, bus_edge):
        canvas = self.canvas
        name = f"reset strip {side}"
        gates = {gate.name: gate for gate in self.bank.reset_gates}
        first, second = gates[f"{side}_rb"], gates[f"{side}_rg"]
        switches = [switch for switch in self.bank.resets if switch.name.startswith(side + "_")]
        block = max(self.leaves.gate(first).width, self.leaves.gate(second).width)
        router = Router(canvas, name, base, mirror.span(driver_left, driver_left + block + 2.0))
        node_y = self.node_y(base)
        strap_bottom = round(base + BAND + STRAP_LOW, 3)

        # Drivers: the first inverter in the upper row, the second in the lower
        for gate, row in ((first, "B"), (second, "A")):
            leaf = self.leaves.gate(gate)
            trans = mirror.trans(driver_left, base if row == "A" else base + SLICE_HEIGHT, leaf.width, flip=row == "B")
            canvas.place(leaf, trans, gate.name)
            for terminal in gate_terminals(leaf_pins(leaf, trans), gate, row):
                router.add(terminal)

        # Switches under their nodes: a ladder switch's node pad over its exit, the top plate's under the bus
        drops = []
        lefts = []
        for switch in switches:
            leaf = self.leaves.switch(switch)
            if switch.node.startswith("T"):
                left = round(bus_edge - 0.5 - leaf.width, 3)
                node_x, drop_x = bus_centre, left + 0.6
            else:
                node_x = exits[switch.node.replace("LN", "LP")]
                left = round(node_x - 0.6, 3)
                drop_x = left + self.DROP_OFFSET
            for other, (other_left, other_width) in zip(switches, lefts):
                if left < other_left + other_width and other_left < left + leaf.width:
                    raise BankError(f"{name}: {switch.name} ({leaf.width:.2f} um wide) meets {other.name}")
            if left < driver_left + block and driver_left < left + leaf.width:
                raise BankError(f"{name}: {switch.name} meets the reset drivers ({block:.2f} um wide)")
            lefts.append((left, leaf.width))
            strap_low, _ = band_of(leaf)
            bottom = round(strap_bottom - strap_low, 3)
            trans = mirror.trans(left, bottom, leaf.width)
            canvas.place(leaf, trans, switch.name)
            pins = leaf_pins(leaf, trans)
            for terminal in switch_terminals(pins, switch):
                router.add(terminal)
            fill_rails(canvas, mirror, switch, left, leaf, base)

            # Node: via2 onto the strap, a met3 pad and via3 up to the floating route above
            x = mirror.x(node_x)
            canvas.draw_all([("via2", centred(x, node_y, 0.2, 0.2), None),
                             ("met3", centred(x, node_y, *self.NODE_PAD), switch.node),
                             ("via3", centred(x, node_y, 0.2, 0.2), None),
                             ("met4", centred(x, node_y, 0.5, 0.5), switch.node)])

            # Source: a met3 drop from the VCM line onto the source strap
            key, _, y1, _, y2 = pins[switch.source][0]
            source_y = round((y1 + y2) / 2, 3)
            x = mirror.x(drop_x)
            canvas.draw_all(via2(x, source_y, switch.source))
            canvas.draw("met3", dbox(x - LINE / 2, source_y - 0.17, x + LINE / 2, self.line_y(base, "VCM")[1]),
                        switch.source)
            drops.append(drop_x)

        # Rails: VSS along the bottom to the guard ring and the axis, the drivers' rails, VREFP over the switches
        x1, x2 = mirror.span(guard_left - 0.3, axis)
        canvas.draw("met1", dbox(x1, base, x2, base + RAIL), "VSS")
        x1, x2 = mirror.span(guard_left - 0.3, driver_left + block)
        canvas.draw("met1", dbox(x1, base + SLICE_HEIGHT - RAIL, x2, base + SLICE_HEIGHT), "VSS")
        x1, x2 = mirror.span(driver_left, driver_left + block + 1.0)
        canvas.draw("met1", dbox(x1, base + ROW - RAIL, x2, base + ROW + RAIL), "VDDD")
        low = min(left for left, _ in lefts)
        high = max(left + width for left, width in lefts)
        x1, x2 = mirror.span(low, high)
        canvas.draw("met1", dbox(x1, base + SLICE_HEIGHT - RAIL, x2, base + SLICE_HEIGHT), switchbank.SWITCH_WELL)

        # Lines over the strip, each from its outer met4 line to its last drop
        vddd_x = round(driver_left + block + 0.6, 3)
        sample_x = round(driver_left + block - 0.3, 3)
        vrefp_x = round(low + 0.4, 3)
        ends = {"SAMPLE_TOP": sample_x, "VDDD": vddd_x, "VREFP": vrefp_x, "VCM": max(drops)}
        for net in self.LINES:
            y1, y2 = self.line_y(base, net)
            start = outer[net]
            x1, x2 = mirror.span(start - 0.5, ends[net] + 0.17)
            canvas.draw("met3", dbox(x1, y1, x2, y2), net)
            x = mirror.x(start)
            canvas.draw_all(via3(x, (y1 + y2) / 2, net))

        # Drops: VDDD onto the drivers' rail, VREFP onto the switches' rail, SAMPLE_TOP into the upper row
        x = mirror.x(vddd_x)
        y = base + ROW
        canvas.draw("met3", dbox(x - LINE / 2, y - 0.17, x + LINE / 2, self.line_y(base, "VDDD")[1]), "VDDD")
        canvas.draw_all(via1(x, y, "VDDD", along="x") + via2(x, y, "VDDD"))
        x = mirror.x(vrefp_x)
        y = base + SLICE_HEIGHT - RAIL / 2
        canvas.draw("met3", dbox(x - LINE / 2, y - 0.17, x + LINE / 2, self.line_y(base, "VREFP")[1]), "VREFP")
        canvas.draw_all(via1(x, y, "VREFP", along="x") + via2(x, y, "VREFP"))
        x = mirror.x(sample_x)
        canvas.draw("met3", dbox(x - LINE / 2, base + HIGH_TRACK - 0.3, x + LINE / 2,
                                 self.line_y(base, "SAMPLE_TOP")[1]), "SAMPLE_TOP")
        router.add(Terminal("SAMPLE_TOP", "B", x, -1e9, 1e9, "line"))
        router.route()
