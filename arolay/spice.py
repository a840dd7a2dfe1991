# ------------------------------------------------------------------
# spice.py: ngspice runs in a folder of their own
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

# a hung run is a failed run
RUN_SECONDS = 600

# ngspice goes on past these, so they are failures here
FAILURES = re.compile(r"^\s*(Error|.*\bfatal\b|.*not a valid .* line, ignored|.*\bno such vector\b|"
                      r"Warning from checkvalid|.*unknown (model|subckt)|.*could not find)", re.M | re.I)


class SpiceError(RuntimeError):
    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


def unconverged(error):
    """A run that failed only because an operating point did not converge."""
    return bool(re.search(r"operating point could not be simulated|Timestep too small|stepping failed", error.output))


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root).is_dir():
        raise SpiceError(f"PDK_ROOT {root} is not a folder")
    return root


def version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice: {error}") from None
    found = re.search(r"ngspice-(\S+)", done.stdout)
    if not found:
        raise SpiceError("ngspice --version names no version")
    return f"ngspice-{found.group(1)}"


def run(kit, deck_text, folder, name="run"):
    """Run one deck on one thread; return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = pdk_root()
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12", *kit.spiceinit(root)]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK_ROOT=root, PDK=kit.NAME, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_SECONDS, env=env)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice {deck}: {error}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    if done.returncode != 0 or FAILURES.search(output):
        raise SpiceError(f"ngspice {deck} failed (exit {done.returncode}), see {folder / name}.out", output)
    return output


def table(output, names, marker="temp"):
    """Rows keyed by the marker value, each holding every name exactly once."""
    rows = {}
    current = None
    for line in output.splitlines():
        found = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if not found:
            continue
        key, text = found.groups()
        if key != marker and key not in names:
            continue
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"'{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"'{line.strip()}' is not finite")
        if key == marker:
            if value in rows:
                raise SpiceError(f"{marker} = {text} printed twice")
            current = rows[value] = {}
        elif current is None:
            raise SpiceError(f"{key} printed before any {marker}")
        elif key in current:
            raise SpiceError(f"{key} printed twice at {marker} = {text}")
        else:
            current[key] = value
    for where, row in rows.items():
        missing = [name for name in names if name not in row]
        if missing:
            raise SpiceError(f"{', '.join(missing)} missing at {marker} = {where:g}")
    if not rows:
        raise SpiceError(f"no {marker} rows in the output")
    return rows
