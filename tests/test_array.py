# Array description, netlist and layout of sar10_cdac
import dataclasses
import importlib.util
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from drover import kit as kitdata
from drover import lef, netlist, structure, switchbank, tiler
from drover.cli import cdac_ports

CASES = Path(__file__).resolve().parent / "cases"
PLAIN = CASES / "design_plain.toml"
GUARD_SHIELD = Path(__file__).resolve().parent.parent / "rules" / "guard_shield.py"


@pytest.fixture(scope="module")
def array():
    return structure.build_array(structure.load_design(PLAIN))


@pytest.fixture(scope="module")
def drawn(array):
    kit = kitdata.load()
    layout, top = tiler.draw_cdac(array, kit)
    return kit, layout, top


def parse_devices(lines):
    """The MiM capacitors of a netlist, whose lines carry two nets."""
    devices = []
    for line in lines:
        if not line.startswith("X") or netlist.MIM not in line.split():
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
    design = structure.load_design(PLAIN)
    design["array"]["msb_bits"] = msb_bits
    design["array"]["ladder_bits"] = 9 - msb_bits
    split = structure.build_array(design)
    print(f"checking the neighbours of the ladder's bottom plates for M = {msb_bits}")
    for half in split.halves:
        assert foreign_neighbours(half) == []
        assert not [u for u in half.units if u.role == "coupling" and u.row not in half.ladder_rows_above]


def test_foreign_neighbour_is_found():
    half = structure.build_array(structure.load_design(PLAIN)).halves[0]
    shunt = next(u for u in half.units if u.role == "shunt" and u.bit == 3)
    other = next(u for u in half.units if u.role == "shunt" and u.bit == 2)
    swapped = dataclasses.replace(half, units=[
        dataclasses.replace(u, col=other.col) if u is shunt else dataclasses.replace(u, col=shunt.col) if u is other
        else u for u in half.units])
    print(f"swapping {shunt.name} and {other.name}: {foreign_neighbours(swapped)}")
    assert foreign_neighbours(swapped)


def test_each_ladder_node_leaves_between_its_own_plates():
    array = structure.build_array(structure.load_design(PLAIN))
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
    design = structure.load_design(PLAIN)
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
    # The termination's bottom plate sits on VCM
    terms = {half.net("term") for half in array.halves}
    described = Counter((unit.top, "VCM" if unit.bottom in terms else unit.bottom)
                        for half in array.halves for unit in half.units)
    listed = Counter((top, bottom) for _, top, bottom, _, _, _ in devices)
    assert listed == described
    sizes = {unit.name: (unit.w_um, unit.l_um) for half in array.halves for unit in half.units}
    for name, top, bottom, model, w, l in devices:
        assert model == netlist.MIM
        assert (w, l) == sizes[name[1:]]


def test_netlist_ports_are_the_fixed_ports(array):
    header = [line for line in netlist.cdac_lines(array) if line.startswith(".subckt")][0]
    assert header.split()[2:] == switchbank.PORTS


def centroid_errors(array, rules=tiler.Rules()):
    """Offset of every top-plate group's centroid from the block centre, in grid steps."""
    errors = {}
    for half in array.halves:
        half_tiler = tiler.HalfTiler(half, rules, 0.0, 0.0, array.unit_w_um, array.unit_l_um)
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
    text = lef.lef_text(layout, top, cdac_ports(), kit=kit, internal=tiler.internal_labels(array))
    macro = lef.read_lef(text)
    bbox = top.bbox()
    assert macro.size == pytest.approx((bbox.width() * layout.dbu, bbox.height() * layout.dbu))
    assert list(macro.pins) == switchbank.PORTS
    print("checking every LEF pin against its label in the layout")
    internal = set(tiler.internal_labels(array))
    for key in ("met1_pin", "met2_pin", "met3_pin", "met4_pin"):
        layer = layout.layer(*kit.layer(key))
        drawn_pins = db.Region(top.shapes(layer))
        for shape in top.shapes(layer).each():
            if not shape.is_text():
                continue
            name = shape.text.string
            if name in internal:
                continue
            point = shape.text.trans.disp
            region = macro.pin_region(name, key.split("_")[0])
            assert region.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1
            assert (region ^ drawn_pins.interacting(db.Region(db.Box(point, point).enlarged(1)))).is_empty()


