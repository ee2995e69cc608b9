# Guard ring and shield check
import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from drover import kit  # noqa: E402
from rules import verdict  # noqa: E402

DEFAULT_CONFIG = Path(__file__).resolve().parent / "guard_shield.toml"
RULE_KEYS = {"guard", "routes", "shield_net", "shield_um"}
OPTIONAL_KEYS = {"floating_routes"}

# Drawing layers and the layers that join them, bottom up
CONDUCTORS = ["tap", "li1", "met1", "met2", "met3", "capm", "met4", "met5"]
VIAS = [
    ("licon", "tap", "li1"),
    ("mcon", "li1", "met1"),
    ("via1", "met1", "met2"),
    ("via2", "met2", "met3"),
    ("via3_plate", "capm", "met4"),
    ("via3_wire", "met3", "met4"),
    ("via4", "met4", "met5"),
]
PINS = ["li1", "met1", "met2", "met3", "met4", "met5"]


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class CellRule:
    guard: tuple
    routes: tuple
    shield_net: str
    shield_um: float
    floating_routes: tuple = ()


@dataclass
class Report:
    path: str
    findings: list = field(default_factory=list)
    errors: list = field(default_factory=list)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def load_config(path, layers):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"config {path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"config {path} cannot be read: {error}") from None
    rules = {}
    for cell, table in data.items():
        where = f"config {path} [{cell}]"
        if not isinstance(table, dict):
            raise CheckError(f"{where} is not a table")
        missing = sorted(RULE_KEYS - set(table))
        unknown = sorted(set(table) - RULE_KEYS - OPTIONAL_KEYS)
        if missing or unknown:
            raise CheckError(f"{where}: missing keys {missing}, unknown keys {unknown}")
        guard, routes = table["guard"], table["routes"]
        shield_net, shield_um = table["shield_net"], table["shield_um"]
        lists = [("guard", guard), ("routes", routes)]
        if "floating_routes" in table:
            lists.append(("floating_routes", table["floating_routes"]))
        for key, value in lists:
            if not (isinstance(value, list) and value and all(isinstance(item, str) and item for item in value)):
                raise CheckError(f"{where}: {key} must be a non-empty list of names")
        floating = table.get("floating_routes", [])
        both = sorted(set(routes) & set(floating))
        if both:
            raise CheckError(f"{where}: {', '.join(both)} listed both as a route and as a floating route")
        unknown_layers = [name for name in guard if name not in layers or name.endswith("_pin")]
        if unknown_layers:
            raise CheckError(f"{where}: unknown guard layers {unknown_layers}")
        if not (isinstance(shield_net, str) and shield_net):
            raise CheckError(f"{where}: shield_net must be a net name")
        if shield_net in routes:
            raise CheckError(f"{where}: shield net {shield_net} is also a route")
        if shield_net in floating:
            raise CheckError(f"{where}: shield net {shield_net} is also a floating route")
        if isinstance(shield_um, bool) or not isinstance(shield_um, (int, float)) or not shield_um > 0:
            raise CheckError(f"{where}: shield_um must be a positive number")
        rules[cell] = CellRule(tuple(guard), tuple(routes), shield_net, float(shield_um), tuple(floating))
    return rules


def um(value, dbu):
    return f"{value * dbu:.3f}"


def point_text(x, y, dbu):
    return f"({um(x, dbu)},{um(y, dbu)})"


def box_text(box, dbu):
    return f"{point_text(box.left, box.bottom, dbu)}-{point_text(box.right, box.top, dbu)}"


