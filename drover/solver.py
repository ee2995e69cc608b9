# Charge-conservation solver of the merged capacitor DAC
from dataclasses import dataclass, field

import numpy as np
import sympy as sp

from drover.structure import net_name

GROUND = "VSS"

# Voltages of the converter
VIN_P, VIN_N = sp.symbols("V_inp V_inn", real=True)
VREFP, VREFN, VCM = sp.symbols("V_refp V_refn V_cm", real=True)
CU = sp.Symbol("C_u", positive=True)


@dataclass(frozen=True)
class Capacitor:
    name: str
    plate_a: str
    plate_b: str
    value: object


@dataclass
class Network:
    """Capacitors of one array half, its floating nodes (top plate first) and its driven bottom plates."""
    side: str
    capacitors: list
    floating: list
    bit_nets: dict = field(default_factory=dict)
    sample_net: str | None = None
    term_net: str | None = None

    @property
    def top(self):
        return self.floating[0]

    def driven_nets(self):
        nets = set()
        for cap in self.capacitors:
            for plate in (cap.plate_a, cap.plate_b):
                if plate not in self.floating:
                    nets.add(plate)
        return nets

    def nodal(self):
        """Capacitance matrix of the floating nodes and their coupling to each driven net."""
        index = {node: k for k, node in enumerate(self.floating)}
        size = len(self.floating)
        matrix = [[0] * size for _ in range(size)]
        coupling = [{} for _ in range(size)]
        for cap in self.capacitors:
            for here, there in ((cap.plate_a, cap.plate_b), (cap.plate_b, cap.plate_a)):
                if here not in index:
                    continue
                row = index[here]
                matrix[row][row] += cap.value
                if there in index:
                    matrix[row][index[there]] -= cap.value
                else:
                    coupling[row][there] = coupling[row].get(there, 0) + cap.value
        return matrix, coupling

    def charge(self, node_voltages, driven):
        """Charge stored on each floating node, given every node and driven voltage."""
        matrix, coupling = self.nodal()
        charges = []
        for row in range(len(self.floating)):
            total = sum(matrix[row][col] * node_voltages[col] for col in range(len(self.floating)))
            total -= sum(value * _level(driven, net) for net, value in coupling[row].items())
            charges.append(total)
        return charges

    def voltages(self, charges, driven):
        """Floating-node voltages that hold the given charges with the driven nets at their levels."""
        matrix, coupling = self.nodal()
        rhs = []
        for row in range(len(self.floating)):
            rhs.append(charges[row] + sum(value * _level(driven, net) for net, value in coupling[row].items()))
        if _symbolic(matrix, rhs):
            solution = sp.Matrix(matrix).LUsolve(sp.Matrix(rhs))
            return [sp.simplify(value) for value in solution]
        return list(np.linalg.solve(np.array(matrix, float), np.array(rhs, float)))


def _level(driven, net):
    if net == GROUND:
        return driven.get(net, 0)
    if net not in driven:
        raise KeyError(f"no voltage given for driven net {net}")
    return driven[net]


def _symbolic(*tables):
    for table in tables:
        for entry in table:
            for value in entry if isinstance(entry, list) else [entry]:
                if isinstance(value, sp.Basic) and not value.is_Float:
                    return True
    return False