def test_wrong_kit_name_fails():
    with pytest.raises(kitdata.KitError, match="nokit"):
        kitdata.load("nokit")


def guard_shield_findings(split, layout, top, kit):
    """Findings and errors of rules/guard_shield.py on a drawn array, every ladder node of the split checked."""
    spec = importlib.util.spec_from_file_location("guard_shield", GUARD_SHIELD)
    guard_shield = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(guard_shield)
    rule = guard_shield.load_config(GUARD_SHIELD.parent / "guard_shield.toml", kit.layers)["sar10_cdac"]
    nodes = tuple(half.net("ladder", node) for half in split.halves for node in range(1, split.ladder_bits + 1))
    return guard_shield.check_cell(layout, top, dataclasses.replace(rule, floating_routes=nodes), kit.layers)


@pytest.mark.parametrize("msb_bits", [3, 4, 5, 6, 7])
def test_every_split_tiles_clean_and_common_centroid(msb_bits):
    print(f"tiling the split M = {msb_bits}, K = {9 - msb_bits}")
    design = structure.load_design(PLAIN)
    design["array"]["msb_bits"] = msb_bits
    design["array"]["ladder_bits"] = 9 - msb_bits
    split = structure.build_array(design)
    for key, (dx, dy, count) in centroid_errors(split).items():
        assert abs(dx) <= 1.0 and abs(dy) <= 1.0
        if count > 1:
            assert abs(dx) < 1e-9 and abs(dy) < 1e-9
    kit = kitdata.load()
    layout, top = tiler.draw_cdac(split, kit)
    findings, errors = guard_shield_findings(split, layout, top, kit)
    assert findings == [] and errors == []


def resized(array, w_um):
    """The array with its slot and every unit w_um wide."""
    halves = [dataclasses.replace(half, units=[dataclasses.replace(unit, w_um=w_um) for unit in half.units])
              for half in array.halves]
    return dataclasses.replace(array, unit_w_um=w_um, halves=halves)


def test_unit_just_under_the_capm_width_fails(array):
    kit = kitdata.load()
    narrow = resized(array, kit.rules_um["capm_width"] - 0.005)
    with pytest.raises(ValueError, match="capm.1"):
        tiler.draw_cdac(narrow, kit)
    wide = resized(array, kit.rules_um["capm_width"])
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


# Trimmed capacitors and the Cc slot count

def trimmed_design(msb_bits=5, coupling_units=3, coupling=0.8, term=0.6, unit_um=4.0):
    design = structure.load_design(PLAIN)
    design["array"].update(msb_bits=msb_bits, ladder_bits=9 - msb_bits, unit_w_um=unit_um, unit_l_um=unit_um,
                           coupling_units=coupling_units,
                           coupling_w_um=coupling * unit_um, coupling_l_um=coupling * unit_um,
                           term_w_um=term * unit_um, term_l_um=term * unit_um)
    return design


def capm_boxes(layout, top, kit):
    capm = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("capm"))))
    capm.merge()
    return [polygon.bbox() for polygon in capm.each()]


def test_ladder_rows_take_any_cc_slot_count():
    print("checking the ladder rows for two to four Cc slots")
    series, nodes = structure.ladder_rows(4, 2)
    assert series == [None] + [("series", 3)] * 2 + [("series", 2)] * 2 + [("series", 1)] * 2 + [None]
    assert nodes == [None, ("term", 4)] + [("shunt", node) for node in (4, 3, 2, 1)] + [("coupling", 1)] * 2
    for ladder_bits in (2, 3, 4, 5):
        for slots in (2, 3, 4):
            series, nodes = structure.ladder_rows(ladder_bits, slots)
            assert len(series) == len(nodes)
            assert nodes[-slots:] == [("coupling", 1)] * slots
            assert nodes.count(("coupling", 1)) == slots
    with pytest.raises(ValueError, match="at least two slots"):
        structure.ladder_rows(4, 1)


