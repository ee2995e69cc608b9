# Capacitor array tiler
import math
from dataclasses import dataclass

import klayout.db as db

from drover import bank as bankdraw
from drover import kit as kitdata
from drover import structure, switchbank

DBU = 0.001
GRID = 5                            # manufacturing grid in dbu
VIA3_UM = 0.2
RESET_GAP = 2.0                     # top ring to the reset strip
BANK_GAP = 2.5                      # bottom ring to the first slice
BANK_LEFT_GAP = 0.8                 # trunk field to the switch bank
AXIS_GRID = 0.01


def um(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def centred_span(centre, size):
    """Low and high edge of a span of the given size about centre, both on the grid."""
    length = um(size)
    if length % GRID:
        raise ValueError(f"a capm side of {size} um is off the {GRID} nm grid")
    low = (2 * um(centre) - length) // (2 * GRID) * GRID
    return low * DBU, (low + length) * DBU


def via3_row(low, high, rules):
    """Low edges of the via3 contacts across a capm side from low to high, centred and on the grid."""
    start, end = um(low), um(high)
    pitch, size = um(rules.via_pitch_mimcc), um(VIA3_UM)
    count = (end - start - 2 * um(rules.via3_margin) - size) // pitch + 1
    if count < 1:
        return []
    first = start + (end - start - (count - 1) * pitch - size) // 2
    first -= first % GRID
    return [(first + k * pitch) * DBU for k in range(count)]


@dataclass(frozen=True)
class Rules:
    """Drawn dimensions in um. The kit's Magic rules set the capacitor spacings."""
    plate_margin: float = 0.14      # met3 around capm
    via3_margin: float = 0.14       # capm edge to the nearest via3 on it
    gap_x: float = 1.5              # capm to capm across a column gap
    gap_y: float = 4.0              # capm to capm across a routing channel
    m4_space: float = 0.4           # wide met4 spacing
    shield_width: float = 1.2       # holds one via4
    halo: float = 1.6               # bus edge to the far side of its shield
    bus_width: float = 1.0
    via_pitch_mimcc: float = 0.8
    tab_length: float = 0.44        # capm edge to the end of a bottom-plate tab
    tab_via: float = 0.15           # capm edge to the tab's via2
    track_width: float = 0.32
    track_pitch: float = 0.46
    track_start: float = 0.66       # capm bottom to the first track centre
    stub_width: float = 0.37
    trunk_pitch: float = 0.6
    field_margin: float = 1.0
    guard_tap: float = 0.6
    guard_implant: float = 0.125
    guard_gap_top: float = 1.5
    guard_gap_bottom: float = 2.0
    guard_gap_inner: float = 1.0
    edge_margin: float = 1.0
    pin_length: float = 0.5
    line_width: float = 0.5         # ladder links, exits and the walls around Cc
    link_lower: float = 1.3         # node row top to the lower ladder link
    link_upper: float = 2.4         # node row top to the upper ladder link
    link_inset: float = 0.35        # capm edge to the centre of a tongue or tab
    cover_bottom: float = 0.4       # node row top to the wall over Cc
    cover_top: float = 0.9
    capm_clearance: float = 1.4     # capm to an unrelated met3 strip in a channel


class Shapes:
    """Regions by layer key, in dbu."""

    def __init__(self):
        self.regions = {}
        self.labels = []

    def add(self, key, shape):
        self.regions.setdefault(key, db.Region()).insert(shape)

    def region(self, key):
        return self.regions.setdefault(key, db.Region())

    def label(self, key, text, x, y):
        self.labels.append((key, text, um(x), um(y)))


class HalfTiler:
    """Draws one array half with its outer side at small x and the comparator side at large x."""

    def __init__(self, half, rules, x0, y0, slot_w_um, slot_l_um):
        self.half = half
        self.rules = rules
        self.w = slot_w_um
        self.l = slot_l_um
        self.pitch_x = self.w + rules.gap_x
        self.pitch_y = self.l + rules.gap_y
        self.x0 = x0
        self.y0 = y0
        self.grid_rows = half.rows + 2
        self.grid_cols = half.cols + 2

    # Tile geometry, ring included (grid row 0 on top, grid column 0 outer)
    def centre(self, i, j):
        return self.x0 + j * self.pitch_x, self.y0 - i * self.pitch_y

    def capm(self, i, j):
        """The slot of a unit: where a full-size capm lies, and what its plates, joins and routes are drawn to."""
        x, y = self.centre(i, j)
        return x - self.w / 2, y - self.l / 2, x + self.w / 2, y + self.l / 2

    def mim(self, i, j):
        """The unit's own capm, centred in its slot with its edges on the grid."""
        unit = self.unit(i, j)
        if unit is None:
            return self.capm(i, j)
        x, y = self.centre(i, j)
        x1, x2 = centred_span(x, unit.w_um)
        y1, y2 = centred_span(y, unit.l_um)
        return x1, y1, x2, y2

    def is_ring(self, i, j):
        return i in (0, self.grid_rows - 1) or j in (0, self.grid_cols - 1)

    def unit(self, i, j):
        if self.is_ring(i, j):
            return None
        return self.half.unit_at(i - 1, j - 1)

    def is_vss(self, i, j):
        unit = self.unit(i, j)
        return self.is_ring(i, j) or unit.role == "dummy"

    def msb_grid_rows(self):
        first, last = self.half.msb_rows
        return first + 1, last

    # Capacitor unit: met3 plate and met4 plate of the slot, the unit's own capm and its via3 contacts
    def draw_unit(self, shapes, i, j):
        r = self.rules
        x1, y1, x2, y2 = self.capm(i, j)
        shapes.add("met3", box(x1 - r.plate_margin, y1 - r.plate_margin, x2 + r.plate_margin, y2 + r.plate_margin))
        mx1, my1, mx2, my2 = self.mim(i, j)
        shapes.add("capm", box(mx1, my1, mx2, my2))
        for vx in via3_row(mx1, mx2, r):
            for vy in via3_row(my1, my2, r):
                shapes.add("via3", box(vx, vy, vx + VIA3_UM, vy + VIA3_UM))
        return box(x1, y1, x2, y2)

    def tab(self, shapes, i, j, upward=False):
        """Met3 tab with via2 below (or above) the plate; returns the via2 centre."""
        r = self.rules
        x1, y1, x2, y2 = self.capm(i, j)
        cx = (x1 + x2) / 2
        if upward:
            edge, sense = y2, 1
        else:
            edge, sense = y1, -1
        shapes.add("met3", box(cx - 0.185, edge, cx + 0.185, edge + sense * r.tab_length))
        shapes.add("via2", box(cx - 0.1, edge + sense * r.tab_via, cx + 0.1, edge + sense * (r.tab_via + 0.2)))
        return cx, edge + sense * (r.tab_via + 0.1)

    def channel_centre(self, i):
        """Centre of the routing channel below grid row i."""
        return self.capm(i, 0)[1] - self.rules.gap_y / 2

    def track_y(self, i, index):
        return self.capm(i, 0)[1] - self.rules.track_start - index * self.rules.track_pitch

    def gap_x(self, i, j):
        """Centre of the column gap to the right of grid column j."""
        return (self.capm(i, j)[2] + self.capm(i, j + 1)[0]) / 2

    def exit_columns(self):
        """Grid column left of the gap through which each ladder node leaves the array, by net."""
        half = self.half
        ladder_bits = sum(1 for unit in half.units if unit.role == "shunt")
        return {half.net("ladder", node): half.ladder_offset + structure.exit_column(ladder_bits, node) + 1
                for node in range(1, ladder_bits + 1)}

    def coupling_columns(self):
        return sorted(unit.col + 1 for unit in self.half.units if unit.role == "coupling")

    def draw(self, shapes):
        r = self.rules
        half = self.half
        top_net = half.net("top")
        ring_m4 = db.Region()
        groups = {}
        joins_m3 = db.Region()
        self.series_row, self.node_row = [row + 1 for row in half.ladder_rows_above]
        exit_gaps = set(self.exit_columns().values())

        # Draw every unit, ring included
        for i in range(self.grid_rows):
            for j in range(self.grid_cols):
                plate = self.draw_unit(shapes, i, j)
                if self.is_vss(i, j):
                    ring_m4.insert(plate)
                else:
                    unit = self.unit(i, j)
                    if unit.top != top_net:
                        groups.setdefault(unit.top, db.Region()).insert(plate)

        # Join the VSS units in met3 and met4 across the gaps to their VSS neighbours
        first, last = self.msb_grid_rows()
        exit_row = first + (last - first + 1) // 2 - 1
        for i in range(self.grid_rows):
            for j in range(self.grid_cols):
                if not self.is_vss(i, j):
                    continue
                x1, y1, x2, y2 = self.capm(i, j)
                # Leave open the top ring's gaps where the ladder nodes leave
                if j + 1 < self.grid_cols and self.is_vss(i, j + 1) and not (i == 0 and j in exit_gaps):
                    nx1 = self.capm(i, j + 1)[0]
                    ring_m4.insert(box(x2, y1, nx1, y2))
                    joins_m3.insert(box(x2, y1 - r.plate_margin, nx1, y2 + r.plate_margin))
                    self.join_via(shapes, (x2 + nx1) / 2, (y1 + y2) / 2)
                if i + 1 < self.grid_rows and self.is_vss(i + 1, j):
                    ny2 = self.capm(i + 1, j)[3]
                    ring_m4.insert(box(x1, ny2, x2, y1))
                    joins_m3.insert(box(x1 - r.plate_margin, ny2, x2 + r.plate_margin, y1))
                    # Keep the channel where the top-plate bus crosses the ring free of vias
                    if not (i == exit_row and j == self.grid_cols - 1):
                        self.join_via(shapes, (x1 + x2) / 2, (y1 + ny2) / 2)

        # Join the plates of each ladder node across the column gaps, top plates in met4 and bottom plates in met3
        ladder_nets = {unit.bottom for unit in half.units if unit.role in ("series", "coupling")}
        for i in (self.series_row, self.node_row):
            for j in range(1, self.grid_cols - 2):
                here, there = self.unit(i, j), self.unit(i, j + 1)
                if here.role == "dummy" or there.role == "dummy":
                    continue
                x1, y1, x2, y2 = self.capm(i, j)
                nx1 = self.capm(i, j + 1)[0]
                if here.top == there.top and here.top != top_net:
                    groups[here.top].insert(box(x2, y1, nx1, y2))
                if here.bottom == there.bottom and here.bottom in ladder_nets:
                    joins_m3.insert(box(x2, y1 - r.plate_margin, nx1, y2 + r.plate_margin))
        shapes.add("met3", joins_m3)
        self.groups = groups

        # Ground the channel between the node row and the block, and wall off Cc, whose top plate is the top plate
        left = self.capm(0, 0)[2]
        right = self.capm(0, self.grid_cols - 1)[0]
        node_top = self.capm(self.node_row, 0)[3]
        node_bottom = self.capm(self.node_row, 0)[1]
        block_top = self.capm(first, 0)[3]
        wall = self.gap_x(self.node_row, self.coupling_columns()[0] - 1)
        half_line = r.line_width / 2
        vss_m4 = db.Region()
        vss_m4.insert(ring_m4)
        vss_m4.insert(box(left, block_top + r.m4_space, wall + half_line, node_bottom - r.m4_space))
        vss_m4.insert(box(wall - half_line, node_bottom - r.m4_space, wall + half_line, node_top + r.cover_top))
        vss_m4.insert(box(wall - half_line, node_top + r.cover_bottom, right, node_top + r.cover_top))

        # Ground a met3 strip along the middle of the same channel, between the node row's bottom plates and the block's
        strip_bottom = block_top + r.capm_clearance
        strip_top = node_bottom - r.capm_clearance
        shapes.add("met3", box(left - r.plate_margin, strip_bottom, right + r.plate_margin, strip_top))

        # Tie a dummy of the node row that has no grounded neighbour down to the grounded channel
        for j in range(1, self.grid_cols - 1):
            i = self.node_row
            if not self.is_vss(i, j) or any(self.is_vss(a, b) for a, b in ((i, j - 1), (i, j + 1), (i - 1, j),
                                                                             (i + 1, j))):
                continue
            x1, _, x2, _ = self.capm(i, j)
            x = (x1 + x2) / 2
            vss_m4.insert(box(x1, node_bottom - r.m4_space - r.line_width, x2, node_bottom))
            shapes.add("met3", box(x - half_line, node_bottom - r.m4_space - r.line_width, x + half_line, node_bottom))
            self.join_via(shapes, x, node_bottom - r.m4_space - r.line_width / 2)

        # Ground the gap under the outermost exit's link when every unit on its outer side is a dummy. The exit then
        # lies outside the array core, where the shield check wants grounded met4 within 0.5 um of its end too.
        outer_net = half.net("ladder", sum(1 for unit in half.units if unit.role == "shunt"))
        outer_gap = self.exit_columns()[outer_net]
        if all(self.is_vss(i, j) for i in range(self.grid_rows) for j in range(outer_gap + 1)):
            x = self.gap_x(self.series_row, outer_gap)
            vss_m4.insert(box(self.capm(self.node_row, outer_gap)[2], node_top, x + half_line,
                              node_top + r.link_lower - r.m4_space))
        vss_m4.merge()

        # Top-plate sheet: the block, the channel beside the wall and Cc, held off the grounded metal
        bottom = self.capm(self.grid_rows - 1, 0)[3]
        block_left = self.capm(first, half.block_offset)[2] if half.block_offset else left
        sheet_box = db.Region(box(block_left, bottom, right, node_bottom))
        sheet_box.insert(box(wall, node_bottom, right, node_top + r.cover_top))
        sheet = sheet_box - vss_m4.sized(um(r.m4_space))
        sheet.merge()

        # Bus out through the comparator-side ring column at the middle channel of the block
        y_mid = self.channel_centre(exit_row)
        ring_inner = self.capm(exit_row, self.grid_cols - 1)
        bus_left = ring_inner[2] + r.m4_space
        bus_right = bus_left + r.bus_width
        crossing = box(ring_inner[0] - r.m4_space - 0.5, y_mid - r.bus_width / 2, bus_right, y_mid + r.bus_width / 2)
        self.exit_y = y_mid
        self.bus_x = (bus_left, bus_right)
        self.sheet = sheet
        self.crossing = crossing
        self.vss_m4 = vss_m4
        self.exit_row = exit_row
        self.msb_rows_grid = (first, last)

    def join_via(self, shapes, x, y):
        shapes.add("via3", box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def ladder_links(self, shapes):
        """Join each ladder node's plates in the channel between the two ladder rows; returns its exit x by net.

        Every conductor in that channel belongs to a ladder node, so no bottom-plate track runs beside one.
        """
        r = self.rules
        half = self.half
        series_row, node_row = self.series_row, self.node_row
        base = self.capm(node_row, 0)[3]
        lower = (base + r.link_lower, base + r.link_lower + r.line_width)
        upper = (base + r.link_upper, base + r.link_upper + r.line_width)
        plate_bottom = self.capm(series_row, 0)[1]
        half_line = r.line_width / 2
        exits = {}

        def stub(j, i, toward):
            """Centre x of a tongue or tab on the side of unit (i, j) nearest toward."""
            x1, _, x2, _ = self.capm(i, j)
            return x1 + r.link_inset if toward > x1 else x2 - r.link_inset

        for net, j in sorted(self.exit_columns().items()):
            x = self.gap_x(series_row, j)
            exits[net] = x
            lower_xs, upper_xs = [x], [x]

            # Tongues of the node row's top plates on this node
            for col in range(1, self.grid_cols - 1):
                unit = self.unit(node_row, col)
                if unit.role != "dummy" and unit.top == net:
                    tx = stub(col, node_row, x)
                    shapes.add("met4_" + net, box(tx - half_line, base - r.line_width, tx + half_line, lower[1]))
                    lower_xs.append(tx)
                    break

            # Cc's bottom plates, up onto the lower link
            for col in self.coupling_columns():
                unit = self.unit(node_row, col)
                if unit.bottom != net:
                    continue
                tx = (self.capm(node_row, col)[0] + self.capm(node_row, col)[2]) / 2
                shapes.add("met3", box(tx - half_line, base, tx + half_line, lower[1] + 0.1))
                self.join_via(shapes, tx, (lower[0] + lower[1]) / 2)
                lower_xs.append(tx)

            # Top plate of the series capacitor left of the gap, bottom plate of the one right of it
            for col, role in ((j, "top"), (j + 1, "bottom")):
                unit = self.unit(series_row, col)
                if unit is None or unit.role == "dummy":
                    continue
                tx = stub(col, series_row, x)
                if role == "top" and unit.top == net:
                    shapes.add("met4_" + net, box(tx - half_line, upper[0], tx + half_line,
                                                  plate_bottom + r.line_width))
                    upper_xs.append(tx)
                elif role == "bottom" and unit.bottom == net:
                    shapes.add("met3", box(tx - half_line, upper[0] - 0.1, tx + half_line, plate_bottom))
                    self.join_via(shapes, tx, (upper[0] + upper[1]) / 2)
                    upper_xs.append(tx)

            # Links along the channel and the start of the exit
            shapes.add("met4_" + net, box(min(lower_xs) - half_line, lower[0], max(lower_xs) + half_line, lower[1]))
            if len(upper_xs) > 1:
                shapes.add("met4_" + net, box(min(upper_xs) - half_line, upper[0], max(upper_xs) + half_line,
                                              upper[1]))
        self.exit_bottom = lower[0]
        return exits

    def route_bottoms(self, shapes):
        """Tabs, stubs and tracks of every driven bottom plate; returns the track requests of the trunks."""
        channels = {}

        # Bottom-plate tabs of the block and of the node row, routed in the channel below their row
        for i in range(self.node_row, self.grid_rows - 1):
            for j in range(1, self.grid_cols - 1):
                unit = self.unit(i, j)
                if unit.role in ("dummy", "coupling"):
                    continue
                x, y = self.tab(shapes, i, j)
                channels.setdefault(i, []).append((unit.bottom, x, y, "tab"))

        # Tracks, one per net and channel, with a stub from every via2 to its track
        tracks = []
        for channel, users in sorted(channels.items()):
            nets = []
            for net, x, y, kind in sorted(users, key=lambda u: -u[1]):
                if net not in nets:
                    nets.append(net)
            if len(nets) > 7:
                raise ValueError(f"channel below row {channel} needs {len(nets)} tracks, room for 7")
            for index, net in enumerate(nets):
                ty = self.track_y(channel, index)
                xs = [x for n, x, y, kind in users if n == net]
                for n, x, y, kind in users:
                    if n != net:
                        continue
                    top = max(y + 0.185, ty + 0.16)
                    bottom = min(y - 0.185, ty - 0.16)
                    shapes.add("met2", box(x - 0.185, bottom, x + 0.185, top))
                    shapes.add("via1", box(x - 0.075, ty - 0.075, x + 0.075, ty + 0.075))
                tracks.append((net, ty, max(xs)))
        return tracks

    def trunk_xs(self, order):
        r = self.rules
        ring_left = self.capm(0, 0)[0] - r.plate_margin
        return {net: ring_left - r.field_margin - r.stub_width / 2 - index * r.trunk_pitch
                for index, net in enumerate(order)}

    def draw_trunks(self, shapes, tracks, bottom_y, order):
        """Met1 tracks onto met2 trunks; bottom_y is one bottom for every trunk or a bottom by net."""
        r = self.rules
        xs = self.trunk_xs(order)
        tops = {}
        for net, ty, xmax in tracks:
            x = xs[net]
            shapes.add("met1", box(x - 0.16, ty - r.track_width / 2, xmax + 0.16, ty + r.track_width / 2))
            shapes.add("via1", box(x - 0.075, ty - 0.075, x + 0.075, ty + 0.075))
            tops[net] = max(tops.get(net, ty), ty)
        pins = []
        for net in order:
            if net not in tops:
                raise ValueError(f"net {net} has no track")
            x = xs[net]
            bottom = bottom_y[net] if isinstance(bottom_y, dict) else bottom_y
            shapes.add("met2", box(x - r.stub_width / 2, bottom, x + r.stub_width / 2, tops[net] + 0.16))
            pins.append((net, x))
        self.field_left = min(xs.values()) - r.stub_width / 2
        return pins

    def vss_stacks(self, shapes, guard_y):
        """Tie the top ring's met3 to the guard ring's met1 through a tab on every unit.

        The ladder exits cut the top ring into pieces, and each piece needs its own tie.
        """
        for j in range(self.grid_cols):
            x, y = self.tab(shapes, 0, j, upward=True)
            shapes.add("met2", box(x - 0.185, y - 0.185, x + 0.185, guard_y + 0.47))
            shapes.add("via1", box(x - 0.075, guard_y + 0.225, x + 0.075, guard_y + 0.375))

    def met5_grid(self, shapes, strip_right):
        """Grounded met5 over every column gap and channel inside the ring, with via4 onto the ring."""
        top = self.capm(0, 0)[1] + 0.05
        bottom = self.capm(self.grid_rows - 1, 0)[3] - 0.05
        met5 = db.Region()
        for j in range(0, self.grid_cols - 1):
            x1 = self.capm(0, j)[2] - 0.05
            x2 = self.capm(0, j + 1)[0] + 0.05
            met5.insert(box(x1, bottom, x2, top))
        outer = self.capm(0, 0)[0]
        for i in range(0, self.grid_rows - 1):
            y1 = self.capm(i + 1, 0)[3] - 0.05
            y2 = self.capm(i, 0)[1] + 0.05
            met5.insert(box(outer, y1, strip_right, y2))
            xv, yv = self.centre(0, 0)[0], (y1 + y2) / 2
            shapes.add("via4", box(xv - 0.4, yv - 0.4, xv + 0.4, yv + 0.4))
            if i != self.exit_row:
                xv = self.centre(0, self.grid_cols - 1)[0]
                shapes.add("via4", box(xv - 0.4, yv - 0.4, xv + 0.4, yv + 0.4))

        # Cover the whole slot of a trimmed top-plate unit, whose met4 reaches past its capm. A frame around the capm
        # alone could leave a met5 hole under the kit's met5 spacing.
        for unit in self.half.units:
            if unit.top == self.half.net("top") and (unit.w_um, unit.l_um) != (self.w, self.l):
                met5.insert(box(*self.capm(unit.row + 1, unit.col + 1)))
        return met5, bottom, top


def mirror_region(region, axis):
    return region.transformed(db.Trans(db.Trans.M90, axis * 2, 0))


def draw_guard(shapes, rules, x1, y1, x2, y2):
    """P+ tap ring with li1 and met1 over it; (x1, y1, x2, y2) is its inner edge."""
    t = rules.guard_tap
    ring = db.Region(box(x1 - t, y1 - t, x2 + t, y2 + t)) - db.Region(box(x1, y1, x2, y2))
    shapes.add("tap", ring)
    implant = db.Region(box(x1 - t - rules.guard_implant, y1 - t - rules.guard_implant,
                            x2 + t + rules.guard_implant, y2 + t + rules.guard_implant))
    implant -= db.Region(box(x1 + rules.guard_implant, y1 + rules.guard_implant,
                             x2 - rules.guard_implant, y2 - rules.guard_implant))
    shapes.add("psdm", implant)
    shapes.add("li1", ring)
    shapes.add("met1", ring)

    # Contacts along the middle of each side
    def row(ax, ay, bx, by):
        length = abs(bx - ax) + abs(by - ay)
        count = int((length - 0.6) // 0.5)
        for k in range(count + 1):
            f = (0.3 + k * 0.5) / length
            x = ax + (bx - ax) * f
            y = ay + (by - ay) * f
            shapes.add("licon", box(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
            shapes.add("mcon", box(x - 0.085, y - 0.085, x + 0.085, y + 0.085))

    m = t / 2
    row(x1 - m, y1 - m, x2 + m, y1 - m)
    row(x1 - m, y2 + m, x2 + m, y2 + m)
    row(x1 - m, y1 + m, x1 - m, y2 - m)
    row(x2 + m, y1 + m, x2 + m, y2 - m)
    return ring


def check_rules(array, rules, kit):
    """Holds the drawn dimensions against the kit's capm and met3 rules, for the slot and for every unit."""
    limits = kit.rules_um
    checks = [
        ("unit width", min(array.unit_w_um, array.unit_l_um), limits["capm_width"], "capm.1"),
        ("capm spacing", min(rules.gap_x, rules.gap_y), limits["capm_spacing"], "capm.2a"),
        ("met3 enclosure of capm", rules.plate_margin, limits["capm_met3_enclosure"], "capm.3"),
        ("capm to the next unit's met3", rules.gap_x - rules.plate_margin, limits["capm_unrelated_met3"], "capm.11"),
        ("capm to the next row's tab", rules.gap_y - rules.tab_length, limits["capm_unrelated_met3"], "capm.11"),
        ("via2 to capm", rules.tab_via, limits["capm_via2_spacing"], "capm.8"),
    ]
    for what, drawn, least, rule in checks:
        if drawn < least - 1e-9:
            raise ValueError(f"{what} is {drawn:.3f} um, under the kit's {least:.3f} um ({rule})")

    # Keep the slot edges on the grid
    for what, size in (("unit width", array.unit_w_um), ("unit length", array.unit_l_um)):
        if um(size) % (2 * GRID):
            raise ValueError(f"{what} of {size} um puts the slot edges off the {GRID} nm grid")

    # Check every unit's own capm in its slot, trimmed ones among them
    via_least = limits["capm_via3_enclosure"]
    for unit in (unit for half in array.halves for unit in half.units):
        for side, size, slot in (("width", unit.w_um, array.unit_w_um), ("length", unit.l_um, array.unit_l_um)):
            if um(size) % GRID:
                raise ValueError(f"unit {unit.name}: capm {side} {size} um is off the {GRID} nm grid")
            unit_checks = [(f"capm {side}", size, limits["capm_width"], "capm.1"),
                           ("met3 enclosure of capm", rules.plate_margin + (slot - size) / 2,
                            limits["capm_met3_enclosure"], "capm.3")]
            edges = via3_row(0.0, size, rules)
            if edges:
                margin = min(edges[0], size - edges[-1] - VIA3_UM)
                unit_checks.append(("capm enclosure of via3", margin, via_least, "capm.4"))
            for what, drawn, least, rule in unit_checks:
                if drawn < least - 1e-9:
                    raise ValueError(f"unit {unit.name}: {what} is {drawn:.3f} um, under the kit's {least:.3f} um "
                                     f"({rule})")
            if not edges:
                raise ValueError(f"unit {unit.name}: no via3 fits a capm {side} of {size} um (capm.4)")


def draw_array(array, kit=None, rules=None, cell_name="sar10_cdac"):
    """The capacitor array alone, with a pin on every bottom plate, ladder node and top plate; returns the layout and
    its top cell."""
    return _draw(array, kit, rules, cell_name, "array")[:2]


def draw_floating(array, kit=None, bank=None, rules=None, cell_name="sar10_cdac"):
    """The array with the reset strip, all that touches a floating node, with its top plates and ladder nodes
    labelled."""
    return _draw(array, kit, rules, cell_name, "floating", bank)[:2]


def draw_cdac(array, kit=None, bank=None, rules=None, cell_name="sar10_cdac"):
    """The whole cell: the array, the reset strip, the switch bank and the pins of switchbank.PORTS."""
    return _draw(array, kit, rules, cell_name, "full", bank)[:2]


def draw_cdac_canvas(array, kit=None, bank=None, rules=None, cell_name="sar10_cdac"):
    """The whole cell as draw_cdac draws it, with the bank's canvas: its placed leaves, nets and occupancy."""
    return _draw(array, kit, rules, cell_name, "full", bank)


def internal_labels(array):
    """Ladder nodes labelled in the whole cell for the shield check, which are no ports."""
    return [half.net("ladder", node) for half in array.halves for node in range(1, array.ladder_bits + 1)]


def _draw(array, kit, rules, cell_name, mode, switch_bank=None):
    kit = kit or kitdata.load()
    rules = rules or Rules()
    check_rules(array, rules, kit)
    shapes = Shapes()
    p_half, n_half = array.halves
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell_name)

    # P half on the left, its comparator side at the axis
    x0, y0 = 0.0, 0.0
    p_tiler = HalfTiler(p_half, rules, x0, y0, array.unit_w_um, array.unit_l_um)
    p_tiler.draw(shapes)
    bus_left, bus_right = p_tiler.bus_x
    axis = bus_right + rules.m4_space + rules.shield_width / 2
    shield_x = axis

    # N half, drawn on its own and mirrored about the axis
    n_shapes = Shapes()
    n_tiler = HalfTiler(n_half, rules, x0, y0, array.unit_w_um, array.unit_l_um)
    n_tiler.draw(n_shapes)

    bottom_ring = p_tiler.capm(p_tiler.grid_rows - 1, 0)[1] - rules.plate_margin
    top_ring = p_tiler.capm(0, 0)[3] + rules.plate_margin
    net_order = [net for net in array.ports() if net.startswith("BP")]
    trunk_xs = p_tiler.trunk_xs(net_order)
    field_left = min(trunk_xs.values()) - rules.stub_width / 2
    field_right = max(trunk_xs.values()) + rules.stub_width / 2

    # Room for the reset strip above the array and the switch bank below it
    canvas = drawer = resets = None
    exit_top = None
    if mode == "array":
        guard_bottom = bottom_ring - rules.guard_gap_bottom
        guard_top = top_ring + rules.guard_gap_top
    else:
        switch_bank = switch_bank or switchbank.build_bank(array)
        leaves = bankdraw.Leaves(layout, kit)
        canvas = bankdraw.Canvas(layout, leaves.layers)
        resets = bankdraw.ResetDrawer(switch_bank, leaves)
        reset_base = round(top_ring + RESET_GAP, 3)
        guard_top = reset_base + resets.height() + 0.5
        exit_top = resets.node_y(reset_base) + 0.25
        guard_bottom = bottom_ring - rules.guard_gap_bottom
        if mode == "full":
            drawer = bankdraw.BankDrawer(array, switch_bank, leaves)
            bank_top = round(bottom_ring - BANK_GAP, 3)
            guard_bottom = bank_top - drawer.height() - 0.5

            # Move the halves apart where the switch bank needs more room beside the axis than the array leaves
            needed = round(field_right + BANK_LEFT_GAP + drawer.needed_width(), 3)
            if needed > axis:
                axis = round(math.ceil(needed / AXIS_GRID) * AXIS_GRID, 3)
    cell_bottom = guard_bottom - rules.guard_tap - rules.guard_implant - rules.edge_margin
    cell_top = guard_top + rules.guard_tap + rules.guard_implant + rules.edge_margin
    trunk_bottoms = cell_bottom
    if drawer is not None:
        bases = drawer.slice_bases(bank_top)
        trunk_bottoms = {plate.node: base + bankdraw.BAND + bankdraw.STRAP_LOW
                         for plate, base in zip(drawer.plates["P"], bases)}
        trunk_bottoms[p_half.net("term")] = bases[-1]
        if set(trunk_bottoms) != set(net_order):
            raise ValueError(f"the slices' plates {sorted(trunk_bottoms)} are not the trunks {net_order}")

    pins = {}
    exits = {}
    met5_strip_right = axis
    for tiler, target, names in ((p_tiler, shapes, p_half), (n_tiler, n_shapes, n_half)):
        tracks = tiler.route_bottoms(target)
        net_order = [net for net in array.ports() if net.startswith("B" + names.side)]
        bottoms = trunk_bottoms
        if isinstance(bottoms, dict) and names.side == "N":
            bottoms = {net.replace("BP", "BN"): y for net, y in bottoms.items()}
        pins[names.side] = tiler.draw_trunks(target, tracks, bottoms, net_order)
        tiler.vss_stacks(target, guard_top if resets is None else reset_base)
        met5, met5_bottom, met5_top = tiler.met5_grid(target, met5_strip_right)
        target.add("met5", met5)
        for net, region in tiler.groups.items():
            target.add("met4_" + net, region)

        # Ladder exits: from the links up through the top ring to pins on the top edge or to their reset switches,
        # under met5
        core_top = tiler.capm(tiler.series_row, 0)[3]
        end = cell_top if exit_top is None else exit_top
        cover = cell_top if exit_top is None else exit_top + 0.5
        outside = db.Region()
        for net, x in tiler.ladder_links(target).items():
            half_line = rules.line_width / 2
            target.add("met4_" + net, box(x - half_line, tiler.exit_bottom, x + half_line, end))
            outside.insert(box(x - half_line, core_top, x + half_line, end))
            target.add("met5", box(x - 0.8, tiler.capm(0, 0)[1], x + 0.8, cover))
            exits.setdefault(names.side, []).append((net, x))
        tiler.exit_routes = outside

    # Mirror the N half onto the right
    for key, region in n_shapes.regions.items():
        shapes.add(key, mirror_region(region, um(axis)))

    # Reset strip and switch bank
    outer = {}
    if resets is not None:
        outer = {net: round(field_left + 0.7 + index * 1.6, 3) for index, net in enumerate(bankdraw.BankDrawer.OUTER)}
        driver_left = round(field_right + 1.0, 3)
        resets.draw(canvas, reset_base, axis, field_left - rules.guard_gap_inner, outer, driver_left,
                    dict(exits["P"]), (bus_left + bus_right) / 2, shield_x)
    if drawer is not None:
        switch_left = round(field_right + BANK_LEFT_GAP, 3)
        if drawer.needed_width() > axis - switch_left:
            raise ValueError(f"the switch bank needs {drawer.needed_width():.2f} um beside the axis, the array "
                             f"leaves {axis - switch_left:.2f} um")
        frame = bankdraw.Frame(axis, trunk_xs, bank_top, switch_left, field_left - rules.guard_gap_inner)
        drawer.draw(canvas, frame)

    field_left = p_tiler.field_left

    # Buses of both top plates up to the top edge
    bus, plate = {}, {}
    for side, tiler in (("P", p_tiler), ("N", n_tiler)):
        left, right = tiler.bus_x
        route = db.Region(tiler.crossing)
        route.insert(box(left, tiler.exit_y - rules.bus_width / 2, right, cell_top))
        route.merge()
        sheet = tiler.sheet + route
        sheet.merge()
        if side == "N":
            route = mirror_region(route, um(axis))
            sheet = mirror_region(sheet, um(axis))
        bus[side] = route
        plate[side] = sheet
    top_nets = plate["P"] + plate["N"]

    # Grounded met4: rings, shields and the halo around each bus and ladder exit, held off the floating nodes
    vss = p_tiler.vss_m4 + mirror_region(n_tiler.vss_m4, um(axis))
    for side in ("P", "N"):
        vss += bus[side].sized(um(rules.halo))
    vss += p_tiler.exit_routes.sized(um(rules.halo))
    vss += mirror_region(n_tiler.exit_routes, um(axis)).sized(um(rules.halo))
    cell_left = field_left - rules.guard_gap_inner - rules.guard_tap - rules.guard_implant
    cell_right = 2 * axis - cell_left
    vss &= db.Region(box(cell_left, cell_bottom, cell_right, cell_top))
    floating = top_nets.dup()
    for key, region in shapes.regions.items():
        if key.startswith("met4_"):
            floating += region
    vss -= floating.sized(um(rules.m4_space))
    vss.merge()
    shapes.add("met4", vss)
    shapes.add("met4", top_nets)
    for key in list(shapes.regions):
        if key.startswith("met4_"):
            shapes.add("met4", shapes.regions.pop(key))

    # Met5 strip over both buses, with via4 onto the shield beside each, which is one shield on the axis unless the
    # halves were moved apart
    strip_left = bus_left - 0.05
    strip = db.Region(box(strip_left, met5_bottom, 2 * axis - strip_left, cell_top))
    shapes.add("met5", strip)
    y = met5_top + 1.0
    while y + 0.4 < cell_top - 0.5:
        for x in sorted({shield_x, round(2 * axis - shield_x, 3)}):
            shapes.add("via4", box(x - 0.4, y - 0.4, x + 0.4, y + 0.4))
        y += 2.0

    # Guard ring around everything
    ring = draw_guard(shapes, rules, field_left - rules.guard_gap_inner, guard_bottom,
                      2 * axis - field_left + rules.guard_gap_inner, guard_top)

    # Pins
    if mode != "full":
        for side in ("P", "N"):
            for net, x in pins[side]:
                if side == "N":
                    x = 2 * axis - x
                pin = box(x - rules.stub_width / 2, cell_bottom, x + rules.stub_width / 2,
                          cell_bottom + rules.pin_length)
                shapes.add("met2_pin", pin)
                shapes.label("met2_pin", net, x, cell_bottom + rules.pin_length / 2)
    for side in ("P", "N"):
        for net, x in exits[side]:
            if side == "N":
                x = 2 * axis - x
            half_line = rules.line_width / 2
            if mode == "array":
                shapes.add("met4_pin", box(x - half_line, cell_top - rules.pin_length, x + half_line, cell_top))
                shapes.label("met4_pin", net, x, cell_top - rules.pin_length / 2)
            else:
                shapes.label("met4_pin", net, x, top_ring + RESET_GAP / 2)
    for side, (left, right) in (("P", p_tiler.bus_x), ("N", (2 * axis - p_tiler.bus_x[1], 2 * axis - p_tiler.bus_x[0]))):
        name = "T" + side
        pin = box(left, cell_top - rules.pin_length, right, cell_top)
        shapes.add("met4_pin", pin)
        shapes.label("met4_pin", name, (left + right) / 2, cell_top - rules.pin_length / 2)
    vss_pin = box(axis - 1.0, guard_bottom - rules.guard_tap, axis + 1.0, guard_bottom)
    shapes.add("met1_pin", vss_pin)
    shapes.label("met1_pin", "VSS", axis, guard_bottom - rules.guard_tap / 2)
    if drawer is not None:
        bank_pins(shapes, drawer, rules, axis, outer, cell_left, cell_right, cell_bottom, reset_base)

    # Label every net of the reset strip in each half for the parasitic estimate, which names each conductor by its
    # label; the halves' supplies meet only in the whole cell
    if mode == "floating":
        named = {text for _, text, _, _ in shapes.labels}
        for net, found in sorted(canvas.nets.items()):
            if net in named:
                continue
            for left in (True, False):
                metal = next(((key, piece) for key, piece in found
                              if key.startswith("met") and (piece.center().x < um(axis)) == left), None)
                if metal is not None:
                    key, piece = metal
                    shapes.label(key + "_pin", net, piece.center().x * DBU, piece.center().y * DBU)

    # Write the layout, moved so that its lower-left corner is the origin
    if canvas is not None:
        for key, region in canvas.regions.items():
            shapes.add(key, region)
    shift = db.Trans(-um(cell_left), -um(cell_bottom))
    for key, region in shapes.regions.items():
        layer = layout.layer(*kit.layer(key))
        region.merge()
        top.shapes(layer).insert(region.transformed(shift))
    for key, text, x, y in shapes.labels:
        layer = layout.layer(*kit.layer(key))
        top.shapes(layer).insert(db.Text(text, db.Trans(x - um(cell_left), y - um(cell_bottom))))
    if canvas is not None:
        canvas.shift = shift
        for cell, trans in canvas.instances:
            top.insert(db.CellInstArray(cell.cell_index(), shift * trans))
    return layout, top, canvas


def bank_pins(shapes, drawer, rules, axis, outer, cell_left, cell_right, cell_bottom, reset_base):
    """Met3 buses across the bottom with pins on the side edges, the outer met4 lines up to the reset strip, and
    the channel's controls down to met2 pins on the bottom edge."""
    for net, _ in drawer.BUSES:
        low, high = drawer.buses[net]
        if net == "VIN":
            pieces = (("VINP", cell_left, axis - 0.5), ("VINN", axis + 0.5, cell_right))
        else:
            pieces = ((net, cell_left, cell_right),)
        for name, left, right in pieces:
            shapes.add("met3", box(left, low, right, high))
            at_left = left == cell_left
            edge = left if at_left else right
            pin = box(edge, low, edge + rules.pin_length if at_left else edge - rules.pin_length, high)
            shapes.add("met3_pin", pin)
            shapes.label("met3_pin", name, edge + (1 if at_left else -1) * rules.pin_length / 2, (low + high) / 2)

    # Outer lines, mirrored for the N half
    reset = bankdraw.ResetDrawer(drawer.bank, drawer.leaves)
    for net, x in outer.items():
        low, high = drawer.buses[net]
        _, line_high = reset.line_y(reset_base, net)
        for xs in (x, 2 * axis - x):
            shapes.add("met4", box(xs - 0.5, low, xs + 0.5, line_high))
            drawer.via3_array(xs - 0.5, low, xs + 0.5, high, net)

    # Controls down to the bottom edge
    for net, x, turn in drawer.pins:
        shapes.add("met2", box(x - 0.15, cell_bottom, x + 0.15, turn))
        shapes.add("met2_pin", box(x - 0.15, cell_bottom, x + 0.15, cell_bottom + rules.pin_length))
        shapes.label("met2_pin", net, x, cell_bottom + rules.pin_length / 2)
