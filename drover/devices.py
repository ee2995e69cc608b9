# Device drawer
import math
import re
from dataclasses import dataclass, field

import klayout.db as db

DBU = 0.001
GRID = 5                            # manufacturing grid in dbu

# Layers beyond the kit module's table, by the kit's layer names
DEVICE_LAYERS = {
    "diff": "diff.drawing",
    "poly": "poly.drawing",
    "nsdm": "nsdm.drawing",
    "nwell": "nwell.drawing",
    "lvtn": "lvtn.drawing",
    "hvtp": "hvtp.drawing",
    "npc": "npc.drawing",
}


@dataclass(frozen=True)
class Model:
    polarity: str                   # "n" or "p"
    low_threshold: bool
    least_length: float


# Magic extracts nfet_01v8 from diff, poly and nsdm; pfet_01v8 from diff and poly in nwell without nsdm; lvtn over
# the gate makes either the _lvt model. No hvtp is drawn: it would make a pfet_01v8_hvt
MODELS = {
    "sky130_fd_pr__nfet_01v8": Model("n", False, 0.15),
    "sky130_fd_pr__pfet_01v8": Model("p", False, 0.15),
    "sky130_fd_pr__nfet_01v8_lvt": Model("n", True, 0.15),
    "sky130_fd_pr__pfet_01v8_lvt": Model("p", True, 0.35),
}
LEAST_WIDTH = 0.42


@dataclass(frozen=True)
class Rules:
    """Drawn dimensions in um, from the kit's Magic rules and KLayout deck (rule names in brackets)."""
    contact: float = 0.17               # licon and mcon side (licon.1, ct.1)
    licon_space: float = 0.17           # licon.2
    mcon_space: float = 0.19            # ct.2
    diff_contact: float = 0.04          # diff around licon (licon.5a)
    diff_contact_end: float = 0.06      # the same along one direction (licon.5c)
    contact_gate: float = 0.055         # licon on diff to gate (licon.11)
    tap_contact_end: float = 0.12       # tap around licon along one direction (licon.7)
    poly_contact: float = 0.05          # poly around licon (licon.8)
    poly_contact_end: float = 0.08      # the same along one direction (licon.8a)
    poly_contact_diff: float = 0.19     # licon on poly to diff (licon.14)
    poly_contact_pdiff: float = 0.235   # licon on poly to p+ diff (licon.9 + psdm.5a)
    npc_contact: float = 0.1            # npc around licon on poly (licon.15)
    li_contact_end: float = 0.08        # li1 around licon along one direction (li.5)
    li_width: float = 0.17
    li_space: float = 0.17
    met1_mcon: float = 0.03             # met1 around mcon (m1.4)
    met1_mcon_end: float = 0.06         # the same along one direction (m1.5)
    met1_space: float = 0.14
    via1: float = 0.15
    via1_space: float = 0.17
    met_via1: float = 0.055             # met1 and met2 around via1 (via.4a, m2.4)
    met_via1_end: float = 0.085         # the same along one direction (via.5a, m2.5)
    met2_space: float = 0.14
    poly_endcap: float = 0.13           # poly.8
    diff_extension: float = 0.25        # poly.7
    poly_space: float = 0.21            # poly.2
    diff_space: float = 0.27            # difftap.3
    implant: float = 0.125              # nsdm and psdm around diff and tap
    nwell_pdiff: float = 0.18           # difftap.8, and around an n tap (difftap.10)
    nwell_ndiff: float = 0.34           # difftap.9
    nwell_space: float = 1.27           # nwell.2a
    lvtn_gate: float = 0.18             # lvtn.4b
    tap_height: float = 0.28


RULES = Rules()


class DrawError(ValueError):
    pass


def dbu(value):
    """A length in um as dbu, refused when off the manufacturing grid."""
    units = int(round(value / DBU))
    if abs(units * DBU - value) > 1e-7 or units % GRID:
        raise DrawError(f"{value} um is off the {GRID} nm grid")
    return units


def snap(value):
    """The grid point at or below a length in um."""
    return math.floor(round(value / DBU, 3) / GRID) * GRID * DBU


