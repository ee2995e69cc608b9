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


def place_msb_block(msb_bits, coupling_units):
    """Common-centroid placement of the top-plate units of one half.

    Returns rows, cols and a dict site -> (role, level), where an MSB unit of level m belongs to the bit of
    2**m units. The grid is even by even, so its centre is a grid corner.
    """
    if coupling_units != 2:
        raise ValueError("the tiler places Cc as exactly two units (one point-symmetric pair)")
    units = 2 ** msb_bits - 1 + 1 + coupling_units
    rows, cols = msb_grid(units)
    sites = {}

    # Place the single-unit bit, the sample unit and Cc on the four centre sites
    sites[(rows // 2 - 1, cols // 2)] = ("msb", 0)
    sites[(rows // 2, cols // 2 - 1)] = ("sample", None)
    sites[(rows // 2 - 1, cols // 2 - 1)] = ("coupling", None)
    sites[(rows // 2, cols // 2)] = ("coupling", None)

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


def ladder_groups(ladder_bits):
    """Units of each ladder node: its shunt, then the series pair to the next node or the termination."""
    groups = []
    for node in range(1, ladder_bits + 1):
        if node < ladder_bits:
            groups.append([("shunt", node), ("series", node), ("series", node)])
        else:
            groups.append([("shunt", node), ("term", node)])
    return groups


def pack_rows(groups, cols):
    rows, current = [], []
    for group in groups:
        if len(group) > cols:
            raise ValueError("a ladder node group is wider than the array")
        if sum(len(g) for g in current) + len(group) > cols:
            rows.append(current)
            current = []
        current.append(group)
    if current:
        rows.append(current)
    return rows


def build_half(side, msb_bits, ladder_bits, coupling_units, w_um, l_um):
    half = Half(side=side)
    msb_rows, cols, sites = place_msb_block(msb_bits, coupling_units)
    ladder = pack_rows(ladder_groups(ladder_bits), cols)
    above = ladder[: len(ladder) // 2]
    below = ladder[len(ladder) // 2:]
    half.cols = cols
    half.rows = len(above) + msb_rows + len(below)
    half.ladder_rows_above = tuple(range(len(above)))
    half.msb_rows = (len(above), len(above) + msb_rows)
    half.ladder_rows_below = tuple(range(len(above) + msb_rows, half.rows))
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
    for (row, col), (role, bit) in sorted(sites.items()):
        grid_row = half.msb_rows[0] + row
        if role == "msb":
            add(role, top, half.net("bit", ladder_bits + bit), grid_row, col, ladder_bits + bit)
        elif role == "sample":
            add(role, top, half.net("sample"), grid_row, col)
        elif role == "coupling":
            add(role, top, half.net("ladder", 1), grid_row, col)
        else:
            add("dummy", "VSS", "VSS", grid_row, col)

    # Ladder rows, outer column first
    ladder_rows = list(half.ladder_rows_above) + list(half.ladder_rows_below)
    for grid_row, groups in zip(ladder_rows, above + below):
        col = 0
        flat = [unit for group in groups for unit in group]
        spare = cols - len(flat)
        for _ in range(spare):
            add("dummy", "VSS", "VSS", grid_row, col)
            col += 1
        for role, node in flat:
            ladder = half.net("ladder", node)
            if role == "shunt":
                add("shunt", ladder, half.net("bit", ladder_bits - node), grid_row, col, ladder_bits - node)
            elif role == "series":
                add("series", ladder, half.net("ladder", node + 1), grid_row, col, node)
            else:
                add("term", ladder, half.net("term"), grid_row, col, node)
            col += 1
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
