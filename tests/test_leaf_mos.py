# ------------------------------------------------------------------
# test_leaf_mos.py: MOS unit leaves of sky130A
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from arolay import leaves
from arolay.kits import sky130 as kit
from arolay.leaves import sky130_mos as mos
from arolay.tiler import farthest
from arolay.views import lef

UNITS = [name for name, entry in kit.UNITS.items() if entry.get("leaf") == "mos"]

# least and odd sizes beside the kit's units
ODD = [
    {"device": "nmos", "w": 1.14, "l": 0.55},
    {"device": "pmos_lvt", "w": 5.005, "l": 0.555},
    {"device": "pmos", "cascode": "pmos_lvt", "w": 1.145, "l": 0.555, "lc": 0.55},
    {"device": "pmos", "cascode": "pmos", "w": 3.0, "l": 0.6, "lc": 4.0},
    {"device": "nmos", "w": 1.14, "l": 0.55, "stack": 3},
    {"device": "pmos", "cascode": "pmos_lvt", "w": 2.0, "l": 2.0, "stack": 2, "lc": 1.0},
]
SIZES = [kit.UNITS[name]["params"] for name in UNITS] + ODD


def nm(key):
    return round(kit.RULES[key] * 1000)


def new_layout():
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    return layout


def test_units_cover_every_device_kind():
    kinds = {kit.UNITS[name]["params"]["device"] for name in UNITS}
    kinds |= {kit.UNITS[name]["params"]["cascode"] for name in UNITS if "cascode" in kit.UNITS[name]["params"]}
    assert kinds == {"nmos", "nmos_lvt", "pmos", "pmos_lvt"}


# ---------------------------------------------------------------- drawing
@pytest.mark.parametrize("name", UNITS)
def test_unit_draws_inside_its_slot(name):
    params = kit.UNITS[name]["params"]
    layout = new_layout()
    cell = mos.draw(layout, kit, name, params)
    px, py = mos.pitch(params)
    bbox = cell.bbox()
    assert not bbox.empty()
    assert db.Box(-px // 2, -py // 2, px // 2, py // 2).contains(bbox.p1)
    assert db.Box(-px // 2, -py // 2, px // 2, py // 2).contains(bbox.p2)
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["poly"]))) & \
        db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"])))
    assert gates.count() == len(kit.UNITS[name]["devices"])


@pytest.mark.parametrize("name", UNITS)
def test_alone_pins_match_the_subcircuit(name):
    entry = kit.UNITS[name]
    cell, pins = mos.alone(new_layout(), kit, name, entry["params"])
    assert sorted(pin["name"] for pin in pins) == sorted(p.upper() for p in entry["pins"])
    assert all(pin["layer"] == "met1" for pin in pins)


def test_well_by_polarity():
    assert mos.well(kit.UNITS["nfet_w2l2"]["params"]) is None
    assert mos.well(kit.UNITS["pfetcasc_w2l2"]["params"]) == "nwell"


def test_lvtn_only_over_the_cascode_gate():
    params = kit.UNITS["pfetcasc_w2l2"]["params"]
    layout = new_layout()
    cell = mos.draw(layout, kit, "casc", params)
    lvtn = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["lvtn"])))
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["poly"]))) & \
        db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"])))
    covered = gates.interacting(lvtn)
    assert covered.count() == 1
    assert covered.bbox().width() == 1000


# ---------------------------------------------------------------- terminals and tracks
@pytest.mark.parametrize("name", UNITS)
def test_terminals_are_the_strapped_pins(name):
    assert set(mos.terminals(kit.UNITS[name]["params"])) == set(kit.UNITS[name]["pins"]) - {mos.SHEET}


