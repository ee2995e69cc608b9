# Guard ring and shield check tests
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "rules" / "guard_shield.py"

spec = importlib.util.spec_from_file_location("guard_shield", SCRIPT)
guard_shield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_shield)

CELL = "cdac"
CONFIG = f"""
[{CELL}]
guard = ["capm"]
routes = ["TP"]
shield_net = "VSS"
shield_um = 0.5
"""


@pytest.fixture(scope="module")
def layers():
    return guard_shield.kit.load().layers


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


class Sketch:
    """A one-cell layout drawn in um, with labelled pins."""

    def __init__(self, layers, cell_name=CELL):
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name)

    def draw(self, name, x1, y1, x2, y2, target=None):
        (target or self.cell).shapes(self.layout.layer(*self.layers[name])).insert(box(x1, y1, x2, y2))

    def pin(self, metal, text, x1, y1, x2, y2):
        self.draw(metal, x1, y1, x2, y2)
        self.draw(f"{metal}_pin", x1, y1, x2, y2)
        position = db.Vector(round((x1 + x2) * 500), round((y1 + y2) * 500))
        self.cell.shapes(self.layout.layer(*self.layers[f"{metal}_pin"])).insert(db.Text(text, db.Trans(position)))


def build(
    path,
    layers,
    ring_gap=0.0,
    capm_reach=None,
    licon=True,
    top=0.5,
    bottom=0.5,
    left=0.5,
    top_shield="vss",
    top_end=20,
    cover="full",
    label="TP",
    blocker=False,
    cell_name=CELL,
):
    """Write a small guarded capacitor with a shielded top-plate route (um)."""
    sketch = Sketch(layers, cell_name)
    layout, cell, draw, pin = sketch.layout, sketch.cell, sketch.draw, sketch.pin
    child = layout.create_cell("shields")
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    # Tap ring with an optional cut in its right side
    draw("tap", 0, 0, 12, 1)
    draw("tap", 0, 11, 12, 12)
    draw("tap", 0, 1, 1, 11)
    draw("tap", 11, 1, 12, 6)
    draw("tap", 11, 6 + ring_gap, 12, 11)
    draw("psdm", -0.2, -0.2, 12.2, 12.2)

    # Stack the ring tap up to met5 in the corner
    for name in ("li1", "met2", "met3", "met4"):
        draw(name, 0, 0, 1, 1)
    pin("met1", "VSS", 0, 0, 1, 1)
    for via in ("licon", "mcon", "via1", "via2", "via3", "via4"):
        if via != "licon" or licon:
            draw(via, 0.4, 0.4, 0.6, 0.6)

    # Capacitor with its top plate route to the right edge
    draw("met3", 3, 3, 9, 9)
    pin("met3", "BOT", 3, 3, 3.4, 3.4)
    draw("capm", 3.5, 3.5, 8.5, 8.5)
    draw("via3", 5.9, 5.9, 6.1, 6.1)
    if capm_reach:
        draw("capm", 10, 5, capm_reach, 5.5)
    draw("met4", 4, 4, 20, 8)
    if label:
        pin("met4", label, 19.5, 4, 20, 8)

    # Shield lines in a child cell, each with its own via4
    if top_shield != "missing":
        draw("met4", 3, 8 + top, top_end, 8.5 + top, child)
        if top_shield == "vss":
            draw("via4", 10, 8.15 + top, 10.2, 8.35 + top, child)
        if top_shield == "bottom_plate":
            draw("via3", 7, 8.15 + top, 7.2, 8.35 + top, child)
    draw("met4", 3, 3.5 - bottom, 20, 4 - bottom, child)
    draw("via4", 10, 3.65 - bottom, 10.2, 3.85 - bottom, child)
    draw("met4", 3.5 - left, 3.8, 4 - left, 8.2, child)
    draw("via4", 3.65 - left, 6, 3.85 - left, 6.2, child)
    if blocker:
        draw("met4", 10, 8.1, 12, 8.3)

    # Met5 over the route, or a frame around it
    if cover in ("full", "short", "wide"):
        right = {"full": 20, "short": 19.995, "wide": 20.005}[cover]
        draw("met5", 0, 0, right, 10)
    else:
        draw("met5", 0, 0, 20, 3.6)
        draw("met5", 0, 8.4, 20, 10)
        draw("met5", 0, 0, 3.6, 10)
        if cover == "floating":
            draw("met5", 3.9, 3.9, 20, 8.1)

    layout.write(str(path))
    return path


