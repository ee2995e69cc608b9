# Leaf cells of the switch bank
import math
from dataclasses import dataclass, field, replace

import klayout.db as db

from drover import devices as dv
from drover import switchbank as sb

# Contract with the bank layout. Lengths are in um from a cell's lower-left corner.
#
# Logic row. Every gate cell is ROW_HEIGHT tall and a whole number of PITCH columns wide. A met1 VSS rail runs along
# the bottom edge (y 0 to ROW_RAIL) and a met1 VDDD rail along the top edge, both over the full width, with the
# substrate tap under VSS and the n-well tap under VDDD. NMOS sit low, PMOS in an n-well from NWELL_BOTTOM to the top
# edge. Cells abut left to right with no margin, either way round, and rows stack by mirroring every other row about
# the rail they share. No shape leaves the cell's box. The only met1 are the two rails and one pin strip for each
# input and for the output, PIN_WIDTH wide, centred at x = PITCH / 2 + k * PITCH and running from PIN_LOW to PIN_HIGH.
# Input i of an n-input gate has column n - i, over its own gate, and the output column n + 1. An inverter of F gate
# fingers has its input in column 1 and its output in column F + 1. Column 0 holds no pin.
#
# Switch cells. The fingers (fingers(w_um) of them, each at most FINGER_MAX wide) stand side by side, the NMOS low
# and the PMOS high. A cell with an NMOS has the logic row's VSS rail and substrate tap along its bottom edge. A cell
# with a PMOS has its own n-well, tapped to SWITCH_WELL under a met1 rail along its top edge. The node and the
# source are met2 straps STRAP wide, from STRAP_END to the width less STRAP_END, in the band between the NMOS and
# the PMOS. The gates are met1 pin strips as in the logic row: switch.on in column 1, switch.on_bar in column 2 of a
# transmission gate and in column 1 of a lone PMOS. When the source is SWITCH_WELL, its strap and the well rail are
# two pieces of one net that the level above joins. Switch cells abut each other and stack by mirroring about a
# shared rail. Their n-well keeps SWITCH_WELL_MARGIN from the side edges, so a switch cell with a PMOS stands
# SWITCH_GAP away from a gate cell, while a lone NMOS switch abuts one.
#
# A Leaf holds the klayout Cell, width, height, pins {net: [(layer key, db.DBox)]}, taps {"substrate" or "nwell":
# net} and the switchbank Devices it draws, with the fingers as drawn. Leaves carry no text label.

R = dv.RULES

# Logic row
PITCH = 0.46
ROW_RAIL = 0.48
ROW_HEIGHT = 6.285
PIN_WIDTH = 0.26                    # lands a 0.15 um via1 with the kit's met1 enclosure
PIN_GAP = 0.5                       # rail to the end of a pin strip
PIN_LOW = ROW_RAIL + PIN_GAP
PIN_HIGH = round(ROW_HEIGHT - ROW_RAIL - PIN_GAP, 3)
NWELL_BOTTOM = 2.6
LOGIC_LENGTH = 0.15
LOGIC_WN_MAX = 0.84                 # widest NMOS finger of the row
LOGIC_WP_MAX = 2.1                  # widest PMOS finger

# Switch cells
FINGER_MAX = sb.FINGER_MAX
STRAP = 0.4
STRAP_END = 0.07
SWITCH_WELL_MARGIN = 0.64
SWITCH_GAP = 0.64

GATE_KINDS = ("inv", "nand2", "nand3", "nor2", "nor3", "nor4")

