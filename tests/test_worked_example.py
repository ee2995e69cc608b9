# Worked example of the merged-capacitor paper against the solver
from pathlib import Path

import pytest
import sympy as sp

from drover import cli, worked

CASES = Path(__file__).parent / "cases"

# Slips found by reading the printed steps against each other: equation and quantity
SLIPS = {
    (1, "capacitance by bottom-plate level"), (1, "total capacitance"), (1, "number for Vin+"),
    (1, "arithmetic of -(2.6 - 1.6)"),
    (2, "δv = δv+ - δv-"), (2, "number for Vin+ - Vin-"), (2, "arithmetic of -(-0.8 + 0.53)"),
    (3, "capacitance by bottom-plate level"), (3, "δv = δv+ - δv-"), (3, "number for Vin+ - Vin-"),
    (4, "capacitance by bottom-plate level"), (4, "charge equation in δv+"), (4, "δv = δv+ - δv-"),
    (4, "number for Vin+ - Vin-"), (4, "arithmetic of -(-0.8 + 0.93)"),
    (5, "δv = δv+ - δv-"), (5, "number for Vin+ - Vin-"), (5, "arithmetic of -(-0.8 + 0.8 - 0.13)"),
    (1, "decision by the rule stated in the text"), (2, "decision by the rule stated in the text"),
    (4, "decision by the rule stated in the text"), (5, "decision by the rule stated in the text"),
    (2, "direction of VA in the first switching cycle"),
}


@pytest.fixture(scope="module")
def report():
    return worked.check(worked.load_fixture())


def test_every_slip_of_the_printed_steps_is_reported(report):
    print("recomputing equations (1) to (5)")
    found = {(row.equation, row.quantity) for row in report.disagreements()
             if not (row.kind == "form" and row.agrees_model)}
    for equation, quantity in sorted(found):
        print(f"  ({equation}) {quantity}")
    assert found == SLIPS


def test_merged_dac_steps_by_hand(report):
    print("δv of each step on the merged DAC against binary weights 1/2, 1/4, 1/8 of Vtop - Vbot")
    hand = {1: -0.8, 2: -0.8 + 0.5, 3: -0.8 + 0.75, 4: -0.8 + 0.875, 5: -0.8 + 0.75 - 0.125}
    for row in report.rows:
        if row.quantity == "δv in volts":
            value = float(sp.Rational(row.merged.split()[0]))
            assert value == pytest.approx(hand[row.equation], abs=1e-12)


def test_printed_model_puts_decision_three_on_the_threshold(report):
    print("decision 3 on the printed model and on the merged DAC")
    row = next(r for r in report.rows if r.equation == 3 and r.quantity == "decision 3")
    assert (row.printed, row.model, row.merged) == ("?", "?", "1")
    assert report.conversion == {"model": [1, 1, 0, 1], "merged": [1, 1, 1, 0]}
    assert report.totals["model"] == sp.Rational(15, 4) and report.totals["merged"] == 4


def test_steps_written_on_the_merged_dac_agree():
    print("a case whose steps are the merged DAC's own")
    found = worked.check(worked.load_fixture(CASES / "worked_example_merged.toml"))
    for row in found.disagreements():
        print(f"  ({row.equation}) {row.quantity}: {row.printed}")
    assert found.disagreements() == []
    assert len(found.rows) > 40


@pytest.mark.parametrize("printed, agrees", [
    ("0.13", True), ("0.14", False), ("0.133", True), ("0.134", False), ("0.1333", True), ("0.1334", False),
    ("0", False), ("-0.13", False),
])
def test_printed_digits_bound_the_agreement(printed, agrees):
    print(f"{printed} against 2/15")
    assert worked.agrees_to_printed_digits(printed, sp.Rational(2, 15)) is agrees


def test_integer_printed_value_must_be_exact():
    print("a printed 0 against 0 and against 1/1000")
    assert worked.agrees_to_printed_digits("0", sp.Integer(0))
    assert not worked.agrees_to_printed_digits("0", sp.Rational(1, 1000))


def test_unit_counts_of_section_3a():
    print("unit counts of a 7-bit binary array and a 7-bit C-2C ladder")
    rows = worked.unit_counts()
    equal = [(array, rule) for array, rule, units in rows if units == worked.PRINTED_COUNTS[array]]
    assert equal == [("binary", "weighted units and the terminating unit"),
                     ("C-2C", "a 2C series capacitor as two units, termination counted")]


def test_missing_fixture_fails(tmp_path, capsys):
    print("a fixture that is not there")
    with pytest.raises(worked.FixtureError):
        worked.load_fixture(tmp_path / "absent.toml")
    assert cli.main(["solve", "--fixture", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("name, says", [
    ("unknown_symbol", "unknown symbol"), ("not_a_number", "not a number"), ("missing_key", "missing keys ['bit']"),
    ("call", "unsupported element"), ("bad_bit", "bit must be"), ("bad_level", "bad group"),
    ("broken_toml", "not readable TOML"), ("missing_decision", "no step takes decision 3"),
    ("unassumed", "neither printed nor assumed"), ("no_voltage", "has no vbot"), ("no_steps", "no [[step]]"),
])
def test_garbled_fixture_fails(name, says):
    print(f"garbled fixture: {name}")
    with pytest.raises(worked.FixtureError) as error:
        worked.load_fixture(CASES / f"worked_example_{name}.toml")
    print(f"  {error.value}")
    assert says in str(error.value)


def test_solve_writes_the_document(tmp_path):
    print("writing the worked example")
    out = tmp_path / "worked-example.md"
    assert cli.main(["solve", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("<!-- Generated by `drover solve`")
    assert "## Disagreements" in text and "## Unit counts of Section 3.A" in text
