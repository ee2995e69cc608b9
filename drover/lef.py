# LEF abstract writer and reader
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from drover import kit as kit_module


class LefError(RuntimeError):
    pass


METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")
DATABASE_MICRONS = 1000
NAME_PATTERN = re.compile(r"^[^\s;#\"]+$")


def _um(value):
    return f"{value / DATABASE_MICRONS:.3f}"


def _rect_line(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def _point_um(point):
    return f"({_um(point.x)}, {_um(point.y)})"


def _layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region(), db.Texts()
    return db.Region(cell.begin_shapes_rec(index)), db.Texts(cell.begin_shapes_rec(index))


def _check_manhattan(region, what):
    for polygon in region.each():
        if not polygon.is_rectilinear():
            raise LefError(f"{what}: non-Manhattan polygon at {_point_um(polygon.bbox().p1)}")


def _rectangles(region, what):
    _check_manhattan(region, what)
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_convex(db.Polygon.PO_any):
            if not piece.is_box():
                raise LefError(f"{what}: polygon at {_point_um(polygon.bbox().p1)} splits into a non-rectangle")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def _check_ports(ports):
    names = []
    for port in ports:
        if len(port) != 3:
            raise LefError(f"port {port!r} is not (name, direction, use)")
        name, direction, use = port
        if not isinstance(name, str) or not NAME_PATTERN.match(name):
            raise LefError(f"port name {name!r} is not a LEF name")
        if name in names:
            raise LefError(f"port {name} is listed twice")
        if direction not in DIRECTIONS:
            raise LefError(f"port {name}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"port {name}: use {use!r} is not one of {', '.join(USES)}")
        names.append(name)


def _pin_shapes(layout, cell, kit, metal, internal=()):
    """Return the pin polygons of one metal by label, with its whole pin and drawn regions. Labels named in internal
    name nets for the layout checks; they carry no pin shape and must lie on drawn metal."""
    drawn, _ = _layer_region(layout, cell, kit.layer(metal))
    pins, labels = _layer_region(layout, cell, kit.layer(f"{metal}_pin"))
    drawn.merge()
    pins.merge()
    _check_manhattan(drawn, f"{metal} drawing")
    _check_manhattan(pins, f"{metal} pin")

    # Check pins sit on drawn metal
    bare = pins - drawn
    if not bare.is_empty():
        raise LefError(f"{metal} pin at {_point_um(bare.bbox().p1)} has no {metal} drawing under it")

    # Match labels to pin polygons
    polygons = list(pins.each())
    names = [set() for _ in polygons]
    for label in labels.each():
        point = label.position()
        if label.string in internal:
            where = f"internal label {label.string} on {metal} pin at {_point_um(point)}"
            if any(polygon.inside(point) for polygon in polygons):
                raise LefError(f"{where} lies on a pin shape")
            if not any(polygon.inside(point) for polygon in drawn.each()):
                raise LefError(f"{where} lies on no {metal}")
            continue
        hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
        if not hits:
            raise LefError(f"label {label.string} on {metal} pin at {_point_um(point)} lies on no pin shape")
        for index in hits:
            names[index].add(label.string)

    by_name = {}
    for polygon, found in zip(polygons, names):
        if not found:
            raise LefError(f"{metal} pin shape at {_point_um(polygon.bbox().p1)} carries no label")
        if len(found) > 1:
            raise LefError(f"{metal} pin shape at {_point_um(polygon.bbox().p1)} carries labels {', '.join(sorted(found))}")
        by_name.setdefault(found.pop(), db.Region()).insert(polygon)
    return by_name, pins, drawn


def lef_text(layout, cell, ports, *, kit=None, internal=()):
    kit = kit or kit_module.load()
    ports = list(ports)
    _check_ports(ports)
    internal = set(internal)
    both = sorted(internal & {name for name, _, _ in ports})
    if both:
        raise LefError(f"{', '.join(both)} listed both as a port and as an internal label")
    if abs(layout.dbu - 1.0 / DATABASE_MICRONS) > 1e-12:
        raise LefError(f"layout dbu is {layout.dbu} um, the LEF needs {1.0 / DATABASE_MICRONS} um")
    if not NAME_PATTERN.match(cell.name):
        raise LefError(f"cell name {cell.name!r} is not a LEF name")

    # Check the cell is drawn from the origin
    box = cell.bbox()
    if box.empty():
        raise LefError(f"cell {cell.name} is empty")
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"cell {cell.name} has its lower-left corner at {_point_um(box.p1)}, not at the origin")

    # Collect pins and obstructions per metal
    port_names = [name for name, _, _ in ports]
    pin_rects = {name: [] for name in port_names}
    obstructions = []
    for metal in METALS:
        by_name, pins, drawn = _pin_shapes(layout, cell, kit, metal, internal)
        for name in sorted(by_name):
            if name not in pin_rects:
                raise LefError(f"label {name} on {metal} pin is not a port of {cell.name}")
            pin_rects[name].append((metal, _rectangles(by_name[name], f"{metal} pin {name}")))
        remaining = (drawn - pins).merged()
        boxes = _rectangles(remaining, f"{metal} obstruction")
        if boxes:
            obstructions.append((metal, boxes))

        # Check every piece of metal lies under a pin or obstruction
        written = db.Region()
        for piece in boxes:
            written.insert(piece)
        loose = drawn - (written + pins)
        if not loose.is_empty():
            raise LefError(f"{metal} at {_point_um(loose.bbox().p1)} is neither pin nor obstruction")

    for name in port_names:
        if not pin_rects[name]:
            raise LefError(f"port {name} has no labelled pin shape in {cell.name}")

    # Write the abstract
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {DATABASE_MICRONS} ;",
        "END UNITS",
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_um(box.right)} BY {_um(box.top)} ;",
        "  SYMMETRY X Y ;",
    ]
    for name, direction, use in ports:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, boxes in pin_rects[name]:
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {_rect_line(piece)}" for piece in boxes]
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        for metal, boxes in obstructions:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {_rect_line(piece)}" for piece in boxes]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(layout, cell, ports, path, *, kit=None, internal=()):
    path = Path(path)
    path.write_text(lef_text(layout, cell, ports, kit=kit, internal=internal))
    return path


