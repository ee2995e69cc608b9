# Device drawer and leaf cells of the switch bank
import dataclasses
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from drover import devices as dv
from drover import kit as kitdata
from drover import leafcells as lc
from drover import structure
from drover import switchbank as sb

PLAIN = Path(__file__).resolve().parent / "cases" / "design_plain.toml"


@pytest.fixture(scope="module")
def layers():
    return dv.read_layers(kitdata.load())


@pytest.fixture(scope="module")
def bank_gates():
    """One gate of each kind and size that the default bank holds."""
    bank = sb.build_bank(structure.build_array(structure.load_design(PLAIN)))
    gates = bank.sample_gates + bank.reset_gates
    for plate in bank.plates:
        gates += plate.gates
    found = {}
    for gate in gates:
        found.setdefault((gate.kind, gate.wn_um, gate.wp_um), gate)
    print(f"{len(found)} distinct gates of {len(gates)}")
    return list(found.values())


def _region(leaf, layers, key):
    layout = leaf.cell.layout()
    return db.Region(leaf.cell.begin_shapes_rec(layout.layer(*layers[key]))).merged()


def _gates_of(leaf, layers):
    """Transistor gates drawn in a leaf: poly over diffusion, as (polarity, width along the gate) pairs."""
    diff = _region(leaf, layers, "diff")
    gate = diff & _region(leaf, layers, "poly")
    nwell = _region(leaf, layers, "nwell")
    found = []
    for polygon in gate.each():
        box = polygon.bbox()
        polarity = "p" if nwell.interacting(db.Region(box)).count() else "n"
        found.append((polarity, box.height() * dv.DBU))
    return found


def _check_pin_strips(leaf, low, high):
    columns = []
    for net, shapes in leaf.pins.items():
        for key, box in shapes:
            if key != "met1" or net in ("VSS", "VDDD", sb.SWITCH_WELL):
                continue
            centre = (box.left + box.right) / 2
            k = round((centre - lc.PITCH / 2) / lc.PITCH)
            assert abs(centre - lc.column(k)) < 1e-6, f"{net} strip at {centre} is off the pitch"
            assert box.width() >= 0.17 - 1e-9
            assert box.bottom <= low + 1e-9 and box.top >= high - 1e-9, f"{net} strip {box} too short"
            columns.append(k)
    assert len(columns) == len(set(columns)), f"two pin strips share a column: {columns}"
    assert 0 not in columns


def test_pin_strips_and_widths_of_every_gate(layers, bank_gates):
    layout = db.Layout()
    layout.dbu = dv.DBU
    for gate in bank_gates:
        leaf = lc.gate_cell(layout, layers, gate)
        print(f"{gate.kind} {gate.wn_um}/{gate.wp_um}: {leaf.width} x {leaf.height} um")
        assert leaf.height == lc.ROW_HEIGHT
        assert abs(leaf.width / lc.PITCH - round(leaf.width / lc.PITCH)) < 1e-6
        _check_pin_strips(leaf, lc.PIN_LOW, lc.PIN_HIGH)
        assert set(leaf.pins) == set(gate.inputs) | {gate.output, "VSS", "VDDD"}
        assert leaf.taps == {"substrate": "VSS", "nwell": "VDDD"}

        # Nothing outside the cell's box, and met1 only in the rails and pin strips
        assert leaf.cell.dbbox().left >= 0 and leaf.cell.dbbox().right <= leaf.width + 1e-9
        assert leaf.cell.dbbox().bottom >= 0 and leaf.cell.dbbox().top <= leaf.height + 1e-9
        met1 = db.Region()
        for shapes in leaf.pins.values():
            for key, box in shapes:
                met1.insert(db.Box(round(box.left / dv.DBU), round(box.bottom / dv.DBU), round(box.right / dv.DBU),
                                   round(box.top / dv.DBU)))
        assert (_region(leaf, layers, "met1") - met1).is_empty()


