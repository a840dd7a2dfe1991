# ------------------------------------------------------------------
# test_leaf_sg13g2.py: MOS, rppd and cmim leaves of ihp-sg13g2
# ------------------------------------------------------------------


import klayout.db as db
import pytest

from arolay import leaves
from arolay.kits import sg13g2 as kit
from arolay.leaves import sg13g2_mim as mim
from arolay.leaves import sg13g2_mos as mos
from arolay.leaves import sg13g2_res as res

MODULES = {"mos": mos, "res": res, "mim": mim}
UNITS = sorted(name for name, entry in kit.UNITS.items() if entry["leaf"] in MODULES)


def module_of(name):
    return MODULES[kit.UNITS[name]["leaf"]]


def new_layout():
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    return layout


def test_units_listed():
    assert UNITS == ["cmim_w5", "lvnmos_w10l10", "lvnmos_w2l1", "lvnmos_w4l1", "lvnmos_w8l8",
                     "lvpmos_w10l10", "lvpmos_w2l2", "lvpmos_w8l8", "rppd_w1l10"]
    assert kit.BUILT


# ---------------------------------------------------------------- drawing
@pytest.mark.parametrize("name", UNITS)
def test_unit_draws_inside_its_slot(name):
    module, params = module_of(name), kit.UNITS[name]["params"]
    layout = new_layout()
    cell = module.draw(layout, kit, name, params)
    px, py = module.pitch(params)
    slot = db.Box(-px // 2, -py // 2, px // 2, py // 2)
    assert not cell.bbox().empty()
    assert slot.contains(cell.bbox().p1) and slot.contains(cell.bbox().p2)


@pytest.mark.parametrize("name", UNITS)
def test_alone_pins_match_the_subcircuit(name):
    entry = kit.UNITS[name]
    layout, cell, pins = leaves.alone(kit, name)
    assert sorted(pin["name"] for pin in pins) == sorted(p.upper() for p in entry["pins"])
    assert all(pin["layer"] in kit.PINS for pin in pins)


def test_mos_gate_and_well():
    for name, pmos in (("lvnmos_w2l1", False), ("lvpmos_w2l2", True)):
        params = kit.UNITS[name]["params"]
        layout = new_layout()
        cell = mos.draw(layout, kit, name, params)
        region = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[layer])))
        gate = (region("GatPoly") & region("Activ")).bbox()
        assert (gate.width(), gate.height()) == (round(params["l"] * 1000), round(params["w"] * 1000))
        assert mos.well(params) == ("NWell" if pmos else None)
        if pmos:
            px, py = mos.pitch(params)
            assert region("NWell").bbox() == db.Box(-px // 2, -py // 2, px // 2, py // 2)


def test_mim_dummy_ties_top_plate_to_sheet():
    params = kit.UNITS["cmim_w5"]["params"]
    layout = new_layout()
    body = mim.draw(layout, kit, "cmim_w5", params)
    dummy = mim.draw_dummy(layout, kit, "dummy", params, body)
    vias = db.Region(dummy.begin_shapes_rec(layout.layer(*kit.LAYERS["TopVia1"])))
    sheet = db.Region(dummy.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal5"])))
    top = db.Region(dummy.begin_shapes_rec(layout.layer(*kit.LAYERS["TopMetal1"])))
    assert not vias.is_empty()
    assert (vias - sheet).is_empty() and (vias - top).is_empty()
    px, py = mim.pitch(params)
    assert db.Box(-px // 2, -py // 2, px // 2, py // 2).contains(top.bbox().p2)


# ---------------------------------------------------------------- straps
@pytest.mark.parametrize("name", UNITS)
def test_terminals_hold_a_via_at_every_track(name):
    module, params = module_of(name), kit.UNITS[name]["params"]
    via = kit.VIAS[module.STRAPS["via"]]
    size = round(via["size"] * 1000)
    end = round(via["enclosure"][0] * 1000)
    side = round(via["enclosure_min"][0] * 1000)
    bands, width = module.tracks(params)
    assert module.STRAPS["terminal"] == via["below"] and module.STRAPS["track"] == via["above"]
    for pin, (band, (x1, y1, x2, y2)) in module.terminals(params).items():
        assert bands[band], f"{name}: band {band} has no tracks"
        cx = (x1 + x2) // 2
        for y in bands[band]:
            cut = db.Box(cx - size // 2, y - size // 2, cx + size // 2, y + size // 2)
            assert x1 + side <= cut.left and cut.right <= x2 - side, f"{name} {pin}: via at y={y} leaves its sides"
            assert y1 + end <= cut.bottom and cut.top <= y2 - end, f"{name} {pin}: via at y={y} leaves its ends"
            assert cut.left % 5 == 0 and cut.bottom % 5 == 0


@pytest.mark.parametrize("name", UNITS)
def test_tracks_spaced_for_column_pads(name):
    module, params = module_of(name), kit.UNITS[name]["params"]
    column_via = kit.VIAS[module.STRAPS["column_via"]]
    pad = round((column_via["size"] + 2 * column_via["enclosure_min"][0]) * 1000)
    space = round(kit.RULES[f"{module.STRAPS['track']}_space"] * 1000)
    bands, width = module.tracks(params)
    assert width >= round(kit.RULES[f"{module.STRAPS['track']}_width"] * 1000)
    for band, ys in bands.items():
        steps = [b - a for a, b in zip(sorted(ys), sorted(ys)[1:])]
        assert not steps or min(steps) >= (width + max(width, pad)) // 2 + space


def test_track_counts():
    assert len(mos.tracks(kit.UNITS["lvnmos_w2l1"]["params"])[0]["main"]) >= 5
    assert len(mos.tracks(kit.UNITS["lvpmos_w2l2"]["params"])[0]["main"]) >= 5
    bands = res.tracks(kit.UNITS["rppd_w1l10"]["params"])[0]
    assert min(len(bands["top"]), len(bands["bottom"])) >= 4
    assert len(mim.tracks(kit.UNITS["cmim_w5"]["params"])[0]["top"]) == 2


@pytest.mark.parametrize("name", UNITS)
def test_on_the_5nm_grid(name):
    module, params = module_of(name), kit.UNITS[name]["params"]
    px, py = module.pitch(params)
    assert px % 10 == 0 and py % 10 == 0
    bands, width = module.tracks(params)
    assert all(y % 5 == 0 for ys in bands.values() for y in ys)
    assert width % 10 == 0
    assert module.ring_gap(params) % 5 == 0
    for _, box in module.terminals(params).values():
        assert all(v % 5 == 0 for v in box)


# ---------------------------------------------------------------- refused params
@pytest.mark.parametrize("params", [
    {"w": 2.0, "l": 1.0},                                   # no device
    {"device": "nmos", "l": 1.0},                           # no w
    {"device": "nmos", "w": 2.0, "l": 1.0, "ng": 2},        # unknown key
    {"device": "nmos_hv", "w": 2.0, "l": 1.0},              # no such device
    {"device": "nmos", "w": 20.0, "l": 1.0},                # no model that wide
    {"device": "nmos", "w": 2.0, "l": 0.1},                 # no model that short
    {"device": "pmos", "w": 1.5, "l": 1.0},                 # fewer than five tracks
    {"device": "pmos", "w": 2.0, "l": 0.3},                 # no room for the gate bar
    {"device": "nmos", "w": 2.005, "l": 1.0},               # off the 10 nm step
    {"device": "nmos", "w": "2", "l": 1.0},
    [2.0, 1.0],
])
def test_mos_params_refused(params):
    with pytest.raises(ValueError):
        mos.pitch(params)


@pytest.mark.parametrize("params", [
    {"l": 10.0},
    {"w": 1.0},
    {"w": 0.7, "l": 10.0},                                  # not a kit rppd width
    {"w": 1.0, "l": 0.3},
    {"w": 1.0, "l": 10.005},
    {"w": 1.0, "l": 10.0, "b": 1},
    {"w": 1.0, "l": 1.0},                                   # fewer than four tracks a head
])
def test_res_params_refused(params):
    with pytest.raises(ValueError):
        res.pitch(params)


@pytest.mark.parametrize("params", [
    {},
    {"l": 5.0},
    {"w": 5.0, "l": 6.0},
    {"w": 1.0},
    {"w": 80.0},
    {"w": 5.005},
    {"w": 5.0, "guard": 1},
])
def test_mim_params_refused(params):
    with pytest.raises(ValueError):
        mim.pitch(params)
