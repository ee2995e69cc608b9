# Array description, netlist and layout of sar10_cdac
import dataclasses
from collections import Counter

import klayout.db as db
import pytest

from drover import kit as kitdata
from drover import lef, netlist, structure, tiler
from drover.cli import cdac_ports


@pytest.fixture(scope="module")
def array():
    return structure.build_array()


@pytest.fixture(scope="module")
def drawn(array):
    kit = kitdata.load()
    layout, top = tiler.draw_cdac(array, kit)
    return kit, layout, top


def parse_devices(lines):
    devices = []
    for line in lines:
        if not line.startswith("X"):
            continue
        name, top, bottom, model, *params = line.split()
        values = dict(param.split("=") for param in params)
        devices.append((name, top, bottom, model, float(values["w"]), float(values["l"])))
    return devices


def test_unit_counts_follow_the_split(array):
    print("checking unit counts of each half")
    for half in array.halves:
        counts = Counter((unit.role, unit.bit) for unit in half.units)
        for level in range(array.msb_bits):
            assert counts[("msb", array.ladder_bits + level)] == 2 ** level
        assert counts[("sample", None)] == 1
        assert counts[("coupling", None)] == array.coupling_units
        for node in range(1, array.ladder_bits + 1):
            assert counts[("shunt", array.ladder_bits - node)] == 1
        for node in range(1, array.ladder_bits):
            assert counts[("series", node)] == 2
        assert counts[("term", array.ladder_bits)] == 1


def test_ladder_connections(array):
    print("checking the C-2C ladder nets")
    for half in array.halves:
        ladder = lambda node: half.net("ladder", node)
        for unit in half.units:
            if unit.role == "coupling":
                assert (unit.top, unit.bottom) == (half.net("top"), ladder(1))
            elif unit.role == "shunt":
                node = array.ladder_bits - unit.bit
                assert (unit.top, unit.bottom) == (ladder(node), half.net("bit", unit.bit))
            elif unit.role == "series":
                assert (unit.top, unit.bottom) == (ladder(unit.bit), ladder(unit.bit + 1))
            elif unit.role == "term":
                assert (unit.top, unit.bottom) == (ladder(array.ladder_bits), half.net("term"))
            elif unit.role in ("msb", "sample"):
                assert unit.top == half.net("top")


def floating_nets(half):
    return {half.net("top")} | {unit.top for unit in half.units if unit.role in ("shunt", "series", "term")}


def own_nodes(half):
    """The floating nodes that each driven bottom plate of a half is a capacitor of."""
    owners = {}
    for unit in half.units:
        if unit.role != "dummy" and unit.bottom not in floating_nets(half):
            owners.setdefault(unit.bottom, set()).add(unit.top)
    return owners


def foreign_neighbours(half):
    """Side-by-side bottom plates in the ladder rows where one is a floating node and the other a foreign driven net."""
    floating, owners = floating_nets(half), own_nodes(half)
    found = []
    for row in half.ladder_rows_above + half.ladder_rows_below:
        units = sorted((u for u in half.units if u.row == row), key=lambda u: u.col)
        for here, there in zip(units, units[1:]):
            for node, net in ((here.bottom, there.bottom), (there.bottom, here.bottom)):
                if node in floating and net not in floating and net != "VSS" and node not in owners[net]:
                    found.append((here.name, there.name))
    return found


@pytest.mark.parametrize("msb_bits", [3, 4, 5, 6, 7])
def test_ladder_bottom_plates_have_no_foreign_neighbour(msb_bits):
    design = structure.load_design()
    design["array"]["msb_bits"] = msb_bits
    design["array"]["ladder_bits"] = 9 - msb_bits
    split = structure.build_array(design)
    print(f"checking the neighbours of the ladder's bottom plates for M = {msb_bits}")
    for half in split.halves:
        assert foreign_neighbours(half) == []
        assert not [u for u in half.units if u.role == "coupling" and u.row not in half.ladder_rows_above]


