# LEF abstract tests
import re

import klayout.db as db
import pytest

from drover import kit as kit_module
from drover.lef import METALS, LefError, lef_text, read_lef, write_lef

PORTS = [
    ("in", "INPUT", "SIGNAL"),
    ("out", "OUTPUT", "SIGNAL"),
    ("vdd", "INOUT", "POWER"),
    ("vss", "INOUT", "GROUND"),
    ("bias", "INPUT", "SIGNAL"),
]


@pytest.fixture(scope="module")
def kit():
    return kit_module.load()


def add_pin(cell, kit, metal, box, name, at=None):
    layout = cell.layout()
    cell.shapes(layout.layer(*kit.layer(metal))).insert(box)
    cell.shapes(layout.layer(*kit.layer(f"{metal}_pin"))).insert(box)
    position = at or box.center()
    cell.shapes(layout.layer(*kit.layer(f"{metal}_pin"))).insert(db.Text(name, db.Trans(position)))


def add_metal(cell, kit, metal, shape):
    cell.shapes(cell.layout().layer(*kit.layer(metal))).insert(shape)


def build(kit):
    """Build a 20 um x 12 um cell with pins in a rotated child and on every metal."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    leaf = layout.create_cell("LEAF")

    # Draw the child: met1 input pin and an L-shaped li1 obstruction
    add_pin(leaf, kit, "met1", db.Box(0, 0, 2000, 1000), "in")
    add_metal(leaf, kit, "li1", db.Polygon([
        db.Point(0, 1500), db.Point(3000, 1500), db.Point(3000, 3500),
        db.Point(2500, 3500), db.Point(2500, 2000), db.Point(0, 2000),
    ]))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Trans.R90, db.Vector(5000, 1000))))

    # Draw the top: boundary, met2 output, met3 rail, met4 ring, bias on met4 and met5
    top.shapes(layout.layer(*kit.layer("boundary"))).insert(db.Box(0, 0, 20000, 12000))
    add_metal(top, kit, "met2", db.Box(6000, 1000, 16000, 1400))
    add_pin(top, kit, "met2", db.Box(15000, 1000, 16000, 1400), "out")
    add_metal(top, kit, "met3", db.Box(0, 10000, 20000, 11000))
    add_pin(top, kit, "met3", db.Box(0, 10000, 1000, 11000), "vdd")
    add_pin(top, kit, "met3", db.Box(19000, 10000, 20000, 11000), "vdd")
    ring = db.Polygon(db.Box(8000, 3000, 14000, 9000))
    ring.insert_hole(db.Box(9000, 4000, 13000, 8000))
    add_metal(top, kit, "met4", ring)
    add_pin(top, kit, "met4", db.Box(10000, 3000, 12000, 3500), "vss")
    add_pin(top, kit, "met5", db.Box(16000, 5000, 19000, 8000), "bias")
    add_pin(top, kit, "met4", db.Box(16000, 5000, 17000, 6000), "bias")
    add_metal(top, kit, "li1", db.Box(1000, 6000, 3000, 6500))
    top.shapes(layout.layer(*kit.layer("via2"))).insert(db.Box(500, 10200, 700, 10400))
    return layout, top


def gds_round_trip(layout, path):
    layout.write(str(path))
    fresh = db.Layout()
    fresh.read(str(path))
    return fresh, fresh.top_cell()


def gds_layer(layout, cell, kit, key):
    index = layout.find_layer(*kit.layer(key))
    if index is None:
        return db.Region(), db.Texts()
    return db.Region(cell.begin_shapes_rec(index)).merged(), db.Texts(cell.begin_shapes_rec(index))


def gds_pin(layout, cell, kit, metal, name):
    pins, labels = gds_layer(layout, cell, kit, f"{metal}_pin")
    return pins.interacting(labels.with_text(name, False))


@pytest.fixture()
def abstract(kit, tmp_path):
    layout, top = build(kit)
    gds_layout, gds_top = gds_round_trip(layout, tmp_path / "top.gds")
    path = write_lef(layout, top, PORTS, tmp_path / "top.lef", kit=kit)
    text = path.read_text()
    print(f"lef: wrote {path.name}, {len(text.splitlines())} lines")
    return gds_layout, gds_top, text, read_lef(text)


def test_written_from_gds_geometry(kit, abstract):
    gds_layout, gds_top, text, _ = abstract
    assert lef_text(gds_layout, gds_top, PORTS, kit=kit) == text
    print("lef: text from the GDS read-back equals the written LEF")


def test_size_matches_gds_bbox(abstract):
    _, gds_top, _, macro = abstract
    box = gds_top.dbbox()
    print(f"lef: SIZE {macro.size}, GDS bbox {box}")
    assert (box.left, box.bottom) == (0, 0)
    assert macro.size == pytest.approx((box.width(), box.height()), abs=1e-9)
    assert macro.origin == (0.0, 0.0)
    assert macro.foreign == ("TOP", "0", "0")
    assert macro.macro_class == ("BLOCK",)
    assert macro.symmetry == ("X", "Y")
    assert macro.database_microns == 1000


def test_pins_match_gds_labels(kit, abstract):
    gds_layout, gds_top, _, macro = abstract
    assert list(macro.pins) == [name for name, _, _ in PORTS]
    for name, direction, use in PORTS:
        pin = macro.pins[name]
        assert (pin.direction, pin.use) == (direction, use)
        for metal in METALS:
            expected = gds_pin(gds_layout, gds_top, kit, metal, name)
            found = macro.pin_region(name, metal)
            assert (found ^ expected).is_empty(), f"{name} on {metal}"
        layers = sorted({layer for layer, _ in pin.rects})
        print(f"lef: pin {name} {direction} {use} on {', '.join(layers)}, {len(pin.rects)} rects")

    # Check every GDS label lands on a LEF pin rectangle of its name
    for metal in METALS:
        _, labels = gds_layer(gds_layout, gds_top, kit, f"{metal}_pin")
        for label in labels.each():
            region = macro.pin_region(label.string, metal)
            assert region.interacting(db.Texts([label])).count() == 1, f"{label.string} on {metal}"

    assert macro.pin_region("vdd", "met3").count() == 2
    assert [layer for layer, _ in macro.pins["bias"].rects] == ["met4", "met5"]
    assert macro.pin_region("in", "met1").bbox() == db.Box(4000, 1000, 5000, 3000)


def test_obs_is_metal_minus_pins(kit, abstract):
    gds_layout, gds_top, _, macro = abstract
    for metal in METALS:
        drawn, _ = gds_layer(gds_layout, gds_top, kit, metal)
        pins, _ = gds_layer(gds_layout, gds_top, kit, f"{metal}_pin")
        obs = macro.obs_region(metal)
        pin_rects = db.Region()
        for name in macro.pins:
            pin_rects += macro.pin_region(name, metal)
        assert (obs ^ (drawn - pins)).is_empty(), metal
        assert (obs & pin_rects).is_empty(), metal
        assert (drawn - (obs + pin_rects)).is_empty(), metal
        print(f"lef: {metal} obs {obs.area() / 1e6:.3f} um2 of drawn {drawn.area() / 1e6:.3f} um2")
    assert macro.obs_region("met5").is_empty()
    assert macro.obs_region("met4").holes().count() == 1


@pytest.mark.parametrize("order", [PORTS, PORTS[::-1]], ids=["given", "reversed"])
def test_pin_order_follows_ports(kit, order):
    layout, top = build(kit)
    macro = read_lef(lef_text(layout, top, order, kit=kit))
    print(f"lef: pins in order {list(macro.pins)}")
    assert list(macro.pins) == [name for name, _, _ in order]


def test_port_without_label_fails(kit):
    layout, top = build(kit)
    ports = PORTS + [("enable", "INPUT", "SIGNAL")]
    with pytest.raises(LefError, match="port enable has no labelled pin shape"):
        lef_text(layout, top, ports, kit=kit)
    print("lef: port without a label rejected")


def test_label_not_a_port_fails(kit):
    layout, top = build(kit)
    with pytest.raises(LefError, match="label bias on met4 pin is not a port"):
        lef_text(layout, top, PORTS[:-1], kit=kit)
    add_pin(top, kit, "met2", db.Box(1000, 1000, 2000, 1400), "spare")
    with pytest.raises(LefError, match="label spare on met2 pin is not a port"):
        lef_text(layout, top, PORTS, kit=kit)
    print("lef: label that is no port rejected")


@pytest.mark.parametrize("offset", [(1, 0), (0, 1), (-1, 0), (0, -1)])
def test_cell_off_origin_fails(kit, offset):
    layout, top = build(kit)
    top.transform(db.Trans(db.Vector(*offset)))
    with pytest.raises(LefError, match="not at the origin"):
        lef_text(layout, top, PORTS, kit=kit)
    print(f"lef: cell moved by {offset} dbu rejected")


def test_cell_grown_at_top_right_passes(kit):
    layout, top = build(kit)
    add_metal(top, kit, "met1", db.Box(19000, 11000, 20001, 12001))
    macro = read_lef(lef_text(layout, top, PORTS, kit=kit))
    print(f"lef: SIZE {macro.size} after growing the cell by 1 dbu")
    assert macro.size == (20.001, 12.001)


def test_empty_cell_fails(kit):
    layout = db.Layout()
    cell = layout.create_cell("EMPTY")
    with pytest.raises(LefError, match="cell EMPTY is empty"):
        lef_text(layout, cell, [], kit=kit)


def test_wrong_dbu_fails(kit):
    layout, top = build(kit)
    layout.dbu = 0.0005
    with pytest.raises(LefError, match="dbu"):
        lef_text(layout, top, PORTS, kit=kit)


@pytest.mark.parametrize("key, message", [("met2", "met2 drawing"), ("met2_pin", "met2 pin")])
def test_non_manhattan_fails(kit, key, message):
    layout, top = build(kit)
    slant = db.Polygon([db.Point(2000, 4000), db.Point(3000, 4000), db.Point(3000, 5000)])
    top.shapes(layout.layer(*kit.layer(key))).insert(slant)

    # Give the slanted pin Manhattan metal under it
    if key == "met2_pin":
        add_metal(top, kit, "met2", db.Box(2000, 4000, 3000, 5000))
    with pytest.raises(LefError, match=f"{message}: non-Manhattan polygon at \\(2.000, 4.000\\)"):
        lef_text(layout, top, PORTS, kit=kit)
    print(f"lef: slanted {key} polygon rejected")


@pytest.mark.parametrize("inset, passes", [(0, True), (-1, False)], ids=["on-edge", "outside"])
def test_label_position_limit(kit, inset, passes):
    layout, top = build(kit)
    box = db.Box(1000, 4000, 2000, 5000)
    add_pin(top, kit, "met2", box, "spare", at=db.Point(box.right - inset, box.center().y))
    ports = PORTS + [("spare", "INPUT", "SIGNAL")]
    if passes:
        macro = read_lef(lef_text(layout, top, ports, kit=kit))
        assert macro.pin_region("spare", "met2").bbox() == box
    else:
        with pytest.raises(LefError, match="label spare on met2 pin at .* lies on no pin shape"):
            lef_text(layout, top, ports, kit=kit)
    print(f"lef: label {inset} dbu inside the pin edge, passes={passes}")


def test_unlabelled_pin_shape_fails(kit):
    layout, top = build(kit)
    box = db.Box(1000, 4000, 2000, 5000)
    add_metal(top, kit, "met2", box)
    top.shapes(layout.layer(*kit.layer("met2_pin"))).insert(box)
    with pytest.raises(LefError, match="carries no label"):
        lef_text(layout, top, PORTS, kit=kit)


def test_two_labels_on_one_pin_fails(kit):
    layout, top = build(kit)
    top.shapes(layout.layer(*kit.layer("met2_pin"))).insert(db.Text("in", db.Trans(db.Point(15100, 1100))))
    with pytest.raises(LefError, match="carries labels in, out"):
        lef_text(layout, top, PORTS, kit=kit)


def test_pin_without_metal_fails(kit):
    layout, top = build(kit)
    pin_layer = layout.layer(*kit.layer("met1_pin"))
    top.shapes(pin_layer).insert(db.Box(1000, 4000, 2000, 5000))
    top.shapes(pin_layer).insert(db.Text("spare", db.Trans(db.Point(1500, 4500))))
    with pytest.raises(LefError, match="has no met1 drawing under it"):
        lef_text(layout, top, PORTS + [("spare", "INPUT", "SIGNAL")], kit=kit)


@pytest.mark.parametrize("port, message", [
    (("in", "IN", "SIGNAL"), "direction 'IN'"),
    (("in", "INPUT", "CLOCK"), "use 'CLOCK'"),
    (("in put", "INPUT", "SIGNAL"), "not a LEF name"),
    (("in", "INPUT"), "is not \\(name, direction, use\\)"),
])
def test_bad_port_fails(kit, port, message):
    layout, top = build(kit)
    with pytest.raises(LefError, match=message):
        lef_text(layout, top, [port] + PORTS[1:], kit=kit)


def test_duplicate_port_fails(kit):
    layout, top = build(kit)
    with pytest.raises(LefError, match="port in is listed twice"):
        lef_text(layout, top, PORTS + [PORTS[0]], kit=kit)


# Parser-level checks


def check_well_formed(text):
    """Walk the text line by line and return the blocks opened, in order."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    assert lines[-1] == "END LIBRARY"
    stack, opened = [], []
    for line in lines[:-1]:
        words = line.split()
        if words[0] in ("MACRO", "PIN") and len(words) == 2:
            stack.append((words[0], words[1]))
        elif line in ("PORT", "OBS", "UNITS"):
            stack.append((line, line if line == "UNITS" else None))
        elif words[0] == "END":
            assert stack, f"END without a block: {line}"
            block, name = stack.pop()
            assert (words[1] if len(words) == 2 else None) == name, f"{line} closes {block} {name}"
            opened.append(block)
        else:
            assert line.endswith(" ;"), f"statement without ';': {line}"
            if words[0] == "RECT":
                assert all(re.fullmatch(r"\d+\.\d{3}", value) for value in words[1:5]), line
                assert len(words) == 6, line
    assert not stack, f"blocks left open: {stack}"
    return opened


