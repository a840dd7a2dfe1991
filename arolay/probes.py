# ------------------------------------------------------------------
# probes.py: the probe resistors of a flat block netlist
# ------------------------------------------------------------------

import re

from arolay import flat

# kit: probe resistor model and length (um), MOS models, amplifier loops
KITS = {
    "sky130A": {
        "probe": ("sky130_fd_pr__res_high_po_0p35", 2.0),
        "mos":   re.compile(r"sky130_fd_pr__[np]fet_"),
        "loops": 3,
    },
}


class ProbeError(ValueError):
    pass


def kit_rules(kit):
    if kit not in KITS:
        raise ProbeError(f"no probe rules for kit {kit}")
    return KITS[kit]


def _is_probe(device, rules):
    model, length = rules["probe"]
    if device.letter != "x" or device.ref != model.lower():
        return False
    try:
        return abs(flat.number(device.params.get("l", "nan")) - length) < 1e-6
    except flat.NetlistError:
        return False


def _top(net):
    return "." not in net and "/" not in net


def find(devices, kit):
    """Output probes and input probes: lists of (device, top net, inner net).

    A probe is a resistor of the kit's probe size between a net of the top
    cell and an inner net. On an output probe the inner net is a MOS drain
    (the amplifier's output); on an input probe it reaches MOS gates only.
    """
    rules = kit_rules(kit)
    drains, others = set(), set()
    for device in devices:
        if rules["mos"].match(device.ref):
            drains.add(device.nets[0])
            others.update(device.nets[2:])
        elif not _is_probe(device, rules):
            others.update(device.nets)
    outputs, inputs = [], []
    for device in devices:
        if not _is_probe(device, rules):
            continue
        ends = device.nets[:2]
        tops = [net for net in ends if _top(net)]
        if len(tops) != 1:
            raise ProbeError(f"probe {device.name} joins {ends[0]} and {ends[1]}: exactly one must be a net of the top cell")
        top = tops[0]
        inner = ends[1] if ends[0] == top else ends[0]
        if inner in drains:
            outputs.append((device, top, inner))
        elif inner not in others:
            inputs.append((device, top, inner))
        else:
            raise ProbeError(f"probe {device.name}: its inner net {inner} is neither a drain nor a gate-only net")
    return outputs, inputs
