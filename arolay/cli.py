# ------------------------------------------------------------------
# cli.py: arolay command line
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from arolay import kits


def build(kit_name, catalogue, out):
    from arolay import leaves, netlister, placement, tiler
    from arolay.views import lef, symbol

    kit = kits.load(kit_name)
    recipes = placement.load_catalogue(catalogue, kit_name)
    root = Path(out) / kit_name
    for view in ("gds", "spice", "lef", "sym"):
        (root / view).mkdir(parents=True, exist_ok=True)

    # leaves alone
    units = sorted({recipe.unit for recipe in recipes})
    for unit in units:
        layout, cell, pins = leaves.alone(kit, unit)
        ports = [p.upper() for p in kit.UNITS[unit]["pins"]]
        layout.write(str(root / "gds" / f"{unit}.gds"))
        (root / "spice" / f"{unit}.spice").write_text(netlister.leaf_subcircuit(kit_name, unit))
        (root / "lef" / f"{unit}.lef").write_text(lef.write(layout, cell, pins, ports, kit))
        (root / "sym" / f"{unit}.sym").write_text(symbol.write(unit, ports))
        print(f"built {kit_name} {unit}")

    # arrays
    for recipe in recipes:
        placed = placement.place(recipe, leaves.pitch_nm(kit, recipe.unit))
        layout, cell, pins = tiler.tile(placed)
        layout.write(str(root / "gds" / f"{recipe.name}.gds"))
        (root / "spice" / f"{recipe.name}.spice").write_text(netlister.subcircuit(placed, catalogue))
        (root / "lef" / f"{recipe.name}.lef").write_text(lef.write(layout, cell, pins, recipe.ports, kit))
        (root / "sym" / f"{recipe.name}.sym").write_text(symbol.write(recipe.name, recipe.ports))
        print(f"built {kit_name} {recipe.name} {placed.rows}x{placed.cols} {placed.pattern_text()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arolay")
    sub = parser.add_subparsers(dest="command", required=True)
    cmd = sub.add_parser("build", help="build every view of a kit's primitive catalogue")
    cmd.add_argument("--kit", required=True)
    cmd.add_argument("--catalogue", default=None)
    cmd.add_argument("--out", default="build")
    cmd = sub.add_parser("list", help="print the array names of a kit's primitive catalogue")
    cmd.add_argument("--kit", required=True)
    cmd.add_argument("--catalogue", default=None)
    args = parser.parse_args(argv)

    try:
        kits.load(args.kit)
        catalogue = args.catalogue or f"designs/primitives/{args.kit}.toml"
        if args.command == "list":
            from arolay import placement
            for recipe in placement.load_catalogue(catalogue, args.kit):
                print(recipe.name)
        else:
            build(args.kit, catalogue, args.out)
    except (ValueError, OSError) as error:
        print(f"arolay: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
