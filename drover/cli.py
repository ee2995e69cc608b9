# drover command line
import argparse
import shlex
import sys
from pathlib import Path

from drover import kit as kitdata
from drover import couplings, lef, netlist, sizing, structure, switchbank, tiler, worked

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def cdac_ports():
    uses = {"VSS": "GROUND", "VDDD": "POWER"}
    return [(name, "INOUT", uses.get(name, "SIGNAL")) for name in switchbank.PORTS]


def build(args):
    kit = kitdata.load()
    design = structure.load_design(args.design)
    array = structure.build_array(design)
    bank = switchbank.bank_for(design, array)
    cell = "sar10_cdac"

    # Draw the layout first, so that a description the tiler refuses writes no file
    layout, top = tiler.draw_cdac(array, kit, bank=bank, cell_name=cell)

    # Write the schematic netlist, the layout and its abstract from the same description
    spice = netlist.write_cdac(array, BUILD / "spice" / f"{cell}.spice", bank, cell)
    print(f"drover build: wrote {spice.relative_to(ROOT)}")
    gds = BUILD / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    print(f"drover build: wrote {gds.relative_to(ROOT)}")
    lef_path = BUILD / "lef" / f"{cell}.lef"
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef.write_lef(layout, top, cdac_ports(), lef_path, internal=tiler.internal_labels(array))
    print(f"drover build: wrote {lef_path.relative_to(ROOT)}")
    return 0


def size(args):
    sizing.run(args.targets, args.out, args.page)
    return 0


def solve(args):
    worked.solve(args.fixture, args.out)
    return 0


def weigh(args, argv):
    netlist_path = Path(args.netlist) if args.netlist else None
    command = shlex.join(["drover", *(sys.argv[1:] if argv is None else argv)])
    couplings.run(netlist_path, args.out, command=command)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drover")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="write netlists, layouts and LEF of every cell")
    build_parser.add_argument("--design", default=str(structure.DESIGN))
    size_parser = commands.add_parser("size", help="choose the split, the unit, Cc and the termination, and write "
                                      "design/sar10.json and docs/sizing.md")
    size_parser.add_argument("--targets", default=str(structure.TARGETS))
    size_parser.add_argument("--out", default=str(sizing.DESIGN_OUT))
    size_parser.add_argument("--page", default=str(sizing.PAGE_OUT))
    solve_parser = commands.add_parser("solve", help="recompute the worked example and write docs/worked-example.md")
    solve_parser.add_argument("--fixture", default=str(worked.FIXTURE))
    solve_parser.add_argument("--out", default=str(ROOT / "docs" / "worked-example.md"))
    couplings_parser = commands.add_parser("couplings", help="weigh every bit of the extracted array and write "
                                            "docs/couplings.md")
    couplings_parser.add_argument("--netlist", help="extracted netlist to read instead of extracting build/gds")
    couplings_parser.add_argument("--out", default=str(ROOT / "docs" / "couplings.md"))
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            return build(args)
        if args.command == "size":
            return size(args)
        if args.command == "solve":
            return solve(args)
        if args.command == "couplings":
            return weigh(args, argv)
    except (kitdata.KitError, ValueError, lef.LefError, worked.FixtureError, couplings.CouplingsError,
            sizing.SizingError) as error:
        print(f"drover {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 1


if __name__ == "__main__":
    sys.exit(main())