class Nets:
    """Nets of one flattened cell, named by the labels on the pin layers."""

    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.layers = layers
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.regions = {}

        # Load conductors and vias
        for name in CONDUCTORS + ["licon", "mcon", "via1", "via2", "via3", "via4"]:
            self.regions[name] = self.l2n.make_polygon_layer(self.index(name), name)

        # Split via3 by the capacitor top plate
        via3, capm = self.regions["via3"], self.regions["capm"]
        self.regions["via3_plate"] = via3 & capm
        self.regions["via3_wire"] = via3 - capm
        self.l2n.register(self.regions["via3_plate"], "via3_plate")
        self.l2n.register(self.regions["via3_wire"], "via3_wire")

        # Connect the stack
        for name in CONDUCTORS:
            self.l2n.connect(self.regions[name])
        for via, lower, upper in VIAS:
            self.l2n.connect(self.regions[via])
            self.l2n.connect(self.regions[lower], self.regions[via])
            self.l2n.connect(self.regions[via], self.regions[upper])

        # Attach labels
        texts = {}
        for metal in PINS:
            texts[metal] = self.l2n.make_text_layer(self.index(f"{metal}_pin"), f"{metal}_pin")
            self.l2n.connect(self.regions[metal], texts[metal])

        self.l2n.extract_netlist()
        circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self.nets = {}
        self.names = {}
        if circuit is not None:
            for net in circuit.each_net():
                found = set()
                for metal in PINS:
                    shapes = db.Shapes()
                    self.l2n.shapes_of_net(net, texts[metal], True, shapes)
                    found.update(shape.text_string for shape in shapes.each() if shape.is_text())
                self.nets[net.cluster_id] = net
                for name in found:
                    self.names.setdefault(name, set()).add(net.cluster_id)

        # List labels that touch no metal
        self.loose = set()
        for metal in PINS:
            iterator = layout.begin_shapes(cell, self.index(f"{metal}_pin"))
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text() and shape.text_string not in self.names:
                    self.loose.add((shape.text_string, metal))
                iterator.next()

    def index(self, name):
        layer, datatype = self.layers[name]
        return self.layout.layer(layer, datatype)

    def flat(self, name):
        return db.Region(self.layout.begin_shapes(self.cell, self.index(name))).merged()

    def named(self, name, what):
        """Cluster ids of the nets labelled name; a missing label is an error."""
        if name in self.names:
            return self.names[name]
        layers = sorted(metal for label, metal in self.loose if label == name)
        if layers:
            raise CheckError(f"label {name} of the {what} touches no {', '.join(layers)} shape")
        raise CheckError(f"label {name} of the {what} not found on any pin layer")

    def shapes(self, ids, name):
        region = db.Region()
        for cluster in ids:
            region += self.l2n.shapes_of_net(self.nets[cluster], self.regions[name], True)
        return region.merged()


def check_guard(cell, rule, nets, shield_ids, dbu):
    findings = []
    guarded = db.Region()
    for name in rule.guard:
        guarded += nets.flat(name)
    if guarded.is_empty():
        raise CheckError(f"no {', '.join(rule.guard)} shapes to guard")
    region = guarded.bbox()
    region_text = box_text(region, dbu)
    progress(f"{cell}: guard: region {region_text}")

    # Find the rings whose hole holds the region
    enclosing = []
    for ring in nets.flat("tap").each_merged():
        for hole_index in range(ring.holes()):
            hole = db.Region(db.Polygon(list(ring.each_point_hole(hole_index))))
            if (db.Region(region) - hole).is_empty():
                enclosing.append(ring)
                break
    if not enclosing:
        findings.append(f"{cell}: guard: no closed tap ring around the guarded region {region_text}")
        return findings

    shield_tap = nets.shapes(shield_ids, "tap")
    grounded = [ring for ring in enclosing if not (db.Region(ring) & shield_tap).is_empty()]
    if grounded:
        progress(f"{cell}: guard: tap ring {box_text(grounded[0].bbox(), dbu)} on {rule.shield_net}")
        return findings
    for ring in enclosing:
        findings.append(
            f"{cell}: guard: tap ring {box_text(ring.bbox(), dbu)} around the guarded region "
            f"{region_text} is not on {rule.shield_net}"
        )
    return findings