def test_foreign_neighbour_is_found():
    half = structure.build_array().halves[0]
    shunt = next(u for u in half.units if u.role == "shunt" and u.bit == 3)
    other = next(u for u in half.units if u.role == "shunt" and u.bit == 2)
    swapped = dataclasses.replace(half, units=[
        dataclasses.replace(u, col=other.col) if u is shunt else dataclasses.replace(u, col=shunt.col) if u is other
        else u for u in half.units])
    print(f"swapping {shunt.name} and {other.name}: {foreign_neighbours(swapped)}")
    assert foreign_neighbours(swapped)


def test_each_ladder_node_leaves_between_its_own_plates():
    array = structure.build_array()
    for half in array.halves:
        series_row = half.ladder_rows_above[0]
        row = {u.col: u for u in half.units if u.row == series_row}
        for node in range(1, array.ladder_bits + 1):
            net = half.net("ladder", node)
            col = half.ladder_offset + structure.exit_column(array.ladder_bits, node)
            left, right = row[col], row[col + 1]
            print(f"{net} leaves between {left.name} and {right.name}")
            assert left.top == net or left.role == "dummy"
            assert right.bottom == net or right.role == "dummy"
            assert not (left.role == "dummy" and right.role == "dummy")


def test_split_must_give_nine_weighted_bits():
    design = structure.load_design()
    design["array"]["ladder_bits"] = 3
    with pytest.raises(ValueError, match="M \\+ K"):
        structure.build_array(design)


def test_missing_and_garbled_design_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        structure.load_design(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[array\nmsb_bits = \n")
    with pytest.raises(Exception):
        structure.load_design(garbled)


def test_netlist_units_and_sizes_match_the_description(array):
    print("checking the netlist against the description")
    devices = parse_devices(netlist.cdac_lines(array))
    described = Counter((unit.top, unit.bottom) for half in array.halves for unit in half.units)
    listed = Counter((top, bottom) for _, top, bottom, _, _, _ in devices)
    assert listed == described
    sizes = {unit.name: (unit.w_um, unit.l_um) for half in array.halves for unit in half.units}
    for name, top, bottom, model, w, l in devices:
        assert model == netlist.MIM
        assert (w, l) == sizes[name[1:]]


def test_netlist_ports_are_the_array_ports(array):
    header = [line for line in netlist.cdac_lines(array) if line.startswith(".subckt")][0]
    assert header.split()[2:] == array.ports()


def centroid_errors(array, rules=tiler.Rules()):
    """Offset of every top-plate group's centroid from the block centre, in grid steps."""
    errors = {}
    for half in array.halves:
        half_tiler = tiler.HalfTiler(half, rules, 0.0, 0.0)
        first, last = half.msb_rows
        block = [unit for unit in half.units if first <= unit.row < last and unit.col >= half.block_offset]
        xs = [half_tiler.centre(u.row + 1, u.col + 1)[0] for u in block]
        ys = [half_tiler.centre(u.row + 1, u.col + 1)[1] for u in block]
        cx, cy = sum(xs) / len(xs), sum(ys) / len(ys)
        groups = {}
        for unit in block:
            if unit.role != "dummy":
                groups.setdefault((unit.role, unit.bit), []).append(half_tiler.centre(unit.row + 1, unit.col + 1))
        for key, points in groups.items():
            gx = sum(p[0] for p in points) / len(points)
            gy = sum(p[1] for p in points) / len(points)
            errors[(half.side,) + key] = ((gx - cx) / half_tiler.pitch_x, (gy - cy) / half_tiler.pitch_y, len(points))
    return errors


def test_every_bit_is_common_centroid(array):
    print("checking the centroid of every bit")
    for key, (dx, dy, count) in centroid_errors(array).items():
        print(f"  {key}: {dx:+.3f}, {dy:+.3f} steps over {count} units")
        assert abs(dx) <= 1.0 and abs(dy) <= 1.0
        if count > 1:
            assert abs(dx) < 1e-9 and abs(dy) < 1e-9


def test_layout_capacitors_match_the_description(array, drawn):
    kit, layout, top = drawn
    capm = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("capm"))))
    capm.merge()
    units = [unit for half in array.halves for unit in half.units]
    rings = sum(2 * (h.rows + 2) + 2 * h.cols for h in array.halves)
    assert capm.count() == len(units) + rings
    for polygon in capm.each():
        b = polygon.bbox()
        assert (b.width() * layout.dbu, b.height() * layout.dbu) == pytest.approx((array.unit_w_um, array.unit_l_um))


