# Parasitic capacitance of the drawn layout
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

GROUND = "VSS"

# Conductors of the estimate. Diffusion and poly are left out, as the array's only tap lies under the li1 and met1
# of its guard ring, which shield it from everything above.
LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")

# Magic's tile types and plane of each conductor
MAGIC_NAMES = {"li1": ("allli", "locali")}
MAGIC_NAMES.update({metal: (f"allm{index}", f"metal{index}") for index, metal in enumerate(LAYERS[1:], start=1)})

# Vias of the stack, by the layers they join (via3 depends on capm and is handled apart)
VIAS = (("li1", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"), ("met4", "via4", "met5"))

# Constants of Magic's extractor, which the technology file does not carry. The share of an edge's fringe that
# lies within a distance d (um) of the edge is FRINGE_ARC atan(FRINGE_MULT C d), where C (aF/um2) is the overlap
# coefficient of the two layers, or the edge layer's area coefficient for the fringe to the substrate.
FRINGE_MULT = 0.02
FRINGE_ARC = 0.6366

ATTO = 1e-18
NET = "net"


class ParasiticsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Coefficients:
    """Nominal ngspice coefficients of the Magic technology file, in um, aF/um2 and aF/um.

    overlap is keyed by (upper, lower) layer and side_overlap by (layer of the edge, layer below or above it).
    sidewall holds (C, offset) of each layer, by which two facing edges with a run r and a spacing s couple by
    C r / (s + offset).
    """
    source: Path
    halo: float
    order: tuple
    area: dict
    perimeter: dict
    overlap: dict
    side_overlap: dict
    sidewall: dict

    def below(self, layer):
        return self.order[:self.order.index(layer)][::-1]

    def between(self, first, second):
        low, high = sorted((self.order.index(first), self.order.index(second)))
        return self.order[low + 1:high]

    def is_below(self, first, second):
        return self.order.index(first) < self.order.index(second)

    def reach(self, layer, other=None):
        """Fringe reach (1/um) from an edge on layer towards other, or towards the substrate."""
        if other is None:
            return FRINGE_MULT * self.area[layer]
        upper, lower = (other, layer) if self.is_below(layer, other) else (layer, other)
        return FRINGE_MULT * self.overlap[(upper, lower)]


@dataclass
class Estimate:
    """Capacitance between nets in farads, keyed by sorted name pairs. The substrate counts as VSS."""
    nets: list
    pairs: dict

    def between(self, first, second):
        return self.pairs.get(tuple(sorted((first, second))), 0.0)

    def to_ground(self, net):
        return self.between(net, GROUND)


# Technology file

def extract_lines(path, style="ngspice"):
    """Lines of the extract section that apply to the nominal variant of a style, as (line number, tokens)."""
    lines, pending, start = [], "", 0
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = raw.split("#", 1)[0].rstrip()
        if not pending:
            start = number
        if text.endswith("\\"):
            pending += text[:-1] + " "
            continue
        lines.append((start, (pending + text).split()))
        pending = ""

    found, inside, current, active = [], False, None, False
    for number, tokens in lines:
        if not tokens:
            continue
        if not inside:
            inside = tokens == ["extract"]
            continue
        if tokens[0] == "end":
            break
        if tokens[0] == "style":
            current, active = tokens[1], True
        elif tokens[0] == "variants":
            variants = [name.strip() for name in " ".join(tokens[1:]).split(",")]
            active = "*" in variants or "()" in variants
        elif current == style and active:
            found.append((number, tokens))
    if not inside:
        raise ParasiticsError(f"{path}: no extract section")
    if not found:
        raise ParasiticsError(f"{path}: no extract style {style}")
    return found


def coefficients(kit):
    path = Path(kit.root) / "libs.tech" / "magic" / f"{kit.name}.tech"
    if not path.is_file():
        raise ParasiticsError(f"Magic technology file not found: {path}")
    by_name = {MAGIC_NAMES[layer]: layer for layer in LAYERS}
    planes = {MAGIC_NAMES[layer][1]: layer for layer in LAYERS}
    units = halo = None
    order, area, perimeter, overlap, side_overlap, sidewall = {}, {}, {}, {}, {}, {}

    def number(text, line):
        try:
            return float(text)
        except ValueError:
            raise ParasiticsError(f"{path}:{line}: {text!r} is not a number") from None

    # Read the entries of the five metals and li1
    for line, tokens in extract_lines(path):
        key, names = tokens[0], tuple(tokens[1:3])
        if key == "units":
            units = tokens[1:]
        elif key == "sidehalo":
            halo = number(tokens[1], line)
        elif key == "planeorder" and tokens[1] in planes:
            order[planes[tokens[1]]] = number(tokens[2], line)
        elif key == "defaultareacap" and names in by_name:
            area[by_name[names]] = number(tokens[-1], line)
        elif key == "defaultperimeter" and names in by_name:
            perimeter[by_name[names]] = number(tokens[-1], line)
        elif key == "defaultsidewall" and names in by_name:
            offset = number(tokens[4], line) if len(tokens) > 4 else 0.0
            sidewall[by_name[names]] = (number(tokens[3], line), offset)
        elif key in ("defaultoverlap", "defaultsideoverlap") and len(tokens) == 6:
            first, second = by_name.get(names), by_name.get(tuple(tokens[3:5]))
            if first and second:
                value = number(tokens[5], line)
                # Keep the first overlap rule of a pair and add up the side-overlap rules, as Magic does
                if key == "defaultoverlap":
                    overlap.setdefault((first, second), value)
                else:
                    side_overlap[(first, second)] = side_overlap.get((first, second), 0.0) + value

    # Check that every entry is there
    def missing(entry):
        raise ParasiticsError(f"{path}: extract style ngspice has no {entry}")

    if units != ["microns"]:
        missing("units microns")
    if halo is None:
        missing("sidehalo")
    for layer in LAYERS:
        types, plane = MAGIC_NAMES[layer]
        if layer not in order:
            missing(f"planeorder {plane}")
        for table, key in ((area, "defaultareacap"), (perimeter, "defaultperimeter"), (sidewall, "defaultsidewall")):
            if layer not in table:
                missing(f"{key} {types} {plane}")
    ordered = tuple(sorted(LAYERS, key=order.get))
    for rank, upper in enumerate(ordered):
        for lower in ordered[:rank]:
            if (upper, lower) not in overlap:
                missing(f"defaultoverlap {' '.join(MAGIC_NAMES[upper])} {' '.join(MAGIC_NAMES[lower])}")
    for first in LAYERS:
        for second in LAYERS:
            if first != second and (first, second) not in side_overlap:
                missing(f"defaultsideoverlap {' '.join(MAGIC_NAMES[first])} {' '.join(MAGIC_NAMES[second])}")
    return Coefficients(path, halo, ordered, area, perimeter, overlap, side_overlap, sidewall)


# Name for estimate(), whose argument hides the function
magic_coefficients = coefficients


# Nets of the drawn layout

def layer_index(layout, kit, key):
    return layout.find_layer(*kit.layer(key))


def trace(layout, top_cell, kit):
    """Shapes of every labelled net on each conductor layer, as {net name: {layer: Region}}.

    Via3 over capm joins capm to met4, and via3 anywhere else joins met3 to met4, as in the kit's MiM device.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top_cell, []))

    def make(key):
        index = layer_index(layout, kit, key)
        return l2n.make_layer(index, key) if index is not None else l2n.make_layer(key)

    # Take each conductor with its pins, and the labels on either
    conductors, labels = {}, []
    for layer in LAYERS:
        region = make(layer)
        if layer_index(layout, kit, layer + "_pin") is not None:
            region = region + make(layer + "_pin")
            l2n.register(region, layer + "_with_pins")
        conductors[layer] = region
        for key in (layer, layer + "_pin"):
            index = layer_index(layout, kit, key)
            if index is not None:
                labels.append((layer, l2n.make_text_layer(index, key + "_labels")))
    vias = {via: make(via) for _, via, _ in VIAS}
    capm = make("capm")
    via3 = make("via3")
    via3_capm = via3 & capm
    via3_metal = via3 - capm
    l2n.register(via3_capm, "via3_capm")
    l2n.register(via3_metal, "via3_metal")

    # Connect the stack and the labels
    for region in list(conductors.values()) + [capm]:
        l2n.connect(region)
    for lower, via, upper in VIAS:
        l2n.connect(conductors[lower], vias[via])
        l2n.connect(vias[via], conductors[upper])
    l2n.connect(conductors["met3"], via3_metal)
    l2n.connect(via3_metal, conductors["met4"])
    l2n.connect(capm, via3_capm)
    l2n.connect(via3_capm, conductors["met4"])
    for layer, texts in labels:
        l2n.connect(conductors[layer], texts)
    l2n.extract_netlist()

    # Collect the shapes by label
    nets = {}
    for net in l2n.netlist().top_circuit().each_net():
        shapes = [(layer, l2n.shapes_of_net(net, region, True)) for layer, region in conductors.items()]
        shapes = [(layer, region) for layer, region in shapes if not region.is_empty()]
        if not shapes:
            continue
        names = sorted({name for name in net.name.split(",") if name})
        if not names:
            layer, region = shapes[0]
            corner = region.bbox().to_dtype(layout.dbu).p1
            raise ParasiticsError(f"an unlabelled net on {layer} at ({corner.x:.3f}, {corner.y:.3f}) um")
        if len(names) > 1:
            raise ParasiticsError(f"one net carries the labels {' and '.join(names)}")
        found = nets.setdefault(names[0], {})
        for layer, region in shapes:
            found[layer] = found[layer] + region if layer in found else region
    if not nets:
        raise ParasiticsError("the layout has no labelled conductor")
    return nets


@dataclass
class Plane:
    """Shapes of one layer: rectangles and boundary edges in dbu, each with the index of its net."""
    rects: np.ndarray
    rect_nets: np.ndarray
    edges: np.ndarray
    edge_nets: np.ndarray
    labelled: db.Region
    merged: db.Region


def rectangles(labelled):
    """Rectangles of a Manhattan region whose polygons carry their net index, as arrays."""
    rects, nets = [], []
    for polygon in labelled.each():
        net = polygon.properties()[NET]
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            rects.append((box.left, box.bottom, box.right, box.top))
            nets.append(net)
    return np.array(rects, dtype=np.int64).reshape(-1, 4), np.array(nets, dtype=np.int64)


def planes_of(nets, order, dbu):
    names = sorted(nets)
    planes = {}
    for layer in order:
        labelled, edges, edge_nets = db.Region(), [], []
        for index, name in enumerate(names):
            if layer not in nets[name]:
                continue
            region = nets[name][layer].merged()
            slanted = region.non_rectilinear()
            if not slanted.is_empty():
                corner = slanted.bbox().to_dtype(dbu).p1
                raise ParasiticsError(f"a shape of {name} on {layer} at ({corner.x:.3f}, {corner.y:.3f}) um "
                                      "is not Manhattan")
            for polygon in region.each():
                labelled.insert(db.PolygonWithProperties(polygon, {NET: index}))
            for edge in region.edges().each():
                edges.append((edge.x1, edge.y1, edge.x2, edge.y2))
                edge_nets.append(index)
        rects, rect_nets = rectangles(labelled)
        planes[layer] = Plane(rects, rect_nets, np.array(edges, dtype=np.int64).reshape(-1, 4),
                              np.array(edge_nets, dtype=np.int64), labelled, labelled.merged())
    return names, planes


def visible(planes, source, target, coefficients):
    """Rectangles of target that source sees, with nothing of the layers between them in the way."""
    plane = planes[target]
    shield = db.Region()
    for layer in coefficients.between(source, target):
        shield += planes[layer].merged
    if shield.is_empty():
        return plane.rects, plane.rect_nets
    return rectangles(plane.labelled.not_(shield, db.Region.NoPropertyConstraint))


# Geometry

# Turns that bring each outward normal of an edge to +y, as maps of rectangles (x1, y1, x2, y2)
TURNS = {
    (0, 1): lambda r: r,
    (0, -1): lambda r: np.stack([-r[:, 2], -r[:, 3], -r[:, 0], -r[:, 1]], axis=1),
    (1, 0): lambda r: np.stack([-r[:, 3], r[:, 0], -r[:, 1], r[:, 2]], axis=1),
    (-1, 0): lambda r: np.stack([r[:, 1], -r[:, 2], r[:, 3], -r[:, 0]], axis=1),
}


def pairs_where(count, others, test, chunk=1 << 21):
    """Index pairs (i, j) for which test(rows i, all j) holds, taken in blocks to bound the memory."""
    firsts, seconds = [np.zeros(0, dtype=np.int64)], [np.zeros(0, dtype=np.int64)]
    step = max(1, chunk // max(others, 1))
    for start in range(0, count if others else 0, step):
        rows = np.arange(start, min(count, start + step))
        hit, other = np.nonzero(test(rows))
        firsts.append(rows[hit])
        seconds.append(other)
    return np.concatenate(firsts), np.concatenate(seconds)


def overlaps(rects, others):
    """Index pairs of overlapping rectangles of two sets, with their shared area in dbu squared."""
    first, second = pairs_where(len(rects), len(others), lambda rows: (
        (others[None, :, 0] < rects[rows, None, 2]) & (others[None, :, 2] > rects[rows, None, 0])
        & (others[None, :, 1] < rects[rows, None, 3]) & (others[None, :, 3] > rects[rows, None, 1])))
    width = np.minimum(rects[first, 2], others[second, 2]) - np.maximum(rects[first, 0], others[second, 0])
    height = np.minimum(rects[first, 3], others[second, 3]) - np.maximum(rects[first, 1], others[second, 1])
    return first, second, (width * height).astype(float)


def fronts(edges, rects, rect_nets, halo):
    """Stretches of edges facing +y, each as deep as the nearest shape of the same layer within the halo.

    edges holds (x from, x to, y) and rects every shape of the layer. Returns rows of edge index, x from, x to,
    depth and the net of the shape that ends the stretch, or -1 where none lies within the halo.
    """
    start, stop, base = edges[:, 0], edges[:, 1], edges[:, 2]
    first, second = pairs_where(len(edges), len(rects), lambda rows: (
        (rects[None, :, 0] < stop[rows, None]) & (rects[None, :, 2] > start[rows, None])
        & (rects[None, :, 1] >= base[rows, None]) & (rects[None, :, 1] - base[rows, None] < halo)))
    near = {}
    for edge, rect in zip(first.tolist(), second.tolist()):
        near.setdefault(edge, []).append(rect)

    rows = []
    for edge in range(len(edges)):
        left, right, y = int(start[edge]), int(stop[edge]), int(base[edge])
        if edge not in near:
            rows.append((edge, left, right, halo, -1))
            continue

        # Split the edge where a neighbour begins or ends, and keep the nearest over each piece
        shapes = [(max(left, int(rects[r, 0])), min(right, int(rects[r, 2])), int(rects[r, 1]) - y,
                   int(rect_nets[r])) for r in near[edge]]
        cuts = sorted({left, right} | {x for low, high, _, _ in shapes for x in (low, high)})
        for low, high in zip(cuts, cuts[1:]):
            best = (halo, -1)
            for begin, end, depth, net in shapes:
                if begin <= low and end >= high and depth < best[0]:
                    best = (depth, net)
            if rows and rows[-1][0] == edge and rows[-1][2] == low and rows[-1][3:] == best:
                rows[-1] = rows[-1][:2] + (high,) + best
            else:
                rows.append((edge, low, high) + best)
    return np.array(rows, dtype=np.int64).reshape(-1, 5)


def landings(stretch, base, others):
    """Where the fringe of each stretch lands on rectangles facing it.

    Returns index pairs (stretch, rectangle), the run along the edge and the near and far distance from it (dbu).
    """
    top = base + stretch[:, 3]
    first, second = pairs_where(len(stretch), len(others), lambda rows: (
        (others[None, :, 0] < stretch[rows, None, 2]) & (others[None, :, 2] > stretch[rows, None, 1])
        & (others[None, :, 1] < top[rows, None]) & (others[None, :, 3] > base[rows, None])))
    run = np.minimum(stretch[first, 2], others[second, 2]) - np.maximum(stretch[first, 1], others[second, 0])
    near = np.maximum(others[second, 1] - base[first], 0)
    far = np.minimum(others[second, 3] - base[first], stretch[first, 3])
    return first, second, run, near, far


def fringe(reach, distance):
    return FRINGE_ARC * np.arctan(reach * distance)


# Capacitance

class Tally:
    def __init__(self, count):
        self.couple = np.zeros((count, count))
        self.substrate = np.zeros(count)

    def add(self, first, second, value):
        np.add.at(self.couple, (first, second), value)

    def ground(self, nets, value):
        np.add.at(self.substrate, nets, value)


def area_terms(tally, layer, planes, views, coefficients, dbu):
    """Area of a layer to the nearest layer below, or to the substrate where nothing lies below."""
    plane = planes[layer]
    rects, nets = plane.rects, plane.rect_nets
    covered = np.zeros(len(rects))
    for lower in coefficients.below(layer):
        others, other_nets = views[(layer, lower)]
        first, second, shared = overlaps(rects, others)
        shared *= dbu * dbu
        np.add.at(covered, first, shared)
        apart = nets[first] != other_nets[second]
        tally.add(nets[first][apart], other_nets[second][apart],
                  coefficients.overlap[(layer, lower)] * shared[apart])
    whole = (rects[:, 2] - rects[:, 0]) * (rects[:, 3] - rects[:, 1]) * dbu * dbu
    tally.ground(nets, coefficients.area[layer] * (whole - covered))


def edge_terms(tally, layer, planes, views, coefficients, dbu):
    """Perimeter to the substrate, sidewall to the same layer and fringe to the layers below and above.

    Each edge looks out as far as the nearest shape of its own layer, within the side halo. Facing edges of two nets
    couple by C r / (s + offset), half of it counted from each edge. The fringe in front of an edge lands on the
    nearest layer below or above, and a band from a to b away from the edge takes the share
    0.6366 (atan(k b) - atan(k a)) of the side-overlap coefficient. The substrate keeps the perimeter coefficient
    less the same share, with the substrate's k, of all that lands below and of all that lies beyond a neighbour.
    """
    plane = planes[layer]
    edges, edge_nets = plane.edges, plane.edge_nets
    perimeter = coefficients.perimeter[layer]
    side, offset = coefficients.sidewall[layer]
    to_substrate = coefficients.reach(layer)
    halo = int(round(coefficients.halo / dbu))
    length = (np.abs(edges[:, 2] - edges[:, 0]) + np.abs(edges[:, 3] - edges[:, 1])) * dbu
    tally.ground(edge_nets, perimeter * length)

    # Outward normals: the inside of a KLayout polygon lies to the right of its edges
    direction = np.sign(edges[:, 2:] - edges[:, :2])
    normal = np.stack([-direction[:, 1], direction[:, 0]], axis=1)
    for turn, turned in TURNS.items():
        chosen = np.nonzero((normal[:, 0] == turn[0]) & (normal[:, 1] == turn[1]))[0]
        if not len(chosen):
            continue
        ends = turned(edges[chosen])
        facing = np.stack([np.minimum(ends[:, 0], ends[:, 2]), np.maximum(ends[:, 0], ends[:, 2]), ends[:, 1]],
                          axis=1)
        stretch = fronts(facing, turned(plane.rects), plane.rect_nets, halo)
        owner = edge_nets[chosen][stretch[:, 0]]
        base = facing[stretch[:, 0], 2]
        run = (stretch[:, 2] - stretch[:, 1]) * dbu
        depth = stretch[:, 3] * dbu
        blocker = stretch[:, 4]

        # Sidewall to the facing edge, half from each side, and the substrate fringe that the neighbour cuts off
        ended = blocker >= 0
        apart = ended & (blocker != owner)
        tally.add(owner[apart], blocker[apart], 0.5 * side * run[apart] / (depth[apart] + offset))
        tally.ground(owner[ended], -perimeter * run[ended] * (1 - fringe(to_substrate, depth[ended])))

        # Fringe onto the nearest layer below or above, within each stretch
        for other in coefficients.order:
            if other == layer:
                continue
            others, other_nets = views[(layer, other)]
            first, second, span, near, far = landings(stretch, base, turned(others))
            span, near, far = span * dbu, near * dbu, far * dbu
            reach = coefficients.reach(layer, other)
            apart = owner[first] != other_nets[second]
            tally.add(owner[first][apart], other_nets[second][apart], coefficients.side_overlap[(layer, other)]
                      * span[apart] * (fringe(reach, far[apart]) - fringe(reach, near[apart])))
            if not coefficients.is_below(other, layer):
                continue

            # Take the landing off the substrate fringe. Magic ignores the shield over a landing on the edge's own
            # net, so do the same to match its netlist.
            if coefficients.between(layer, other):
                plane_other = planes[other]
                tally.ground(owner[first][apart], -perimeter * span[apart]
                             * (fringe(to_substrate, far[apart]) - fringe(to_substrate, near[apart])))
                first, second, span, near, far = landings(stretch, base, turned(plane_other.rects))
                same = owner[first] == plane_other.rect_nets[second]
                first, span, near, far = first[same], span[same] * dbu, near[same] * dbu, far[same] * dbu
            tally.ground(owner[first], -perimeter * span * (fringe(to_substrate, far) - fringe(to_substrate, near)))


def estimate(layout, top_cell, kit, coefficients=None):
    coefficients = coefficients or magic_coefficients(kit)
    dbu = layout.dbu
    names, planes = planes_of(trace(layout, top_cell, kit), coefficients.order, dbu)
    views = {(source, target): visible(planes, source, target, coefficients)
             for source in coefficients.order for target in coefficients.order if source != target}
    tally = Tally(len(names))
    for layer in coefficients.order:
        if len(planes[layer].rects):
            area_terms(tally, layer, planes, views, coefficients, dbu)
            edge_terms(tally, layer, planes, views, coefficients, dbu)

    # Gather the pairs in farads, the substrate being VSS
    pairs = {}
    total = tally.couple + tally.couple.T
    for i, first in enumerate(names):
        for j in range(i + 1, len(names)):
            if total[i, j] > 0:
                pairs[(first, names[j])] = float(total[i, j]) * ATTO
        if first != GROUND and tally.substrate[i] != 0:
            key = tuple(sorted((first, GROUND)))
            pairs[key] = pairs.get(key, 0.0) + float(tally.substrate[i]) * ATTO
    return Estimate(sorted(set(names) | {GROUND}), pairs)
