# Switch bank layout of sar10_cdac
import collections

import klayout.db as db
import pytest

from drover import bank as bankdraw
from drover import kit as kitdata
from drover import parasitics, structure, switchbank, tiler

CONNECTED = ["li1", "met1", "met2", "met3", "met4"]
CUTS = [("mcon", "li1", "met1"), ("via1", "met1", "met2"), ("via2", "met2", "met3"), ("via3_wire", "met3", "met4")]
PIN_LAYERS = ["li1_pin", "met1_pin", "met2_pin", "met3_pin", "met4_pin", "met5_pin"]


@pytest.fixture(scope="module")
def kit():
    return kitdata.load()


@pytest.fixture(scope="module")
def array():
    return structure.build_array(structure.load_design())


@pytest.fixture(scope="module")
def bank(array):
    return switchbank.build_bank(array)


@pytest.fixture(scope="module")
def drawn(array, kit, bank):
    print("test_bank: drawing the whole cell")
    return tiler.draw_cdac_canvas(array, kit, bank=bank)


@pytest.fixture(scope="module")
def connectivity(drawn, kit):
    layout, top, canvas = drawn
    print("test_bank: extracting the cell's metal")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in CONNECTED + ["capm", "mcon", "via1", "via2", "via3"]:
        regions[name] = l2n.make_polygon_layer(layout.layer(*kit.layer(name)), name)
        l2n.connect(regions[name])

    # Split via3 into the capacitors' top-plate contacts and the wire's
    regions["via3_plate"] = regions["via3"] & regions["capm"]
    regions["via3_wire"] = regions["via3"] - regions["capm"]
    for name in ("via3_plate", "via3_wire"):
        l2n.register(regions[name], name)
        l2n.connect(regions[name])
    l2n.connect(regions["capm"], regions["via3_plate"])
    l2n.connect(regions["via3_plate"], regions["met4"])
    for cut, lower, upper in CUTS:
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.extract_netlist()
    return l2n, regions


def placed_pins(canvas):
    """(net, layer, box in the cell's dbu) of every pin of every placed leaf."""
    found = []
    for leaf, trans in canvas.placed:
        for net, shapes in leaf.pins.items():
            for key, pin in shapes:
                box = bankdraw.dbox(pin.left, pin.bottom, pin.right, pin.top).transformed(canvas.shift * trans)
                found.append((net, key, box))
    return found


def cluster(l2n, regions, key, box):
    net = l2n.probe_net(regions[key], box.center())
    assert net is not None, f"no {key} at {box.center()}"
    return net.cluster_id


def test_one_slice_per_plate(array, bank, drawn):
    layout, top, canvas = drawn
    plates = [plate for plate in bank.plates if plate.side == "P"]
    assert len(plates) == array.weighted_bits + 1
    names = collections.Counter(leaf.cell.name for leaf, _ in canvas.placed)
    expected = sum(len(plate.gates) + len(plate.switches) for plate in bank.plates)
    expected += len(bank.resets) + len(bank.reset_gates) + len(bank.sample_gates)
    print(f"test_bank: {len(canvas.placed)} leaves in {len(names)} cells, {expected} expected")
    assert len(canvas.placed) == expected
    drawer = bankdraw.BankDrawer(array, bank, bankdraw.Leaves(db.Layout(), kitdata.load()))
    assert drawer.slice_count == len(plates)


def test_every_device_drawn_once(bank, drawn):
    layout, top, canvas = drawn
    drawn_names = collections.Counter(device.name for leaf, _ in canvas.placed for device in leaf.devices)
    wanted = collections.Counter(device.name for device in bank.devices())
    assert drawn_names == wanted


def test_every_net_routed(array, bank, drawn, connectivity):
    layout, top, canvas = drawn
    l2n, regions = connectivity
    by_net = collections.defaultdict(set)
    for net, key, box in placed_pins(canvas):
        by_net[net].add(cluster(l2n, regions, key, box))
    print(f"test_bank: {len(by_net)} nets on the leaves' pins")
    device_nets = {net for device in bank.devices() for net in (device.drain, device.gate, device.source, device.body)}
    unrouted = sorted(net for net, found in by_net.items() if len(found) > 1)
    assert not unrouted, f"nets in more than one piece: {unrouted[:10]}"

    # Check no two nets share a piece of metal
    owners = collections.defaultdict(set)
    for net, found in by_net.items():
        owners[next(iter(found))].add(net)
    shorts = sorted(tuple(sorted(nets)) for nets in owners.values() if len(nets) > 1)
    assert not shorts, f"shorted nets: {shorts[:5]}"

    # Every net between leaves reaches at least two pins, or a label
    pins = collections.Counter(net for net, _, _ in placed_pins(canvas))
    labelled = set(switchbank.PORTS) | set(tiler.internal_labels(array))
    lonely = sorted(net for net in device_nets & set(pins) if pins[net] < 2 and net not in labelled)
    assert not lonely, f"nets with a single pin: {lonely}"


