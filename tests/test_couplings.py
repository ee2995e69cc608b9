# Bit weights and foreign couplings of an extracted array
from pathlib import Path

import pytest

from drover import cli, couplings, netlist, structure
from drover import kit as kitdata

CASES = Path(__file__).resolve().parent / "cases"
PLAIN = CASES / "design_plain.toml"
IDEAL = CASES / "couplings_ideal.spice"


@pytest.fixture(scope="module")
def unit():
    kit = kitdata.load()
    return kit.mim_cap_per_um2 * (4 + kit.mim_dw_um) ** 2


def weigh(path):
    return couplings.analyse(couplings.read_netlist(path))


def with_couplings(tmp_path, lines):
    """The ideal case with extra lines before .ends."""
    text = IDEAL.read_text().replace(".ends sar10_cdac", "\n".join(lines) + "\n.ends sar10_cdac")
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


def lsb(report, side, bit):
    return next(row for row in report.halves[side].bits if row.bit == bit)


def shift_on_node_one(coupling, unit):
    """Move of a bit with coupling C from its bottom plate to LP1, in LSB, by hand.

    From LP1 the rest of the ideal C-2C ladder looks like Cu to ground, so LP1 sees Cc = 2Cu to TP, Cu of rest,
    its own shunt Cu and C. TP sees 32Cu of MSBs and input unit besides Cc. For a step on a bit net of m units on
    TP, the nodal equations are 34Cu VT - 2Cu VL = m Cu and -2Cu VT + (4Cu + C) VL = C, which give the top-plate
    step m Cu (4Cu + C) + 2Cu C over a common determinant. Bit 8 (16 units, no coupling) gives 16Cu (4Cu + C)
    over the same determinant, so relative to 256 LSB the bit gains 32 C / (4Cu + C).
    """
    return 32 * coupling / (4 * unit + coupling)


def test_ideal_array_from_the_netlister_is_binary(tmp_path):
    print("weights of the netlister's netlist of the built description")
    path = netlist.write_cdac(structure.build_array(structure.load_design(PLAIN)), tmp_path / "sar10_cdac.spice")
    report = weigh(path)
    for side in couplings.SIDES:
        half = report.halves[side]
        for row in half.bits:
            print(f"  {side} bit {row.bit}: {row.lsb:.12f} LSB")
            assert row.lsb == pytest.approx(2 ** row.bit, abs=1e-9)
            assert row.share == 0
        assert half.ladder_full_scale == pytest.approx(1, abs=1e-12)
    assert report.foreign == [] and report.across == []
    assert couplings.worst_share(report)[0] == 0


def test_hand_written_ideal_array_is_binary():
    print("weights of the hand-written ideal case, multipliers as m= and mult=")
    report = weigh(IDEAL)
    for side in couplings.SIDES:
        assert [row.lsb for row in report.halves[side].bits] == pytest.approx([2 ** k for k in range(8, -1, -1)],
                                                                           abs=1e-9)
    assert report.foreign == []


def test_one_coupling_onto_node_one_by_hand(unit):
    print("1 fF from BP6 to LP1 against the hand calculation")
    report = weigh(CASES / "couplings_bp6_lp1.spice")
    hand = shift_on_node_one(1e-15, unit)
    bit6, bit3 = lsb(report, "P", 6), lsb(report, "P", 3)
    print(f"  Cu {unit * 1e15:.3f} fF, bit 6 moves {bit6.error:+.6f} LSB, hand {hand:+.6f} LSB")
    print(f"  bit 3 moves {bit3.error:+.6f} LSB")

    # The coupling raises bit 6 by about 0.23 LSB, a factor of 2 or a sign would be far outside 1e-9
    assert bit6.error == pytest.approx(hand, rel=1e-9)
    assert bit6.share == pytest.approx(hand, rel=1e-9)

    # The extra load on LP1 lowers every ladder bit: bit 3 becomes 32Cu / (4Cu + C)
    assert bit3.error < 0
    assert bit3.lsb == pytest.approx(32 * unit / (4 * unit + 1e-15), rel=1e-9)

    # The listed coupling carries the same weight, and the N half is untouched
    assert [(c.driven, c.node) for c in report.foreign] == [("BP6", "LP1")]
    assert report.foreign[0].farads == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert report.foreign[0].lsb == pytest.approx(hand, rel=1e-9)
    assert all(row.share == 0 and abs(row.error) < 1e-9 for row in report.halves["N"].bits)
    assert couplings.worst_share(report) == (pytest.approx(hand, rel=1e-9), "P", 6)


