# Structural description of the merged capacitor array
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DESIGN = Path(__file__).resolve().parent.parent / "design" / "sar10.toml"

ROLES = ("msb", "sample", "coupling", "shunt", "series", "term", "dummy")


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
    with open(path, "rb") as handle:
        return tomllib.load(handle)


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


def ladder_rows(ladder_bits, coupling_units):
    """The two ladder rows of one half, outer column first, as (role, node) or None for a dummy.

    The series row holds the series capacitors, the node row the termination, the shunts and Cc. Column 2(K - k)
    of the series row ends the capacitor whose top plate is node k and the next column starts the one whose bottom
    plate is node k, so the gap between them is where node k leaves the array. A ladder of at most four nodes packs
    its shunts next to one another, which leaves each beside its gap or, for node 1 of four, one column from it.
    A longer ladder spreads them out, one beside each gap. Both rows have the same length.
    """
    if ladder_bits < 2:
        raise ValueError("the ladder rows need at least two ladder bits")
    if coupling_units != 2:
        raise ValueError("the tiler places Cc as exactly two units, at the comparator end of the node row")
    series = [None]
    for node in range(ladder_bits - 1, 0, -1):
        series += [("series", node), ("series", node)]
    series.append(None)
    if ladder_bits <= 4:
        nodes = [None, ("term", ladder_bits)] + [("shunt", node) for node in range(ladder_bits, 0, -1)]
    else:
        nodes = [("term", ladder_bits)]
        for node in range(ladder_bits, 0, -1):
            nodes += [("shunt", node)] if node == ladder_bits else [None, ("shunt", node)]
    nodes += [("coupling", 1)] * coupling_units
    width = max(len(series), len(nodes))
    return series + [None] * (width - len(series)), nodes + [None] * (width - len(nodes))


def exit_column(ladder_bits, node):
    """Column of the series row to the left of the gap through which a ladder node leaves the array."""
    return 2 * (ladder_bits - node)


def build_half(side, msb_bits, ladder_bits, coupling_units, w_um, l_um):
    half = Half(side=side)
    block_rows, block_cols, sites = place_msb_block(msb_bits)
    series, nodes = ladder_rows(ladder_bits, coupling_units)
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
        half.units.append(Unit(name, role, top_net, bottom_net, row, col, bit, w_um, l_um))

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
    params = design["array"]
    msb_bits = int(params["msb_bits"])
    ladder_bits = int(params["ladder_bits"])
    if msb_bits + ladder_bits != design["converter"]["bits"] - 1:
        raise ValueError("M + K must be one less than the converter's bits (Vcm-based switching)")
    halves = [
        build_half(side, msb_bits, ladder_bits, int(params["coupling_units"]),
                   float(params["unit_w_um"]), float(params["unit_l_um"]))
        for side in ("P", "N")
    ]
    return Array(msb_bits, ladder_bits, float(params["unit_w_um"]), float(params["unit_l_um"]),
                 int(params["coupling_units"]), halves)
