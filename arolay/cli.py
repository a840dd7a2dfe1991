# ------------------------------------------------------------------
# cli.py: arolay command line
# ------------------------------------------------------------------

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

from arolay import kits
from arolay.spice import SpiceError


class BuildError(ValueError):
    pass


def views_of(kit_name, catalogue):
    """Every view of the catalogue in memory, as (view, file name, content); nothing is written."""
    from arolay import leaves, netlister, placement, tiler
    from arolay.views import lef, symbol

    kit = kits.load(kit_name)
    if not kit.BUILT:
        raise BuildError(f"kit '{kit_name}' has no drawn primitives yet (listed in signoff/pending)")
    recipes = placement.load_catalogue(catalogue, kit_name)
    views = []

    # every unit of the kit alone, each signed off before an array uses it
    for unit in sorted(kit.UNITS):
        layout, cell, pins = leaves.alone(kit, unit)
        ports = [p.upper() for p in kit.UNITS[unit]["pins"]]
        views += [("gds", f"{unit}.gds", layout),
                  ("spice", f"{unit}.spice", netlister.leaf_subcircuit(kit_name, unit)),
                  ("lef", f"{unit}.lef", lef.write(layout, cell, pins, ports, kit, kit.ROUTING, kit.LOCAL)),
                  ("sym", f"{unit}.sym", symbol.write(unit, ports))]
        if hasattr(kit, "CDL_LETTERS"):
            views.append(("cdl", f"{unit}.cdl", netlister.leaf_subcircuit(kit_name, unit, cdl=True)))

    # arrays
    for recipe in recipes:
        try:
            placed = placement.place(recipe, leaves.pitch_nm(kit, recipe.unit))
            layout, cell, pins = tiler.tile(placed)
        except ValueError as error:
            raise BuildError(f"catalogue {catalogue}: {error}") from None
        views += [("gds", f"{recipe.name}.gds", layout),
                  ("spice", f"{recipe.name}.spice", netlister.subcircuit(placed, catalogue)),
                  ("lef", f"{recipe.name}.lef", lef.write(layout, cell, pins, recipe.ports, kit, kit.ROUTING, kit.LOCAL)),
                  ("sym", f"{recipe.name}.sym", symbol.write(recipe.name, recipe.ports))]
        if hasattr(kit, "CDL_LETTERS"):
            views.append(("cdl", f"{recipe.name}.cdl", netlister.subcircuit(placed, catalogue, cdl=True)))
        print(f"placed {kit_name} {recipe.name} {placed.rows}x{placed.cols} {placed.pattern_text()}")
    return views


def write_views(views, root):
    """Write into a staging folder beside the views, then move each file into place."""
    root.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=root))
    try:
        for view, name, content in views:
            (staging / view).mkdir(exist_ok=True)
            path = staging / view / name
            if isinstance(content, str):
                path.write_text(content)
            else:
                try:
                    content.write(str(path))
                except RuntimeError as error:
                    raise BuildError(f"cannot write {path}: {error}") from None
        for view, name, _ in views:
            (root / view).mkdir(exist_ok=True)
            os.replace(staging / view / name, root / view / name)
            print(f"wrote {root / view / name}")
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def build(kit_name, catalogue, out):
    write_views(views_of(kit_name, catalogue), Path(out) / kit_name)


def block_views(args):
    from arolay import block
    from arolay.views import symbol

    described = block.read(args.file)
    catalogue = args.catalogue or f"designs/primitives/{described.kit}.toml"
    text = block.spice(described, catalogue)
    write_views([("spice", f"{described.name}.spice", text),
                 ("sym", f"{described.name}.sym", symbol.write(described.name, described.ports))],
                Path(args.out) / described.kit)


def size(args):
    from arolay import sizing

    command = f"arolay size --kit {args.kit} --vref {args.vref} --current {args.current}"
    run = Path(args.run) / args.kit
    text = sizing.sizing_text(args.kit, sizing.spice_number(args.vref), sizing.spice_number(args.current), run, command)
    target = Path(args.out) / args.kit / "sizing.toml"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arolay")
    sub = parser.add_subparsers(dest="command", required=True)
    cmd = sub.add_parser("build", help="build every view of a kit's primitive catalogue")
    cmd.add_argument("--kit", required=True)
    cmd.add_argument("--catalogue", default=None)
    cmd.add_argument("--out", default="build")
    cmd = sub.add_parser("size", help="sum-of-VBE sizing of the bandgap into designs/bandgap/KIT/sizing.toml")
    cmd.add_argument("--kit", required=True)
    cmd.add_argument("--vref", default="0.4")
    cmd.add_argument("--current", default="1u")
    cmd.add_argument("--out", default="designs/bandgap")
    cmd.add_argument("--run", default="build/sizing")
    cmd = sub.add_parser("block", help="write a block's SPICE file and symbol from its description")
    cmd.add_argument("file")
    cmd.add_argument("--catalogue", default=None)
    cmd.add_argument("--out", default="build")
    cmd = sub.add_parser("list", help="print the array names of a kit's primitive catalogue")
    cmd.add_argument("--kit", required=True)
    cmd.add_argument("--catalogue", default=None)
    cmd.add_argument("--cells", action="store_true", help="the kit's units too, units first")
    args = parser.parse_args(argv)

    try:
        if args.command == "block":
            block_views(args)
            return 0
        kits.load(args.kit)
        catalogue = getattr(args, "catalogue", None) or f"designs/primitives/{args.kit}.toml"
        if args.command == "size":
            size(args)
        elif args.command == "list":
            from arolay import placement
            recipes = placement.load_catalogue(catalogue, args.kit)
            names = sorted(kits.load(args.kit).UNITS) if args.cells else []
            for name in names + [recipe.name for recipe in recipes]:
                print(name)
        else:
            build(args.kit, catalogue, args.out)
    except (ValueError, OSError, SpiceError) as error:
        print(f"arolay: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