def test_devices_of_every_gate_match_the_bank(layers, bank_gates):
    layout = db.Layout()
    layout.dbu = dv.DBU
    for gate in bank_gates:
        leaf = lc.gate_cell(layout, layers, gate)
        assert leaf.devices == gate.devices()

        # Drawn gate widths add up to each polarity's devices within 1 %
        drawn = _gates_of(leaf, layers)
        for polarity, model in (("n", sb.NFET), ("p", sb.PFET)):
            wanted = sum(device.w_um for device in leaf.devices if device.model == model)
            got = sum(width for kind, width in drawn if kind == polarity)
            assert abs(got - wanted) <= 0.01 * wanted, f"{gate.kind}: {polarity} {got} against {wanted}"
        print(f"{gate.kind} {gate.wn_um}/{gate.wp_um}: {len(drawn)} gate fingers")


def test_stack_order_puts_the_first_input_next_to_the_output(layers):
    layout = db.Layout()
    layout.dbu = dv.DBU
    gate = sb.Gate("g", "nand3", ("A", "B", "C"), "Y", 0.84, 0.84)
    leaf = lc.gate_cell(layout, layers, gate)
    columns = {net: round((shapes[0][1].center().x - lc.PITCH / 2) / lc.PITCH) for net, shapes in leaf.pins.items()
               if net not in ("VSS", "VDDD")}
    assert columns == {"C": 1, "B": 2, "A": 3, "Y": 4}


def test_large_inverter_is_fingered_at_row_height(layers):
    layout = db.Layout()
    layout.dbu = dv.DBU
    leaf = lc.gate_cell(layout, layers, sb.Gate("g", "inv", ("A",), "Y", 4.0, 8.0))
    drawn = _gates_of(leaf, layers)
    assert leaf.height == lc.ROW_HEIGHT
    assert max(width for kind, width in drawn if kind == "n") <= lc.LOGIC_WN_MAX + 1e-9
    assert max(width for kind, width in drawn if kind == "p") <= lc.LOGIC_WP_MAX + 1e-9
    assert sum(1 for kind, _ in drawn if kind == "n") == 5
    assert sum(1 for kind, _ in drawn if kind == "p") == 4


@pytest.mark.parametrize("kind", sb.SWITCH_KINDS)
@pytest.mark.parametrize("width", [0.42, 5.0, 5.01, 30.0, 60.0])
def test_switch_cells(layers, kind, width):
    layout = db.Layout()
    layout.dbu = dv.DBU
    switch = sb.Switch("s", kind, "NODE", "VCM", "ON", "ONB", width if sb.has_nmos(kind) else 0.0,
                       width if sb.has_pmos(kind) else 0.0)
    leaf = lc.switch_cell(layout, layers, switch)
    print(f"{kind} {width}: {leaf.width} x {leaf.height} um")
    assert abs(leaf.width / lc.PITCH - round(leaf.width / lc.PITCH)) < 1e-6
    _check_pin_strips(leaf, leaf.pins.get("ON", leaf.pins.get("ONB"))[0][1].bottom,
                      leaf.pins.get("ON", leaf.pins.get("ONB"))[0][1].top)
    for net in ("NODE", "VCM"):
        ((key, strap),) = leaf.pins[net]
        assert key == "met2" and strap.height() >= lc.STRAP - 1e-9
        assert strap.left >= lc.STRAP_END - 1e-9 and strap.right <= leaf.width - lc.STRAP_END + 1e-9
    assert ("ON" in leaf.pins) == sb.has_nmos(kind) and ("ONB" in leaf.pins) == sb.has_pmos(kind)

    # Fingers as the rule gives them, each at most FINGER_MAX wide, and the devices carry the count
    count = lc.fingers(width)
    drawn = _gates_of(leaf, layers)
    for device in leaf.devices:
        polarity = "n" if "nfet" in device.model else "p"
        assert device.fingers == count
        widths = [w for kind_of, w in drawn if kind_of == polarity]
        assert len(widths) == count and max(widths) <= lc.FINGER_MAX + 1e-9
        assert abs(sum(widths) - device.w_um) <= 0.01 * device.w_um
    wanted = [dataclasses.replace(device, fingers=count) for device in switch.devices()]
    assert leaf.devices == wanted
    assert leaf.taps == {"tg": {"substrate": "VSS", "nwell": sb.SWITCH_WELL}, "pfet": {"nwell": sb.SWITCH_WELL},
                         "nfet": {"substrate": "VSS"}, "nlvt": {"substrate": "VSS"}}[kind]


@pytest.mark.parametrize("width, count", [(0.42, 1), (4.99, 1), (5.0, 1), (5.01, 2), (10.0, 2), (10.02, 3),
                                          (30.0, 6), (60.0, 12)])
