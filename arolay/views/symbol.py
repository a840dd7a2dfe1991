# ------------------------------------------------------------------
# symbol.py: xschem symbol with the subcircuit's pin order
# ------------------------------------------------------------------

from arolay.views.lef import ViewError

STEP   = 20
WIDTH  = 120
LENGTH = 20


def write(name, ports):
    """Pins down the left side, numbered in subcircuit order."""
    if not ports:
        raise ViewError(f"symbol {name} has no ports")
    if len(set(ports)) != len(ports):
        raise ViewError(f"symbol {name} repeats a port: {ports}")
    height = STEP * (len(ports) + 1)
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             "template=\"name=x1\"",
             "}",
             "V {}", "S {}", "E {}"]

    # body
    lines += [f"B 4 0 0 {WIDTH} {height} {{}}",
              f"T {{@symname}} 0 -30 0 0 0.3 0.3 {{}}",
              f"T {{@name}} 0 -15 0 0 0.2 0.2 {{}}"]

    # pins
    for k, port in enumerate(ports):
        y = STEP * (k + 1)
        lines += [f"L 4 {-LENGTH} {y} 0 {y} {{}}",
                  f"B 5 {-LENGTH - 2.5} {y - 2.5} {-LENGTH + 2.5} {y + 2.5} {{name={port} dir=inout sim_pinnumber={k + 1}}}",
                  f"T {{{port}}} 5 {y - 6} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"