def test_text_well_formed(abstract):
    _, _, text, macro = abstract
    opened = check_well_formed(text)
    print(f"lef: closed blocks {len(opened)}")
    assert opened.count("PIN") == len(PORTS)
    assert opened.count("PORT") == len(PORTS)
    assert opened.count("MACRO") == 1
    assert opened.count("OBS") == 1
    assert opened.count("UNITS") == 1
    assert text.startswith("VERSION 5.8 ;\n")
    assert 'BUSBITCHARS "[]" ;' in text and 'DIVIDERCHAR "/" ;' in text
    assert "  DATABASE MICRONS 1000 ;" in text
    assert "  SIZE 20.000 BY 12.000 ;" in text


def drop_line(text, line):
    lines = text.splitlines()
    lines.remove(line)
    return "\n".join(lines)


GARBLES = {
    "port-unclosed": (lambda text: drop_line(text, "    END"), "unexpected"),
    "pin-end-name": (lambda text: text.replace("  END out", "  END outx"), "END outx closes out"),
    "macro-unclosed": (lambda text: text.replace("END TOP\n", ""), "END LIBRARY closes TOP"),
    "obs-unclosed": (lambda text: drop_line(text, "  END"), "unexpected TOP in MACRO TOP"),
    "missing-semicolon": (lambda text: re.sub(r"(RECT \S+ \S+ \S+ \S+) ;", r"\1", text, count=1), "line 19: RECT takes 4 values"),
    "unknown-statement": (lambda text: text.replace("  CLASS BLOCK ;", "  CLASS BLOCK ;\n  DENSITY 1 ;"), "unexpected DENSITY"),
    "rect-three-values": (lambda text: re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", r"RECT \1 \2 \3 ;", text, count=1), "RECT takes 4 values"),
    "rect-not-number": (lambda text: re.sub(r"RECT (\S+)", "RECT x1", text, count=1), "line 19: RECT has a value that is not a number"),
    "rect-reversed": (lambda text: re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", r"RECT \3 \2 \1 \4 ;", text, count=1), "not a lower-left"),
    "truncated": (lambda text: text[: text.index("    PORT\n") + 9], "text ends"),
    "empty": (lambda text: "", "LEF text is empty"),
    "no-end-library": (lambda text: text.replace("END LIBRARY", ""), "text ends"),
    "after-end-library": (lambda text: text + "MACRO X\n", "continues after END LIBRARY"),
    "no-units": (lambda text: re.sub(r"UNITS\n.*\nEND UNITS\n", "", text), "no UNITS"),
    "no-size": (lambda text: re.sub(r"  SIZE .*\n", "", text), "has no SIZE"),
    "two-macros": (lambda text: text.replace("END LIBRARY", "MACRO B\n  SIZE 1 BY 1 ;\nEND B\nEND LIBRARY"), "2 macros"),
    "duplicate-pin": (lambda text: text.replace("  PIN out\n", "  PIN in\n").replace("  END out\n", "  END in\n"), "PIN in appears twice"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_text_fails(abstract, garble):
    _, _, text, _ = abstract
    change, message = GARBLES[garble]
    broken = change(text)
    assert broken != text
    with pytest.raises(LefError, match=message):
        read_lef(broken)
    print(f"lef: garbled text ({garble}) rejected")