def test_fingers(width, count):
    assert lc.fingers(width) == count


def test_refused_sizes_and_kinds(layers):
    layout = db.Layout()
    layout.dbu = dv.DBU
    with pytest.raises(dv.DrawError, match="under 0.42"):
        lc.gate_cell(layout, layers, sb.Gate("g", "inv", ("A",), "Y", 0.41, 0.84))
    with pytest.raises(dv.DrawError, match="under 0.42"):
        lc.gate_cell(layout, layers, sb.Gate("g", "nand2", ("A", "B"), "Y", 0.84, 0.415))
    with pytest.raises(dv.DrawError, match="unknown gate kind"):
        lc.gate_cell(layout, layers, sb.Gate("g", "xor2", ("A", "B"), "Y", 0.84, 0.84))
    with pytest.raises(dv.DrawError, match="exceed"):
        lc.gate_cell(layout, layers, sb.Gate("g", "nor4", ("A", "B", "C", "D"), "Y", 0.42, 2.11))
    with pytest.raises(dv.DrawError, match="3 inputs"):
        lc.gate_cell(layout, layers, sb.Gate("g", "nand2", ("A", "B", "C"), "Y", 0.84, 0.84))
    with pytest.raises(dv.DrawError, match="under 0.42"):
        lc.switch_cell(layout, layers, sb.Switch("s", "tg", "N", "S", "O", "B", 0.41, 1.0))
    with pytest.raises(dv.DrawError, match="under 0.42"):
        lc.switch_cell(layout, layers, sb.Switch("s", "pfet", "N", "S", "O", "B", 0.0, 0.0))
    with pytest.raises(dv.DrawError, match="unknown switch kind"):
        lc.switch_cell(layout, layers, sb.Switch("s", "bootstrap", "N", "S", "O", "B", 1.0, 1.0))
    with pytest.raises(dv.DrawError, match="under 0.42"):
        lc.fingers(0.3)


def test_device_drawer_refusals():
    drawing = dv.Drawing()
    with pytest.raises(dv.DrawError, match="unknown device model"):
        dv.draw_mos(drawing, "sky130_fd_pr__nfet_03v3_nvt", 1.0, 0.5)
    with pytest.raises(dv.DrawError, match="under 0.42"):
        dv.draw_mos(drawing, sb.NFET, 0.415, 0.15)
    with pytest.raises(dv.DrawError, match="under 0.35"):
        dv.draw_mos(drawing, sb.PFET_LVT, 1.0, 0.34)
    with pytest.raises(dv.DrawError, match="off the 5 nm grid"):
        dv.draw_mos(drawing, sb.NFET, 1.0, 0.152)
    with pytest.raises(dv.DrawError, match="pitch"):
        dv.draw_mos(drawing, sb.PFET_LVT, 1.0, 0.35, 2, pitch=0.46)
    with pytest.raises(dv.DrawError, match="unknown tap kind"):
        dv.tap_strip(drawing, "x", 0, 1, 0, 0.28)


def test_device_terminals_by_layer():
    drawing = dv.Drawing()
    mos = dv.draw_mos(drawing, sb.NFET_LVT, 1.0, 0.15, 3, x=1.0, y=1.0, strip_nets=["S", "D", "S", "D"],
                      gate_net="G", metal=True)
    assert len(mos.gates) == 3 and len(mos.strips) == 4
    assert {key for key, _ in drawing.terminals["S"]} == {"li1", "met1"}
    assert len([1 for key, _ in drawing.terminals["D"] if key == "met1"]) == 2
    assert [key for key, _ in drawing.terminals["G"]] == ["poly"] * 3
    assert not drawing.regions["lvtn"].is_empty()
    assert "nwell" not in drawing.regions

    # Every contact on the 5 nm grid and 0.17 um square
    for box in drawing.regions["licon"].each():
        assert box.bbox().width() == 170 and box.bbox().height() == 170
        assert box.bbox().left % dv.GRID == 0 and box.bbox().bottom % dv.GRID == 0


def test_missing_layer_table_fails(tmp_path):
    kit = SimpleNamespace(root=tmp_path / "nokit", layers={})
    with pytest.raises(dv.DrawError, match="kit file missing"):
        dv.read_layers(kit)