def test_trimmed_capacitors_are_drawn_at_their_netlisted_size():
    kit = kitdata.load()
    array = structure.build_array(structure.load_design(CASES / "design_trimmed.toml"))
    layout, top = tiler.draw_cdac(array, kit)
    boxes = capm_boxes(layout, top, kit)
    slot = (tiler.um(array.unit_w_um), tiler.um(array.unit_l_um))

    # Compare every drawn capm size with the netlist, the dummy rings at the slot size
    listed = Counter((tiler.um(w), tiler.um(l)) for *_, w, l in parse_devices(netlist.cdac_lines(array)))
    listed[slot] += sum(2 * (h.rows + 2) + 2 * h.cols for h in array.halves)
    drawn = Counter((b.width(), b.height()) for b in boxes)
    print(f"drawn capm sizes in nm: {dict(drawn)}")
    assert drawn == listed
    assert listed[(3215, 3200)] == 2 * 3 and listed[(2400, 2405)] == 2

    # Hold every capm edge on the 5 nm grid and every trimmed capm in the middle of its slot
    full = [b for b in boxes if (b.width(), b.height()) == slot]
    columns = {b.left + b.right for b in full}
    rows = {b.bottom + b.top for b in full}
    via3 = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("via3"))))
    for b in boxes:
        assert all(edge % 5 == 0 for edge in (b.left, b.right, b.bottom, b.top))
        if (b.width(), b.height()) == slot:
            continue
        assert min(abs(b.left + b.right - x) for x in columns) <= 5
        assert min(abs(b.bottom + b.top - y) for y in rows) <= 5

        # Check the via3 contacts of a trimmed capm against the tiler's margin
        inside = via3 & db.Region(b)
        assert inside.count() > 0
        contacts = inside.bbox()
        margin = min(contacts.left - b.left, b.right - contacts.right, contacts.bottom - b.bottom, b.top - contacts.top)
        print(f"trimmed capm {b.width()} x {b.height()} nm holds {inside.count()} via3, {margin} nm from its edge")
        assert margin >= tiler.um(tiler.Rules().via3_margin)


def test_trimmed_capm_just_under_capm_1_fails():
    kit = kitdata.load()
    least = kit.rules_um["capm_width"]
    for key, name in (("coupling_w_um", "P_cc_1"), ("term_l_um", "P_t_1")):
        design = structure.load_design(PLAIN)
        design["array"][key] = least - 0.005
        print(f"drawing {key} = {least - 0.005} um")
        with pytest.raises(ValueError, match=f"{name}.*capm.1"):
            tiler.draw_cdac(structure.build_array(design), kit)
        design["array"][key] = least
        tiler.check_rules(structure.build_array(design), tiler.Rules(), kit)


def test_trimmed_capm_via3_enclosure_just_under_capm_4_fails():
    kit = kitdata.load()
    least = kit.rules_um["capm_via3_enclosure"]
    print(f"capm.4 of the kit: {least} um")

    # Size the termination so that three via3 leave exactly the tiler's margin on each side
    for margin, passes in ((least - 0.005, False), (least, True)):
        rules = dataclasses.replace(tiler.Rules(), via3_margin=margin)
        design = structure.load_design(PLAIN)
        design["array"]["term_w_um"] = round(2 * margin + 2 * rules.via_pitch_mimcc + tiler.VIA3_UM, 3)
        array = structure.build_array(design)
        if passes:
            tiler.check_rules(array, rules, kit)
        else:
            with pytest.raises(ValueError, match="P_t_1.*capm.4"):
                tiler.check_rules(array, rules, kit)


def test_capm_larger_than_its_slot_fails():
    kit = kitdata.load()
    print("drawing a termination 10 nm wider than its slot")
    array = structure.build_array(structure.load_design(PLAIN))
    units = [dataclasses.replace(unit, w_um=unit.w_um + 0.01) if unit.role == "term" else unit
             for unit in array.halves[0].units]
    wide = dataclasses.replace(array, halves=[dataclasses.replace(array.halves[0], units=units), array.halves[1]])
    with pytest.raises(ValueError, match="P_t_1.*capm.3"):
        tiler.check_rules(wide, tiler.Rules(), kit)

    # Refuse a trimmed size over the slot in the design, and take one equal to it
    design = structure.load_design(PLAIN)
    design["array"]["coupling_l_um"] = 4.01
    with pytest.raises(ValueError, match="coupling_l_um"):
        structure.build_array(design)
    design["array"]["coupling_l_um"] = 4.0
    structure.build_array(design)