def edge_gaps(start, end, pieces):
    """Parts of [start, end] that no interval of pieces covers."""
    gaps = []
    cursor = start
    for low, high in sorted(pieces):
        if low > cursor:
            gaps.append((cursor, min(low, end)))
        cursor = max(cursor, high)
        if cursor >= end:
            break
    if cursor < end:
        gaps.append((cursor, end))
    return [(low, high) for low, high in gaps if high > low]


def inside_corner(route_met4, point):
    """True where the route turns around the point, covering three of its four quadrants."""
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return (probe & route_met4).area() == 3


def core_span(edge, core):
    """The part of an axis-parallel edge that runs along a side of the core box, or None."""
    if edge.dy() == 0:
        if edge.p1.y not in (core.bottom, core.top):
            return None
        low, high = sorted((edge.p1.x, edge.p2.x))
        low, high = max(low, core.left), min(high, core.right)
    else:
        if edge.p1.x not in (core.left, core.right):
            return None
        low, high = sorted((edge.p1.y, edge.p2.y))
        low, high = max(low, core.bottom), min(high, core.top)
    return (low, high) if high > low else None


def check_edges(cell, route, route_met4, allowed, other, rule, outline, dbu, core=None):
    findings = []
    shield_dbu = round(rule.shield_um / dbu)
    depth = shield_dbu + 1
    reach = db.Region(route_met4.bbox().enlarged(depth + 1, depth + 1))
    allowed = allowed & reach
    other = other & reach
    checked = exempt = on_core = 0

    for polygon in route_met4.each_merged():
        for edge in polygon.each_edge():
            edge_text = f"{route} edge {point_text(edge.p1.x, edge.p1.y, dbu)}-{point_text(edge.p2.x, edge.p2.y, dbu)}"
            horizontal = edge.dy() == 0
            if not (horizontal or edge.dx() == 0):
                findings.append(f"{cell}: shield: {edge_text} is off-axis and cannot be checked")
                continue

            # Skip the pin edge on the cell outline
            if horizontal and edge.p1.y in (outline.bottom, outline.top):
                exempt += 1
                continue
            if not horizontal and edge.p1.x in (outline.left, outline.right):
                exempt += 1
                continue

            # Skip the cut along the array core; an edge that runs partly on it is checked off it
            along = core_span(edge, core) if core is not None else None
            if along is not None and along[1] - along[0] == edge.length():
                on_core += 1
                continue
            checked += 1

            # Build the band on the outer side (merged polygons run clockwise, so metal is on the right)
            if horizontal:
                normal = (0, 1 if edge.dx() > 0 else -1)
                start, end = sorted((edge.p1.x, edge.p2.x))
                line = edge.p1.y
                band = db.Box(start, line, end, line + normal[1] * depth)
            else:
                normal = (-1 if edge.dy() > 0 else 1, 0)
                start, end = sorted((edge.p1.y, edge.p2.y))
                line = edge.p1.x
                band = db.Box(line, start, line + normal[0] * depth, end)
            band_region = db.Region(band)

            # Remove shield met4 that a foreign shape hides from the edge
            sweep = db.Edge(0, 0, normal[0] * depth, normal[1] * depth)
            foreign = other & band_region
            hidden = foreign.minkowski_sum(sweep) & band_region
            visible = (allowed & band_region) - hidden

            pieces = []
            for piece in visible.each_merged():
                box = piece.bbox()
                pieces.append((box.left, box.right) if horizontal else (box.bottom, box.top))

            # Accept the spacing square at an inside corner, which the route bounds on two sides
            for point in (edge.p1, edge.p2):
                if inside_corner(route_met4, point):
                    at = point.x if horizontal else point.y
                    pieces.append((at - shield_dbu, at + shield_dbu))
            if along is not None:
                pieces.append(along)
            for low, high in edge_gaps(start, end, pieces):
                if horizontal:
                    part = (low, line, high, line)
                    sub_band = db.Box(low, line, high, line + normal[1] * depth)
                else:
                    part = (line, low, line, high)
                    sub_band = db.Box(line, low, line + normal[0] * depth, high)
                if (foreign & db.Region(sub_band)).is_empty():
                    reason = f"no {rule.shield_net} or {route} met4 within {rule.shield_um:.3f} um"
                else:
                    reason = f"faces met4 not on {rule.shield_net} or {route}"
                span = f"{point_text(part[0], part[1], dbu)}-{point_text(part[2], part[3], dbu)}"
                findings.append(f"{cell}: shield: {edge_text} is unshielded over {span}: {reason}")

    counts = f"{checked} edges checked, {exempt} on the cell outline"
    if core is not None:
        counts += f", {on_core} on the array core boundary"
    progress(f"{cell}: shield: {route} {counts}")
    return findings