def test_lef_matches_the_layout(array, drawn):
    kit, layout, top = drawn
    text = lef.lef_text(layout, top, cdac_ports(array), kit=kit)
    macro = lef.read_lef(text)
    bbox = top.bbox()
    assert macro.size == pytest.approx((bbox.width() * layout.dbu, bbox.height() * layout.dbu))
    assert list(macro.pins) == array.ports()
    print("checking every LEF pin against its label in the layout")
    for key in ("met1_pin", "met2_pin", "met4_pin"):
        layer = layout.layer(*kit.layer(key))
        drawn_pins = db.Region(top.shapes(layer))
        for shape in top.shapes(layer).each():
            if not shape.is_text():
                continue
            name = shape.text.string
            point = shape.text.trans.disp
            region = macro.pin_region(name, key.split("_")[0])
            assert region.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1
            assert (region ^ drawn_pins.interacting(db.Region(db.Box(point, point).enlarged(1)))).is_empty()


def test_wrong_kit_name_fails():
    with pytest.raises(kitdata.KitError, match="nokit"):
        kitdata.load("nokit")


@pytest.mark.parametrize("msb_bits", [3, 4, 5, 6, 7])
def test_every_split_tiles_clean_and_common_centroid(msb_bits):
    import importlib.util
    from pathlib import Path

    script = Path(__file__).resolve().parent.parent / "rules" / "guard_shield.py"
    spec = importlib.util.spec_from_file_location("guard_shield", script)
    guard_shield = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(guard_shield)

    print(f"tiling the split M = {msb_bits}, K = {9 - msb_bits}")
    design = structure.load_design()
    design["array"]["msb_bits"] = msb_bits
    design["array"]["ladder_bits"] = 9 - msb_bits
    split = structure.build_array(design)
    for key, (dx, dy, count) in centroid_errors(split).items():
        assert abs(dx) <= 1.0 and abs(dy) <= 1.0
        if count > 1:
            assert abs(dx) < 1e-9 and abs(dy) < 1e-9
    kit = kitdata.load()
    layout, top = tiler.draw_cdac(split, kit)
    rule = guard_shield.load_config(script.parent / "guard_shield.toml", kit.layers)["sar10_cdac"]
    nodes = tuple(half.net("ladder", node) for half in split.halves for node in range(1, split.ladder_bits + 1))
    findings, errors = guard_shield.check_cell(layout, top, dataclasses.replace(rule, floating_routes=nodes),
                                               kit.layers)
    assert findings == [] and errors == []


def test_unit_just_under_the_capm_width_fails(array):
    kit = kitdata.load()
    narrow = dataclasses.replace(array, unit_w_um=kit.rules_um["capm_width"] - 0.005)
    with pytest.raises(ValueError, match="capm.1"):
        tiler.draw_cdac(narrow, kit)
    wide = dataclasses.replace(array, unit_w_um=kit.rules_um["capm_width"])
    tiler.check_rules(wide, tiler.Rules(), kit)


def test_column_gap_just_under_the_met3_rule_fails(array):
    kit = kitdata.load()
    limit = kit.rules_um["capm_unrelated_met3"] + tiler.Rules().plate_margin
    with pytest.raises(ValueError, match="capm.11"):
        tiler.check_rules(array, dataclasses.replace(tiler.Rules(), gap_x=limit - 0.005), kit)
    tiler.check_rules(array, dataclasses.replace(tiler.Rules(), gap_x=limit), kit)


def test_via2_just_under_its_capm_spacing_fails(array):
    kit = kitdata.load()
    limit = kit.rules_um["capm_via2_spacing"]
    with pytest.raises(ValueError, match="capm.8"):
        tiler.check_rules(array, dataclasses.replace(tiler.Rules(), tab_via=limit - 0.005), kit)
    tiler.check_rules(array, dataclasses.replace(tiler.Rules(), tab_via=limit), kit)
