# Worked example of the merged capacitor DAC against the solver
import ast
import re
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import sympy as sp

from drover import solver, structure

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "worked_example.toml"
SOURCE = ("A 12 bit 76MS/s SAR ADC with a Capacitor Merged Technique in 0.18 µm CMOS Technology, "
          "Section 2, equations (1) to (5)")

NAMES = {"vin_p": "Vin+", "vin_n": "Vin-", "vtop": "Vtop", "vbot": "Vbot", "vcm": "Vcm", "vcmin": "Vcmin",
         "va": "VA", "dvp": "δv+"}
SYMBOLS = {name: sp.Symbol(shown, real=True) for name, shown in NAMES.items()}
VOLTAGES = ("vin_p", "vin_n", "vtop", "vbot", "vcm", "vcmin")
LEVELS = ("vtop", "vbot", "vcm", "vcmin")
BITS = ("1", "0", "?")
STEP_KEYS = {"equation", "decides", "assumes", "groups", "expanded", "rearranged", "dvp", "dvn", "dv", "terms",
             "expression", "value", "bit"}
OPTIONAL_KEYS = {"assumes", "expanded"}
MIDDLE = {SYMBOLS["vcmin"]: SYMBOLS["vcm"]}

# Structure read from the printed effective weights 2C, C, C/2 and C/4 and from Cc = 2C (the figures are missing)
MSB_BITS, LADDER_BITS, COUPLING = 2, 2, 2


class FixtureError(Exception):
    pass


@dataclass
class Step:
    equation: int
    decides: int
    assumes: dict
    text: dict
    groups: list
    forms: dict
    terms: list
    expression: str
    value: str
    bit: str


@dataclass
class Example:
    voltages: dict
    decisions: int
    above: str
    below: str
    first_cycle_va: str
    steps: list


@dataclass
class Row:
    equation: int
    quantity: str
    printed: str
    model: str
    merged: str
    agrees_model: bool | None
    agrees_merged: bool
    kind: str = "form"


@dataclass
class Report:
    example: Example
    rows: list = field(default_factory=list)
    totals: dict = field(default_factory=dict)
    paths: dict = field(default_factory=dict)
    conversion: dict = field(default_factory=dict)

    def disagreements(self):
        return [row for row in self.rows if not row.agrees_merged]


# Parsing of the printed forms and numbers