def named_ids(nets, names, what, errors):
    """Cluster ids of each labelled net; a missing label goes to errors."""
    found = {}
    for name in names:
        try:
            found[name] = nets.named(name, what)
        except CheckError as error:
            errors.append(str(error))
    return found


def check_shields(cell, rule, nets, shield_ids, outline, dbu):
    findings = []
    errors = []
    shield_dbu = round(rule.shield_um / dbu)
    if abs(shield_dbu * dbu - rule.shield_um) > 1e-9:
        raise CheckError(f"shield_um {rule.shield_um} is not a whole number of database units ({dbu} um)")

    all_met4 = nets.flat("met4")
    shield_met4 = nets.shapes(shield_ids, "met4")
    shield_met5 = nets.shapes(shield_ids, "met5")
    capm = nets.flat("capm")
    route_ids = named_ids(nets, rule.routes, "route", errors)

    for route, ids in route_ids.items():
        # Refuse shorted routes
        shorts = [rule.shield_net] if ids & shield_ids else []
        shorts += [other for other, other_ids in route_ids.items() if other != route and ids & other_ids]
        if shorts:
            findings.append(f"{cell}: shield: {route} is shorted to {', '.join(shorts)}")
            continue

        route_met4 = nets.shapes(ids, "met4")
        if route_met4.is_empty():
            errors.append(f"route {route} has no met4 shapes")
            continue
        allowed = (shield_met4 + route_met4).merged()
        other = all_met4 - allowed
        findings += check_edges(cell, route, route_met4, allowed, other, rule, outline, dbu)

        # Check the met5 cover over the routing
        uncovered = (route_met4 - capm) - shield_met5
        for piece in uncovered.each_merged():
            findings.append(
                f"{cell}: shield: {route} met4 {box_text(piece.bbox(), dbu)} is not covered by {rule.shield_net} met5"
            )
        progress(f"{cell}: shield: {route} met5 cover checked")

    if rule.floating_routes:
        floating_findings, floating_errors = check_floating(
            cell, rule, nets, shield_ids, route_ids, shield_met4, shield_met5, all_met4, outline, dbu
        )
        findings += floating_findings
        errors += floating_errors
    return findings, errors


def array_core(nets, shield_ids, margin):
    """Bounding box of the capm that is not on the shield net, grown by margin, or None.

    The margin is the shield distance. Where a route leaves the core between two floating plates, grounded met4
    can come no nearer than the met4 spacing to the plates, so the route is checked from that distance on.
    """
    active = nets.flat("capm") - nets.shapes(shield_ids, "capm")
    return None if active.is_empty() else active.bbox().enlarged(margin, margin)