# Rows of the logic cell (y, um): taps, diffusions, li1 buses and the two rows of gate contacts
_PTAP = (0.135, 0.415)
_PTAP_END = dv.snap_up(max(R.diff_space / 2, R.implant))      # p tap short of a side edge of the cell
_TAP_CONTACT = 0.275
_PSDM_TOP = 0.54
_NDIFF = 0.685
_NSDM = (0.56, 1.65)
_NBUS = (1.715, 1.885)
_ROW_A = 2.22
_ROW_B = 2.76
_NPC = (2.035, 2.945)
_PBUS = (3.095, 3.265)
_PDIFF = 3.455
_PSDM = (3.33, 5.68)
_NTAP = (ROW_HEIGHT - 0.46, ROW_HEIGHT - 0.18)
_NTAP_CONTACT = ROW_HEIGHT - 0.32
_NTAP_NSDM = 5.70
_PAD_HALF = R.contact / 2 + R.poly_contact          # poly pad half width across a gate
_BAR_HALF = R.contact / 2 + R.poly_contact_end      # half height of an inverter's gate bar
_OUT_PIN_Y = 2.49

# Middle band of a switch cell, from the top of its NMOS (or near its bottom edge) to the bottom of its PMOS
_BAND = 1.01
_NODE_STRAP = (0.035, 0.435)
_SOURCE_STRAP = (0.575, 0.975)
_BAR = (0.13, 0.40)                 # gate bar, from the diffusion edge
_NWELL_BELOW = 0.30                 # n-well edge below the PMOS diffusion
_PFET_BAND = 0.04                   # middle band start of a cell without NMOS
_NFET_TOP = 1.05                    # band start to the top edge of a cell without PMOS


@dataclass
class Leaf:
    cell: db.Cell
    width: float
    height: float
    pins: dict
    taps: dict
    devices: list = field(default_factory=list)


def fingers(w_um):
    """Fingers of a switch device of total width w_um, by the switch bank's rule."""
    try:
        return sb.fingers(w_um)
    except ValueError as error:
        raise dv.DrawError(str(error)) from None


def finger_width(w_um, count):
    width = dv.nearest(w_um / count)
    if width < sb.LEAST_WIDTH - 1e-9:
        raise dv.DrawError(f"finger of {width} um under {sb.LEAST_WIDTH} um")
    return width


def column(k):
    return round(PITCH / 2 + k * PITCH, 3)


def substrate_tap(d, width):
    """The p tap along the bottom edge of a cell of the given width, under a psdm of the cell's full width. The tap
    stops short of both side edges, so that the psdm passes its ends by the kit's enclosure where a row of cells ends
    and abutted cells keep their taps the kit's tap space apart; the end columns, which it no longer encloses by the
    contact rule, take no contact."""
    columns = round(width / PITCH)
    dv.tap_strip(d, "p", _PTAP_END, round(width - _PTAP_END, 3), *_PTAP,
                 contacts=[column(k) for k in range(1, columns - 1)], implant=(0, 0, width, _PSDM_TOP))


def _name(prefix, *widths):
    return prefix + "".join(f"_{w:.3f}".rstrip("0").rstrip(".").replace(".", "p") for w in widths)


def _pin_strip(drawing, k, low=PIN_LOW, high=PIN_HIGH):
    x = column(k)
    return drawing.add("met1", x - PIN_WIDTH / 2, low, x + PIN_WIDTH / 2, high)


def _cell(layout, layers, name, drawing):
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        drawing.write(layout, cell, layers)
    return cell


# Gate cells
def _gate_plan(gate):
    """Gate fingers, and for the NMOS and the PMOS: finger count, finger width, series or not."""
    if gate.kind not in GATE_KINDS:
        raise dv.DrawError(f"unknown gate kind {gate.kind}")
    for width in (gate.wn_um, gate.wp_um):
        if width < sb.LEAST_WIDTH - 1e-9:
            raise dv.DrawError(f"gate {gate.name}: width {width} um is under {sb.LEAST_WIDTH} um")
    if gate.kind == "inv":
        count_n = math.ceil(round(gate.wn_um / LOGIC_WN_MAX, 6))
        count_p = math.ceil(round(gate.wp_um / LOGIC_WP_MAX, 6))
        return (max(count_n, count_p), (count_n, finger_width(gate.wn_um, count_n), False),
                (count_p, finger_width(gate.wp_um, count_p), False))
    stack = int(gate.kind[-1])
    if len(gate.inputs) != stack:
        raise dv.DrawError(f"gate {gate.name}: {gate.kind} with {len(gate.inputs)} inputs")
    if gate.wn_um > LOGIC_WN_MAX + 1e-9 or gate.wp_um > LOGIC_WP_MAX + 1e-9:
        raise dv.DrawError(f"gate {gate.name}: widths {gate.wn_um}/{gate.wp_um} um exceed the row's "
                           f"{LOGIC_WN_MAX}/{LOGIC_WP_MAX} um")
    nand = gate.kind.startswith("nand")
    return (stack, (stack, dv.nearest(gate.wn_um), nand), (stack, dv.nearest(gate.wp_um), not nand))