@pytest.mark.parametrize("params", SIZES)
def test_terminals_hold_a_via_at_every_track(params):
    bands, width = mos.tracks(params)
    via, enc = nm("via_size"), nm("met1_via_enc")
    for pin, (band, (x1, y1, x2, y2)) in mos.terminals(params).items():
        assert (x1 + x2) % 10 == 0, pin
        x = (x1 + x2) // 2
        for y in bands[band]:
            held = db.Box(x - via // 2, y - via // 2, x + via // 2, y + via // 2).enlarged(enc, enc)
            assert db.Box(x1, y1, x2, y2).contains(held.p1) and db.Box(x1, y1, x2, y2).contains(held.p2), (pin, y)


@pytest.mark.parametrize("params", SIZES)
def test_grid_and_track_spacing(params):
    bands, width = mos.tracks(params)
    assert all(v % 5 == 0 for v in mos.pitch(params))
    assert mos.ring_gap(params) % 5 == 0
    assert width % 5 == 0 and width >= nm("via_size") + 2 * nm("met2_via_enc_min")
    for ys in bands.values():
        assert len(ys) >= 3
        assert all(y % 5 == 0 for y in ys)
        assert all(b - a >= width + nm("met2_space") for a, b in zip(ys, ys[1:]))
    for _, box in mos.terminals(params).values():
        assert all(v % 5 == 0 for v in box)


# ---------------------------------------------------------------- refused sizes
@pytest.mark.parametrize("params", [
    {"device": "nmos", "l": 2.0},                                    # no w
    {"device": "pmos", "w": 2.0, "l": 2.0, "m": 2},                  # unknown key
    {"device": "pmos_hvt", "w": 2.0, "l": 2.0},                      # no such device
    {"device": "nmos", "w": 0.3, "l": 2.0},                          # no model that narrow
    {"device": "nmos", "w": 2000.0, "l": 2.0},                       # no model that wide
    {"device": "pmos", "w": 1.135, "l": 2.0},                        # fewer than three tracks
    {"device": "pmos", "w": 2.0, "l": 0.5},                          # no room for the gate bar
    {"device": "pmos_lvt", "w": 2.0, "l": 0.3},                      # under the lvt model's 0.35
    {"device": "pmos", "w": 2.0, "l": 2.002},                        # off the 5 nm grid
    {"device": "pmos", "w": "2", "l": 2.0},                          # not a number
    {"device": "pmos", "cascode": "pmos_lvt", "w": 2.0, "l": 2.0},   # no lc
    {"device": "nmos", "cascode": "pmos_lvt", "w": 2.0, "l": 2.0, "lc": 1.0},
    {"device": "pmos", "w": 2.0, "l": 2.0, "stack": 0},             # no gate
    {"device": "pmos", "w": 2.0, "l": 2.0, "stack": -1},
    {"device": "pmos", "w": 2.0, "l": 2.0, "stack": 1.5},           # not a whole number
    {"device": "pmos", "w": 2.0, "l": 2.0, "stack": 2.0},
    {"device": "pmos", "w": 2.0, "l": 2.0, "stack": True},
    {"device": "pmos", "w": 2.0, "l": 2.0, "stack": "2"},
    {"device": "pmos_lvt", "w": 2.0, "l": 0.3, "stack": 2},         # each gate under the lvt model's 0.35
])
def test_bad_params_refused(params):
    with pytest.raises(ValueError):
        mos.pitch(params)
    with pytest.raises(ValueError):
        mos.draw(new_layout(), kit, "bad", params)


# ---------------------------------------------------------------- gates in series
STACKED = "pfetlvtcasc_w3p5_l2x20"

# slot pitch (x, y) in nm of every unit drawn before gates could be stacked
PITCHES = {
    "nfet_w2l2":      (2830, 2780),
    "pfet_w2l2":      (2830, 2830),
    "pfetlvt_w2l1":   (1830, 2830),
    "pfetlvt_w4l8":   (8830, 4830),
    "nfet_w3l12":     (12830, 3780),
    "pfetlvt_w4l16":  (16830, 4830),
    "nfet_w4l20":     (20830, 4780),
    "pfetcasc_w2l2":  (4250, 2830),
    "pfet_w1p14_l20": (20830, 1970),
    "nfetlvt_w4l1":   (1830, 4780),
    "pfetcasc_w4l20": (22250, 4830),
    "pfetcasc_w4l2":  (4250, 4830),
}


def drawn(name, params=None):
    """The merged region of each layer of a unit."""
    layout = new_layout()
    cell = mos.draw(layout, kit, name, params or kit.UNITS[name]["params"])
    return lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))).merged()


