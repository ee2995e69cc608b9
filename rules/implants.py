# Implant check: psdm and nsdm around diffusion and tap
"""Holds every diffusion and tap of a built GDS under exactly one source/drain implant, and that implant
0.125 um past each of its edges but those that butt on diffusion or tap of the other implant (the kit's rules
psd.5a and nsd.5a). Magic's DRC, which signoff runs, reads the implant as a property of the diffusion and redraws it
on output, so it does not see where the drawn implant stops short.

Exit status: 0 clean, 1 findings, 2 a file or layer that cannot be read, or a crash."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from drover import devices, kit  # noqa: E402
from rules import verdict  # noqa: E402

# The kit's value, kept apart from the drawer's own, so that a wrong drawing rule does not pass its own check
ENCLOSURE_UM = 0.125
# Rule name, the implant it holds and the implant whose diffusion a butting edge meets
RULES = (("psd.5a", "psdm", "nsdm"), ("nsd.5a", "nsdm", "psdm"))
SHOWN = 3


class CheckError(RuntimeError):
    pass


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def places(region, dbu, limit=SHOWN):
    """The centres of the first polygons of a region, in um, and how many more there are."""
    polygons = sorted(region.each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y))
    shown = ", ".join(f"({p.bbox().center().x * dbu:.3f}, {p.bbox().center().y * dbu:.3f})"
                      for p in polygons[:limit])
    rest = len(polygons) - limit
    return shown + (f" and {rest} more" if rest > 0 else "")


def check_cell(layout, cell, layers):
    """Findings for one top cell, as lines of text."""
    def flat(key):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layers[key]))).merged()

    active = (flat("diff") + flat("tap")).merged()
    if active.is_empty():
        raise CheckError("holds no diffusion or tap")
    implants = {key: flat(key) for key in ("psdm", "nsdm")}
    psdm, nsdm = implants["psdm"], implants["nsdm"]
    dbu = layout.dbu
    reach = round(ENCLOSURE_UM / dbu)
    found = []

    for where, area in (("neither psdm nor nsdm", active - psdm - nsdm), ("both psdm and nsdm", active & psdm & nsdm)):
        if not area.is_empty():
            found.append(f"{cell.name}: implant: {counted(area.count(), 'area')} of diffusion or tap under {where}, "
                         f"at {places(area, dbu)}")

    for rule, implant, other in RULES:
        held = active & implants[implant]
        butting = active & implants[other]
        # Polygon edges run with the inside on their right, so the band grows outward from the diffusion
        edges = held.edges() - butting.edges()
        short = (edges.extended_out(reach) - implants[implant]).merged()
        if not short.is_empty():
            found.append(f"{cell.name}: {rule}: {implant} encloses diffusion or tap by under {ENCLOSURE_UM} um "
                         f"in {counted(short.count(), 'place')}, at {places(short, dbu)}")
    return found


def check_file(path, layers):
    """(findings, errors) for one GDS file."""
    if not Path(path).is_file():
        return [], [f"{path}: error: file not found"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        return [], [f"{path}: error: cannot be read: {error}"]
    tops = list(layout.top_cells())
    if not tops:
        return [], [f"{path}: error: holds no cells"]
    findings, errors = [], []
    for cell in tops:
        try:
            findings += check_cell(layout, cell, layers)
        except CheckError as error:
            errors.append(f"{cell.name}: error: {error}")
    return findings, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the source/drain implants around diffusion and tap.")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    options = parser.parse_args(argv)
    try:
        layers = devices.read_layers(kit.load())
    except (kit.KitError, devices.DrawError) as error:
        verdict.emit(f"implants: error: {error}")
        return 2

    return verdict.run(options.gds, lambda path: check_file(path, layers))

if __name__ == "__main__":
    sys.exit(main())