def gate_cell(layout, layers, gate):
    """A Leaf for a switchbank.Gate. layers is devices.read_layers(kit)."""
    count, (count_n, width_n, series_n), (count_p, width_p, series_p) = _gate_plan(gate)
    columns = count + 2
    width = round(columns * PITCH, 3)
    height = ROW_HEIGHT
    out = "Y"
    d = dv.Drawing()
    name = _name(f"lg_{gate.kind}", gate.wn_um, gate.wp_um)
    contacts = [column(k) for k in range(columns)]
    connector = (round((count + 1) * PITCH + 0.025, 3), round((count + 1) * PITCH + 0.315, 3))

    # Rails and taps
    d.add("met1", 0, 0, width, ROW_RAIL, "VSS")
    d.add("met1", 0, height - ROW_RAIL, width, height, "VDDD")
    substrate_tap(d, width)
    # Stop the n tap short of the side edges, which the n-well must pass by its enclosure at the ends of a row
    dv.tap_strip(d, "n", R.nwell_pdiff, round(width - R.nwell_pdiff, 3), *_NTAP, contacts=contacts[1:-1],
                 implant=(0, _NTAP_NSDM, width, height), well=(0, NWELL_BOTTOM, width, height))

    # NMOS, outputs up to their bus and rail strips down to the tap
    def strip_nets(number, series, rail):
        if series:
            return {0: rail, number: out}
        return {k: out if (number - k) % 2 == 0 else rail for k in range(number + 1)}

    nets_n = strip_nets(count_n, series_n, "VSS")
    reach_n = {k: (_NBUS[0], _NBUS[1]) if net == out else (_TAP_CONTACT, _NDIFF) for k, net in nets_n.items()}
    mos_n = dv.draw_mos(d, sb.NFET, width_n, LOGIC_LENGTH, count_n, PITCH, _NDIFF, pitch=PITCH,
                        contacted=sorted(nets_n), reach=reach_n, implant=(0, _NSDM[0], width, _NSDM[1]))

    # PMOS, outputs down to their bus and rail strips up to the tap
    nets_p = strip_nets(count_p, series_p, "VDDD")
    top_p = round(_PDIFF + width_p, 3)
    reach_p = {k: (_PBUS[0], _PBUS[1]) if net == out else (top_p, _NTAP_CONTACT) for k, net in nets_p.items()}
    mos_p = dv.draw_mos(d, sb.PFET, width_p, LOGIC_LENGTH, count_p, PITCH, _PDIFF, pitch=PITCH,
                        contacted=sorted(nets_p), reach=reach_p, implant=(0, _PSDM[0], width, _PSDM[1]),
                        well=False)

    # Output buses and the connector between them at the last column
    for bus, nets, mos in ((_NBUS, nets_n, mos_n), (_PBUS, nets_p, mos_p)):
        first = min(mos.strips[k] for k, net in nets.items() if net == out)
        d.add("li1", first - R.contact / 2, bus[0], connector[1], bus[1])
    d.add("li1", connector[0], _NBUS[0], connector[1], _PBUS[1])
    d.add("npc", 0, _NPC[0], width, _NPC[1])

    # Gate lines joined across the middle, with their contacts
    top_n = round(_NDIFF + width_n, 3)
    for index in range(count):
        x = column(index + 1)
        low = top_n if index < count_n else _ROW_A - _BAR_HALF
        high = _PDIFF if index < count_p else _ROW_A + _BAR_HALF
        d.add("poly", x - LOGIC_LENGTH / 2, low, x + LOGIC_LENGTH / 2, high)
    pins = {}
    if gate.kind == "inv":
        d.add("poly", column(1) - _PAD_HALF, _ROW_A - _BAR_HALF, column(count) + _PAD_HALF, _ROW_A + _BAR_HALF)
        dv.poly_contact(d, column(1), _ROW_A)
        d.add("mcon", column(1) - R.contact / 2, _ROW_A - R.contact / 2, column(1) + R.contact / 2,
              _ROW_A + R.contact / 2)
        pins[gate.inputs[0]] = [("met1", dv.in_um(_pin_strip(d, 1)))]
    else:
        for index in range(count):
            k = index + 1
            y = _ROW_A if k % 2 else _ROW_B
            dv.poly_contact(d, column(k), y)
            d.add("mcon", column(k) - R.contact / 2, y - R.contact / 2, column(k) + R.contact / 2,
                  y + R.contact / 2)
            pins[gate.inputs[count - k]] = [("met1", dv.in_um(_pin_strip(d, k)))]
    x = column(count + 1)
    d.add("mcon", x - R.contact / 2, _OUT_PIN_Y - R.contact / 2, x + R.contact / 2, _OUT_PIN_Y + R.contact / 2)
    pins[gate.output] = [("met1", dv.in_um(_pin_strip(d, count + 1)))]
    pins["VSS"] = [("met1", db.DBox(0, 0, width, ROW_RAIL))]
    pins["VDDD"] = [("met1", db.DBox(0, height - ROW_RAIL, width, height))]

    cell = _cell(layout, layers, name, d)
    return Leaf(cell, width, height, pins, {"substrate": sb.GROUND, "nwell": sb.SUPPLY}, gate.devices())


