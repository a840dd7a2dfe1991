# ------------------------------------------------------------------
# block.py: block subcircuits from a block description
# ------------------------------------------------------------------
#
# A block description names instances of the kit's units, of the arrays of
# its primitive catalogue and of other blocks, each with its pins on nets.
# The block's SPICE file holds every subcircuit it uses, written by the
# netlister from the same placements that the tiler draws, and then the
# block itself, so the file is complete for simulation and for LVS.

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from arolay import kits, leaves, netlister, placement

KEYS          = ("name", "kit", "ports", "blocks", "instance")
INSTANCE_KEYS = ("name", "cell", "pins", "note", "count")
NAME          = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class BlockError(ValueError):
    pass


@dataclass
class Instance:
    name:  str
    cell:  str
    pins:  dict
    note:  str = ""


@dataclass
class Block:
    name:      str
    kit:       str
    ports:     list
    instances: list
    path:      Path
    blocks:    dict = field(default_factory=dict)     # sub-blocks by name


# ---------------------------------------------------------------- reading
def refuse_unknown(where, entry, known):
    for key in entry:
        if key not in known:
            raise BlockError(f"{where}: unknown key '{key}'; the keys are {', '.join(known)}")


def read(path, seen=()):
    """A block and, recursively, the blocks it names; nothing is written."""
    path = Path(path)
    if path.resolve() in seen:
        raise BlockError(f"block {path} names itself through its sub-blocks")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BlockError(f"block {path}: {error}") from None
    refuse_unknown(f"block {path}", data, KEYS)
    for key in ("name", "kit", "ports", "instance"):
        if key not in data:
            raise BlockError(f"block {path} has no '{key}'")
    name = data["name"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise BlockError(f"block {path}: name {name!r} is not a cell name")
    kits.load(data["kit"])
    ports = data["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and NAME.fullmatch(p) for p in ports):
        raise BlockError(f"block {name}: ports must be a list of net names")
    if len(set(ports)) != len(ports):
        raise BlockError(f"block {name}: a port is given twice")

    blocks = {}
    for sub in data.get("blocks", []):
        child = read(path.parent / sub, seen + (path.resolve(),))
        if child.kit != data["kit"]:
            raise BlockError(f"block {name}: sub-block {child.name} is for kit {child.kit}")
        blocks[child.name] = child
        blocks.update(child.blocks)

    instances = []
    for entry in data["instance"]:
        if not isinstance(entry, dict):
            raise BlockError(f"block {name}: instance {entry!r} is not a table")
        where = f"block {name}, instance {entry.get('name', '?')}"
        refuse_unknown(where, entry, INSTANCE_KEYS)
        for key in ("name", "cell", "pins"):
            if key not in entry:
                raise BlockError(f"{where} has no '{key}'")
        if not NAME.fullmatch(str(entry["name"])):
            raise BlockError(f"{where}: name is not an instance name")
        if not isinstance(entry["pins"], dict) or not all(isinstance(v, str) and NAME.fullmatch(v) for v in entry["pins"].values()):
            raise BlockError(f"{where}: pins must map each pin to a net name")
        # count = N repeats the instance as NAME_1 to NAME_N, all on the same nets
        count = entry.get("count", 1)
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise BlockError(f"{where}: count must be a whole number of 1 or more")
        copies = [entry["name"]] if "count" not in entry else [f"{entry['name']}_{k}" for k in range(1, count + 1)]
        for copy in copies:
            instances.append(Instance(copy, entry["cell"], dict(entry["pins"]), entry.get("note", "")))
    names = [i.name for i in instances]
    for n in names:
        if names.count(n) > 1:
            raise BlockError(f"block {name}: instance {n} is given twice")
    return Block(name, data["kit"], list(ports), instances, path, blocks)


# ---------------------------------------------------------------- cells
class Cells:
    """Ports and subcircuit text of every cell a block may use."""

    def __init__(self, block, catalogue):
        self.kit = kits.load(block.kit)
        self.catalogue = catalogue
        self.recipes = {r.name: r for r in placement.load_catalogue(catalogue, block.kit)}
        self.blocks = block.blocks

    def ports(self, cell):
        if cell in self.blocks:
            return self.blocks[cell].ports
        if cell in self.recipes:
            return self.recipes[cell].ports
        if cell in self.kit.UNITS:
            return [p.upper() for p in self.kit.UNITS[cell]["pins"]]
        raise BlockError(f"no cell '{cell}': it is neither a unit of {self.kit.NAME}, an array of {self.catalogue} nor a sub-block")

    def text(self, cell):
        if cell in self.recipes:
            recipe = self.recipes[cell]
            placed = placement.place(recipe, leaves.pitch_nm(self.kit, recipe.unit))
            return netlister.subcircuit(placed, self.catalogue)
        if cell in self.kit.UNITS:
            return netlister.leaf_subcircuit(self.kit.NAME, cell)
        return subcircuit(self.blocks[cell], self)


def check_pins(block, cells):
    """Every pin of every instance on a net, and every port used."""
    used = set()
    for instance in block.instances:
        ports = cells.ports(instance.cell)
        given = set(instance.pins)
        if given != set(ports):
            missing, extra = sorted(set(ports) - given), sorted(given - set(ports))
            raise BlockError(f"block {block.name}, instance {instance.name} of {instance.cell}: "
                             f"pins missing {missing}, pins unknown {extra}")
        used |= set(instance.pins.values())
    unused = [p for p in block.ports if p not in used]
    if unused:
        raise BlockError(f"block {block.name}: ports {unused} reach no instance")


def subcircuit(block, cells):
    check_pins(block, cells)
    lines = [f"* {block.name}: generated by arolay.block from {block.path}; do not edit",
             f".subckt {block.name} {' '.join(block.ports)}"]
    for instance in block.instances:
        if instance.note:
            lines.append(f"* {instance.name}: {instance.note}")
        nodes = " ".join(instance.pins[p] for p in cells.ports(instance.cell))
        lines.append(f"X{instance.name} {nodes} {instance.cell}")
    lines.append(f".ends {block.name}")
    return "\n".join(lines) + "\n"


def used_cells(block, cells, order):
    """Cells below the block, each once, every cell after those it uses."""
    for instance in block.instances:
        cell = instance.cell
        if cell in order:
            continue
        if cell in cells.blocks:
            used_cells(cells.blocks[cell], cells, order)
        order.append(cell)
    return order


def spice(block, catalogue):
    """The block's SPICE file: every subcircuit it uses, then the block."""
    cells = Cells(block, catalogue)
    check_pins(block, cells)
    parts = [cells.text(cell) for cell in used_cells(block, cells, [])]
    parts.append(subcircuit(block, cells))
    return "\n".join(parts)