def parse(text, where, allowed=None):
    """A form built from numbers, the fixture's symbols, + - * / and brackets, as an exact sympy expression."""
    if not isinstance(text, str) or not text.strip():
        raise FixtureError(f"{where}: expected a form as a string, got {text!r}")
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError as error:
        raise FixtureError(f"{where}: cannot parse {text!r}: {error.msg}") from None
    allowed = SYMBOLS if allowed is None else {name: SYMBOLS[name] for name in allowed}

    def build(node):
        if isinstance(node, ast.Expression):
            return build(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return sp.Rational(repr(node.value))
        if isinstance(node, ast.Name):
            if node.id not in allowed:
                raise FixtureError(f"{where}: unknown symbol {node.id!r} in {text!r}")
            return allowed[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = build(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = build(node.left), build(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise FixtureError(f"{where}: division by zero in {text!r}")
            return left / right
        raise FixtureError(f"{where}: unsupported element in {text!r}")

    return sp.expand(build(tree))


def printed_number(text, where):
    """Exact value of a printed decimal and half a unit of its last printed place (zero for an integer)."""
    if not isinstance(text, str):
        raise FixtureError(f"{where}: expected a printed number as a string, got {text!r}")
    try:
        number = Decimal(text.strip())
    except InvalidOperation:
        raise FixtureError(f"{where}: {text!r} is not a number") from None
    if not number.is_finite():
        raise FixtureError(f"{where}: {text!r} is not a number")
    exponent = number.as_tuple().exponent
    tolerance = sp.Rational(1, 2) * sp.Rational(10) ** exponent if exponent < 0 else sp.Integer(0)
    return sp.Rational(str(number)), tolerance


def load_fixture(path=FIXTURE):
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"{path}: fixture not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FixtureError(f"{path}: not readable TOML: {error}") from None
    head = data.get("example")
    if not isinstance(head, dict):
        raise FixtureError(f"{path}: no [example] table")
    voltages = {}
    for name in VOLTAGES:
        if name not in head:
            raise FixtureError(f"{path}: [example] has no {name}")
        voltages[name], _ = printed_number(head[name], f"[example] {name}")
    decisions = head.get("decisions")
    if not isinstance(decisions, int) or decisions < 2:
        raise FixtureError(f"{path}: [example] decisions must be an integer of at least 2")
    for key in ("above", "below", "first_cycle_va"):
        if not isinstance(head.get(key), str):
            raise FixtureError(f"{path}: [example] has no {key}")
    if head["first_cycle_va"] not in ("up", "down"):
        raise FixtureError(f"{path}: [example] first_cycle_va must be up or down")
    steps = [load_step(entry, index) for index, entry in enumerate(data.get("step", []), start=1)]
    if not steps:
        raise FixtureError(f"{path}: no [[step]] entries")
    for step in steps:
        if step.decides > decisions:
            raise FixtureError(f"equation {step.equation}: decides {step.decides} of {decisions} decisions")
    for decision in range(1, decisions + 1):
        if not any(step.decides == decision for step in steps):
            raise FixtureError(f"{path}: no step takes decision {decision}")
    example = Example(voltages, decisions, head["above"], head["below"], head["first_cycle_va"], steps)
    for step in steps:
        path_of(example, step)
    return example


def load_step(entry, index):
    where = f"step {index}"
    if not isinstance(entry, dict):
        raise FixtureError(f"{where}: not a table")
    unknown = set(entry) - STEP_KEYS
    missing = STEP_KEYS - OPTIONAL_KEYS - set(entry)
    if unknown or missing:
        raise FixtureError(f"{where}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    for key in ("equation", "decides"):
        if not isinstance(entry[key], int) or entry[key] < 1:
            raise FixtureError(f"{where}: {key} must be a positive integer")
    where = f"equation {entry['equation']}"
    groups = entry["groups"]
    if not isinstance(groups, list) or not groups:
        raise FixtureError(f"{where}: groups must be a list of [capacitance, level]")
    parsed_groups = []
    for group in groups:
        if not isinstance(group, list) or len(group) != 2 or group[1] not in LEVELS:
            raise FixtureError(f"{where}: bad group {group!r}")
        parsed_groups.append((parse(group[0], f"{where} group", allowed=()), group[1], group[0]))
    forms = {}
    for key in ("expanded", "rearranged", "dvp", "dvn", "dv"):
        if key in entry:
            forms[key] = parse(entry[key], f"{where} {key}")
    terms = []
    if not isinstance(entry["terms"], list):
        raise FixtureError(f"{where}: terms must be a list")
    for term in entry["terms"]:
        if not isinstance(term, list) or len(term) != 2:
            raise FixtureError(f"{where}: bad term {term!r}")
        meaning = parse(term[0], f"{where} term", allowed=VOLTAGES)
        printed_number(term[1], f"{where} term")
        terms.append((term[0], meaning, term[1]))
    parse(entry["expression"], f"{where} expression", allowed=())
    printed_number(entry["value"], f"{where} value")
    if entry["bit"] not in BITS:
        raise FixtureError(f"{where}: bit must be one of {BITS}")
    assumes = {}
    for decision, bit in entry.get("assumes", {}).items():
        if not decision.isdigit() or bit not in ("1", "0"):
            raise FixtureError(f"{where}: bad assumption {decision} = {bit!r}")
        assumes[int(decision)] = bit
    text = {key: entry[key] for key in ("expanded", "rearranged", "dvp", "dvn", "dv") if key in entry}
    return Step(entry["equation"], entry["decides"], assumes, text, parsed_groups, forms, terms,
                entry["expression"], entry["value"], entry["bit"])


# Models of the example

def example_models():
    """The printed model (a binary array totalling 15/4 C) and the merged DAC that the solver reads."""
    printed = {3: sp.Integer(2), 2: sp.Integer(1), 1: sp.Rational(1, 2), 0: sp.Rational(1, 4)}
    model = solver.Converter(solver.binary_half("P", printed), solver.binary_half("N", printed), sampling="all")
    halves = [solver.merged_half(side, MSB_BITS, LADDER_BITS, unit=sp.Integer(1), coupling=COUPLING)
              for side in ("P", "N")]
    merged = solver.Converter(*halves, sampling="all")
    return {"model": model, "merged": merged}


def path_of(example, step):
    """Decisions taken before the step, from the printed bits and the step's assumptions."""
    printed = {}
    for other in example.steps:
        if other.decides < step.decides and other.bit != "?":
            printed.setdefault(other.decides, other.bit)
    path = {}
    for decision in range(1, step.decides):
        bit = step.assumes.get(decision, printed.get(decision))
        if bit is None:
            raise FixtureError(f"equation {step.equation}: decision {decision} is neither printed nor assumed")
        path[decision] = bit
    return path


def effective_capacitances(half):
    """Top-plate capacitance of one half and the effective capacitance of each of its driven nets."""
    total = solver.total_top_capacitance(half)
    nets = sorted(half.driven_nets() - {solver.GROUND})
    return total, {net: sp.nsimplify(w * total) for net, w in solver.weights(half, nets).items()}


def evaluate(converter, effective, path, weighted_bits):
    """Every printed quantity of one step, recomputed on one converter."""
    s = SYMBOLS
    switched = {weighted_bits - decision: 1 if bit == "1" else -1 for decision, bit in path.items()}
    charges = converter.initial_charge(s["vin_p"], s["vin_n"], s["vcm"], vmid=s["vcmin"])
    voltages = converter.node_voltages(charges, switched, s["vtop"], s["vbot"], s["vcmin"])
    positive, negative = converter.positive, converter.negative
    dvp = sp.expand(voltages[positive.top] - s["vcm"])
    dvn = sp.expand(voltages[negative.top] - s["vcm"])

    # Effective capacitance of every bottom plate of the P half, grouped by its level
    total, capacitance = effective
    levels = converter.phase_levels(positive, switched, s["vtop"], s["vbot"], s["vcmin"])
    groups = {}
    for net, value in capacitance.items():
        groups[levels[net]] = groups.get(levels[net], 0) + value
    sampled = s["vin_p"] - s["vcm"]
    expanded = sp.expand(sum(c * (level - s["va"] - sampled) for level, c in groups.items()))
    rearranged = sp.expand(-total * s["dvp"] - total * s["vin_p"] + sum(c * level for level, c in groups.items()))
    if sp.simplify(sp.solve(rearranged, s["dvp"])[0] - dvp) != 0:
        raise RuntimeError("the effective-capacitance form disagrees with the network solve")
    return {"groups": groups, "expanded": expanded, "rearranged": rearranged, "dvp": dvp, "dvn": dvn,
            "dv": sp.expand(dvp - dvn), "total": total}


def numeric(expression, voltages):
    return sp.nsimplify(expression.subs({SYMBOLS[name]: value for name, value in voltages.items()}))


def same_form(a, b):
    return sp.expand(a.subs(MIDDLE) - b.subs(MIDDLE)) == 0


def middle_as_vcm(groups):
    """Capacitance by level with Vcmin counted as Vcm."""
    merged = {}
    for level, value in groups.items():
        key = MIDDLE.get(level, level)
        merged[key] = merged.get(key, 0) + value
    return {level: value for level, value in merged.items() if value != 0}


def decide(value):
    if value < 0:
        return "1"
    if value > 0:
        return "0"
    return "?"


# Text of quantities

def show(expression):
    return str(sp.expand(expression)).replace("**", "^")


def show_printed(text):
    """A printed form as transcribed, with the fixture's names shown as the paper's."""
    return re.sub(r"[a-z_]+", lambda match: NAMES.get(match.group(0), match.group(0)), text)


def agrees_to_printed_digits(text, exact):
    """A printed number agrees with an exact value when it rounds to it at the printed digits."""
    number, tolerance = printed_number(text, "printed number")
    return bool(abs(number - exact) <= tolerance)


def show_groups(groups):
    parts = []
    for level in sorted(groups, key=lambda lv: str(lv)):
        if groups[level] != 0:
            parts.append(f"{sp.nsimplify(groups[level])} C at {level}")
    return ", ".join(parts)


def show_number(value):
    value = sp.nsimplify(value)
    if value.is_Integer:
        return str(value)
    return f"{value} ({float(value):.4f})"


def check(example):
    """Recompute every printed step on the printed model and on the merged DAC, row by row."""
    models = example_models()
    weighted = MSB_BITS + LADDER_BITS
    report = Report(example)
    effective = {name: effective_capacitances(converter.positive) for name, converter in models.items()}
    for step in example.steps:
        path = path_of(example, step)
        found = {name: evaluate(converter, effective[name], path, weighted) for name, converter in models.items()}
        model, merged = found["model"], found["merged"]
        report.paths[step.equation] = path

        # Capacitance at each bottom-plate level
        printed_groups = {}
        for value, level, _ in step.groups:
            printed_groups[SYMBOLS[level]] = printed_groups.get(SYMBOLS[level], 0) + value
        printed_groups = middle_as_vcm(printed_groups)
        text = " + ".join(f"({raw}) C at {SYMBOLS[level]}" for _, level, raw in step.groups)

        report.rows.append(Row(step.equation, "capacitance by bottom-plate level", show_printed(text),
                               show_groups(model["groups"]), show_groups(merged["groups"]),
                               middle_as_vcm(model["groups"]) == printed_groups,
                               middle_as_vcm(merged["groups"]) == printed_groups))
        printed_total = sum(printed_groups.values())
        report.rows.append(Row(step.equation, "total capacitance", f"{printed_total} C", f"{model['total']} C",
                               f"{merged['total']} C", printed_total == model["total"],
                               printed_total == merged["total"]))

        # Printed forms
        labels = {"expanded": "expanded charge equation", "rearranged": "charge equation in δv+",
                  "dvp": "δv+", "dvn": "δv-", "dv": "δv = δv+ - δv-"}
        for key, label in labels.items():
            if key not in step.forms:
                continue
            printed = step.forms[key]
            if key in ("expanded", "rearranged"):
                # An equation equal to zero may be scaled, so compare it normalised on the δv+ or VA term
                agree_model, agree_merged = same_equation(printed, model[key]), same_equation(printed, merged[key])
            else:
                agree_model, agree_merged = same_form(printed, model[key]), same_form(printed, merged[key])
            report.rows.append(Row(step.equation, label, show_printed(step.text[key]), show(model[key]),
                                   show(merged[key]), agree_model, agree_merged))

        # Numbers substituted into the printed δv, and its arithmetic
        for meaning_text, meaning, shown in step.terms:
            exact = numeric(meaning, example.voltages)
            report.rows.append(Row(step.equation, f"number for {show_printed(meaning_text)}", shown,
                                   show_number(exact), "", None, agrees_to_printed_digits(shown, exact),
                                   kind="arithmetic"))
        evaluated = parse(step.expression, "expression", allowed=())
        value, _ = printed_number(step.value, "value")
        report.rows.append(Row(step.equation, f"arithmetic of {step.expression}", step.value,
                               show_number(evaluated), "", None, agrees_to_printed_digits(step.value, evaluated),
                               kind="arithmetic"))

        # Value of δv and the decision
        model_value = numeric(model["dv"], example.voltages)
        merged_value = numeric(merged["dv"], example.voltages)
        report.rows.append(Row(step.equation, "δv in volts", step.value, show_number(model_value),
                               show_number(merged_value), agrees_to_printed_digits(step.value, model_value),
                               agrees_to_printed_digits(step.value, merged_value)))
        report.rows.append(Row(step.equation, f"decision {step.decides}", step.bit, decide(model_value),
                               decide(merged_value), decide(model_value) == step.bit,
                               decide(merged_value) == step.bit))
        if step.bit != "?":
            stated = example.above if value > 0 else example.below
            report.rows.append(Row(step.equation, "decision by the rule stated in the text", step.bit, stated, "",
                                   None, stated == step.bit, kind="text"))

    # Direction of V_A in the first switching cycle
    first = next(st for st in example.steps if st.decides == 1)
    second = next(st for st in example.steps if st.decides == 2)
    before = evaluate(models["merged"], effective["merged"], path_of(example, first), weighted)["dvp"]
    after = evaluate(models["merged"], effective["merged"], path_of(example, second), weighted)["dvp"]
    step_up = numeric(after - before, example.voltages)
    direction = "up" if step_up > 0 else "down"
    report.rows.append(Row(second.equation, "direction of VA in the first switching cycle",
                           example.first_cycle_va, "", f"{direction} by {show_number(step_up)} V", None,
                           direction == example.first_cycle_va, kind="text"))

    # Totals of the two models and the termination's share
    merged_half = models["merged"].positive
    transfer = solver.weights(merged_half, [merged_half.term_net])[merged_half.term_net]
    merged_total = solver.total_top_capacitance(merged_half)
    model_half = models["model"].positive
    model_total = solver.total_top_capacitance(model_half)
    model_bits = {bit: sp.nsimplify(w * model_total) for bit, w in solver.weights(model_half).items()}
    merged_bits = {bit: sp.nsimplify(w * merged_total) for bit, w in solver.weights(merged_half).items()}
    report.totals = {"model": model_total, "merged": merged_total, "termination": sp.nsimplify(transfer * merged_total),
                     "same_bits": model_bits == merged_bits, "bits": merged_bits}
    conversion = {}
    for name, converter in models.items():
        v = example.voltages
        conversion[name], _ = converter.convert(v["vin_p"], v["vin_n"], v["vtop"], v["vbot"], v["vcm"],
                                                vmid=v["vcmin"], count=example.decisions)
    report.conversion = conversion
    return report


def same_equation(a, b):
    """Two linear equations equal to zero that are the same up to a common factor."""
    a, b = sp.expand(a.subs(MIDDLE)), sp.expand(b.subs(MIDDLE))
    for symbol in (SYMBOLS["dvp"], SYMBOLS["va"], SYMBOLS["vin_p"]):
        ca, cb = a.coeff(symbol), b.coeff(symbol)
        if ca != 0 and cb != 0:
            return sp.expand(a / ca - b / cb) == 0
    return sp.expand(a - b) == 0


# Unit counts of Section 3.A

def unit_counts(bits=7):
    """Units of a binary array and of a C-2C ladder of the given bits under each counting rule."""
    binary = solver.merged_half("P", bits, 0, unit=sp.Integer(1))
    ladder = solver.merged_half("P", 0, bits, unit=sp.Integer(1))
    ladder_caps = [cap for cap in ladder.capacitors if cap.name != "Cc"]
    weighted = sum(cap.value for cap in binary.capacitors)
    rows = [("binary", "weighted units only", weighted),
            ("binary", "weighted units and the terminating unit", weighted + 1)]
    for series_rule, count in (("a 2C series capacitor as one unit", lambda c: 1),
                               ("a 2C series capacitor as two units", lambda c: c.value)):
        without = sum(count(cap) for cap in ladder_caps if cap.name != "Ct")
        rows.append(("C-2C", f"{series_rule}, no termination", without))
        rows.append(("C-2C", f"{series_rule}, termination counted", without + 1))
    return rows


PRINTED_COUNTS = {"binary": 128, "C-2C": 20}


# The generated document

def verdict(row):
    if row.agrees_merged:
        return "agrees"
    if row.kind == "arithmetic":
        return "slip in the printed arithmetic"
    if row.kind == "text":
        return "contradicts the printed steps"
    if row.agrees_model:
        return "follows the printed model"
    return "slip: differs from the printed model too"


def closed_form_lines():
    """Weights, input gain and initial ladder charges of the example's merged DAC with parasitics as symbols."""
    parasitics = sp.symbols("C_pt C_p1 C_p2", positive=True)
    half = solver.merged_half("P", MSB_BITS, LADDER_BITS, unit=solver.CU, coupling=COUPLING,
                              top_parasitic=parasitics[0], node_parasitics=parasitics[1:])
    other = solver.merged_half("N", MSB_BITS, LADDER_BITS, unit=solver.CU, coupling=COUPLING,
                               top_parasitic=parasitics[0], node_parasitics=parasitics[1:])
    converter = solver.Converter(half, other, sampling="all")
    found = solver.weights(half, {**half.bit_nets, "T": half.term_net})
    denominator = sp.fraction(sp.cancel(found[0]))[1]
    lines = [f"D = {show(denominator)}"]
    for bit in sorted(found, key=lambda key: (isinstance(key, str), key), reverse=True):
        name = "termination" if bit == "T" else f"bit {bit}"
        numerator = sp.factor(sp.cancel(found[bit] * denominator))
        lines.append(f"w({name}) = ({str(numerator).replace('**', '^')}) / D")
    charges = converter.initial_charge()
    for node in half.floating + other.floating:
        lines.append(f"Q({node}) = {sp.factor(charges[node])}")

    # Hold phase, every bottom plate back at Vcm
    hold = converter.node_voltages(charges, {})
    for node in half.floating:
        numerator = sp.factor(sp.cancel((hold[node] - solver.VCM) * denominator))
        lines.append(f"V({node}) - V_cm = ({str(numerator).replace('**', '^')}) / D")
    numerator = sp.factor(sp.cancel(converter.differential(hold) * denominator))
    lines.append(f"V(TP) - V(TN) = ({str(numerator).replace('**', '^')}) / D")
    return lines


def ideal_weights_text():
    half = solver.merged_half("P", MSB_BITS, LADDER_BITS, unit=sp.Integer(1), coupling=COUPLING)
    found = solver.weights(half, {**half.bit_nets, "T": half.term_net})
    bits = [str(found[bit]) for bit in sorted(half.bit_nets, reverse=True)]
    return f"the weights of bits {max(half.bit_nets)} to 0 are {', '.join(bits)}, and the termination's is {found['T']}"


def sar10_lines():
    """Weights and initial charges of the chosen sar10 split, drawn plain and without parasitics."""
    design = structure.load_design()
    chosen = design["array"]
    plain = {key: chosen[key] for key in ("msb_bits", "ladder_bits", "unit_w_um", "unit_l_um")}
    array = structure.build_array({"converter": design["converter"], "array": {**plain, "coupling_units": 2}})
    halves = [solver.array_half(array, side, unit=solver.CU) for side in ("P", "N")]
    converter = solver.Converter(*halves, sampling="msb")
    found = solver.weights(halves[0])
    least = found[0]
    ratios = ", ".join(f"{bit}: {sp.nsimplify(found[bit] / least)}" for bit in sorted(found, reverse=True))
    sampled = sorted(converter.sampled_nets(halves[0]))
    gain = sum(solver.weights(halves[0], sampled).values())
    charges = converter.initial_charge()
    lines = [f"weights relative to bit 0: {ratios}",
             f"top-plate capacitance: {solver.total_top_capacitance(halves[0])}",
             f"input gain (sampling on {', '.join(sampled)}): {sp.nsimplify(gain)}",
             f"weight of bit 0: {sp.nsimplify(least)}"]
    for node in halves[0].floating:
        lines.append(f"Q({node}) = {sp.factor(charges[node])}")
    return lines


def render(report, fixture_name):
    example = report.example
    totals = report.totals
    out = [f"<!-- Generated by `drover solve` (drover/worked.py) from {fixture_name}; do not edit by hand. -->",
           "",
           "# Worked example of the merged capacitor DAC",
           "",
           f"This page recomputes the 4-bit worked example of {SOURCE}, with the charge-conservation solver in "
           "drover/solver.py, and lists every printed step that disagrees with it. The printed steps are held as "
           f"data in {fixture_name}. The example's figures are missing from the copy of the paper, so the "
           "structure is read from the printed weights and from the coupling capacitor of 2C that Section 2 gives.",
           "",
           "## Structure",
           "",
           f"Each half is a merged DAC with {MSB_BITS} binary MSB capacitors (2C and C), Cc = {COUPLING}C and a "
           f"{LADDER_BITS}-stage C-2C ladder terminated by C. Every bottom plate samples the input, as in the paper. "
           "The solver writes charge conservation at the top plate and at both ladder nodes of each half.",
           "",
           "The printed steps compute with a simpler model, a binary array of 2C, C, C/2 and C/4 on the top plate. "
           f"Its total is {totals['model']} C. The merged DAC's top plate sees {totals['merged']} C, because its "
           f"termination adds {totals['termination']} C. Each step below is therefore recomputed twice, on the "
           "printed model and on the merged DAC, so that a slip in the printed algebra can be told from the "
           "model's missing termination.",
           "",
           "The paper names the top plate's level while sampling Vcm and the bottom plates' middle level Vcmin. "
           "Both are 2 V, and the comparison takes them as one. A decision is 1 when δv is negative, which is the "
           "sense that the printed bits follow: a 1 sends the P half's capacitor to Vtop, and that raises VA "
           "toward VB only when VA is below VB.",
           "",
           "| Voltage | Value (V) |",
           "|---|---|"]
    for name in VOLTAGES:
        out.append(f"| {NAMES[name]} | {float(example.voltages[name]):g} |")
    out += ["",
            "## Closed form",
            "",
            "With a parasitic capacitance C_pt at the top plate and C_p1, C_p2 at the ladder nodes (node 1 next to "
            "Cc), the solver gives the top-plate step w for a unit step on each bottom plate. Without parasitics "
            f"{ideal_weights_text()}. The initial charges Q are those "
            "on each floating node when the top plate and the ladder nodes are released from Vcm. They define the "
            "ladder's operating point in every later phase. The hold-phase node voltages V follow from them, and in "
            "each bit cycle the top plate moves from its hold voltage by w times each bottom-plate step.",
            "",
            "```"]
    out += closed_form_lines()
    out += ["```", "", "## Step by step", ""]
    for step in example.steps:
        path = report.paths[step.equation]
        taken = ", ".join(f"decision {d} = {bit}" for d, bit in sorted(path.items()))
        context = f"after {taken}" if taken else "in the hold phase, before any capacitor switches"
        out += [f"### Equation ({step.equation})", "",
                f"Equation ({step.equation}) takes decision {step.decides} {context}.", "",
                "| Quantity | Printed | Printed model | Merged DAC | Verdict |",
                "|---|---|---|---|---|"]
        for row in report.rows:
            if row.equation == step.equation and row.quantity != "direction of VA in the first switching cycle":
                out.append(f"| {row.quantity} | `{row.printed}` | {row.model} | {row.merged} | {verdict(row)} |")
        out.append("")
    slips = [row for row in report.disagreements() if not (row.kind == "form" and row.agrees_model)]
    model_only = [row for row in report.disagreements() if row.kind == "form" and row.agrees_model]
    bits = ", ".join(f"{value} C" for _, value in sorted(totals["bits"].items(), reverse=True))
    same = ("equal" if totals["same_bits"] else "do not equal")
    out += ["## Disagreements", "",
            f"{len(report.disagreements())} of the {len(report.rows)} compared quantities disagree with the merged "
            f"DAC. {len(slips)} of them are slips, where a printed step differs from its own model, its arithmetic "
            "does not give its printed result, or the text contradicts the steps.", "",
            "| Equation | Quantity | Printed | Solver | Cause |",
            "|---|---|---|---|---|"]
    for row in slips:
        solved = row.merged if row.kind == "form" else (row.model or row.merged)
        out.append(f"| ({row.equation}) | {row.quantity} | `{row.printed}` | {solved} | {verdict(row)} |")
    out += ["",
            f"The other {len(model_only)} follow the printed model exactly. The printed model's capacitors "
            f"{same} the merged DAC's effective capacitances of bits 3 to 0 ({bits}), and its total leaves out "
            f"the termination's {totals['termination']} C, so every step size of the printed model is "
            f"{sp.nsimplify(totals['merged'] / totals['model'])} times that of the merged DAC.", "",
            "| Equation | Quantity | Printed | Solver |",
            "|---|---|---|---|"]
    for row in model_only:
        out.append(f"| ({row.equation}) | {row.quantity} | `{row.printed}` | {row.merged} |")
    out.append("")
    decided = [st for st in example.steps if st.decides == 3]
    if decided:
        row = next(row for row in report.rows if row.equation == decided[0].equation and row.quantity == "decision 3")
        merged_bit, model_bit = row.merged, row.model
        codes = {name: "".join(str(bit) for bit in bits) for name, bits in report.conversion.items()}
        out += [f"The printed model puts decision 3 exactly on a threshold, so the paper follows both branches, "
                f"(4) and (5). On the merged DAC decision 3 is {merged_bit}, and only the branch that assumes it "
                f"is taken by the converter. Both branches are recomputed above. Converted by the solver, the "
                f"example gives the code {codes['merged']} on the merged DAC and {codes['model']} on the printed "
                "model.", ""]
        if model_bit == "?":
            out[-2] += (" The printed model's third decision falls exactly on the threshold, where the solver's "
                        "comparator gives 0.")
    out += ["## Unit counts of Section 3.A", "",
            "The counts are recomputed from the solver's own 7-bit structures. A binary array has capacitors of "
            "64C down to C, and a C-2C ladder has 7 shunt capacitors C, 6 series capacitors 2C and a termination "
            "C. The counting rules are compared only, and no rule is chosen to fit.", "",
            "| Array | Counting rule | Units | Printed |",
            "|---|---|---|---|"]
    for array, rule, units in unit_counts():
        printed = PRINTED_COUNTS[array]
        mark = f"{printed} (equal)" if units == printed else str(printed)
        out.append(f"| {array} | {rule} | {units} | {mark} |")
    out += ["",
            "## The sar10 array",
            "",
            "The same solver, run on the split of sar10_cdac chosen in design/sar10.json but drawn plain (Cc of two "
            "units, a unit termination and no trimmed unit) and without parasitics, gives exactly binary weights. "
            "The built array trims Cc, the termination and one unit of each bit against the parasitics of its "
            "layout, as the page Sizing of the capacitor array describes. The MSBs and the input unit sample the "
            "input, and the ladder's bottom plates stay at VCM while sampling, so the ladder nodes start with no "
            "charge beyond that of their parasitics.",
            "",
            "```"]
    out += sar10_lines()
    out += ["```", ""]
    return "\n".join(out)


def solve(fixture=FIXTURE, out=ROOT / "docs" / "worked-example.md", echo=print):
    echo(f"drover solve: reading {fixture}")
    example = load_fixture(fixture)
    echo(f"drover solve: recomputing {len(example.steps)} printed steps on the printed model and the merged DAC")
    report = check(example)
    for row in report.disagreements():
        echo(f"  equation ({row.equation}): {row.quantity}: printed {row.printed}, {verdict(row)}")
    echo("drover solve: recomputing the unit counts of Section 3.A")
    try:
        name = str(Path(fixture).resolve().relative_to(ROOT))
    except ValueError:
        name = Path(fixture).name
    text = render(report, name)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    echo(f"drover solve: wrote {out} ({len(report.disagreements())} disagreements)")
    return report