# Switch cells
def switch_pitch(kind):
    """Gate pitch of a switch cell, shared by its NMOS and PMOS rows."""
    models = [model for model in sb.SWITCH_MODELS[kind] if model]
    pitch = max(dv.gate_pitch(sb.LENGTH[model]) for model in models)
    return max(pitch, round(dv.metal_width() + R.met1_space, 3))


def row_fingers(kind, count):
    """Fingers of a switch device in the cell's lower and upper row. A lone NMOS takes both rows, the lower one the
    larger share, so that its cell is about half as wide."""
    if sb.has_pmos(kind) or count < 2:
        return count, 0
    return (count + 1) // 2, count // 2


def node_diffusion(kind, model, w_um):
    """Total area (um2) and perimeter (um) of the diffusion on a switch device's node side, as switch_cell draws it
    and as Magic shares it among the fingers. The node takes the even strips of each row, so a row's outer strips
    are its own. The perimeter counts each strip's two long edges, the gate edges among them, as the kit's models
    do."""
    count = fingers(w_um)
    width = finger_width(w_um, count)
    pitch = switch_pitch(kind)
    length = sb.LENGTH[model]
    end = R.contact / 2 + R.diff_contact
    end = max(end, dv.snap_up(R.diff_extension + length / 2 - pitch / 2))
    area = perimeter = 0.0
    for row in row_fingers(kind, count) if model == sb.SWITCH_MODELS[kind][0] else (count,):
        for strip in range(0, row + 1, 2) if row else ():
            left = end if strip == 0 else (pitch - length) / 2
            right = end if strip == row else (pitch - length) / 2
            span = left + right
            area += span * width
            perimeter += 2 * (span + width)
    return area, perimeter