def config_file(tmp_path, text=CONFIG):
    path = tmp_path / "guard_shield.toml"
    path.write_text(text)
    return path


def check(tmp_path, layers, config=CONFIG, draw=None, **variant):
    gds = (draw or build)(tmp_path / "cdac.gds", layers, **variant)
    rules = guard_shield.load_config(config_file(tmp_path, config), layers)
    report = guard_shield.check_file(gds, rules, layers)
    print(f"{variant}: {report.findings} {report.errors}")
    return report


def test_clean_case_passes(tmp_path, layers):
    report = check(tmp_path, layers)
    assert report.findings == [] and report.errors == []


def test_nets_follow_the_mim_stack(tmp_path, layers):
    layout = db.Layout()
    layout.read(str(build(tmp_path / "cdac.gds", layers, top_shield="bottom_plate")))
    cell = layout.top_cell()
    layout.flatten(cell.cell_index(), -1, True)
    nets = guard_shield.Nets(layout, cell, layers)
    top_plate, bottom_plate, ground = (nets.named(name, "test") for name in ("TP", "BOT", "VSS"))
    assert len(top_plate | bottom_plate | ground) == 3
    assert not nets.shapes(top_plate, "capm").is_empty()
    assert nets.shapes(bottom_plate, "capm").is_empty()
    assert nets.shapes(bottom_plate, "met4").area() == 17000 * 500
    assert not nets.shapes(ground, "tap").is_empty()


def test_ring_cut_by_one_grid_step_fails(tmp_path, layers):
    report = check(tmp_path, layers, ring_gap=0.005)
    assert report.errors == []
    assert len(report.findings) == 1 and "no closed tap ring" in report.findings[0]


@pytest.mark.parametrize("reach, closed", [(11.0, True), (11.005, False)])
def test_guarded_region_must_fit_in_the_hole(tmp_path, layers, reach, closed):
    report = check(tmp_path, layers, capm_reach=reach)
    assert report.errors == []
    assert report.findings == ([] if closed else [
        f"{CELL}: guard: no closed tap ring around the guarded region (3.500,3.500)-({reach:.3f},8.500)"
    ])


def test_ring_not_on_shield_net_fails(tmp_path, layers):
    report = check(tmp_path, layers, licon=False)
    assert report.errors == []
    assert len(report.findings) == 1 and "guard: tap ring" in report.findings[0]
    assert "is not on VSS" in report.findings[0]


@pytest.mark.parametrize(
    "top, bottom, left",
    [(0.5, 0.5, 0.5), (0.5, 0.505, 0.5), (0.505, 0.5, 0.5), (0.5, 0.5, 0.505), (0.501, 0.5, 0.5)],
)
def test_shield_spacing_limit(tmp_path, layers, top, bottom, left):
    report = check(tmp_path, layers, top=top, bottom=bottom, left=left)
    assert report.errors == []
    expected = {
        (4, 8, 20, 8): top,
        (20, 4, 4, 4): bottom,
        (4, 4, 4, 8): left,
    }
    far = [edge for edge, spacing in expected.items() if spacing > 0.5]
    assert len(report.findings) == len(far)
    for x1, y1, x2, y2 in far:
        edge = f"TP edge ({x1:.3f},{y1:.3f})-({x2:.3f},{y2:.3f}) is unshielded"
        assert any(edge in finding and "no VSS or TP met4 within 0.500 um" in finding for finding in report.findings)


def test_shield_short_by_one_grid_step_fails(tmp_path, layers):
    report = check(tmp_path, layers, top_end=19.995)
    assert report.errors == []
    assert len(report.findings) == 1
    assert "TP edge (4.000,8.000)-(20.000,8.000) is unshielded over (19.995,8.000)-(20.000,8.000)" in report.findings[0]


@pytest.mark.parametrize("gap, passes", [(500, True), (505, False)])
def test_route_may_face_its_own_met4(gap, passes):
    route = db.Region(db.Box(0, 0, 1000, 1000)) + db.Region(db.Box(0, 1000 + gap, 1000, 2000 + gap))
    rule = guard_shield.CellRule(("capm",), ("TP",), "VSS", 0.5)
    findings = guard_shield.check_edges(CELL, "TP", route, route, db.Region(), rule, route.bbox(), 0.001)
    print(f"gap {gap}: {findings}")
    assert len(findings) == (0 if passes else 2)


