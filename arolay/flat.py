# ------------------------------------------------------------------
# flat.py: a SPICE netlist's subcircuits, flattened to kit devices
# ------------------------------------------------------------------
#
# The loop and start-up benches change one device of one amplifier, and
# an extracted netlist is flat, so both benches work on the flat form of
# the block: one line per kit device or element, with the instance path
# in its name and the nets of the top cell kept by name.

import re
from dataclasses import dataclass

# element letter: number of nets (X takes every word before its subcircuit)
NETS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "q": 3, "m": 4, "e": 4, "g": 4}
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str           # instance path, joined by '.'
    nets: list          # flat net names
    ref: str            # subcircuit or model name, or the value of a plain element
    params: dict        # name=value words, lower-case names

    @property
    def letter(self):
        return self.name[0].lower()

    def line(self):
        words = [self.name, *self.nets, self.ref, *(f"{key}={value}" for key, value in self.params.items())]
        return " ".join(words)


def _lines(text):
    """Logical lines: continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def read(text):
    """The subcircuits of a netlist: name -> (ports, element lines)."""
    cells, current = {}, None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {line!r}")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = ([port.lower() for port in ports], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f".ends with no subcircuit open: {line!r}")
            current = None
        elif head.startswith("."):
            continue
        elif current is not None:
            cells[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return cells


def _split(line):
    """An element line as (name, nets, ref, params)."""
    words = line.split()
    name, letter = words[0], words[0][0].lower()
    plain = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if letter == "x":
        if len(plain) < 2:
            raise NetlistError(f"subcircuit call without nets: {line!r}")
        return name, [net.lower() for net in plain[:-1]], plain[-1].lower(), params
    count = NETS.get(letter)
    if count is None:
        raise NetlistError(f"element letter {letter!r} is not read here: {line!r}")
    if letter == "q" and len(plain) > 4:
        count = 4
    if len(plain) < count + 1:
        raise NetlistError(f"too few words: {line!r}")
    return name, [net.lower() for net in plain[:count]], " ".join(plain[count:]), params


def flatten(cells, top):
    """Every kit device and element under the top cell, with the top cell's nets by name."""
    if top.lower() not in cells:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    devices = []

    def walk(cell, prefix, mapping, depth):
        if depth > 32:
            raise NetlistError(f"subcircuits nested more than 32 deep under {top}")
        ports, lines = cells[cell]
        for line in lines:
            name, nets, ref, params = _split(line)
            path = f"{prefix}{name.lower()}"
            flat = [net if net in GROUND else mapping.get(net, f"{prefix}{net}") for net in nets]
            if name[0].lower() == "x" and ref in cells:
                inner_ports = cells[ref][0]
                if len(inner_ports) != len(flat):
                    raise NetlistError(f"{path}: {ref} has {len(inner_ports)} ports, the call gives {len(flat)}")
                walk(ref, f"{path}.", dict(zip(inner_ports, flat)), depth + 1)
            else:
                devices.append(Device(path, flat, ref, params))

    ports = cells[top.lower()][0]
    walk(top.lower(), "", {port: port for port in ports}, 0)
    return ports, devices


def number(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, "a": 1e-18, None: 1.0}[found.group(2)]
    return float(found.group(1)) * scale


def subckt(name, ports, devices):
    """A flat subcircuit's text."""
    body = "\n".join(device.line() for device in devices)
    return f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"