def check_floating(cell, rule, nets, shield_ids, route_ids, shield_met4, shield_met5, all_met4, outline, dbu):
    findings = []
    errors = []
    floating_ids = named_ids(nets, rule.floating_routes, "floating route", errors)

    core = array_core(nets, shield_ids, round(rule.shield_um / dbu))
    if core is None:
        errors.append(f"no capm off {rule.shield_net} to bound the array core")
    else:
        progress(f"{cell}: shield: array core {box_text(core, dbu)}")

    for route, ids in floating_ids.items():
        # Refuse shorted floating routes
        shorts = [rule.shield_net] if ids & shield_ids else []
        shorts += [other for other, other_ids in route_ids.items() if ids & other_ids]
        shorts += [other for other, other_ids in floating_ids.items() if other != route and ids & other_ids]
        if shorts:
            findings.append(f"{cell}: shield: {route} is shorted to {', '.join(shorts)}")
            continue
        if core is None:
            continue

        # Clip the route to its run outside the array core
        route_met4 = nets.shapes(ids, "met4")
        if route_met4.is_empty():
            errors.append(f"floating route {route} has no met4 shapes")
            continue
        outside = route_met4 - db.Region(core)
        if outside.is_empty():
            errors.append(f"floating route {route} has no met4 outside the array core {box_text(core, dbu)}")
            continue
        if route_met4.interacting(db.Region(core)).count():
            progress(f"{cell}: shield: {route} met4 inside the array core {box_text(core, dbu)} not checked")

        allowed = (shield_met4 + route_met4).merged()
        other = all_met4 - allowed
        findings += check_edges(cell, route, outside, allowed, other, rule, outline, dbu, core)

        # Check the met5 cover over the run outside the core
        for piece in (outside - shield_met5).each_merged():
            findings.append(
                f"{cell}: shield: {route} met4 {box_text(piece.bbox(), dbu)} is not covered by {rule.shield_net} met5"
            )
        progress(f"{cell}: shield: {route} met5 cover checked")
    return findings, errors


def check_cell(layout, cell, rule, layers):
    """Findings and errors for one top cell; the layout is flattened in place."""
    findings = []
    errors = []
    dbu = layout.dbu
    layout.flatten(cell.cell_index(), -1, True)
    outline = cell.bbox()
    nets = Nets(layout, cell, layers)
    progress(f"{cell.name}: {len(nets.nets)} nets, labels {' '.join(sorted(nets.names)) or 'none'}")
    try:
        shield_ids = nets.named(rule.shield_net, "shield net")
    except CheckError as error:
        return findings, [str(error)]

    try:
        findings += check_guard(cell.name, rule, nets, shield_ids, dbu)
    except CheckError as error:
        errors.append(str(error))
    try:
        shield_findings, shield_errors = check_shields(cell.name, rule, nets, shield_ids, outline, dbu)
        findings += shield_findings
        errors += shield_errors
    except CheckError as error:
        errors.append(str(error))
    return findings, errors


def check_file(path, rules, layers):
    report = Report(str(path))
    progress(f"guard_shield: reading {path}")
    if not Path(path).is_file():
        report.errors.append(f"{path}: error: file not found")
        return report
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        report.errors.append(f"{path}: error: cannot be read: {error}")
        return report
    tops = list(layout.top_cells())
    if not tops:
        report.errors.append(f"{path}: error: holds no cells")
        return report
    for cell in tops:
        if cell.name not in rules:
            report.errors.append(f"{cell.name}: error: cell is not in the config")
            continue
        findings, errors = check_cell(layout, cell, rules[cell.name], layers)
        report.findings += findings
        report.errors += [f"{cell.name}: error: {error}" for error in errors]
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check guard rings and route shields in built GDS files.")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--config", default=str(DEFAULT_CONFIG), help="rule table (TOML)")
    options = parser.parse_args(argv)

    try:
        layers = kit.load().layers
        rules = load_config(options.config, layers)
    except (kit.KitError, CheckError) as error:
        verdict.emit(f"guard_shield: error: {error}")
        return 2
    progress(f"guard_shield: {len(rules)} cells in {options.config}")

    def check(path):
        report = check_file(path, rules, layers)
        return report.findings, report.errors

    return verdict.run(options.gds, check)


if __name__ == "__main__":
    sys.exit(main())