def test_missing_shield_fails(tmp_path, layers):
    report = check(tmp_path, layers, top_shield="missing")
    assert report.errors == []
    assert report.findings == [
        f"{CELL}: shield: TP edge (4.000,8.000)-(20.000,8.000) is unshielded over "
        "(4.000,8.000)-(20.000,8.000): no VSS or TP met4 within 0.500 um"
    ]


@pytest.mark.parametrize("top_shield", ["floating", "bottom_plate"])
def test_shield_off_the_shield_net_fails(tmp_path, layers, top_shield):
    report = check(tmp_path, layers, top_shield=top_shield)
    assert report.errors == []
    assert len(report.findings) == 1
    assert "TP edge (4.000,8.000)-(20.000,8.000)" in report.findings[0]
    assert "faces met4 not on VSS or TP" in report.findings[0]


def test_foreign_met4_in_front_of_the_shield_fails(tmp_path, layers):
    report = check(tmp_path, layers, blocker=True)
    assert report.errors == []
    assert len(report.findings) == 1
    assert "over (10.000,8.000)-(12.000,8.000): faces met4 not on VSS or TP" in report.findings[0]


def test_route_end_off_the_cell_outline_fails(tmp_path, layers):
    report = check(tmp_path, layers, cover="wide")
    assert report.errors == []
    assert len(report.findings) == 1 and "TP edge (20.000,8.000)-(20.000,4.000)" in report.findings[0]


@pytest.mark.parametrize("cover, uncovered", [("missing", "(8.500,4.000)-(20.000,8.000)"), ("floating", "(8.500,4.000)-(20.000,8.000)"), ("short", "(19.995,4.000)-(20.000,8.000)")])
def test_met5_cover_fails(tmp_path, layers, cover, uncovered):
    report = check(tmp_path, layers, cover=cover)
    assert report.errors == []
    assert report.findings == [f"{CELL}: shield: TP met4 {uncovered} is not covered by VSS met5"]


def test_missing_route_label_is_an_error(tmp_path, layers):
    report = check(tmp_path, layers, config=CONFIG.replace('["TP"]', '["TP", "TN"]'))
    assert report.errors == [f"{CELL}: error: label TN of the route not found on any pin layer"]


def test_nothing_to_guard_is_an_error(tmp_path, layers):
    report = check(tmp_path, layers, config=CONFIG.replace('["capm"]', '["boundary"]'))
    assert report.errors == [f"{CELL}: error: no boundary shapes to guard"]


@pytest.mark.parametrize(
    "old, new",
    [
        ("shield_um = 0.5", "shield_um = 0.5\nspacing = 1"),
        ('routes = ["TP"]', "routes = []"),
        ('["capm"]', '["nokit"]'),
        ("shield_um = 0.5", "shield_um = -0.5"),
        ("shield_um = 0.5", 'shield_um = "0.5"'),
        ('shield_net = "VSS"', 'shield_net = "TP"'),
    ],
)
def test_bad_config_entry_is_refused(tmp_path, layers, old, new):
    with pytest.raises(guard_shield.CheckError):
        guard_shield.load_config(config_file(tmp_path, CONFIG.replace(old, new)), layers)


def test_off_grid_shield_limit_is_an_error(tmp_path, layers):
    report = check(tmp_path, layers, config=CONFIG.replace("shield_um = 0.5", "shield_um = 0.5004"))
    assert report.errors == [f"{CELL}: error: shield_um 0.5004 is not a whole number of database units (0.001 um)"]


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def test_script_clean_and_failing_exit_codes(tmp_path, layers):
    clean = build(tmp_path / "clean.gds", layers)
    bad = build(tmp_path / "bad.gds", layers, ring_gap=0.005)
    config = config_file(tmp_path)
    assert run(clean, "--config", config).returncode == 0
    result = run(clean, bad, "--config", config)
    assert result.returncode == 1
    assert f"{bad}: fail, 1 findings, 0 errors" in result.stdout