def test_trimmed_sizes_snap_to_the_grid():
    design = structure.load_design(PLAIN)
    design["array"].update(coupling_w_um=3.2172, coupling_l_um=3.2176)
    unit = structure.build_array(design).halves[0].by_role("coupling")[0]
    print(f"Cc piece of 3.2172 x 3.2176 um is drawn {unit.w_um} x {unit.l_um} um")
    assert (unit.w_um, unit.l_um) == (3.215, 3.22)
    assert f"w={unit.w_um} l={unit.l_um}" in "\n".join(netlist.cdac_lines(structure.build_array(design)))


def test_capm_and_via3_positions_by_hand():
    rules = tiler.Rules()
    print("placing capm sides and via3 rows against hand values")

    # Round both edges of an odd 2.405 um side about 5.5 um down by half a grid step
    assert tiler.centred_span(5.5, 2.405) == pytest.approx((4.295, 6.7))
    assert tiler.centred_span(5.5, 4.0) == pytest.approx((3.5, 7.5))
    with pytest.raises(ValueError, match="grid"):
        tiler.centred_span(5.5, 2.4025)

    # Fit four via3 at 0.8 um pitch on 3.2 um, 0.3 um from each edge
    assert tiler.via3_row(0.0, 3.2, rules) == pytest.approx([0.3, 1.1, 1.9, 2.7])

    # Fit three on 2.405 um, where the low margin of 0.3025 um rounds down to 0.3 um
    assert tiler.via3_row(0.0, 2.405, rules) == pytest.approx([0.3, 1.1, 1.9])


def test_slot_off_the_10_nm_grid_fails():
    print("building slots of 4.005 um and 4.01 um")
    design = structure.load_design(PLAIN)
    design["array"]["unit_l_um"] = 4.005
    with pytest.raises(ValueError, match="unit_l_um"):
        structure.build_array(design)
    design["array"]["unit_l_um"] = 4.01
    structure.build_array(design)


@pytest.mark.parametrize("msb_bits", [5, 6, 7])
@pytest.mark.parametrize("coupling_units", [2, 3, 4])
def test_cc_slots_tile_clean(msb_bits, coupling_units):
    print(f"tiling M = {msb_bits} with Cc in {coupling_units} trimmed slots")
    kit = kitdata.load()
    split = structure.build_array(trimmed_design(msb_bits, coupling_units))
    for half in split.halves:
        series_row, node_row = half.ladder_rows_above
        assert len([u for u in half.units if u.row == series_row]) == half.cols
        assert len([u for u in half.units if u.row == node_row]) == half.cols
        couplings = sorted(u.col for u in half.by_role("coupling"))
        assert couplings == list(range(half.cols - coupling_units, half.cols))
        assert all(u.row == node_row for u in half.by_role("coupling"))
    layout, top = tiler.draw_cdac(split, kit)
    drawn = Counter((b.width(), b.height()) for b in capm_boxes(layout, top, kit))
    assert drawn[(3200, 3200)] == 2 * coupling_units and drawn[(2400, 2400)] == 2
    findings, errors = guard_shield_findings(split, layout, top, kit)
    assert findings == [] and errors == []


def test_json_and_toml_designs_give_the_same_array():
    from_toml = structure.build_array(structure.load_design(CASES / "design_trimmed.toml"))
    from_json = structure.build_array(structure.load_design(CASES / "design_trimmed.json"))
    print(f"TOML and JSON designs: {from_toml.coupling_units} Cc slots, "
          f"term {from_toml.halves[0].by_role('term')[0].w_um} um wide")
    assert from_json == from_toml
    assert netlist.cdac_lines(from_json) == netlist.cdac_lines(from_toml)
    assert from_toml.halves[0].by_role("term")[0].l_um == 2.405


def test_unknown_or_missing_design_key_fails():
    print("reading designs with an unknown, a missing and a fractional key")
    with pytest.raises(ValueError, match="coupling_width_um"):
        structure.load_design(CASES / "design_unknown_key.toml")
    design = structure.load_design(PLAIN)
    design["array"]["term_um"] = 2.4
    with pytest.raises(ValueError, match="term_um"):
        structure.build_array(design)
    design = structure.load_design(PLAIN)
    del design["array"]["coupling_units"]
    with pytest.raises(ValueError, match="coupling_units"):
        structure.build_array(design)
    design = structure.load_design(PLAIN)
    design["array"]["coupling_units"] = 2.5
    with pytest.raises(ValueError, match="coupling_units"):
        structure.build_array(design)