def test_coupling_beside_a_mim_is_not_foreign(tmp_path, unit):
    print("1 fF from BP3 to LP1, in parallel with the shunt MiM of bit 3")
    report = weigh(with_couplings(tmp_path, ["Co BP3 LP1 1f"]))
    bit3 = lsb(report, "P", 3)
    print(f"  bit 3 moves {bit3.error:+.6f} LSB")

    # Same network as the hand calculation above, with C added to the shunt's drive: 32 (Cu + C) / (4Cu + C)
    assert bit3.lsb == pytest.approx(32 * (unit + 1e-15) / (4 * unit + 1e-15), rel=1e-9)
    assert bit3.share == 0
    assert report.foreign == []


@pytest.mark.parametrize("larger, smaller, worst", [
    (("BP6", "LP1"), ("BN5", "LN1"), ("P", 6)),
    (("BN5", "LN1"), ("BP6", "LP1"), ("N", 5)),
])
def test_larger_coupling_wins_in_both_orders(tmp_path, unit, larger, smaller, worst):
    print(f"0.5 fF on {'-'.join(larger)} and 0.3 fF on {'-'.join(smaller)}")
    path = with_couplings(tmp_path, [f"Ca {larger[0]} {larger[1]} 0.5f", f"Cb {smaller[0]} {smaller[1]} 0.3f"])
    report = weigh(path)
    found = couplings.worst_share(report)
    print(f"  worst share {found[0]:.4f} LSB at side {found[1]} bit {found[2]}")
    assert found == (pytest.approx(shift_on_node_one(0.5e-15, unit), rel=1e-9), *worst)
    assert [(c.driven, c.node) for c in report.foreign] == [larger, smaller]
    assert [c.lsb for c in report.foreign] == pytest.approx(
        [shift_on_node_one(0.5e-15, unit), shift_on_node_one(0.3e-15, unit)], rel=1e-9)


@pytest.mark.parametrize("scale, past", [(1.02, True), (0.98, False)])
def test_share_limit(tmp_path, unit, scale, past):
    # Coupling that moves bit 6 by exactly the limit: 32 C / (4Cu + C) = limit
    limit = couplings.SHARE_LIMIT_LSB
    at_limit = limit * 4 * unit / (32 - limit)
    coupling = scale * at_limit
    print(f"{coupling * 1e15:.4f} fF from BP6 to LP1, {scale} of the {at_limit * 1e15:.4f} fF at the limit")
    report = weigh(with_couplings(tmp_path, [f"Cf BP6 LP1 {coupling:.6e}"]))
    share, side, bit = couplings.worst_share(report)
    print(f"  worst share {share:.5f} LSB at side {side} bit {bit}")
    assert (side, bit) == ("P", 6)
    assert (share > limit) is past


def test_coupling_between_the_halves_is_listed_apart(tmp_path):
    print("1 fF from LP1 to LN1")
    report = weigh(with_couplings(tmp_path, ["Cx LP1 LN1 1f", "Cg LP2 VSS 0.5f"]))
    assert [(p.first, p.second, p.mim, p.extracted) for p in report.across] == [("LP1", "LN1", 0, 1e-15)]
    assert all(p.first[1] == p.second[1] for p in report.between)
    assert report.foreign == []
    assert report.to_ground["LP2"] == pytest.approx(0.5e-15, rel=1e-9, abs=0)
    assert report.to_ground["TP"] == 0