@pytest.mark.parametrize("case", ["missing", "garbled", "truncated", "unlisted", "no label", "bad config"])
def test_unusable_input_exits_2(tmp_path, layers, case):
    gds = build(tmp_path / "cdac.gds", layers, cell_name="other" if case == "unlisted" else CELL, label="" if case == "no label" else "TP")
    config = config_file(tmp_path, "[cdac\nguard = 1" if case == "bad config" else CONFIG)
    if case == "missing":
        gds = tmp_path / "absent.gds"
    if case == "garbled":
        gds.write_bytes(b"not a stream file\n" * 20)
    if case == "truncated":
        gds.write_bytes(gds.read_bytes()[:300])
    assert guard_shield.main([str(gds), "--config", str(config)]) == 2


def corner_case(spacing, gap=None):
    """An L-shaped route with a shield halo at the given spacing, optionally cut near its inside corner."""
    rule = guard_shield.CellRule(("capm",), ("TP",), "VSS", 0.5)
    route = db.Region(box(0, 0, 10, 2))
    route.insert(box(8, 2, 10, 12))
    route.merge()
    halo = route.sized(round((spacing + 1.2) * 1000)) - route.sized(round(spacing * 1000))
    if gap:
        halo -= db.Region(box(*gap))
    outline = db.Box(-5000, -5000, 15000, 12000)
    return guard_shield.check_edges("cdac", "TP", route, halo, db.Region(), rule, outline, 0.001)


def test_inside_corner_of_a_route_is_shielded_by_its_halo():
    print("checking an L-shaped route inside its halo")
    assert corner_case(0.4) == []
    assert corner_case(0.5) == []


def test_inside_corner_halo_one_step_too_far_fails():
    assert corner_case(0.505)


def test_shield_cut_beyond_the_inside_corner_square_fails():
    # A cut in the shield along the lower arm, 1 um from the inside corner at (8, 2)
    assert corner_case(0.4, gap=(6.0, 2.2, 6.5, 4.0))
    # The same cut on the vertical arm
    assert corner_case(0.4, gap=(6.2, 4.0, 8.0, 4.5))


LADDER_CONFIG = CONFIG.replace('routes = ["TP"]', 'routes = ["TP"]\nfloating_routes = ["LP1"]')
LADDER_LEFT = "cdac: shield: LP1 edge (9.500,6.500)-(9.500,22.000) is unshielded over"
LADDER_RIGHT = "cdac: shield: LP1 edge (10.500,22.000)-(10.500,6.500) is unshielded over"


