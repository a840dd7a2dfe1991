#!/usr/bin/env python3
# ------------------------------------------------------------------
# noise_check.py: VREF noise density from each device's own noise
# ------------------------------------------------------------------
#
# Each kit device of the flattened block is copied alone, held at its own
# operating point by ideal sources, and ngspice gives the noise current
# into one terminal. An AC current between the same two nets of the block
# gives the transfer to VREF. The sum of noise x |transfer|^2 is compared
# with the noise bench, which runs .noise on the whole block.
#
# Every AC run solves the operating point again (0.4 s on this block), so
# only the devices that hold COVERAGE of the power in ngspice's own noise
# summary are computed. The summary picks them and adds no number to the
# sum. Noise currents of one device at different terminals are taken as
# uncorrelated.
#
#   python benches/studies/noise_check.py [--corner tt] [--netlist FILE] [--run FOLDER]

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arolay import flat, spice                      # noqa: E402
from arolay.kits import sky130 as kit               # noqa: E402

NETLIST   = Path("build/sky130A/spice/bandgap.spice")
DECK      = Path("benches/noise.sp")
LIMITS    = Path("signoff/bandgap_sky130.limits.toml")
FREQUENCY = 1e3
COVERAGE  = 0.99
TOLERANCE = 0.10

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
RES = re.compile(r"sky130_fd_pr__res_")
PNP = re.compile(r"sky130_fd_pr__pnp_")
CAP = re.compile(r"sky130_fd_pr__cap_")

TERMINALS = ((MOS, "DGSB"), (RES, ("R0", "R1", "B")), (PNP, "CBE"))
BAND      = (0.384, 0.416)


class CheckError(RuntimeError):
    pass


# ---------------------------------------------------------------- corner
def corner(name, limits=LIMITS):
    """Process, supply, temperature and passive corner of one locked corner."""
    for row in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if row.get("name") == name:
            return {"process": row["process"], "vdd": float(row["vdd"]), "temp": float(row["temp"]),
                    "res": row.get("res", "typ"), "cap": row.get("cap", "typ")}
    raise CheckError(f"{limits} has no corner {name}")


def header(where):
    return [f".param vdd={where['vdd']}", f".temp {where['temp']}",
            *kit.models(spice.pdk_root(), where["process"], where["res"], where["cap"])]