@pytest.mark.parametrize("name", sorted(PITCHES))
def test_existing_unit_pitch_unchanged(name):
    assert tuple(mos.pitch(kit.UNITS[name]["params"])) == PITCHES[name]


@pytest.mark.parametrize("name", sorted(PITCHES))
def test_stack_of_one_is_the_plain_unit(name):
    params = kit.UNITS[name]["params"]
    plain, one = mos.plan(params), mos.plan(dict(params, stack=1))
    for key in ("shapes", "terminals", "tracks", "pitch"):
        assert one[key] == plain[key], key


@pytest.mark.parametrize("name", UNITS)
def test_lef_equals_the_committed_view(name):
    layout, cell, pins = leaves.alone(kit, name)
    ports = [p.upper() for p in kit.UNITS[name]["pins"]]
    built = lef.write(layout, cell, pins, ports, kit, kit.ROUTING, kit.LOCAL)
    assert built == Path(f"views/sky130A/lef/{name}.lef").read_text()


def test_stacked_gates_share_one_head():
    layer = drawn(STACKED)
    poly, diff, licon, met1 = layer("poly"), layer("diff"), layer("licon1"), layer("met1")
    gates = poly & diff
    assert sorted(g.bbox().width() for g in gates.each()) == [1000, 20000, 20000]
    assert all(g.bbox().height() == 3500 for g in gates.each())

    # one poly shape, head and bar each
    assert poly.count() == 2
    assert poly.interacting(licon).count() == 2
    stack = poly.interacting(gates.with_bbox_width(20000, None)).bbox()
    assert stack.width() == 40000 + nm("poly_space")
    assert met1.interacting(licon & poly).count() == 2

    # four diffusion nodes, one uncontacted
    nodes = diff - poly
    assert nodes.count() == 4
    inner = nodes.not_interacting(licon)
    assert inner.count() == 1
    assert inner.bbox().width() == nm("poly_space")


def test_stacked_gate_bar_is_centred_on_the_stack():
    params = kit.UNITS[STACKED]["params"]
    layer = drawn(STACKED)
    stack = (layer("poly") & layer("diff")).with_bbox_width(20000, None).bbox()
    _, (x1, _, x2, _) = mos.terminals(params)["g"]
    assert x1 + x2 == stack.left + stack.right
    assert x2 - x1 < nm("met1_wide_width")


def test_lvtn_one_box_over_low_vt_stack_and_cascode():
    layer = drawn(STACKED)
    lvtn, gates = layer("lvtn"), layer("poly") & layer("diff")
    assert lvtn.count() == 1
    assert (gates - lvtn).is_empty()


def test_stack_widens_the_slot_by_its_gates():
    plain = mos.pitch({"device": "pmos_lvt", "cascode": "pmos_lvt", "w": 3.5, "l": 20.0, "lc": 1.0})
    stacked = mos.pitch(kit.UNITS[STACKED]["params"])
    assert stacked[0] - plain[0] == 20000 + nm("poly_space")
    assert stacked[1] == plain[1]


# ---------------------------------------------------------------- lone unit taps
def tap_centres(name):
    layout = db.Layout()
    cell, _ = mos.alone(layout, kit, name, leaves.params(kit, name))
    taps = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["tap"])))
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"]))).bbox()
    return sorted(p.bbox().center().y for p in taps.each()), diffusion


@pytest.mark.parametrize("name, count", [("nfet_w8l8", 1), ("pfet_w2l2", 1), ("nfet_w20l20", 2), ("pfet_w20l20", 2),
                                         ("pfetlvt_w20l20", 2)])
def test_lone_unit_diffusion_within_reach(name, count):
    centres, diffusion = tap_centres(name)
    reach = round(kit.LATCHUP["reach"] * 1000)
    assert len(centres) == count
    below, above = centres[0], centres[-1] if count > 1 else float("inf")
    assert below < diffusion.bottom and farthest(diffusion.bottom, diffusion.top, below, above) <= reach