# Reader


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    size: tuple = ()
    origin: tuple = ()
    foreign: tuple = ()
    macro_class: tuple = ()
    symmetry: tuple = ()
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)
    database_microns: int = 0

    def _region(self, rects, layer):
        region = db.Region()
        scale = self.database_microns
        for rect_layer, (x1, y1, x2, y2) in rects:
            if rect_layer == layer:
                region.insert(db.Box(round(x1 * scale), round(y1 * scale), round(x2 * scale), round(y2 * scale)))
        return region.merged()

    def pin_region(self, name, layer):
        return self._region(self.pins[name].rects, layer)

    def obs_region(self, layer):
        return self._region(self.obs, layer)


class _Tokens:
    def __init__(self, text):
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0].replace(";", " ; ")
            self.items += [(token, number) for token in line.split()]
        self.position = 0
        self.statement_line = 0

    def line(self):
        if self.position < len(self.items):
            return self.items[self.position][1]
        return self.items[-1][1] if self.items else 0

    def fail(self, message, line=None):
        raise LefError(f"LEF line {line or self.line()}: {message}")

    def done(self):
        return self.position >= len(self.items)

    def next(self, what="a token"):
        if self.done():
            self.fail(f"text ends where {what} is expected")
        token = self.items[self.position][0]
        self.position += 1
        return token

    def expect(self, value):
        token = self.next(value)
        if token != value:
            self.position -= 1
            self.fail(f"expected {value}, found {token}")

    def statement(self, keyword, count=None):
        """Read the arguments of one statement up to its semicolon."""
        start = self.statement_line = self.line()
        args = []
        while True:
            token = self.next(f"';' closing {keyword}")
            if token == ";":
                break
            args.append(token)
        if count is not None and len(args) != count:
            self.fail(f"{keyword} takes {count} values, found {len(args)}", start)
        return args

    def numbers(self, keyword, count):
        args = self.statement(keyword, count)
        try:
            return tuple(float(value) for value in args)
        except ValueError:
            self.fail(f"{keyword} has a value that is not a number: {' '.join(args)}", self.statement_line)

    def close(self, name):
        found = self.next(f"END {name}")
        if found != name:
            self.position -= 1
            self.fail(f"END {found} closes {name}")


def _read_rect(tokens, layer, rects):
    if layer is None:
        tokens.fail("RECT before any LAYER")
    x1, y1, x2, y2 = tokens.numbers("RECT", 4)
    if x1 >= x2 or y1 >= y2:
        tokens.fail(f"RECT {x1} {y1} {x2} {y2} is not a lower-left, upper-right pair", tokens.statement_line)
    rects.append((layer, (x1, y1, x2, y2)))


def _read_geometry(tokens, block, rects):
    layer = None
    while True:
        keyword = tokens.next(f"END of {block}")
        if keyword == "END":
            return
        if keyword == "LAYER":
            layer = tokens.statement("LAYER", 1)[0]
        elif keyword == "RECT":
            _read_rect(tokens, layer, rects)
        else:
            tokens.position -= 1
            tokens.fail(f"unexpected {keyword} in {block}")