def switch_cell(layout, layers, switch):
    """A Leaf for a switchbank.Switch. layers is devices.read_layers(kit)."""
    if switch.kind not in sb.SWITCH_KINDS:
        raise dv.DrawError(f"unknown switch kind {switch.kind}")
    model_n, model_p = sb.SWITCH_MODELS[switch.kind]
    has_n = model_n is not None
    count_n = fingers(switch.wn_um) if has_n else 0
    width_n = finger_width(switch.wn_um, count_n) if has_n else 0.0

    # The upper row holds the PMOS, or the rest of a lone NMOS's fingers
    count_n, count_upper = row_fingers(switch.kind, count_n) if has_n else (0, 0)
    stacked = count_upper > 0
    has_p = model_p is not None or stacked
    model_p = model_n if stacked else model_p
    count_p = count_upper if stacked else fingers(switch.wp_um) if has_p else 0
    width_p = width_n if stacked else finger_width(switch.wp_um, count_p) if has_p else 0.0
    pitch = switch_pitch(switch.kind)
    count = max(count_n, count_p)
    d = dv.Drawing()
    name = _name(f"sw_{switch.kind}", switch.wn_um if has_n else 0.0, switch.wp_um if sb.has_pmos(switch.kind)
                 else 0.0)

    # Columns: the gate pins, then the fingers. Both rows of a lone NMOS take their gate from one pin.
    pin_n = 1 if has_n else None
    pin_p = pin_n if stacked else (2 if has_n else 1) if has_p else None
    last_pin = column(max(k for k in (pin_n, pin_p) if k is not None))
    end = R.contact / 2 + R.diff_contact
    x0 = max(last_pin + PIN_WIDTH / 2 + R.met1_space + dv.metal_width() / 2,
             last_pin + R.contact / 2 + (R.poly_contact_pdiff if sb.has_pmos(switch.kind) else
                                         R.poly_contact_diff) + end,
             SWITCH_WELL_MARGIN + R.nwell_pdiff + end if has_p else 0.0)
    x0 = dv.snap_up(x0)
    strips = [round(x0 + k * pitch, 3) for k in range(count + 1)]
    width = round(math.ceil(round((strips[-1] + end + R.nwell_pdiff + SWITCH_WELL_MARGIN) / PITCH, 6)) * PITCH, 3)

    # Rows: NMOS, middle band, PMOS
    band = round(_NDIFF + width_n, 3) if has_n else _PFET_BAND
    node_strap = (round(band + _NODE_STRAP[0], 3), round(band + _NODE_STRAP[1], 3))
    source_strap = (round(band + _SOURCE_STRAP[0], 3), round(band + _SOURCE_STRAP[1], 3))
    pdiff = round(band + _BAND, 3)
    top_p = round(pdiff + width_p, 3)
    height = round(top_p + 0.73, 3) if has_p else round(band + _NFET_TOP, 3)
    nets = {k: "node" if k % 2 == 0 else "source" for k in range(count + 1)}
    pins = {}
    taps = {}
    devices = []

    if has_n:
        d.add("met1", 0, 0, width, ROW_RAIL, "VSS")
        substrate_tap(d, width)
        mos = dv.draw_mos(d, model_n, width_n, sb.LENGTH[model_n], count_n, x0, _NDIFF, pitch=pitch,
                          metal=True, metal_reach={k: (_NDIFF, source_strap[1]) for k in range(count_n + 1)},
                          above=_BAR[1], implant=(strips[0] - end - R.implant, _NSDM[0],
                                                  strips[count_n] + end + R.implant, band + R.implant))
        bar_x = column(pin_n) - R.contact / 2 - R.poly_contact_end
        d.add("poly", bar_x, band + _BAR[0], mos.gates[-1] + sb.LENGTH[model_n] / 2, band + _BAR[1])
        y = round(band + (_BAR[0] + _BAR[1]) / 2, 3)
        dv.poly_contact(d, column(pin_n), y, across="y")
        d.add("mcon", column(pin_n) - R.contact / 2, y - R.contact / 2, column(pin_n) + R.contact / 2,
              y + R.contact / 2)
        pins[switch.on] = [("met1", dv.in_um(_pin_strip(d, pin_n, PIN_LOW, round(height - ROW_RAIL - PIN_GAP, 3)
                                                      if has_p else round(height - 2 * STRAP_END, 3))))]
        pins[sb.GROUND] = [("met1", db.DBox(0, 0, width, ROW_RAIL))]
        taps["substrate"] = sb.GROUND
        devices.append(replace(switch, fingers_n=count_n + count_upper).devices()[0])

    if has_p:
        low = PIN_LOW if has_n else round(2 * STRAP_END, 3)
        left, right = strips[0] - end, strips[count_p] + end

        # A PMOS sits in its n-well under a tap and the VREFP rail; the upper NMOS row takes the substrate and the
        # lower row's taps, which lie within a few um
        if stacked:
            implant = (left - R.implant, round(pdiff - R.implant, 3), right + R.implant, round(top_p + R.implant, 3))
        else:
            implant = None
            well = (left - R.nwell_pdiff, round(pdiff - _NWELL_BELOW, 3), right + R.nwell_pdiff, height)
            d.add("met1", 0, height - ROW_RAIL, width, height, sb.SWITCH_WELL)
            ntap = (round(top_p + R.diff_space, 3), round(top_p + R.diff_space + R.tap_height, 3))
            dv.tap_strip(d, "n", left, right, *ntap, well=well,
                         implant=(left - R.implant, ntap[0] - R.implant, right + R.implant, height))
        mos = dv.draw_mos(d, model_p, width_p, sb.LENGTH[model_p], count_p, x0, pdiff, pitch=pitch,
                          metal=True, metal_reach={k: (node_strap[0], top_p) for k in range(count_p + 1)},
                          below=_BAR[1], implant=implant, well=False)
        bar_x = column(pin_p) - R.contact / 2 - R.poly_contact_end
        d.add("poly", bar_x, pdiff - _BAR[1], mos.gates[-1] + sb.LENGTH[model_p] / 2, pdiff - _BAR[0])
        y = round(pdiff - (_BAR[0] + _BAR[1]) / 2, 3)
        dv.poly_contact(d, column(pin_p), y, across="y")
        d.add("mcon", column(pin_p) - R.contact / 2, y - R.contact / 2, column(pin_p) + R.contact / 2,
              y + R.contact / 2)
        if not stacked:
            pins[switch.on_bar] = [("met1", dv.in_um(_pin_strip(d, pin_p, low, round(height - ROW_RAIL - PIN_GAP,
                                                                                      3))))]
            pins[sb.SWITCH_WELL] = pins.get(sb.SWITCH_WELL, []) + [("met1", db.DBox(0, height - ROW_RAIL, width,
                                                                                    height))]
            taps["nwell"] = sb.SWITCH_WELL
            devices.append(replace(switch, fingers_p=count_p).devices()[-1])

    # One npc over both gate contacts of a transmission gate or of a lone NMOS's two rows, which sit too close for
    # two
    if has_n and has_p:
        d.add("npc", column(pin_n) - R.contact / 2 - R.npc_contact, band + _BAR[0] - 0.05,
              column(pin_p) + R.contact / 2 + R.npc_contact, pdiff - _BAR[0] + 0.05)

    # Node and source straps, each strip landing on its own
    for net, strap in (("node", node_strap), ("source", source_strap)):
        box = d.add("met2", STRAP_END, strap[0], width - STRAP_END, strap[1])
        pins[getattr(switch, net)] = pins.get(getattr(switch, net), []) + [("met2", dv.in_um(box))]
        for k, strip_net in nets.items():
            if strip_net == net:
                dv.via1(d, strips[k], round((strap[0] + strap[1]) / 2, 3))

    cell = _cell(layout, layers, name, d)
    return Leaf(cell, width, height, pins, taps, devices)