def merged_half(side, msb_bits, ladder_bits, unit=CU, coupling=2, series=2, termination=1, sample_units=0,
                top_parasitic=0, node_parasitics=None):
    """One half of the merged DAC: binary MSBs and an input unit on the top plate, Cc, and a C-2C ladder."""
    top = net_name(side, "top")
    nodes = [net_name(side, "ladder", j) for j in range(1, ladder_bits + 1)]
    node_parasitics = list(node_parasitics or [0] * ladder_bits)
    if len(node_parasitics) != ladder_bits:
        raise ValueError("one parasitic is needed for every ladder node")
    caps, bit_nets = [], {}

    # Top-plate capacitors
    for level in range(msb_bits):
        bit = ladder_bits + level
        bit_nets[bit] = net_name(side, "bit", bit)
        caps.append(Capacitor(f"C{bit}", top, bit_nets[bit], 2 ** level * unit))
    sample_net = None
    if sample_units:
        sample_net = net_name(side, "sample")
        caps.append(Capacitor("CS", top, sample_net, sample_units * unit))

    # Coupling capacitor and ladder, node 1 next to Cc
    term_net = None
    if ladder_bits:
        caps.append(Capacitor("Cc", top, nodes[0], coupling * unit))
        term_net = net_name(side, "term")
    for j, node in enumerate(nodes, start=1):
        bit = ladder_bits - j
        bit_nets[bit] = net_name(side, "bit", bit)
        caps.append(Capacitor(f"C{bit}", node, bit_nets[bit], unit))
        if j < ladder_bits:
            caps.append(Capacitor(f"Cs{j}", node, nodes[j], series * unit))
        else:
            caps.append(Capacitor("Ct", node, term_net, termination * unit))

    # Parasitics to ground
    if top_parasitic != 0:
        caps.append(Capacitor("Cpt", top, GROUND, top_parasitic))
    for j, (node, value) in enumerate(zip(nodes, node_parasitics), start=1):
        if value != 0:
            caps.append(Capacitor(f"Cp{j}", node, GROUND, value))
    return Network(side, caps, [top] + nodes, bit_nets, sample_net, term_net)


def binary_half(side, values, top_parasitic=0):
    """A top plate carrying one capacitor for each bit, values given by bit."""
    top = net_name(side, "top")
    caps, bit_nets = [], {}
    for bit, value in sorted(values.items(), reverse=True):
        bit_nets[bit] = net_name(side, "bit", bit)
        caps.append(Capacitor(f"C{bit}", top, bit_nets[bit], value))
    if top_parasitic != 0:
        caps.append(Capacitor("Cpt", top, GROUND, top_parasitic))
    return Network(side, caps, [top], bit_nets)


def array_half(array, side, unit=1):
    """The network of one half of a built array description, each unit counted by its area."""
    half = next(h for h in array.halves if h.side == side)
    area = array.unit_w_um * array.unit_l_um
    caps = []
    for u in half.units:
        if u.role == "dummy":
            continue
        # Keep sympy units exact; a plain number gives a floating-point network
        if isinstance(unit, sp.Basic):
            value = sp.Rational(round(u.w_um * u.l_um * 1000), round(area * 1000)) * unit
        else:
            value = u.w_um * u.l_um / area * unit
        caps.append(Capacitor(u.name, u.top, u.bottom, value))
    nodes = [half.net("ladder", j) for j in range(1, array.ladder_bits + 1)]
    bit_nets = {bit: half.net("bit", bit) for bit in range(array.weighted_bits)}
    return Network(side, caps, [half.net("top")] + nodes, bit_nets, half.net("sample"), half.net("term"))