def test_ports_reach_their_pins(array, drawn, connectivity, kit):
    layout, top, canvas = drawn
    l2n, regions = connectivity
    by_net = {}
    for net, key, box in placed_pins(canvas):
        by_net.setdefault(net, cluster(l2n, regions, key, box))
    checked = 0
    for key in PIN_LAYERS:
        metal = key[:-4]
        if metal not in regions:
            continue
        for text in db.Texts(top.begin_shapes_rec(layout.layer(*kit.layer(key)))).each():
            if text.string in by_net:
                point = text.position()
                net = l2n.probe_net(regions[metal], point)
                assert net is not None and net.cluster_id == by_net[text.string], f"label {text.string} is off its net"
                checked += 1
    print(f"test_bank: {checked} port labels on the nets of their pins")
    assert checked >= len(switchbank.PORTS) - 3 + len(tiler.internal_labels(array))


def test_every_port_labelled_once(array, drawn, kit):
    layout, top, canvas = drawn
    labels = collections.Counter()
    for key in PIN_LAYERS:
        for text in db.Texts(top.shapes(layout.layer(*kit.layer(key)))).each():
            labels[text.string] += 1
    wanted = collections.Counter(switchbank.PORTS) + collections.Counter(tiler.internal_labels(array))
    assert labels == wanted


def test_no_two_nets_overlap(drawn):
    layout, top, canvas = drawn
    overlaps = []
    for key, shapes in canvas.occupancy.buckets.items():
        for index, (box, net) in enumerate(shapes):
            for other, other_net in shapes[index + 1:]:
                if other_net != net and box.overlaps(other):
                    overlaps.append((key[0], net, other_net))
    assert not overlaps, f"{len(overlaps)} overlaps, first {overlaps[:3]}"


def test_occupancy_refuses_a_near_shape():
    occupancy = bankdraw.Occupancy()
    occupancy.add("met2", bankdraw.dbox(0, 0, 1, 0.26), "A")
    assert occupancy.clash("met2", bankdraw.dbox(0, 0.26 + 0.135, 1, 0.7), "B") == "A"
    assert occupancy.clash("met2", bankdraw.dbox(0, 0.26 + 0.14, 1, 0.7), "B") is None
    assert occupancy.clash("met2", bankdraw.dbox(0, 0.3, 1, 0.7), "A") is None


def test_router_refuses_an_unreachable_pin():
    canvas = bankdraw.Canvas(db.Layout(), {})
    router = bankdraw.Router(canvas, "test", 0.0, (0.0, 20.0))
    router.add(bankdraw.Terminal("X", "A", 1.0, 0.9, 1.2, "pin", (0.9, 1.2)))
    router.add(bankdraw.Terminal("X", "A", 3.0, 4.0, 5.0, "pin", (4.0, 5.0)))
    with pytest.raises(bankdraw.BankError, match="no track of row A reaches every pin of X"):
        router.route()


def test_router_refuses_a_full_row():
    canvas = bankdraw.Canvas(db.Layout(), {})
    router = bankdraw.Router(canvas, "test", 0.0, (0.0, 20.0))
    for index in range(bankdraw.TRACKS + 1):
        for x in (1.0 + index * 0.46, 15.0 - index * 0.46):
            router.add(bankdraw.Terminal(f"N{index}", "A", x, 0.0, 6.0, "pin", (0.0, 6.0)))
    with pytest.raises(bankdraw.BankError, match="no free track in row A"):
        router.route()


def test_bank_wider_than_the_array_leaves_moves_the_halves_apart(array, kit, bank):
    wide = switchbank.default_widths(array)
    top = array.weighted_bits - 1
    wide[top] = dict(wide[top], IN=(300.0, 300.0), CM=(300.0, 300.0))
    print("test_bank: drawing the cell with 300 um input and VCM switches on the MSB")
    narrow_layout, narrow_cell = tiler.draw_cdac(array, kit, bank=bank)
    wide_layout, wide_cell = tiler.draw_cdac(array, kit, bank=switchbank.build_bank(array, wide))
    narrow_box, wide_box = narrow_cell.dbbox(), wide_cell.dbbox()
    assert wide_box.width() > narrow_box.width() + 1.0
    assert wide_box.left == pytest.approx(narrow_box.left)


def test_source_vias_stay_enclosed_and_fill_the_pad():
    for step in range(1, 6000):
        width = round(0.9 + step * 0.005, 3)
        xs = bankdraw.source_via_xs(0.0, width)
        pad_left, pad_right = bankdraw.SOURCE_INSET, width - bankdraw.SOURCE_INSET
        assert xs[0] - bankdraw.VIA2_HALF >= pad_left + bankdraw.VIA2_MET3_ENCLOSURE - 1e-9
        assert xs[-1] + bankdraw.VIA2_HALF <= pad_right - bankdraw.VIA2_MET3_ENCLOSURE + 1e-9, width
        # One more via would pass the pad's enclosure
        assert xs[-1] + bankdraw.VIA2_PITCH + bankdraw.VIA2_HALF > pad_right - bankdraw.VIA2_MET3_ENCLOSURE, width


def test_floating_drawing_names_every_conductor(array, kit, bank):
    print("test_bank: estimating the array with its reset strip")
    layout, top = tiler.draw_floating(array, kit, bank=bank)
    estimate = parasitics.estimate(layout, top, kit)
    floating = ["TP", "TN"] + tiler.internal_labels(array)
    assert set(floating) <= set(estimate.nets)
    reset_nets = {net for switch in bank.resets for net in (switch.on, switch.on_bar, switch.source)}
    assert reset_nets <= set(estimate.nets)
    for net in tiler.internal_labels(array):
        assert any(net in pair and "VCM" in pair for pair in estimate.pairs), f"{net} has no reset switch"
