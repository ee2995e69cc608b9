# Structural description of the merged capacitor array
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TARGETS = Path(__file__).resolve().parent.parent / "design" / "sar10.toml"
DESIGN = TARGETS.with_suffix(".json")

ROLES = ("msb", "sample", "coupling", "shunt", "series", "term", "dummy")

# Keys of [array], the trimmed sizes among them optional
ARRAY_KEYS = ("msb_bits", "ladder_bits", "unit_w_um", "unit_l_um", "coupling_units")
TRIMMED_KEYS = ("coupling_w_um", "coupling_l_um", "term_w_um", "term_l_um")
TRIMS_KEY = "trims"
TERM_UNITS_KEY = "term_units"

# Manufacturing grid of the kit in um
GRID_UM = 0.005


@dataclass
class Unit:
    name: str
    role: str
    top: str
    bottom: str
    row: int
    col: int
    bit: int | None = None
    w_um: float = 4.0
    l_um: float = 4.0


@dataclass
class Half:
    side: str
    units: list = field(default_factory=list)
    rows: int = 0
    cols: int = 0
    msb_rows: tuple = (0, 0)
    ladder_rows_above: tuple = ()
    ladder_rows_below: tuple = ()
    ladder_offset: int = 0
    block_offset: int = 0

    def net(self, kind, index=None):
        return net_name(self.side, kind, index)

    def by_role(self, role):
        return [unit for unit in self.units if unit.role == role]

    def unit_at(self, row, col):
        for unit in self.units:
            if unit.row == row and unit.col == col:
                return unit
        return None


@dataclass
class Array:
    msb_bits: int
    ladder_bits: int
    unit_w_um: float
    unit_l_um: float
    coupling_units: int
    halves: list

    @property
    def weighted_bits(self):
        return self.msb_bits + self.ladder_bits

    def ports(self):
        names = []
        for half in self.halves:
            names.append(half.net("top"))
        for half in self.halves:
            for bit in range(self.weighted_bits - 1, -1, -1):
                names.append(half.net("bit", bit))
            names.append(half.net("sample"))
            names.append(half.net("term"))
            for node in range(1, self.ladder_bits + 1):
                names.append(half.net("ladder", node))
        names.append("VSS")
        return names


def net_name(side, kind, index=None):
    letter = "P" if side == "P" else "N"
    if kind == "top":
        return "T" + letter
    if kind == "bit":
        return f"B{letter}{index}"
    if kind == "sample":
        return f"B{letter}S"
    if kind == "term":
        return f"B{letter}T"
    if kind == "ladder":
        return f"L{letter}{index}"
    if kind == "vss":
        return "VSS"
    raise ValueError(f"unknown net kind {kind}")


def load_design(path=DESIGN):
    """Read a design from TOML or JSON, by the file's suffix."""
    path = Path(path)
    if path.suffix == ".toml":
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    elif path.suffix == ".json":
        with open(path) as handle:
            design = json.load(handle)
    else:
        raise ValueError(f"design {path}: give a .toml or .json file")
    if not isinstance(design, dict) or not isinstance(design.get("array"), dict):
        raise ValueError(f"design {path} has no array table")
    array_params(design)
    return design


def load_targets(path=TARGETS):
    """Read the converter's targets, which the sizing turns into a design."""
    with open(path, "rb") as handle:
        targets = tomllib.load(handle)
    converter = targets.get("converter")
    if not isinstance(converter, dict):
        raise ValueError(f"targets {path} have no converter table")
    for key in ("bits", "vdd", "fs_msps"):
        value = converter.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"targets {path}: converter.{key} = {value!r} is not a positive number")
    if "array" in targets:
        raise ValueError(f"targets {path} hold an array table, which the sizing writes into the design")
    return targets


def on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def snap(value):
    """Nearest point of the manufacturing grid, rounded to the nm."""
    return round(round(value / GRID_UM) * GRID_UM, 3)