@pytest.mark.parametrize("text, farads", [
    ("9.8635e-16", 9.8635e-16), ("0.19551f", 0.19551e-15), ("2.5P", 2.5e-12), ("1meg", 1e6), (".5", 0.5)])
def test_spice_values(text, farads):
    print(f"value {text}")
    assert couplings.spice_number(text) == pytest.approx(farads, rel=1e-12)


def test_missing_netlist_fails(tmp_path, capsys):
    print("a netlist that is not there")
    with pytest.raises(couplings.CouplingsError, match="netlist not found"):
        couplings.read_netlist(tmp_path / "absent.spice")
    out = tmp_path / "couplings.md"
    assert cli.main(["couplings", "--netlist", str(tmp_path / "absent.spice"), "--out", str(out)]) == 1
    assert "netlist not found" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("name, says", [
    ("resistor", ":43: unsupported line 'R1 LP1 VSS 1k'"),
    ("bad_value", ":43: unreadable capacitance '1,5f'"),
    ("no_w", ":9: MiM without w"),
    ("no_subckt", ":4: XP8 comes before .subckt sar10_cdac"),
    ("no_ends", ":2: .subckt sar10_cdac has no .ends"),
    ("no_top", ":2: the ports of sar10_cdac lack the top plate TN"),
])
def test_garbled_netlist_fails(name, says):
    print(f"garbled netlist: {name}")
    path = CASES / f"couplings_{name}.spice"
    with pytest.raises(couplings.CouplingsError) as error:
        couplings.read_netlist(path)
    print(f"  {error.value}")
    assert str(error.value) == f"{path}{says}"


def test_extraction_without_a_layout_fails(tmp_path):
    print("extracting in a folder without build/gds")
    with pytest.raises(couplings.CouplingsError, match="sar10_cdac.gds not found"):
        couplings.extract(tmp_path)


def test_extraction_without_signoff_fails(tmp_path, monkeypatch):
    print("extracting with signoff off the PATH")
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / "sar10_cdac.gds").write_bytes(b"")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(couplings.CouplingsError, match="signoff is not on PATH"):
        couplings.extract(tmp_path)


def test_failed_extraction_fails(tmp_path):
    print("extracting in a folder without the sign-off configuration")
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / "sar10_cdac.gds").write_bytes(b"")
    with pytest.raises(couplings.CouplingsError, match="signoff extract returned"):
        couplings.extract(tmp_path)


def test_command_writes_the_page(tmp_path):
    print("drover couplings on the hand-written case with one coupling")
    out = tmp_path / "couplings.md"
    assert cli.main(["couplings", "--netlist", str(CASES / "couplings_bp6_lp1.spice"), "--out", str(out)]) == 0
    page = out.read_text()
    assert page.startswith("<!-- Generated by `drover couplings`")
    assert "tests/cases/couplings_bp6_lp1.spice" in page
    assert "| BP6 | LP1 | 1.000 | +0.231 |" in page
    assert "The worst foreign share is 0.231 LSB, at bit 6 of side P" in page


def test_built_cell_has_no_foreign_share_past_the_limit(built_cell, tmp_path):
    print("extracting the built sar10_cdac with signoff")
    netlist, command = couplings.extract(out=tmp_path / "signoff", to=tmp_path / "extracted")
    report = couplings.analyse(couplings.read_netlist(netlist))
    for line in couplings.table_lines(report):
        print(line)
    worst, side, bit = couplings.worst_share(report)
    print(f"worst foreign share {worst:.3f} LSB at bit {bit} of side {side}, limit {couplings.SHARE_LIMIT_LSB} LSB")
    assert worst <= couplings.SHARE_LIMIT_LSB
