# ------------------------------------------------------------------
# sg13g2_pcell.py: SG13_dev PCells drawn by klayout -zz
# ------------------------------------------------------------------
#
# The kit's PCells run only inside the KLayout application, where the
# kit's autorun macro registers the library SG13_dev. A leaf asks for a
# PCell by name and string parameters; this module runs one klayout -zz
# per distinct request, reads the flattened result back, and keeps it for
# the rest of the process. Nothing of a kit cell is copied: the geometry
# is what the kit's own generator draws for the parameters given.

import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

KLAYOUT_TECH = "ihp-sg13g2/libs.tech/klayout"
TIMEOUT_S    = 300

# runs inside klayout -zz; $request and $target come from -rd
SCRIPT = r'''
import json
import pya

request = json.loads(open(target + ".json").read())
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("library SG13_dev is not registered")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("TOP")
decl = library.layout().pcell_declaration(request["pcell"])
if decl is None:
    raise RuntimeError("SG13_dev has no PCell " + request["pcell"])
known = {p.name for p in decl.get_parameters()}
unknown = sorted(set(request["params"]) - known)
if unknown:
    raise RuntimeError("PCell " + request["pcell"] + " has no parameters " + ", ".join(unknown))
variant = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
if variant is None:
    raise RuntimeError("PCell " + request["pcell"] + " was not drawn")
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(-1, True)
layout.write(target)
'''


class PCellError(RuntimeError):
    pass


_drawn = {}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def draw(pcell, params):
    """A flattened layout (cell TOP) of one PCell; params are strings."""
    if not all(isinstance(v, str) for v in params.values()):
        raise PCellError(f"PCell {pcell}: parameters must be strings, got {params!r}")
    key = json.dumps([pcell, params], sort_keys=True)
    if key not in _drawn:
        _drawn[key] = run(pcell, params)
    with tempfile.TemporaryDirectory(prefix="arolay-pcell-") as folder:
        path = Path(folder, f"{pcell}.gds")
        path.write_bytes(_drawn[key])
        layout = db.Layout()
        layout.read(str(path))
    return layout


def run(pcell, params):
    """The GDS bytes of one PCell drawn by klayout -zz in a folder of its own."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise PCellError("klayout is not on PATH; the SG13_dev PCells need the application")
    tech = pdk_root() / KLAYOUT_TECH
    if not tech.is_dir():
        raise PCellError(f"no KLayout set-up of ihp-sg13g2 at {tech}")
    with tempfile.TemporaryDirectory(prefix="arolay-pcell-") as name:
        folder = Path(name)
        target = folder / f"{pcell}.gds"
        Path(str(target) + ".json").write_text(json.dumps({"pcell": pcell, "params": params}))
        script = folder / "draw.py"
        script.write_text(SCRIPT)
        # The kit's PCell library writes preprocessed modules to fixed names
        # in the temporary folder, so runs at the same time clash unless each
        # has a temporary folder of its own.
        private = folder / "tmp"
        private.mkdir()
        env = dict(os.environ, KLAYOUT_PATH=str(tech), KLAYOUT_HOME=str(folder / "home"), TMPDIR=str(private))
        try:
            done = subprocess.run([klayout, "-zz", "-n", "sg13g2", "-rd", f"target={target}", "-r", str(script)],
                                  capture_output=True, text=True, timeout=TIMEOUT_S, env=env, cwd=folder)
        except subprocess.TimeoutExpired:
            raise PCellError(f"PCell {pcell} {params}: klayout did not finish in {TIMEOUT_S} s") from None
        if done.returncode != 0 or not target.is_file():
            tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
            raise PCellError(f"PCell {pcell} {params}: klayout failed: {' / '.join(tail)}")
        return target.read_bytes()


def regions(pcell, params, layers):
    """The PCell's drawing shapes as {name: merged Region} for the named
    (layer, datatype) pairs; texts, pins and other layers are dropped."""
    layout = draw(pcell, params)
    top = layout.top_cell()
    found = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.shapes(index))
        if not region.is_empty():
            found[name] = region.merged()
    return found