def array_params(design):
    """The checked [array] table: the split, the slot size, the slot counts of Cc and of the termination, their drawn
    sizes and the trimmed unit of each bit."""
    params = design["array"]
    unknown = sorted(set(params) - set(ARRAY_KEYS) - set(TRIMMED_KEYS) - {TRIMS_KEY, TERM_UNITS_KEY})
    if unknown:
        raise ValueError(f"unknown key {', '.join(unknown)} in the design's array table")
    missing = [key for key in ARRAY_KEYS if key not in params]
    if missing:
        raise ValueError(f"the design's array table lacks {', '.join(missing)}")

    # Read the counts, which must be whole numbers
    found = {}
    for key in ("msb_bits", "ladder_bits", "coupling_units", TERM_UNITS_KEY):
        value = params.get(key, 1)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not float(value).is_integer():
            raise ValueError(f"{key} = {value!r} is not a whole number")
        found[key] = int(value)

    # Read the sizes in um
    for key in ("unit_w_um", "unit_l_um") + TRIMMED_KEYS:
        if key not in params:
            continue
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise ValueError(f"{key} = {value!r} is not a positive size")
        found[key] = float(value)

    # Keep the slot on a 10 nm grid, so that its edges, half a slot from its centre, fall on the 5 nm grid
    for key in ("unit_w_um", "unit_l_um"):
        if not on_grid(found[key], 2 * GRID_UM):
            raise ValueError(f"{key} = {found[key]} um is no multiple of {2 * GRID_UM} um, which puts the slot edges "
                             f"off the {GRID_UM * 1000:.0f} nm grid")
        found[key] = snap(found[key])

    # Snap the trimmed sizes to the grid and hold them inside the slot
    sizes = {}
    for role in ("coupling", "term"):
        size = []
        for axis in ("w", "l"):
            slot = found[f"unit_{axis}_um"]
            key = f"{role}_{axis}_um"
            value = snap(found.get(key, slot))
            if value > slot:
                raise ValueError(f"{key} = {found[key]} um is larger than the {slot} um slot")
            size.append(value)
        sizes[role] = tuple(size)
    found["sizes"] = sizes

    # Read the trimmed unit of each bit, by bit
    trims = {}
    given = params.get(TRIMS_KEY, {})
    if not isinstance(given, dict):
        raise ValueError(f"trims = {given!r} is not a table of bits")
    for key, size in given.items():
        try:
            bit = int(key)
        except ValueError:
            raise ValueError(f"trim of bit {key!r}: the bit is not a number") from None
        if not 0 <= bit < found["msb_bits"] + found["ladder_bits"]:
            raise ValueError(f"trim of bit {bit}: no such weighted bit")
        if (not isinstance(size, (list, tuple)) or len(size) != 2
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not 0 < v < math.inf for v in size)):
            raise ValueError(f"trim of bit {bit} = {size!r} is not a positive width and length")
        trimmed = tuple(snap(float(v)) for v in size)
        for value, axis in zip(trimmed, ("w", "l")):
            if value > found[f"unit_{axis}_um"]:
                raise ValueError(f"trim of bit {bit}: {axis} = {value} um is larger than the slot")
        trims[bit] = trimmed
    found["trims"] = trims
    return found


def trim_unit(half, bit):
    """The unit of a bit that carries its trim: the shunt of a ladder bit, or an MSB bit's first unit."""
    for unit in half.units:
        if unit.bit == bit and unit.role in ("msb", "shunt"):
            return unit
    raise ValueError(f"half {half.side} has no unit of bit {bit}")


def msb_grid(count):
    """Smallest even-by-even grid, near square, holding count sites."""
    best = None
    for rows in range(2, count + 2, 2):
        cols = 2 * math.ceil(count / rows / 2)
        if rows * cols < count:
            continue
        key = (rows * cols - count, abs(rows - cols), rows)
        if best is None or key < best[0]:
            best = (key, rows, cols)
    return best[1], best[2]