def snap_up(value):
    return math.ceil(round(value / DBU, 3) / GRID) * GRID * DBU


def nearest(value):
    return round(round(value / DBU, 3) / GRID) * GRID * DBU


def read_layers(kit):
    """Layer and datatype of every key the drawer uses: the kit module's table and the device layers."""
    path = kit.root / "libs.tech" / "klayout" / "tech" / f"{kit.root.name}.lyp"
    if not path.is_file():
        raise DrawError(f"kit file missing: {path}")
    found = {}
    for match in re.finditer(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", path.read_text(errors="replace")):
        found.setdefault(match.group(1), (int(match.group(2)), int(match.group(3))))
    table = dict(kit.layers)
    for key, name in DEVICE_LAYERS.items():
        if name not in found:
            raise DrawError(f"layer {name} not in the kit's layer table")
        table[key] = found[name]
    return table


def in_um(box):
    return db.DBox(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


class Drawing:
    """Shapes by layer key, in dbu, and terminal shapes by name, in um."""

    def __init__(self):
        self.regions = {}
        self.terminals = {}

    def add(self, key, x1, y1, x2, y2, net=None):
        box = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        if box.width() <= 0 or box.height() <= 0:
            raise DrawError(f"empty {key} box at ({x1}, {y1})")
        self.regions.setdefault(key, db.Region()).insert(box)
        if net is not None:
            self.terminal(net, key, box)
        return box

    def terminal(self, net, key, box):
        self.terminals.setdefault(net, []).append((key, in_um(box)))

    def write(self, layout, cell, layers):
        for key, region in self.regions.items():
            region.merge()
            cell.shapes(layout.layer(*layers[key])).insert(region)


def check_device(model, w_um, l_um):
    if model not in MODELS:
        raise DrawError(f"unknown device model {model}")
    if w_um < LEAST_WIDTH - 1e-9:
        raise DrawError(f"{model} width {w_um} um is under {LEAST_WIDTH} um")
    if l_um < MODELS[model].least_length - 1e-9:
        raise DrawError(f"{model} length {l_um} um is under {MODELS[model].least_length} um")
    dbu(l_um)


def gate_pitch(l_um, rules=RULES):
    """Gate to gate with a contacted strip between them."""
    return snap_up(l_um + 2 * rules.contact_gate + rules.contact)


def contact_row(low, high, size, space, end):
    """Low edges of the contacts that fit between low and high with the given end margin, centred on the grid."""
    pitch = size + space
    count = int(math.floor(round((high - low - 2 * end + space) / pitch, 6)))
    if count < 1:
        return []
    first = snap(low + (high - low - count * size - (count - 1) * space) / 2)
    return [round(first + k * pitch, 3) for k in range(count)]


def diff_strip(drawing, x, low, high, net=None, reach=None, metal=False, metal_reach=None, rules=RULES):
    """Contacts on a source or drain strip at centre x whose diffusion spans low to high: a licon column, a li1
    strip over it (stretched to cover reach, a (low, high) span), and with metal an mcon column and a met1 strip
    (stretched to cover metal_reach). Returns the strip's shapes as (key, DBox)."""
    half = rules.contact / 2
    bottoms = contact_row(low, high, rules.contact, rules.licon_space, rules.diff_contact_end)
    if not bottoms:
        raise DrawError(f"diffusion from {low} to {high} holds no contact")
    for bottom in bottoms:
        drawing.add("licon", x - half, bottom, x + half, bottom + rules.contact)
    li_low = bottoms[0] - rules.li_contact_end
    li_high = bottoms[-1] + rules.contact + rules.li_contact_end
    if reach:
        li_low, li_high = min(li_low, reach[0]), max(li_high, reach[1])
    shapes = [("li1", drawing.add("li1", x - half, li_low, x + half, li_high))]
    if metal:
        # Keep the mcons within the licon span so that the met1 strip stays inside the diffusion's span
        mcons = contact_row(bottoms[0], bottoms[-1] + rules.contact, rules.contact, rules.mcon_space, 0.0)
        for bottom in mcons:
            drawing.add("mcon", x - half, bottom, x + half, bottom + rules.contact)
        m_low, m_high = mcons[0] - rules.met1_mcon_end, mcons[-1] + rules.contact + rules.met1_mcon_end
        if metal_reach:
            m_low, m_high = min(m_low, metal_reach[0]), max(m_high, metal_reach[1])
        edge = metal_width(rules) / 2
        shapes.append(("met1", drawing.add("met1", x - edge, m_low, x + edge, m_high)))
    shapes = [(key, in_um(box)) for key, box in shapes]
    if net is not None:
        drawing.terminals.setdefault(net, []).extend(shapes)
    return shapes


def metal_width(rules=RULES):
    """A met1 or met2 strip that lands a via1 across it."""
    return round(rules.via1 + 2 * rules.met_via1, 3)


def poly_contact(drawing, x, y, net=None, across="x", metal=False, rules=RULES):
    """Licon on poly centred at (x, y) with its poly pad, li1 pad and npc. The pad is narrow across the given axis
    and long along the other; metal adds an mcon and a met1 pad."""
    half = rules.contact / 2
    narrow, wide = half + rules.poly_contact, half + rules.poly_contact_end
    li_wide = half + rules.li_contact_end
    if across == "x":
        drawing.add("poly", x - narrow, y - wide, x + narrow, y + wide)
        drawing.add("li1", x - half, y - li_wide, x + half, y + li_wide, net)
    else:
        drawing.add("poly", x - wide, y - narrow, x + wide, y + narrow)
        drawing.add("li1", x - li_wide, y - half, x + li_wide, y + half, net)
    drawing.add("licon", x - half, y - half, x + half, y + half)
    npc = half + rules.npc_contact
    drawing.add("npc", x - npc, y - npc, x + npc, y + npc)
    if metal:
        drawing.add("mcon", x - half, y - half, x + half, y + half)
        pad = half + rules.met1_mcon_end
        drawing.add("met1", x - pad, y - pad, x + pad, y + pad, net)


def tap_strip(drawing, kind, x1, x2, y1, y2, net=None, contacts=None, metal=False, implant=None, well=None,
              rules=RULES):
    """A horizontal tap from x1 to x2 and y1 to y2: kind "p" (psdm, substrate) or "n" (nsdm, in nwell), licons at the
    given x centres (or spread along it), a li1 strip over them and mcons at the same places. metal adds a met1 strip
    over the mcons. implant and well, (x1, y1, x2, y2) boxes, replace the drawn implant and the n tap's nwell.
    Returns the tap's li1 and met1 as (key, DBox)."""
    if kind not in ("p", "n"):
        raise DrawError(f"unknown tap kind {kind}")
    half = rules.contact / 2
    drawing.add("tap", x1, y1, x2, y2)
    plant = implant or (x1 - rules.implant, y1 - rules.implant, x2 + rules.implant, y2 + rules.implant)
    drawing.add("psdm" if kind == "p" else "nsdm", *plant)
    if kind == "n":
        drawing.add("nwell", *(well or (x1 - rules.nwell_pdiff, y1 - rules.nwell_pdiff, x2 + rules.nwell_pdiff,
                                        y2 + rules.nwell_pdiff)))
    if contacts is None:
        contacts = [left + half for left in contact_row(x1, x2, rules.contact, rules.mcon_space,
                                                        rules.tap_contact_end)]
    if not contacts:
        raise DrawError(f"tap from {x1} to {x2} holds no contact")
    yc = nearest((y1 + y2) / 2)
    for x in contacts:
        drawing.add("licon", x - half, yc - half, x + half, yc + half)
        drawing.add("mcon", x - half, yc - half, x + half, yc + half)
    li_left = min(x1, contacts[0] - half - rules.li_contact_end)
    li_right = max(x2, contacts[-1] + half + rules.li_contact_end)
    shapes = [("li1", in_um(drawing.add("li1", li_left, yc - half, li_right, yc + half, net)))]
    if metal:
        edge = half + rules.met1_mcon_end
        shapes.append(("met1", in_um(drawing.add("met1", li_left, yc - edge, li_right, yc + edge, net))))
    return shapes


def via1(drawing, x, y, rules=RULES):
    half = rules.via1 / 2
    drawing.add("via1", x - half, y - half, x + half, y + half)


@dataclass
class Mos:
    model: str
    w_um: float                     # one finger
    l_um: float
    fingers: int
    pitch: float
    gates: list                     # x centres
    strips: list                    # x centres of the source and drain strips, left to right
    diff: tuple                     # (x1, y1, x2, y2)
    terminals: dict = field(default_factory=dict)


def draw_mos(drawing, model, w_um, l_um, fingers=1, x=0.0, y=0.0, pitch=None, strip_nets=None, gate_net=None,
             contacted=None, reach=None, metal=False, metal_reach=None, below=None, above=None, implant=None,
             well=True, rules=RULES):
    """One transistor of equal fingers with vertical gates. x is the centre of the leftmost source or drain strip,
    y the bottom of the diffusion, w_um the width of one finger. Strips listed in contacted (all by default) get
    contacts; strip_nets names them. reach maps a strip to the (low, high) span its li1 must cover, metal_reach the
    same for met1. below and above are the poly beyond the diffusion (at least the end cap). implant is the
    (x1, y1, x2, y2) box of the implant, the diffusion grown by its enclosure by default; well draws the nwell of
    a PMOS around it."""
    check_device(model, w_um, l_um)
    if fingers < 1:
        raise DrawError(f"{fingers} fingers")
    kind = MODELS[model]
    pitch = pitch or gate_pitch(l_um, rules)
    if pitch < gate_pitch(l_um, rules) - 1e-9:
        raise DrawError(f"gate pitch {pitch} um is under {gate_pitch(l_um, rules)} um for l = {l_um} um")
    dbu(pitch)
    dbu(w_um)
    below = rules.poly_endcap if below is None else below
    above = rules.poly_endcap if above is None else above
    if below < rules.poly_endcap - 1e-9 or above < rules.poly_endcap - 1e-9:
        raise DrawError("poly end cap under the rule")
    end = rules.contact / 2 + rules.diff_contact
    end = max(end, snap_up(rules.diff_extension + l_um / 2 - pitch / 2))
    strips = [round(x + k * pitch, 3) for k in range(fingers + 1)]
    gates = [round(x + (k + 0.5) * pitch, 3) for k in range(fingers)]
    x1, x2, y1, y2 = strips[0] - end, strips[-1] + end, y, round(y + w_um, 3)
    drawing.add("diff", x1, y1, x2, y2)
    mos = Mos(model, w_um, l_um, fingers, pitch, gates, strips, (x1, y1, x2, y2))

    # Gates
    for gx in gates:
        box = drawing.add("poly", gx - l_um / 2, y1 - below, gx + l_um / 2, y2 + above, gate_net)
        mos.terminals.setdefault("gate", []).append(("poly", in_um(box)))

    # Implant, threshold and well
    plant = implant or (x1 - rules.implant, y1 - rules.implant, x2 + rules.implant, y2 + rules.implant)
    drawing.add("nsdm" if kind.polarity == "n" else "psdm", *plant)
    if kind.low_threshold:
        drawing.add("lvtn", x1 - rules.lvtn_gate, y1 - rules.lvtn_gate, x2 + rules.lvtn_gate, y2 + rules.lvtn_gate)
    if kind.polarity == "p" and well:
        drawing.add("nwell", x1 - rules.nwell_pdiff, y1 - rules.nwell_pdiff, x2 + rules.nwell_pdiff,
                    y2 + rules.nwell_pdiff)

    # Source and drain contacts
    contacted = range(fingers + 1) if contacted is None else contacted
    reach = reach or {}
    metal_reach = metal_reach or {}
    for index in contacted:
        net = strip_nets[index] if strip_nets else None
        mos.terminals[f"sd{index}"] = diff_strip(drawing, strips[index], y1, y2, net, reach.get(index), metal,
                                                 metal_reach.get(index), rules)
    return mos