def test_garbled_or_unknown_design_file_fails(tmp_path):
    print("reading a garbled JSON design, a YAML file and a missing file")
    with pytest.raises(ValueError):
        structure.load_design(CASES / "design_garbled.json")
    text = tmp_path / "sar10.yaml"
    text.write_text("array: {}\n")
    with pytest.raises(ValueError, match="toml or .json"):
        structure.load_design(text)
    with pytest.raises(FileNotFoundError):
        structure.load_design(tmp_path / "absent.json")


def test_missing_magic_rule_fails(tmp_path):
    print("reading capm.4 from a partial technology file")
    tech = tmp_path / "nokit" / "libs.tech" / "magic" / "nokit.tech"
    tech.parent.mkdir(parents=True)
    tech.write_text("drc\n surround *mimcap *metal3/m3 140 absence_illegal\nend\n")
    with pytest.raises(kitdata.KitError, match="capm"):
        kitdata.read_rules(tmp_path / "nokit")


# Termination in more than one slot

@pytest.mark.parametrize("ladder_bits, terms, allowed", [
    (2, 1, True), (2, 4, True), (3, 2, True), (3, 3, False), (4, 2, True), (4, 3, False), (5, 1, True),
    (5, 2, False), (6, 2, False),
])
def test_termination_slots_by_ladder_length(ladder_bits, terms, allowed):
    print(f"K = {ladder_bits} with {terms} termination slots: {'drawn' if allowed else 'refused'}")
    if not allowed:
        with pytest.raises(ValueError, match="termination slots"):
            structure.ladder_rows(ladder_bits, 2, terms)
        return
    series, nodes = structure.ladder_rows(ladder_bits, 2, terms)
    assert len(series) == len(nodes)
    assert nodes.count(("term", ladder_bits)) == terms


@pytest.mark.parametrize("msb_bits, terms", [(7, 3), (6, 2), (5, 2)])
def test_termination_slots_build_and_tile_clean(msb_bits, terms):
    design = structure.load_design(PLAIN)
    design["array"].update(msb_bits=msb_bits, ladder_bits=9 - msb_bits, term_units=terms, term_w_um=3.0,
                           term_l_um=3.0)
    array = structure.build_array(design)
    for half in array.halves:
        assert [(unit.top, unit.bottom, unit.w_um) for unit in half.by_role("term")] == \
            [(half.net("ladder", 9 - msb_bits), half.net("term"), 3.0)] * terms
    kit = kitdata.load()
    layout, top = tiler.draw_cdac(array, kit)
    findings, errors = guard_shield_findings(array, layout, top, kit)
    print(f"M = {msb_bits} with {terms} termination slots: {len(findings)} shield findings, {len(errors)} errors")
    assert findings == [] and errors == []


def test_termination_slot_count_must_be_whole_and_positive():
    design = structure.load_design(PLAIN)
    for value in (0, 1.5):
        design["array"]["term_units"] = value
        with pytest.raises(ValueError):
            structure.build_array(design)


@pytest.mark.parametrize("trims, says", [
    ([[3.0, 3.0]], "is not a table of bits"),
    ({"x": [3.0, 3.0]}, "the bit is not a number"),
    ({"9": [3.0, 3.0]}, "no such weighted bit"),
    ({"3": [3.0]}, "is not a positive width and length"),
    ({"3": [3.0, 4.5]}, "larger than the slot"),
])
def test_garbled_trims_fail(trims, says):
    design = structure.load_design(PLAIN)
    design["array"]["trims"] = trims
    with pytest.raises(ValueError, match=says) as error:
        structure.build_array(design)
    print(f"trims {trims!r}: {error.value}")


def test_trim_lands_on_the_bits_first_unit_and_on_a_shunt():
    design = structure.load_design(PLAIN)
    design["array"]["trims"] = {"8": [3.5, 3.6], "1": [3.2, 3.3]}
    array = structure.build_array(design)
    for half in array.halves:
        trimmed = [(unit.name, unit.role, unit.w_um, unit.l_um) for unit in half.units if unit.w_um != 4.0]
        print(f"half {half.side}: {trimmed}")
        assert trimmed == [(f"{half.side}_b8_1", "msb", 3.5, 3.6), (f"{half.side}_sh1_1", "shunt", 3.2, 3.3)]
