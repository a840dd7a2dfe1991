# ------------------------------------------------------------------
# checks/__init__.py: reading, slots and reports of own checks
# ------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

# exit codes
PASS  = 0
FAIL  = 1
ERROR = 2       # cannot judge

RING = "ring"


class CheckError(ValueError):
    pass


# ---------------------------------------------------------------- results
@dataclass
class Result:
    check:    str
    findings: list = field(default_factory=list)
    summary:  str = ""
    error:    str = ""

    @property
    def code(self):
        if self.error:
            return ERROR
        return FAIL if self.findings else PASS

    @property
    def passed(self):
        return self.code == PASS

    def lines(self):
        if self.error:
            return [f"{self.check}: ERROR {self.error}"]
        if self.findings:
            return list(self.findings) + [f"{self.check}: FAIL {self.summary}".rstrip()]
        return [f"{self.check}: PASS"]


def nm(value):
    """A length in nm, exact when whole."""
    value = Fraction(value)
    if value.denominator == 1:
        return str(value.numerator)
    text = f"{float(value):.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# ---------------------------------------------------------------- GDS
@dataclass
class Slot:
    name: str       # device name, DUMMY for a dummy
    x:    int       # origin, dbu
    y:    int
    box:  db.Box    # bounding box in the top cell, dbu


def read_top(path, top):
    """The layout and its top cell; CheckError when either is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        reason = str(error).split(" in Layout.read")[0]
        raise CheckError(f"cannot read {path}: {reason}") from None
    if not layout.has_cell(top):
        raise CheckError(f"{path} has no cell {top}")
    return layout, layout.cell(top)


def slots(layout, top, skip=()):
    """Every slot instance in the top cell, from the wrapper cells named TOP_<device>.

    A slot's box is its cell's bounding box, or with 'skip' (layer specs)
    the box around what the cell draws on every other layer.
    """
    prefix = f"{top.name}_"
    skipped = {tuple(spec) for spec in skip}
    indexes = [i for i, info in zip(layout.layer_indexes(), layout.layer_infos())
               if (info.layer, info.datatype) not in skipped]
    left_out = ", ".join(f"{layer}/{datatype}" for layer, datatype in sorted(skipped))
    found = []
    for inst in top.each_inst():
        name = inst.cell.name
        if not name.startswith(prefix) or name == prefix + RING:
            continue
        label = name[len(prefix):]
        if not skipped:
            cell_box = inst.cell.bbox()
        else:
            cell_box = db.Box()
            for index in indexes:
                cell_box += inst.cell.bbox_per_layer(index)
            if cell_box.empty():
                raise CheckError(f"slot cell {name} draws nothing outside the layers {left_out}")
        for trans in inst.cell_inst.each_cplx_trans():
            found.append(Slot(label, trans.disp.x, trans.disp.y, cell_box.transformed(trans)))
    if not found:
        raise CheckError(f"no slot instances ({prefix}*) in {top.name}")
    return found


def nm_per_dbu(layout):
    return Fraction(repr(layout.dbu)) * 1000


def flat(layout, top, spec):
    """One layer of the top cell, flattened and merged."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------- command line
def main(check, judge, argv=None, kit="sky130A"):
    """Run judge(gds, top, kit) and print its findings; returns the exit code."""
    # No help option: an exit code of 0 must only ever mean a pass.
    parser = argparse.ArgumentParser(prog=f"python3 -m arolay.checks.{check}", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--kit", default=kit)
    try:
        args = parser.parse_args(argv)
    except SystemExit:
        print(f"{check}: ERROR usage: {parser.prog} GDS TOP [--kit KIT]")
        return ERROR

    # Any exception counts as cannot judge, so a broken check never passes.
    try:
        result = judge(args.gds, args.top, args.kit)
    except Exception as error:
        result = Result(check, error=f"{type(error).__name__}: {error}")
    for line in result.lines():
        print(line)
    sys.stdout.flush()
    return result.code