def build_ladder(path, layers, left=0.5, right=0.5, cut=False, cover="full", inner=0.2, short=None, route="full",
                 plates=True, shield_start=6.0):
    """Write a capacitor core whose ladder node LP1 leaves through a gap in the dummy row to the top edge (um)."""
    sketch = Sketch(layers)
    layout, draw, pin = sketch.layout, sketch.draw, sketch.pin

    def via(name, x, y):
        draw(name, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # Grounded tap ring, stacked up to met5 in the corner
    draw("tap", 0, 0, 20, 1)
    draw("tap", 0, 15, 20, 16)
    draw("tap", 0, 1, 1, 15)
    draw("tap", 19, 1, 20, 15)
    for name in ("li1", "met2", "met3", "met4"):
        draw(name, 0, 0, 1, 1)
    pin("met1", "VSS", 0, 0, 1, 1)
    for name in ("licon", "mcon", "via1", "via2", "via3", "via4"):
        via(name, 0.5, 0.5)

    # Core row: TP inside a grounded met4 frame, then LP1 and its neighbour LP2
    if plates:
        draw("capm", 3, 3.5, 5, 5.5)
        draw("capm", 9, 3, 11, 6)
        draw("capm", 11.5, 3, 14, 6)
    via("via3", 4, 4.5)
    via("via3", 10, 4.5)
    via("via3", 12.5, 4.5)
    pin("met4", "TP", 3, 3.5, 5, 5.5)
    for frame in ((2, 2.5, 6, 3), (2, 6, 6, 6.5), (2, 3, 2.5, 6), (5.5, 3, 6, 6)):
        draw("met4", *frame)
    via("via4", 4, 2.75)
    pin("met4", "LP2", 10.5 + inner, 3.5, 13.5, 5.5)
    if short == "LP2":
        draw("met4", 10.5, 4, 10.5 + inner, 5)

    # LP1 route from its plate to the top edge
    if route == "full":
        draw("met4", 9.5, 3.5, 10.5, 22)
        pin("met4", "LP1", 9.5, 21.5, 10.5, 22)
    elif route == "inside":
        pin("met4", "LP1", 9.5, 3.5, 10.5, 5.5)
    else:
        pin("met3", "LP1", 9.5, 3.5, 10.5, 5.5)
    if short == "VSS":
        via("via4", 10, 19)
    if short == "TP":
        pin("met4", "TP", 9.5, 20, 10.5, 20.5)

    # Grounded dummy plates on both sides of the column gap
    draw("capm", 3, 7, 8, 9)
    draw("capm", 12, 7, 17, 9)
    via("via3", 5.5, 8)
    via("via3", 14.5, 8)
    draw("met4", 3, 7, 9.5 - left, 9)
    draw("met4", 10.5 + right, 7, 17, 9)
    via("via4", 3.5, 8)
    via("via4", 16.5, 8)

    # Side shields up to the top edge, the left one optionally cut from 12 to 14 um
    strips = [(9 - left, shield_start, 9.5 - left, 22), (10.5 + right, shield_start, 11 + right, 22)]
    if cut:
        strips[0:1] = [(9 - left, 6, 9.5 - left, 12), (9 - left, 14, 9.5 - left, 22)]
    for strip in strips:
        draw("met4", *strip)
        for y in (10.5, 17.5):
            if strip[1] < y < strip[3]:
                via("via4", (strip[0] + strip[2]) / 2, y)

    # Met5 over everything, or with a hole over the route from 14 to 16 um
    if cover == "full":
        draw("met5", 0, 0, 20, 22)
    else:
        for piece in ((0, 0, 20, 14), (0, 16, 20, 22), (0, 14, 9, 16), (11, 14, 20, 16)):
            draw("met5", *piece)

    layout.write(str(path))
    return path


def check_ladder(tmp_path, layers, config=LADDER_CONFIG, **variant):
    return check(tmp_path, layers, config, draw=build_ladder, **variant)


@pytest.mark.parametrize("left, right", [(0.5, 0.5), (0.505, 0.5), (0.5, 0.505)])
def test_floating_route_spacing_limit(tmp_path, layers, left, right):
    report = check_ladder(tmp_path, layers, left=left, right=right)
    assert report.errors == []
    expected = []
    if left > 0.5:
        expected.append(f"{LADDER_LEFT} (9.500,6.500)-(9.500,22.000): no VSS or LP1 met4 within 0.500 um")
    if right > 0.5:
        expected.append(f"{LADDER_RIGHT} (10.500,6.500)-(10.500,22.000): no VSS or LP1 met4 within 0.500 um")
    assert report.findings == expected


@pytest.mark.parametrize("start", [6.5, 6.505])
def test_floating_route_is_checked_from_the_shield_distance_beyond_the_core(tmp_path, layers, start):
    report = check_ladder(tmp_path, layers, shield_start=start)
    assert report.errors == []
    expected = []
    if start > 6.5:
        expected.append(f"{LADDER_LEFT} (9.500,6.500)-(9.500,6.505): no VSS or LP1 met4 within 0.500 um")
        expected.append(f"{LADDER_RIGHT} (10.500,6.500)-(10.500,6.505): no VSS or LP1 met4 within 0.500 um")
    assert report.findings == expected


def test_floating_route_side_shield_cut_fails(tmp_path, layers):
    report = check_ladder(tmp_path, layers, cut=True)
    assert report.errors == []
    assert report.findings == [f"{LADDER_LEFT} (9.500,12.000)-(9.500,14.000): no VSS or LP1 met4 within 0.500 um"]


def test_floating_route_met5_hole_fails(tmp_path, layers):
    report = check_ladder(tmp_path, layers, cover="hole")
    assert report.errors == []
    assert report.findings == ["cdac: shield: LP1 met4 (9.500,14.000)-(10.500,16.000) is not covered by VSS met5"]


def test_floating_route_is_not_checked_inside_the_core(tmp_path, layers, capsys):
    report = check_ladder(tmp_path, layers, inner=0.2)
    assert report.findings == [] and report.errors == []
    log = capsys.readouterr().err
    assert "cdac: shield: array core (2.500,2.500)-(14.500,6.500)" in log
    assert "cdac: shield: LP1 2 edges checked, 1 on the cell outline, 1 on the array core boundary" in log

    # The same metal as an ordinary route is checked inside the core too
    report = check_ladder(tmp_path, layers, config=CONFIG.replace('["TP"]', '["TP", "LP1"]'), inner=0.2)
    assert report.errors == []
    assert (
        "cdac: shield: LP1 edge (10.500,22.000)-(10.500,3.500) is unshielded over "
        "(10.500,3.500)-(10.500,6.000): faces met4 not on VSS or LP1"
    ) in report.findings


def test_edge_partly_on_the_core_boundary_is_checked_beyond_it(capsys):
    rule = guard_shield.CellRule(("capm",), ("TP",), "VSS", 0.5, ("LP1",))
    route = db.Region(box(0, 1, 4, 2))
    outline = db.Box(-5000, -5000, 15000, 12000)
    findings = guard_shield.check_edges(CELL, "LP1", route, route, db.Region(), rule, outline, 0.001, box(0, 0, 2, 1))
    print(findings)
    assert len(findings) == 4
    assert "LP1 edge (4.000,1.000)-(0.000,1.000) is unshielded over (2.000,1.000)-(4.000,1.000)" in findings[3]
    assert "LP1 4 edges checked, 0 on the cell outline, 0 on the array core boundary" in capsys.readouterr().err


@pytest.mark.parametrize(
    "route, error",
    [
        ("inside", "floating route LP1 has no met4 outside the array core (2.500,2.500)-(14.500,6.500)"),
        ("none", "floating route LP1 has no met4 shapes"),
    ],
)
def test_floating_route_without_outside_met4_is_an_error(tmp_path, layers, route, error):
    report = check_ladder(tmp_path, layers, route=route)
    assert report.findings == []
    assert report.errors == [f"{CELL}: error: {error}"]
    config = config_file(tmp_path, LADDER_CONFIG)
    assert guard_shield.main([str(tmp_path / "cdac.gds"), "--config", str(config)]) == 2


def test_missing_floating_route_label_is_an_error(tmp_path, layers):
    report = check_ladder(tmp_path, layers, config=LADDER_CONFIG.replace('["LP1"]', '["LP1", "LP3"]'))
    assert report.findings == []
    assert report.errors == [f"{CELL}: error: label LP3 of the floating route not found on any pin layer"]


def test_core_without_plates_is_an_error(tmp_path, layers):
    report = check_ladder(tmp_path, layers, plates=False)
    assert report.errors == [f"{CELL}: error: no capm off VSS to bound the array core"]


@pytest.mark.parametrize(
    "short, config, expected",
    [
        ("VSS", LADDER_CONFIG, ["LP1 is shorted to VSS"]),
        ("LP2", LADDER_CONFIG.replace('["LP1"]', '["LP1", "LP2"]'), ["LP1 is shorted to LP2", "LP2 is shorted to LP1"]),
    ],
)
def test_shorted_floating_route_fails(tmp_path, layers, short, config, expected):
    report = check_ladder(tmp_path, layers, config=config, short=short)
    assert report.errors == []
    assert report.findings == [f"{CELL}: shield: {text}" for text in expected]


def test_floating_route_shorted_to_a_route_fails(tmp_path, layers):
    report = check_ladder(tmp_path, layers, short="TP")
    assert report.errors == []
    assert f"{CELL}: shield: LP1 is shorted to TP" in report.findings


def test_config_without_floating_routes_is_valid(tmp_path, layers):
    rules = guard_shield.load_config(config_file(tmp_path), layers)
    assert rules[CELL].floating_routes == ()
    rules = guard_shield.load_config(config_file(tmp_path, LADDER_CONFIG), layers)
    assert rules[CELL].floating_routes == ("LP1",)


@pytest.mark.parametrize(
    "entry, message",
    [
        ("floating_routes = []", "floating_routes must be a non-empty list of names"),
        ('floating_routes = "LP1"', "floating_routes must be a non-empty list of names"),
        ('floating_routes = ["LP1", ""]', "floating_routes must be a non-empty list of names"),
        ('floating_routes = ["LP1", "TP"]', "TP listed both as a route and as a floating route"),
        ('floating_routes = ["VSS"]', "shield net VSS is also a floating route"),
        ('floating_route = ["LP1"]', r"unknown keys \['floating_route'\]"),
    ],
)
def test_bad_floating_routes_entry_is_refused(tmp_path, layers, entry, message):
    text = LADDER_CONFIG.replace('floating_routes = ["LP1"]', entry)
    with pytest.raises(guard_shield.CheckError, match=message):
        guard_shield.load_config(config_file(tmp_path, text), layers)