@dataclass
class Converter:
    """Both halves of a differential DAC with Vcm-based switching and bottom-plate sampling.

    sampling is "msb" when the MSBs and the input unit sample the input and the ladder's bottom plates stay at the
    middle reference, or "all" when every bottom plate samples it.
    """
    positive: Network
    negative: Network
    sampling: str = "msb"

    def __post_init__(self):
        if self.sampling not in ("msb", "all"):
            raise ValueError(f"unknown sampling {self.sampling}")
        if sorted(self.positive.bit_nets) != sorted(self.negative.bit_nets):
            raise ValueError("the two halves have different bits")

    @property
    def bits(self):
        return sorted(self.positive.bit_nets, reverse=True)

    def halves(self):
        return (self.positive, self.negative)

    def sampled_nets(self, half):
        ladder = set(half.floating[1:])
        nets = set()
        for cap in half.capacitors:
            for here, there in ((cap.plate_a, cap.plate_b), (cap.plate_b, cap.plate_a)):
                if here in half.floating and there not in half.floating and there != GROUND:
                    if self.sampling == "all" or here not in ladder:
                        nets.add(there)
        return nets

    def sample_levels(self, half, vin, vmid):
        levels = {net: vmid for net in half.driven_nets() if net != GROUND}
        for net in self.sampled_nets(half):
            levels[net] = vin
        return levels

    def initial_charge(self, vin_p=VIN_P, vin_n=VIN_N, vcm=VCM, vmid=None):
        """Charge on every floating node when the reset switches open, top plate and ladder nodes at vcm."""
        vmid = vcm if vmid is None else vmid
        charges = {}
        for half, vin in zip(self.halves(), (vin_p, vin_n)):
            stored = half.charge([vcm] * len(half.floating), self.sample_levels(half, vin, vmid))
            charges.update(dict(zip(half.floating, stored)))
        return charges

    def phase_levels(self, half, decisions, vrefp, vrefn, vmid):
        """Bottom-plate levels of one half for the decisions taken so far (+1 up, -1 down, 0 middle)."""
        levels = {net: vmid for net in half.driven_nets() if net != GROUND}
        for bit, decision in decisions.items():
            if decision == 0:
                continue
            high = decision > 0 if half is self.positive else decision < 0
            levels[half.bit_nets[bit]] = vrefp if high else vrefn
        return levels

    def node_voltages(self, charges, decisions, vrefp=VREFP, vrefn=VREFN, vmid=VCM):
        voltages = {}
        for half in self.halves():
            stored = [charges[node] for node in half.floating]
            solved = half.voltages(stored, self.phase_levels(half, decisions, vrefp, vrefn, vmid))
            voltages.update(dict(zip(half.floating, solved)))
        return voltages

    def differential(self, voltages):
        return voltages[self.positive.top] - voltages[self.negative.top]

    def convert(self, vin_p, vin_n, vrefp, vrefn, vcm, vmid=None, count=None):
        """Successive approximation on the charge model. A negative differential top-plate voltage decides 1.

        Returns the decisions (1 or 0, first decision first) and the differential voltage before each.
        """
        vmid = vcm if vmid is None else vmid
        charges = self.initial_charge(vin_p, vin_n, vcm, vmid)
        switched, taken, trace = {}, [], []
        for step in range(len(self.bits) + 1 if count is None else count):
            voltages = self.node_voltages(charges, switched, vrefp, vrefn, vmid)
            difference = float(self.differential(voltages))
            trace.append(difference)
            decision = 1 if difference < 0 else 0
            taken.append(decision)
            if step < len(self.bits):
                switched[self.bits[step]] = 1 if decision else -1
        return taken, trace


def weights(half, nets=None):
    """Top-plate voltage step for a unit step on each driven net, the others held; bit nets by default."""
    if nets is None:
        nets = half.bit_nets
    elif not isinstance(nets, dict):
        nets = {net: net for net in nets}
    matrix, coupling = half.nodal()
    size = len(half.floating)
    symbolic = _symbolic(matrix, [v for row in coupling for v in row.values()])
    result = {}
    for key, net in nets.items():
        rhs = [coupling[row].get(net, 0) for row in range(size)]
        if symbolic:
            solution = sp.Matrix(matrix).LUsolve(sp.Matrix(rhs))
            result[key] = sp.factor(sp.simplify(solution[0]))
        else:
            solution = np.linalg.solve(np.array(matrix, float), np.array(rhs, float))
            result[key] = float(solution[0])
    return result


def total_top_capacitance(half):
    """Capacitance seen from the top plate with every driven net grounded."""
    matrix, _ = half.nodal()
    if len(half.floating) == 1:
        return matrix[0][0]
    inner = sp.Matrix([row[1:] for row in matrix[1:]])
    across = sp.Matrix([matrix[0][1:]])
    return sp.simplify(matrix[0][0] - (across * inner.inv() * across.T)[0])