def perimeter_pairs(rows, cols):
    """Point-symmetric pairs of core sites on the grid's edge, corners first."""
    def mirror(site):
        return rows - 1 - site[0], cols - 1 - site[1]

    ring = []
    for col in range(cols):
        ring.append((0, col))
    for row in range(1, rows):
        ring.append((row, cols - 1))
    corners = [(0, 0), (0, cols - 1)]
    order = corners + [site for site in ring if site not in corners]
    pairs, seen = [], set()
    for site in order:
        if site in seen:
            continue
        pairs.append((site, mirror(site)))
        seen.update({site, mirror(site)})
    return pairs


def place_msb_block(msb_bits):
    """Common-centroid placement of the top-plate units of one half.

    Returns rows, cols and a dict site -> (role, level), where an MSB unit of level m belongs to the bit of
    2**m units. The grid is even by even, so its centre is a grid corner.
    """
    units = 2 ** msb_bits - 1 + 1
    rows, cols = msb_grid(units)
    sites = {}

    # Place the single-unit bit and the sample unit on two centre sites
    sites[(rows // 2 - 1, cols // 2)] = ("msb", 0)
    sites[(rows // 2, cols // 2 - 1)] = ("sample", None)

    # Fill spare sites on the edge, corners first, so that they join the dummy ring
    spare = rows * cols - units
    for pair in perimeter_pairs(rows, cols)[: spare // 2]:
        for site in pair:
            sites[site] = ("dummy", None)

    # Deal the remaining point-symmetric pairs, nearest the centre first, to the bit with the largest share left
    free = [(r, c) for r in range(rows) for c in range(cols) if (r, c) not in sites]
    middle_row, middle_col = (rows - 1) / 2, (cols - 1) / 2
    pairs, seen = [], set()
    for site in sorted(free, key=lambda s: ((s[0] - middle_row) ** 2 + (s[1] - middle_col) ** 2, s)):
        if site in seen:
            continue
        partner = (rows - 1 - site[0], cols - 1 - site[1])
        pairs.append((site, partner))
        seen.update({site, partner})
    total = {level: 2 ** level // 2 for level in range(1, msb_bits)}
    given = {level: 0 for level in total}
    for pair in pairs:
        open_levels = [level for level in total if given[level] < total[level]]
        if not open_levels:
            raise ValueError("more sites than units")
        level = max(open_levels, key=lambda m: ((total[m] - given[m]) / total[m], m))
        given[level] += 1
        for site in pair:
            sites[site] = ("msb", level)
    if given != total:
        raise ValueError("fewer sites than units")
    return rows, cols, sites


def ladder_rows(ladder_bits, coupling_units, term_units=1):
    """The two ladder rows of one half, outer column first, as (role, node) or None for a dummy.

    The series row holds the series capacitors, the node row the termination, the shunts and Cc, whose slots close
    the node row at its comparator end. Column 2(K - k) of the series row ends the capacitor whose top plate is node
    k and the next column starts the one whose bottom plate is node k, so the gap between them is where node k leaves
    the array. A ladder of at most four nodes packs its shunts next to one another, which leaves each beside its gap
    or, for node 1 of four, one column from it. A longer ladder spreads them out, one beside each gap. A termination
    of more than one slot grows outward. The shorter row is filled up with dummies at its comparator end.
    """
    if ladder_bits < 2:
        raise ValueError("the ladder rows need at least two ladder bits")
    if coupling_units < 2:
        raise ValueError(f"Cc takes at least two slots, not {coupling_units}")
    if term_units < 1:
        raise ValueError(f"the termination takes at least one slot, not {term_units}")

    # Keep the node row's shunts beside their exits: extra termination slots push them toward the comparator, where
    # the link of one node would run into the next one's. Only node 1 lies inward of a two-node ladder's terminations.
    most = term_units if ladder_bits == 2 else 2 if ladder_bits <= 4 else 1
    if term_units > most:
        raise ValueError(f"a ladder of {ladder_bits} nodes takes at most {most} termination slots, not {term_units}")
    series = [None]
    for node in range(ladder_bits - 1, 0, -1):
        series += [("series", node), ("series", node)]
    series.append(None)
    if ladder_bits <= 4:
        nodes = [None] + [("term", ladder_bits)] * term_units + [("shunt", node) for node in range(ladder_bits, 0, -1)]
    else:
        nodes = [("term", ladder_bits)] * term_units
        for node in range(ladder_bits, 0, -1):
            nodes += [("shunt", node)] if node == ladder_bits else [None, ("shunt", node)]
    nodes += [("coupling", 1)] * coupling_units
    width = max(len(series), len(nodes))
    return series + [None] * (width - len(series)), nodes + [None] * (width - len(nodes))


def exit_column(ladder_bits, node):
    """Column of the series row to the left of the gap through which a ladder node leaves the array."""
    return 2 * (ladder_bits - node)


def build_half(side, msb_bits, ladder_bits, coupling_units, w_um, l_um, sizes=None, term_units=1):
    """One half; sizes gives the drawn (w, l) of a role whose capacitor is trimmed below the slot size."""
    sizes = sizes or {}
    half = Half(side=side)
    block_rows, block_cols, sites = place_msb_block(msb_bits)
    series, nodes = ladder_rows(ladder_bits, coupling_units, term_units)
    width = len(series)

    # Widen a block narrower than the ladder rows by dummy columns on its outer side
    half.cols = max(block_cols, width)
    pad = half.cols - block_cols
    half.block_offset = pad
    half.ladder_offset = half.cols - width
    half.ladder_rows_above = (0, 1)
    half.msb_rows = (2, 2 + block_rows)
    half.ladder_rows_below = ()
    half.rows = 2 + block_rows
    top = half.net("top")
    count = {}

    def add(role, top_net, bottom_net, row, col, bit=None):
        key = (role, bit)
        count[key] = count.get(key, 0) + 1
        label = {"msb": f"b{bit}", "sample": "s", "coupling": "cc", "shunt": f"sh{bit}",
                 "series": f"se{bit}", "term": "t", "dummy": "d"}[role]
        name = f"{side}_{label}_{count[key]}"
        width, length = sizes.get(role, (w_um, l_um))
        half.units.append(Unit(name, role, top_net, bottom_net, row, col, bit, width, length))

    # Top-plate block
    for row in range(block_rows):
        for col in range(pad):
            add("dummy", "VSS", "VSS", half.msb_rows[0] + row, col)
    for (row, col), (role, bit) in sorted(sites.items()):
        grid_row = half.msb_rows[0] + row
        col += pad
        if role == "msb":
            add(role, top, half.net("bit", ladder_bits + bit), grid_row, col, ladder_bits + bit)
        elif role == "sample":
            add(role, top, half.net("sample"), grid_row, col)
        else:
            add("dummy", "VSS", "VSS", grid_row, col)

    # Ladder rows, aligned on the comparator side
    for row, cells in enumerate((series, nodes)):
        cells = [None] * half.ladder_offset + list(cells)
        for col, cell in enumerate(cells):
            if cell is None:
                add("dummy", "VSS", "VSS", row, col)
                continue
            role, node = cell
            ladder = half.net("ladder", node)
            if role == "shunt":
                add("shunt", ladder, half.net("bit", ladder_bits - node), row, col, ladder_bits - node)
            elif role == "series":
                add("series", ladder, half.net("ladder", node + 1), row, col, node)
            elif role == "term":
                add("term", ladder, half.net("term"), row, col, node)
            else:
                add("coupling", top, ladder, row, col)
    return half


def build_array(design=None):
    design = design or load_design()
    params = array_params(design)
    msb_bits, ladder_bits = params["msb_bits"], params["ladder_bits"]
    if msb_bits + ladder_bits != design["converter"]["bits"] - 1:
        raise ValueError("M + K must be one less than the converter's bits (Vcm-based switching)")
    halves = [
        build_half(side, msb_bits, ladder_bits, params["coupling_units"], params["unit_w_um"], params["unit_l_um"],
                   params["sizes"], params[TERM_UNITS_KEY])
        for side in ("P", "N")
    ]
    for half in halves:
        for bit, (width, length) in params["trims"].items():
            unit = trim_unit(half, bit)
            unit.w_um, unit.l_um = width, length
    return Array(msb_bits, ladder_bits, params["unit_w_um"], params["unit_l_um"], params["coupling_units"], halves)