def _read_pin(tokens, pin):
    while True:
        keyword = tokens.next(f"END {pin.name}")
        if keyword == "END":
            tokens.close(pin.name)
            break
        if keyword == "DIRECTION":
            pin.direction = tokens.statement("DIRECTION", 1)[0]
        elif keyword == "USE":
            pin.use = tokens.statement("USE", 1)[0]
        elif keyword == "PORT":
            _read_geometry(tokens, f"PORT of {pin.name}", pin.rects)
        else:
            tokens.position -= 1
            tokens.fail(f"unexpected {keyword} in PIN {pin.name}")
    if not pin.direction or not pin.use:
        tokens.fail(f"PIN {pin.name} lacks DIRECTION or USE")
    if not pin.rects:
        tokens.fail(f"PIN {pin.name} has no RECT")


def _read_macro(tokens, macro):
    while True:
        keyword = tokens.next(f"END {macro.name}")
        if keyword == "END":
            tokens.close(macro.name)
            break
        if keyword == "CLASS":
            macro.macro_class = tuple(tokens.statement("CLASS"))
        elif keyword == "ORIGIN":
            macro.origin = tokens.numbers("ORIGIN", 2)
        elif keyword == "FOREIGN":
            args = tokens.statement("FOREIGN")
            if len(args) not in (1, 3):
                tokens.fail(f"FOREIGN takes a name and an optional point, found {' '.join(args)}", tokens.statement_line)
            macro.foreign = tuple(args)
        elif keyword == "SIZE":
            width, by, height = tokens.statement("SIZE", 3)
            if by != "BY":
                tokens.fail(f"SIZE needs BY, found {by}", tokens.statement_line)
            try:
                macro.size = (float(width), float(height))
            except ValueError:
                tokens.fail(f"SIZE {width} BY {height} is not numeric", tokens.statement_line)
        elif keyword == "SYMMETRY":
            macro.symmetry = tuple(tokens.statement("SYMMETRY"))
        elif keyword == "PIN":
            pin = Pin(tokens.next("a pin name"))
            if pin.name in macro.pins:
                tokens.fail(f"PIN {pin.name} appears twice")
            _read_pin(tokens, pin)
            macro.pins[pin.name] = pin
        elif keyword == "OBS":
            _read_geometry(tokens, "OBS", macro.obs)
        else:
            tokens.position -= 1
            tokens.fail(f"unexpected {keyword} in MACRO {macro.name}")
    if not macro.size:
        tokens.fail(f"MACRO {macro.name} has no SIZE")


def read_lef(text):
    """Parse a LEF abstract of exactly one macro, with its units, and return the Macro."""
    tokens = _Tokens(text)
    if tokens.done():
        raise LefError("LEF text is empty")
    macros = []
    version = None
    database_microns = None
    while True:
        keyword = tokens.next("END LIBRARY")
        if keyword == "VERSION":
            version = tokens.statement("VERSION", 1)[0]
        elif keyword in ("BUSBITCHARS", "DIVIDERCHAR"):
            tokens.statement(keyword, 1)
        elif keyword == "UNITS":
            while True:
                unit = tokens.next("END UNITS")
                if unit == "END":
                    tokens.close("UNITS")
                    break
                if unit != "DATABASE":
                    tokens.position -= 1
                    tokens.fail(f"unexpected {unit} in UNITS")
                kind, value = tokens.statement("DATABASE", 2)
                if kind != "MICRONS" or not value.isdigit():
                    tokens.fail(f"DATABASE {kind} {value} is not DATABASE MICRONS with a whole number", tokens.statement_line)
                database_microns = int(value)
        elif keyword == "MACRO":
            macro = Macro(tokens.next("a macro name"))
            _read_macro(tokens, macro)
            macros.append(macro)
        elif keyword == "END":
            tokens.close("LIBRARY")
            break
        else:
            tokens.position -= 1
            tokens.fail(f"unexpected {keyword} at library level")
    if not tokens.done():
        tokens.fail(f"text continues after END LIBRARY with {tokens.next()}")
    if version is None:
        raise LefError("LEF has no VERSION")
    if database_microns is None:
        raise LefError("LEF has no UNITS DATABASE MICRONS")
    if len(macros) != 1:
        raise LefError(f"LEF holds {len(macros)} macros, expected exactly one")
    macros[0].database_microns = database_microns
    return macros[0]
