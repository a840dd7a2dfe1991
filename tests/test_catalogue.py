# ------------------------------------------------------------------
# test_catalogue.py: bad catalogues are refused before any write
# ------------------------------------------------------------------

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from arolay import kits, placement, tiler

CASES     = Path("tests/cases/catalogue")
CATALOGUE = "designs/primitives/sky130A.toml"

# case file: words the one-line message must hold
REFUSED = {
    "unknown_key":     ["recipe 'pnp_bad'", "unknown key 'dumy_ring'", "dummy_ring"],
    "pitch_um":        ["recipe 'pnp_bad'", "unknown key 'pitch_um'"],
    "guard_nwell":     ["recipe 'pnp_bad'", "guard_ring = 'nwell'", "accepted: ptap, ntap"],
    "straps_diagonal": ["recipe 'pnp_bad'", "straps = 'diagonal'", "accepted: rows"],
    "dummy_ring_zero": ["recipe 'pnp_bad'", "dummy_ring = 0", "1 or more"],
    "device_key":      ["recipe 'pnp_bad', device B", "unknown key 'model'", "name, pins"],
    "unit":            ["recipe 'pnp_bad'", "unit = 'pnp_w9'", "accepted: pnp_w3p40"],
    "ragged":          ["recipe 'pnp_bad'", "differ in length"],
    "counts":          ["recipe 'pnp_bad'", "1:7 do not match the ratio 1:8"],
    "label":           ["recipe 'pnp_bad'", "unknown label 'C'"],
    "dummy_ratio":     ["recipe 'pnp_bad'", "D, which is the dummy label"],
    "four_emitters":   ["recipe 'pnp_bad'", "row 1 needs more than the 3 tracks of band 'emitter'"],
    "twice":           ["recipe 'pnp_good' is given twice"],
    "top_key":         ["unknown key 'version'", "kit, recipe"],
    "no_recipes":      ["holds no [[recipe]]"],
    "empty":           ["is empty"],
    "binary":          ["utf-8"],
}


def arolay(*args):
    done = subprocess.run([sys.executable, "-m", "arolay", *map(str, args)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture(scope="module")
def earlier(tmp_path_factory):
    """An output folder holding an earlier good build."""
    out = tmp_path_factory.mktemp("earlier")
    code, _, err = arolay("build", "--kit", "sky130A", "--out", out)
    assert code == 0, err
    return out


# ---------------------------------------------------------------- refusals
@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_and_nothing_written(case, earlier, tmp_path):
    out = tmp_path / "out"
    shutil.copytree(earlier, out)
    before = snapshot(out)
    path = CASES / f"{case}.toml"
    code, stdout, stderr = arolay("build", "--kit", "sky130A", "--catalogue", path, "--out", out)
    assert code == 2
    assert len(stderr.strip().splitlines()) == 1, stderr
    for words in REFUSED[case]:
        assert words in stderr, stderr
    assert "wrote" not in stdout
    assert snapshot(out) == before
    assert sorted(p.name for p in (out / "sky130A").iterdir()) == ["gds", "lef", "spice", "sym"]


def test_refused_into_fresh_folder_writes_nothing(tmp_path):
    code, _, _ = arolay("build", "--kit", "sky130A", "--catalogue", CASES / "ragged.toml", "--out", tmp_path)
    assert code == 2
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case", ["binary", "empty", "no_recipes"])
def test_message_names_the_file(case):
    _, _, stderr = arolay("list", "--kit", "sky130A", "--catalogue", CASES / f"{case}.toml")
    assert f"{case}.toml" in stderr


def test_missing_catalogue_named(tmp_path):
    code, _, stderr = arolay("list", "--kit", "sky130A", "--catalogue", tmp_path / "none.toml")
    assert code == 2
    assert "none.toml" in stderr


# ---------------------------------------------------------------- read-only output
def test_read_only_output_one_line(earlier, tmp_path):
    """The output folder is bound read-only in a mount namespace of this test's own."""
    assert shutil.which("unshare"), "unshare is missing"
    out = tmp_path / "out"
    shutil.copytree(earlier, out)
    before = snapshot(out)
    script = f'mount --bind -o ro "{out}" "{out}" && exec "{sys.executable}" -m arolay build --kit sky130A --out "{out}"'
    done = subprocess.run(["unshare", "-r", "-m", "sh", "-c", script], capture_output=True, text=True)
    assert done.returncode == 2, done.stderr
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    assert "Read-only file system" in done.stderr
    assert "Traceback" not in done.stderr
    assert snapshot(out) == before


# ---------------------------------------------------------------- accepted values
def test_tiler_draws_every_accepted_value():
    assert tuple(tiler.GUARD_RINGS) == placement.GUARD_RINGS
    assert tiler.STRAPS == placement.STRAPS


def test_good_catalogue_builds(tmp_path):
    code, stdout, stderr = arolay("build", "--kit", "sky130A", "--catalogue", CATALOGUE, "--out", tmp_path)
    assert code == 0, stderr
    assert "wrote" in stdout
    assert not [p for p in (tmp_path / "sky130A").iterdir() if p.name.startswith(".staging")]


# ---------------------------------------------------------------- sign-off list
def unsigned(config, kit="sky130A"):
    """Units of the kit and arrays of its catalogue that the configuration does not list."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    recipes = placement.load_catalogue(f"designs/primitives/{kit}.toml", kit)
    return ({recipe.name for recipe in recipes} | set(kits.load(kit).UNITS)) - set(cells)


@pytest.mark.parametrize("kit, config", [("sky130A", "signoff/prims_sky130.toml"),
                                         ("ihp-sg13g2", "signoff/prims_sg13g2.toml")])
def test_every_recipe_and_unit_is_signed_off(kit, config):
    assert unsigned(config, kit) == set()


def test_unlisted_recipe_is_found(tmp_path):
    config = tmp_path / "prims.toml"
    listed = set(placement.by_name(placement.load_catalogue(CATALOGUE, "sky130A"), "pnp_1x8").unit for _ in [0])
    config.write_text(f'[library]\ncells = {sorted(listed | {"pnp_1x8"})!r}\n'.replace("'", '"'))
    assert "pnp_bandgap" in unsigned(config)


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "prims.toml"
    config.write_text("[library\ncells = ")
    with pytest.raises(tomllib.TOMLDecodeError):
        unsigned(config)