def figures(output, names):
    """Each name printed exactly once as 'name = number'."""
    found = {}
    for name, text in re.findall(r"^\s*(\w+) = (\S*)\s*$", output, re.M):
        if name not in names:
            continue
        if name in found:
            raise CheckError(f"{name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise CheckError(f"'{name} = {text}' is not a number") from None
        if not math.isfinite(found[name]):
            raise CheckError(f"'{name} = {text}' is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"not printed: {', '.join(missing[:5])}")
    return found


# ---------------------------------------------------------------- bench
def bench_density(netlist, where, folder):
    """noise_nv_rthz of the noise bench itself, its title line kept first."""
    title, body = DECK.read_text().split("\n", 1)
    deck = "\n".join([title, *header(where), netlist, body])
    return figures(spice.run(kit, deck, folder, "bench"), ["noise_nv_rthz"])["noise_nv_rthz"]


# ---------------------------------------------------------------- devices
def ports(device):
    """Noise ports of one kit device, as (terminal, reference terminal)."""
    if MOS.match(device.ref):
        return [(0, 2)]
    if RES.match(device.ref):
        return [(0, 1)]
    if PNP.match(device.ref):
        collector, base = device.nets[:2]
        return [(2, 0)] if base == collector else [(0, 2), (1, 2)]
    if CAP.match(device.ref):
        return []
    raise CheckError(f"{device.name}: no noise port is known for {device.ref}")


def entries(devices):
    """One entry for each port of each set of identical parallel devices, with their names."""
    names = {}
    for device in devices:
        key = (device.ref, tuple(device.nets), tuple(sorted(device.params.items())))
        names.setdefault(key, []).append(device)
    found = []
    for same in names.values():
        device = same[0]
        for plus, minus in ports(device):
            if device.nets[plus] != device.nets[minus]:
                found.append({"device": device, "names": [d.name for d in same], "count": len(same),
                              "plus": plus, "minus": minus})
    return found


def terminal(device, index):
    return next((names[index] for pattern, names in TERMINALS if pattern.match(device.ref)), str(index))


def summary_power(output, devices):
    """Power (V^2/Hz) at VREF of each flat device, from ngspice's noise summary."""
    paths = {device.name for device in devices}
    values = dict(re.findall(r"^(onoise[._]\S+) = (\S+)$", output, re.M))
    values.pop("onoise_spectrum", None)
    power = {}
    for key, text in values.items():
        # a part of an element's noise (flicker, thermal, id, ...) is named after the element's total
        if any(key[:n] in values for n, char in enumerate(key) if char in "._"):
            continue
        parts = re.sub(r"^onoise[._][a-z]\.", "", key).split(".")
        owner = next((".".join(parts[:n]) for n in range(len(parts), 0, -1) if ".".join(parts[:n]) in paths), None)
        if owner is None:
            raise CheckError(f"the summary's {key} belongs to no device of the block")
        power[owner] = power.get(owner, 0.0) + float(text) ** 2
    if not power:
        raise CheckError("ngspice printed no noise summary")
    return power


def largest(found, power, coverage=COVERAGE):
    """The entries of the largest devices, down to the given share of the summary's power."""
    total = sum(power.values())
    sets = {}
    for entry in found:
        sets.setdefault(tuple(entry["names"]), []).append(entry)
    ranked = sorted(sets.items(), key=lambda item: -sum(power.get(name, 0.0) for name in item[0]))
    chosen, held = [], 0.0
    for names, same in ranked:
        if held >= coverage * total:
            break
        chosen += same
        held += sum(power.get(name, 0.0) for name in names)
    return chosen, held / total


def nodesets():
    """The bench's nodesets, on the flat block's nets."""
    lines = [line.replace("xdut.", "") for line in DECK.read_text().splitlines() if line.startswith(".nodeset")]
    if not lines:
        raise CheckError(f"{DECK} has no .nodeset lines")
    return lines


def block_deck(where, devices, extra, control):
    return "\n".join(["* noise check, flat block", *header(where), *(device.line() for device in devices),
                      "vdd vdd 0 dc {vdd}", "vss vss 0 dc 0", "cl vref 0 1p", *nodesets(), *extra,
                      ".control", *control, ".endc", ".end"])


# ---------------------------------------------------------------- runs
def operating_point(where, devices, folder):
    """Voltage of every net that a device touches, and ngspice's noise summary at VREF."""
    names = sorted({net for device in devices for net in device.nets} - flat.GROUND)
    control = ["op", *(f'echo "n{k} = $&v({net})"' for k, net in enumerate(names)),
               "alter @vdd[acmag] = 1", f"noise v(vref) vdd lin 1 {FREQUENCY:g} {FREQUENCY:g} 1", "print all"]
    out = spice.run(kit, block_deck(where, devices, [], control), folder, "op")
    values = figures(out, [f"n{k}" for k in range(len(names))])
    voltages = {net: values[f"n{k}"] for k, net in enumerate(names)}
    if not BAND[0] <= voltages.get("vref", math.nan) <= BAND[1]:
        raise CheckError(f"VREF at the operating point is {voltages.get('vref')} V, outside {BAND[0]} to {BAND[1]} V")
    return {**voltages, **{net: 0.0 for net in flat.GROUND}}, summary_power(out, devices)


def own_noise(where, found, voltages, folder):
    """Noise current (A/rtHz) into each entry's terminal, the device alone at its own bias."""
    lines, control = [], []
    for k, entry in enumerate(found):
        device = entry["device"]
        local = {}
        for net in device.nets:
            local.setdefault(net, f"n{k}_{len(local)}")
        terminals = [local[net] for net in device.nets]
        terminals[entry["plus"]] = f"p{k}"
        for net, name in local.items():
            lines.append(f"v{name} {name} 0 dc {voltages[net]:.9g}")
        lines.append(f"vp{k} p{k} {local[device.nets[entry['plus']]]} dc 0 ac 1")
        lines.append(f"h{k} o{k} 0 vp{k} 1")
        lines.append(" ".join([f"x{k}", *terminals, device.ref, *(f"{key}={value}" for key, value in device.params.items())]))
        control += [f"noise v(o{k}) vp{k} lin 1 {FREQUENCY:g} {FREQUENCY:g}", f'echo "s{k} = $&onoise_spectrum"']
    deck = "\n".join(["* noise check, devices alone", *header(where), *lines, ".control", *control, ".endc", ".end"])
    values = figures(spice.run(kit, deck, folder, "alone"), [f"s{k}" for k in range(len(found))])
    return [values[f"s{k}"] for k in range(len(found))]


def transfers(where, devices, found, folder):
    """|V(vref)| (ohm) for 1 A at the operating point between each entry's two nets."""
    pairs = sorted({tuple(sorted((e["device"].nets[e["plus"]], e["device"].nets[e["minus"]]))) for e in found})
    extra = [f"iinj{m} {a} {b} dc 0 ac 0" for m, (a, b) in enumerate(pairs)]
    control = []
    for m in range(len(pairs)):
        control += [f"alter @iinj{m}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    "let zvref = mag(v(vref))", f'echo "z{m} = $&zvref"', f"alter @iinj{m}[acmag] = 0"]
    out = spice.run(kit, block_deck(where, devices, extra, control), folder, "transfer")
    values = figures(out, [f"z{m}" for m in range(len(pairs))])
    return {pair: values[f"z{m}"] for m, pair in enumerate(pairs)}


# ---------------------------------------------------------------- comparison
def second_density(netlist, where, folder):
    """VREF density (V/rtHz) from the largest devices' own noise, those entries, and the summary's share of them."""
    top_ports, devices = flat.flatten(flat.read(netlist), "bandgap")
    if sorted(top_ports) != ["vdd", "vref", "vss"]:
        raise CheckError(f"the block's ports are {top_ports}, not vdd, vss and vref")
    voltages, power = operating_point(where, devices, folder / "op")
    found, share = largest(entries(devices), power)
    if not found:
        raise CheckError("no noisy device in the block")
    noise = own_noise(where, found, voltages, folder / "alone")
    gains = transfers(where, devices, found, folder / "transfer")
    for entry, current in zip(found, noise):
        pair = tuple(sorted((entry["device"].nets[entry["plus"]], entry["device"].nets[entry["minus"]])))
        entry["current"], entry["gain"] = current, gains[pair]
        entry["power"] = entry["count"] * (current * gains[pair]) ** 2
        entry["summary"] = sum(power.get(name, 0.0) for name in entry["names"])
    return math.sqrt(sum(entry["power"] for entry in found)), found, share


def agree(bench, second, tolerance=TOLERANCE):
    """The two densities within a relative tolerance of the bench's."""
    for name, value in (("bench", bench), ("second", second)):
        if not (math.isfinite(value) and value > 0):
            raise CheckError(f"the {name} density is {value}")
    return abs(second - bench) <= tolerance * bench


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--run", default="build/studies/noise_check")
    args = parser.parse_args(argv)
    if not Path(args.netlist).is_file():
        raise SystemExit(f"no {args.netlist}: run make views first")
    netlist, root = Path(args.netlist).read_text(), Path(args.run) / args.corner
    try:
        where = corner(args.corner)
        bench = bench_density(netlist, where, root / "bench") * 1e-9
        second, found, share = second_density(netlist, where, root)
    except (CheckError, spice.SpiceError, flat.NetlistError) as error:
        raise SystemExit(f"noise_check: {error}") from None

    print(f"{'device':24s} {'count':>5s} {'port':>4s} {'own (fA/rtHz)':>14s} {'|Z| (Mohm)':>11s} "
          f"{'at VREF (nV/rtHz)':>18s} {'summary':>8s}")
    for entry in sorted(found, key=lambda entry: -entry["power"]):
        port = terminal(entry["device"], entry["plus"])
        print(f"{entry['device'].name:24s} {entry['count']:5d} {port:>4s} {1e15 * entry['current']:14.1f} "
              f"{1e-6 * entry['gain']:11.3f} {1e9 * math.sqrt(entry['power']):18.1f} {1e9 * math.sqrt(entry['summary']):8.1f}")
    print(f"second computation  {1e9 * second:10.1f} nV/rtHz, {len(found)} ports holding {share:.1%} of the summary's power")
    print(f"noise bench         {1e9 * bench:10.1f} nV/rtHz")
    print(f"ratio               {second / bench:10.4f} (tolerance {TOLERANCE:.0%})")
    return 0 if agree(bench, second) else 1


if __name__ == "__main__":
    sys.exit(main())
