# Parasitic estimate of the drawn array against hand calculations and against Magic
import dataclasses
import math
import time
from pathlib import Path

import klayout.db as db
import pytest

from drover import couplings, parasitics, structure, switchbank, tiler
from drover import kit as kitdata

ROOT = Path(__file__).resolve().parent.parent
CANDIDATE = ROOT / "tests" / "cases" / "design_plain.toml"
DESIGN = ROOT / "design" / "sar10.json"

# Agreement with Magic on the built cell. The estimate applies Magic's own rules and distance laws and comes within
# 0.01 % of every floating node's capacitance on the built array, the residue being Magic's rounding of its printed
# values to five digits. The limits leave room for geometry the array does not draw yet, and stay well below what a
# wrong law costs: a doubled sidewall or fringe reach moves some floating node by 10 % or more.
RELATIVE_LIMIT = 0.01
ABSOLUTE_LIMIT_FF = 0.01
SMALL_PAIR_FF = 1.0


@pytest.fixture(scope="module")
def kit():
    return kitdata.load()


@pytest.fixture(scope="module")
def table(kit):
    return parasitics.coefficients(kit)


def drawn(kit, shapes):
    """Layout of (layer, net, (x1, y1, x2, y2) in um) boxes, each labelled with its net at its centre."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, net, (x1, y1, x2, y2) in shapes:
        box = db.DBox(x1, y1, x2, y2)
        top.shapes(layout.layer(*kit.layer(layer))).insert(box)
        top.shapes(layout.layer(*kit.layer(layer + "_pin"))).insert(db.DText(net, db.DTrans(box.center())))
    return layout, top


def estimate_of(kit, table, shapes):
    layout, top = drawn(kit, shapes)
    return parasitics.estimate(layout, top, kit, table)


def share(table, first, second, distance):
    """Share of an edge's fringe within distance (um), by the arctangent law of Magic's extractor."""
    coefficient = table.area[first] if second is None else table.overlap[(first, second)]
    return 2 / math.pi * math.atan(0.02 * coefficient * distance)


def femto(value):
    return value * 1e15


def atto(value):
    return value * 1e18


# Coefficients

def test_coefficients_are_the_nominal_entries(table):
    print(f"reading {table.source}")
    print(f"  met3 {table.area['met3']} aF/um2 and {table.perimeter['met3']} aF/um, "
          f"met4 sidewall {table.sidewall['met4']}")

    # The values of the nominal variant, not those of the corner variants further down the section
    assert table.order == ("li1", "met1", "met2", "met3", "met4", "met5")
    assert (table.area["met3"], table.perimeter["met3"]) == (12.37, 40.99)
    assert (table.area["met4"], table.perimeter["met4"]) == (8.42, 36.68)
    assert table.sidewall["met4"] == (94.0, 0.57)
    assert table.overlap[("met4", "met3")] == 84.03
    assert table.side_overlap[("met4", "met3")] == 70.52
    assert table.side_overlap[("met3", "met4")] == 42.64
    assert table.halo == 8.0


def test_missing_technology_file_fails(kit, tmp_path):
    print("a kit root without a Magic technology file")
    with pytest.raises(parasitics.ParasiticsError, match="Magic technology file not found"):
        parasitics.coefficients(dataclasses.replace(kit, root=tmp_path))


def copied_kit(kit, tmp_path, old, new):
    """The kit with its Magic technology file copied and one nominal line changed."""
    text = (Path(kit.root) / "libs.tech" / "magic" / f"{kit.name}.tech").read_text()
    assert text.count(old) == 1
    folder = tmp_path / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    (folder / f"{kit.name}.tech").write_text(text.replace(old, new))
    return dataclasses.replace(kit, root=tmp_path)


def test_missing_coefficient_fails(kit, tmp_path):
    print("the nominal met4 to met3 overlap removed; the corner variants keep theirs")
    changed = copied_kit(kit, tmp_path, " defaultoverlap     allm4 metal4 allm3 metal3 84.03\n", "")
    with pytest.raises(parasitics.ParasiticsError) as error:
        parasitics.coefficients(changed)
    print(f"  {error.value}")
    assert str(error.value).endswith("extract style ngspice has no defaultoverlap allm4 metal4 allm3 metal3")


def test_garbled_coefficient_fails(kit, tmp_path):
    print("the nominal met4 area coefficient written with a comma")
    line = " defaultareacap     allm4 metal4 8.42\n"
    changed = copied_kit(kit, tmp_path, line, line.replace("8.42", "8,42"))
    with pytest.raises(parasitics.ParasiticsError, match=r"sky130A.tech:\d+: '8,42' is not a number"):
        parasitics.coefficients(changed)


def test_missing_side_halo_fails(kit, tmp_path):
    print("the side halo removed")
    changed = copied_kit(kit, tmp_path, " sidehalo 8\n", "")
    with pytest.raises(parasitics.ParasiticsError, match="has no sidehalo"):
        parasitics.coefficients(changed)


# Hand calculations

def test_single_rectangle_over_nothing(kit, table):
    print("met4 10 um x 4 um with nothing around it")
    result = estimate_of(kit, table, [("met4", "A", (0, 0, 10, 4))])
    hand = 40 * table.area["met4"] + 28 * table.perimeter["met4"]
    print(f"  A to VSS {femto(result.to_ground('A')):.4f} fF, hand {hand * 1e-3:.4f} fF")
    assert list(result.pairs) == [("A", "VSS")]
    assert atto(result.to_ground("A")) == pytest.approx(hand, rel=1e-9)


def test_line_over_a_plate(kit, table):
    print("met4 line 20 um x 1 um over the middle of a 40 um met3 plate of another net")
    result = estimate_of(kit, table, [("met3", "P", (0, 0, 40, 40)), ("met4", "A", (10, 19.5, 30, 20.5))])

    # The plate reaches past the halo on every side, so every edge of the line sees it over the whole halo
    halo = table.halo
    overlap = 20 * table.overlap[("met4", "met3")]
    fringe = 42 * table.side_overlap[("met4", "met3")] * share(table, "met4", "met3", halo)
    to_ground = 42 * table.perimeter["met4"] * (1 - share(table, "met4", None, halo))
    plate = 1600 * table.area["met3"] + 160 * table.perimeter["met3"]
    print(f"  A-P {femto(result.between('A', 'P')):.4f} fF, hand {(overlap + fringe) * 1e-3:.4f} fF "
          f"(overlap {overlap * 1e-3:.4f}, fringe {fringe * 1e-3:.4f})")
    print(f"  A-VSS {femto(result.to_ground('A')):.4f} fF, hand {to_ground * 1e-3:.4f} fF")
    assert atto(result.between("A", "P")) == pytest.approx(overlap + fringe, rel=1e-4)
    assert atto(result.to_ground("A")) == pytest.approx(to_ground, rel=1e-4)
    assert atto(result.to_ground("P")) == pytest.approx(plate, rel=1e-9)


@pytest.mark.parametrize("spacing", [0.5, 2.0])
def test_sidewall_law(kit, table, spacing):
    print(f"two met4 lines 20 um x 1 um, {spacing} um apart")
    result = estimate_of(kit, table, [("met4", "A", (0, 0, 20, 1)), ("met4", "B", (0, 1 + spacing, 20, 2 + spacing))])
    side, offset = table.sidewall["met4"]
    hand = side * 20 / (spacing + offset)
    ground = (20 * table.area["met4"] + 42 * table.perimeter["met4"]
              - 20 * table.perimeter["met4"] * (1 - share(table, "met4", None, spacing)))
    print(f"  A-B {femto(result.between('A', 'B')):.4f} fF, hand {hand * 1e-3:.4f} fF")
    print(f"  A-VSS {femto(result.to_ground('A')):.4f} fF, hand {ground * 1e-3:.4f} fF")
    assert atto(result.between("A", "B")) == pytest.approx(hand, rel=1e-9)
    assert atto(result.to_ground("A")) == pytest.approx(ground, rel=1e-4)


@pytest.mark.parametrize("step, inside", [(-0.005, True), (0.0, False)])
def test_side_halo_limit(kit, table, step, inside):
    # Magic reaches a neighbour that begins less than the halo away, so one at exactly the halo is out
    spacing = table.halo + step
    print(f"two met4 lines {spacing} um apart, halo {table.halo} um")
    result = estimate_of(kit, table, [("met4", "A", (0, 0, 20, 1)), ("met4", "B", (0, 1 + spacing, 20, 2 + spacing))])
    side, offset = table.sidewall["met4"]
    alone = 20 * table.area["met4"] + 42 * table.perimeter["met4"]
    print(f"  A-B {femto(result.between('A', 'B')):.5f} fF, A-VSS {femto(result.to_ground('A')):.5f} fF")
    if inside:
        assert atto(result.between("A", "B")) == pytest.approx(side * 20 / (spacing + offset), rel=1e-9)
        assert atto(result.to_ground("A")) < alone
    else:
        assert ("A", "B") not in result.pairs
        assert atto(result.to_ground("A")) == pytest.approx(alone, rel=1e-9)


@pytest.mark.parametrize("partial, full", [(1, 3), (3, 1)])
def test_nearest_neighbour_takes_the_sidewall(kit, table, partial, full):
    print(f"met4 line A with B over half of it at {partial} um and C over all of it at {full} um")
    result = estimate_of(kit, table, [("met4", "A", (0, 0, 20, 1)), ("met4", "B", (0, 1 + partial, 10, 2 + partial)),
                                      ("met4", "C", (0, 1 + full, 20, 2 + full))])
    side, offset = table.sidewall["met4"]
    if partial < full:
        to_b, to_c = side * 10 / (partial + offset), side * 10 / (full + offset)
    else:
        to_b, to_c = 0.0, side * 20 / (full + offset)
    print(f"  A-B {femto(result.between('A', 'B')):.4f} fF (hand {to_b * 1e-3:.4f}), "
          f"A-C {femto(result.between('A', 'C')):.4f} fF (hand {to_c * 1e-3:.4f})")
    assert atto(result.between("A", "B")) == pytest.approx(to_b, rel=1e-9)
    assert atto(result.between("A", "C")) == pytest.approx(to_c, rel=1e-9)


def test_overlap_goes_to_the_nearest_layer_below(kit, table):
    print("met4 A 10 um square over met3 B on its left half and met2 C under all of it")
    result = estimate_of(kit, table, [("met4", "A", (0, 0, 10, 10)), ("met3", "B", (0, 0, 5, 10)),
                                      ("met2", "C", (0, 0, 10, 10))])

    # B's right edge also sends its fringe up onto the 5 um of A beside it
    to_b = 50 * table.overlap[("met4", "met3")] + 10 * table.side_overlap[("met3", "met4")] * share(
        table, "met4", "met3", 5)
    to_c = 50 * table.overlap[("met4", "met2")]
    print(f"  A-B {femto(result.between('A', 'B')):.4f} fF (hand {to_b * 1e-3:.4f}), "
          f"A-C {femto(result.between('A', 'C')):.4f} fF (hand {to_c * 1e-3:.4f})")
    assert atto(result.between("A", "B")) == pytest.approx(to_b, rel=1e-4)
    assert atto(result.between("A", "C")) == pytest.approx(to_c, rel=1e-9)


def test_slanted_shape_fails(kit, table):
    print("a met4 triangle")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    top.shapes(layout.layer(*kit.layer("met4"))).insert(db.Polygon([db.Point(0, 0), db.Point(4000, 0),
                                                                    db.Point(0, 4000)]))
    top.shapes(layout.layer(*kit.layer("met4_pin"))).insert(db.Text("A", db.Trans(1000, 1000)))
    with pytest.raises(parasitics.ParasiticsError, match="on met4 at .* is not Manhattan"):
        parasitics.estimate(layout, top, kit, table)


# Labels of the built array

@pytest.fixture(scope="module")
def array_layout(kit):
    return tiler.draw_floating(structure.build_array(structure.load_design(CANDIDATE)), kit)


def relabelled(layout, top, kit, name, extra):
    """Copy of the layout with the pin label name removed, or with the label extra added at the same place."""
    layout = layout.dup()
    top = layout.cell(top.name)
    shapes = top.shapes(layout.layer(*kit.layer("met4_pin")))
    found = [text for text in shapes.each() if text.is_text() and text.text_string == name]
    assert len(found) == 1
    if extra is None:
        shapes.erase(found[0])
    else:
        shapes.insert(db.Text(extra, found[0].text_trans))
    return layout, top


@pytest.mark.parametrize("name, extra, says", [
    ("LP1", None, r"an unlabelled net on (li1|met\d) at \("),
    ("TN", None, r"an unlabelled net on (li1|met\d) at \("),
    ("LN2", "LN1", "one net carries the labels LN1 and LN2"),
])
def test_floating_node_label_fault_fails(kit, table, array_layout, name, extra, says):
    print(f"the built array with the label {name} {'removed' if extra is None else 'joined by ' + extra}")
    layout, top = relabelled(*array_layout, kit, name, extra)
    with pytest.raises(parasitics.ParasiticsError, match=says) as error:
        parasitics.estimate(layout, top, kit, table)
    print(f"  {error.value}")


def test_trimmed_capm_changes_nothing(kit, table, array_layout):
    print("every capm of the built array trimmed to 60 % about its centre, without the via3 outside it")
    layout, top = array_layout
    trimmed = layout.dup()
    cell = trimmed.cell(top.name)
    capm = cell.shapes(trimmed.layer(*kit.layer("capm")))
    via3 = cell.shapes(trimmed.layer(*kit.layer("via3")))
    drawn_capm, small = db.Region(capm), db.Region()
    for box in [shape.bbox() for shape in capm.each()]:
        half_width, half_height = round(0.3 * box.width() / 5) * 5, round(0.3 * box.height() / 5) * 5
        small.insert(db.Box(box.center().x - half_width, box.center().y - half_height,
                            box.center().x + half_width, box.center().y + half_height))
    contacts = db.Region(via3)
    kept = contacts.outside(drawn_capm) + contacts.inside(small)
    capm.clear()
    capm.insert(small)
    via3.clear()
    via3.insert(kept)
    print(f"  {small.count()} capm, {kept.count()} of {contacts.count()} via3 kept")

    # Capm takes part in no rule of the deck, so only the connections could change
    before = parasitics.estimate(layout, top, kit, table)
    after = parasitics.estimate(trimmed, cell, kit, table)
    assert after.nets == before.nets
    assert sorted(after.pairs) == sorted(before.pairs)
    for key, value in before.pairs.items():
        assert atto(after.pairs[key]) == pytest.approx(atto(value), rel=1e-12)


def test_largest_array_is_estimated(kit, table):
    design = structure.load_design(CANDIDATE)
    design["array"]["msb_bits"], design["array"]["ladder_bits"] = 7, 2
    layout, top = tiler.draw_floating(structure.build_array(design), kit)
    start = time.perf_counter()
    result = parasitics.estimate(layout, top, kit, table)
    print(f"M = 7, K = 2: {len(result.pairs)} pairs in {time.perf_counter() - start:.3f} s")
    assert result.to_ground("TP") > 0 and result.to_ground("LN2") > 0


# Against Magic

def test_built_cell_against_magic(built_cell, kit, table, tmp_path):
    print("extracting the built sar10_cdac with signoff")
    netlist, _ = couplings.extract(out=tmp_path / "signoff", to=tmp_path / "extracted")
    extraction = couplings.read_netlist(netlist, kit=kit)

    # Estimate the view that the sizing draws: the array with its reset strip
    design = structure.load_design(DESIGN)
    array = structure.build_array(design)
    layout, top = tiler.draw_floating(array, kit, switchbank.bank_for(design, array))
    result = parasitics.estimate(layout, top, kit, table)

    # Name each termination's bottom plate VCM, to which the whole cell ties it
    tied = {half.net("term").lower(): "vcm" for half in array.halves}
    estimated_pairs = {}
    for key, value in result.pairs.items():
        pair = tuple(sorted(tied.get(net.lower(), net.lower()) for net in key))
        if pair[0] != pair[1]:
            estimated_pairs[pair] = estimated_pairs.get(pair, 0.0) + value

    # Add up Magic's parasitic capacitors by net pair, leaving out the MiM devices
    magic = {}
    for capacitor in extraction.elements:
        if capacitor.plate_a != capacitor.plate_b:
            key = tuple(sorted((capacitor.plate_a.lower(), capacitor.plate_b.lower())))
            magic[key] = magic.get(key, 0.0) + capacitor.value

    halves = couplings.side_nets(extraction)
    floating = [node.lower() for side in couplings.SIDES for node in halves[side].floating]
    others = sorted({net for key in list(magic) + list(estimated_pairs) for net in key})
    print(f"{'node':5} {'other':12} {'Magic fF':>10} {'estimate fF':>12} {'error fF':>9} {'error %':>8}")
    misses, worst = [], (0.0, None)
    for node in floating:
        for other in others:
            if other == node:
                continue
            key = tuple(sorted((node, other)))
            extracted, estimated = femto(magic.get(key, 0.0)), femto(estimated_pairs.get(key, 0.0))
            if not extracted and not estimated:
                continue
            error = estimated - extracted
            relative = error / extracted if extracted else math.inf
            shown = f"{100 * relative:+8.3f}" if extracted else f"{'-':>8}"
            print(f"{node:5} {other:12} {extracted:10.4f} {estimated:12.4f} {error:+9.4f} {shown}")
            large = other == parasitics.GROUND.lower() or extracted > SMALL_PAIR_FF
            if (abs(relative) > RELATIVE_LIMIT) if large else (abs(error) > ABSOLUTE_LIMIT_FF):
                misses.append((node, other, extracted, estimated))
            if large and abs(relative) > worst[0]:
                worst = (abs(relative), key)
    print(f"worst relative error {100 * worst[0]:.4f} % on {worst[1]}, limit {100 * RELATIVE_LIMIT} %; "
          f"{len(misses)} pairs past the limits")
    assert misses == []
