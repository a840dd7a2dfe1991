# ------------------------------------------------------------------
# test_ota_studies.py: bandgap studies and ota_run.py options
# ------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

CASE   = Path("tests/cases/studies/ota_bias_lines.spice")
CHAINS = Path("tests/cases/studies/resistor_chains.spice")
TOP    = Path("tests/cases/studies/block_top.spice")


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


studies = load("benches/studies/bandgap_sky130.py", "bandgap_studies")
ota_run = load("benches/ota_run.py", "ota_run")

NAMES = [f"i(v.xdut.x{ota}.{source})" for ota in ("oa1", "oa2", "oa3") for source in ("vtail", "vstage")]


# ---------------------------------------------------------------- r8 probes
def test_probes_in_both_bias_drains():
    edited = studies.bias_probed(CASE.read_text())
    assert "Xbias tail_i o2_i pbias vdd ota_bias" in edited
    assert "vtail tail_i tail 0" in edited
    assert "vstage o2_i o2 0" in edited
    assert "Xbias tail o2 " not in edited


def test_missing_bias_line_fails():
    text = CASE.read_text().replace("Xbias tail o2 pbias vdd ota_bias", "Xbias tail o2 pbias vdd ota_bias_2")
    with pytest.raises(studies.StudyError):
        studies.bias_probed(text)


# ---------------------------------------------------------------- r8 table
def fake_values(missing=None):
    def op_values(netlist, corner, temp, names, folder):
        values = {name: -(k + 1) * 1e-7 for k, name in enumerate(NAMES)}
        values["v(vref)"] = 0.4015
        values.pop(missing, None)
        return values
    return op_values


def test_table_keeps_each_ota_in_its_column(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(studies, "op_values", fake_values())
    studies.r8(CASE.read_text(), tmp_path)
    rows = capsys.readouterr().out.splitlines()[1:]
    assert len(rows) == 3 * len(studies.CORNERS)
    numbers = rows[0].replace(",", " ").split()[2:]
    assert numbers == ["401.50", "0.1000", "0.2000", "0.3000", "0.4000", "0.5000", "0.6000"]


@pytest.mark.parametrize("missing", [NAMES[0], NAMES[-1], "v(vref)"])
def test_unprinted_value_fails(monkeypatch, tmp_path, missing):
    monkeypatch.setattr(studies, "op_values", fake_values(missing))
    with pytest.raises(studies.StudyError):
        studies.r8(CASE.read_text(), tmp_path)


# ---------------------------------------------------------------- study decks
def test_deck_takes_the_tc_bench_lines(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(studies.spice, "pdk_root", lambda: "/pdk")
    monkeypatch.setattr(studies.kit, "models", lambda *args: ["* models"])
    monkeypatch.setattr(studies.spice, "run", lambda kit, deck, folder: decks.append(deck) or "")
    studies.run(CASE.read_text(), "tt", ["op"], tmp_path)
    lines = decks[0].splitlines()
    assert ".options reltol=1e-4" in lines
    assert any(line.startswith(".nodeset v(xdut.gs)=") for line in lines)


def test_deck_without_nodesets_fails(monkeypatch, tmp_path):
    deck = tmp_path / "tc.sp"
    deck.write_text("* tc\n.options reltol=1e-4\n")
    monkeypatch.setattr(studies, "TC_DECK", deck)
    with pytest.raises(studies.StudyError):
        studies.bench_lines()


@pytest.mark.parametrize("printed", ["", "v(vref) = 0.4\n", "v(vref) 0.4\nv(xdut.e1) 0.6\n"])
def test_unprinted_operating_point_fails(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(studies, "run", lambda netlist, corner, lines, folder: printed)
    with pytest.raises(studies.StudyError):
        studies.op_values("", "tt", 50, ["v(vref)", "v(xdut.e1)"], tmp_path)


# ---------------------------------------------------------------- r7 edits
def changed(before, after):
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return [(a, b) for a, b in zip(old, new) if a != b]


def unit_ohms(length, width=2.85):
    share = studies.body_share(width, length)
    return (length - studies.XHIGH["length_loss"]) / share


def test_lengthening_moves_each_unit_by_one_percent():
    text = CHAINS.read_text()
    lines = changed(text, studies.lengthened(text, "R2"))
    assert len(lines) == 18
    assert all(old.startswith("XR2_") for old, _ in lines)
    length = float(lines[0][1].rsplit("l=", 1)[1])
    body = studies.XHIGH["sheet"] / (2.85 - studies.XHIGH["width_loss"])
    head = 2 * studies.XHIGH["head"] / (2.85 - studies.XHIGH["width_loss"] + studies.XHIGH["head_width"])
    assert (body * (length - 0.0592) + head) / (body * (13.57 - 0.0592) + head) == pytest.approx(1.01, rel=1e-6)


@pytest.mark.parametrize("device, count", [("R1", 112), ("ROUT", 41)])
def test_lengthening_keeps_to_its_device(device, count):
    text = CHAINS.read_text()
    lines = changed(text, studies.lengthened(text, device))
    assert len(lines) == count
    assert all(old.startswith(f"X{device}_") for old, _ in lines)


@pytest.mark.parametrize("device", ["R2P", "RB"])
def test_missing_resistor_fails(device):
    with pytest.raises(studies.StudyError):
        studies.lengthened(CHAINS.read_text(), device)


def test_widening_only_m7():
    text = TOP.read_text()
    lines = changed(text, studies.widened(text, "M7"))
    assert len(lines) == 6
    assert all(old.startswith("XM7_") and new.endswith(("w=3.535 l=20", "w=3.535 l=1")) for old, new in lines)
    with pytest.raises(studies.StudyError):
        studies.widened(text, "M5")


def test_coefficients_from_the_unit_counts():
    found = studies.coefficients(TOP.read_text() + CHAINS.read_text())
    assert found["k"] == 1
    assert found["a1"] == pytest.approx(41 / 112 + 41 / 18)
    assert found["a2"] == pytest.approx(-41 / 18)


def test_offset_on_one_ota():
    text = studies.with_offsets(CASE.read_text() + TOP.read_text())
    assert "vos inp_g inp dc {os}" in text
    edited = studies.offset(text, "oa3", 1e-3)
    assert "Xoa3 vdd vss v e2 gs g1 ota os=0.001" in edited
    assert "Xoa2 vdd vss w e1 g4 g1 ota\n" in edited
    with pytest.raises(studies.StudyError):
        studies.offset(text, "oa4", 1e-3)
    with pytest.raises(studies.StudyError):
        studies.with_offsets(TOP.read_text())


def test_ideal_m7_copies_m4():
    edited = studies.ideal_copies(TOP.read_text())
    assert "f7 vdd vref vp4 1" in edited
    assert "e7 vref_m7 0 vref 0 1" in edited
    with pytest.raises(studies.StudyError):
        studies.ideal_copies(TOP.read_text().replace("bg_m4m7\n", "bg_m4m7_2\n"))


def test_xhigh_units_take_the_copy():
    edited = studies.xhigh_with_tc(CHAINS.read_text())
    assert "XR1_0 R1 R1_n1 VSS xhigh_tc w=2.85 l=13.57" in edited
    assert "res_xhigh_po_2p85" not in edited
    with pytest.raises(studies.StudyError):
        studies.xhigh_with_tc(CASE.read_text())


def test_probes_on_the_revised_top():
    edited = studies.mirror_probed(studies.probed(TOP.read_text()))
    for line in ("vq1 e1 e1_q 0", "vib ib_a e1 0", "vp4 w_m4 w 0", "vp7 vref_m7 vref 0"):
        assert line in edited


# ---------------------------------------------------------------- r7 comparison
@pytest.mark.parametrize("measured, formula, held", [
    (1.1 - 1e-9, 1.0, True), (1.1 + 1e-9, 1.0, False), (0.9 + 1e-9, 1.0, True), (0.9 - 1e-9, 1.0, False),
    (-1.1 + 1e-9, -1.0, True), (-1.1 - 1e-9, -1.0, False), (-0.9 - 1e-9, -1.0, True), (-0.9 + 1e-9, -1.0, False),
    (-1.0, 1.0, False), (1.0, -1.0, False)])
def test_comparison_either_side(measured, formula, held):
    ratio, within = studies.compare(measured, formula)
    assert ratio == pytest.approx(measured / formula)
    assert within is held


@pytest.mark.parametrize("measured, formula", [(1.0, 0.0), (0.0, 0.0), (None, 1.0), (1.0, None),
                                               (math.nan, 1.0), (1.0, math.inf), ("1.0", 1.0)])
def test_comparison_without_figures_fails(measured, formula):
    with pytest.raises(studies.StudyError):
        studies.compare(measured, formula)


def point(**extra):
    values = {"a1": 2.64385, "a2": -2.27778, "v(vref)": 0.4017, "v(xdut.e1)": 0.635, "v(xdut.e2)": 0.561,
              "v(xdut.e8)": 0.635 - 0.0258 * math.log(8), "v(xdut.b)": 0.635, "i(v.xdut.vq1)": 1e-6,
              "i(v.xdut.vq8)": 1e-6, "i(v.xdut.vib)": 1.72e-6, "core": -0.68}
    values.update(extra)
    return values


def test_formulas_and_their_signs():
    found = studies.expected(point())
    assert found["R1"] == pytest.approx(-(2.64385 - 2.27778) * 0.635 * 0.01 / 1.01)
    assert found["R2"] == pytest.approx(-2.27778 * (0.635 - 0.561) * 0.01 / 1.01)
    assert found["ROUT"] == found["k"] == pytest.approx(0.004017)
    assert found["OA2"] == pytest.approx(-2.64385e-3)
    assert found["OA3"] == pytest.approx(2.27778e-3)
    assert found["OA1"] == pytest.approx(-0.68e-3)


def test_core_gain_without_rb_is_a1_over_ln8():
    # RB of 1e12 ohm: only IPTAT = (VT ln 8 - os)/RP moves, and VBE1 by -1/ln 8 of the offset
    values = point(**{"a2": 0.0, "i(v.xdut.vib)": 1e-6 + 0.635e-12})
    assert studies.core_gain(values, 1, 8) == pytest.approx(-2.64385 / math.log(8), rel=1e-4)


def fake_r7(shift=None, missing=None):
    def op_values(netlist, corner, temp, names, folder):
        values = point()
        values.update({"i(v.xdut.vp4)": 1e-6, "i(v.xdut.vp7)": 1e-6, "v(xdut.w)": 0.635, "v(xdut.v)": 0.561})
        label = Path(folder).name.removeprefix("r7_")
        if label != "nominal":
            values["v(vref)"] += studies.expected({**point(), "core": studies.core_gain(point(), 1, 8)})[label]
            if label == shift:
                values["v(vref)"] += 0.2 * studies.expected(point())[label]
        if label == missing:
            raise studies.StudyError(f"no value for v(vref) in {folder}")
        return {name: values[name] for name in names}
    return op_values


def test_r7_passes_on_the_formulas(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(studies, "op_values", fake_r7())
    assert studies.r7(TOP.read_text() + CHAINS.read_text() + CASE.read_text(), tmp_path) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.endswith((" yes", " no"))]
    assert len(rows) == 7 and all(row.endswith("yes") for row in rows)


@pytest.mark.parametrize("shift", ["R2", "OA1"])
def test_r7_fails_on_a_missed_row(monkeypatch, capsys, tmp_path, shift):
    monkeypatch.setattr(studies, "op_values", fake_r7(shift=shift))
    assert studies.r7(TOP.read_text() + CHAINS.read_text() + CASE.read_text(), tmp_path) == 1
    assert [line.split()[0] for line in capsys.readouterr().out.splitlines() if line.endswith(" no")] == [shift]


def test_r7_fails_on_a_failed_run(monkeypatch, tmp_path):
    monkeypatch.setattr(studies, "op_values", fake_r7(missing="OA3"))
    with pytest.raises(studies.StudyError):
        studies.r7(TOP.read_text() + CHAINS.read_text() + CASE.read_text(), tmp_path)


# ---------------------------------------------------------------- exit status
def test_missed_row_or_failed_run_exits_non_zero(monkeypatch, tmp_path):
    netlist = tmp_path / "bandgap.spice"
    netlist.write_text(TOP.read_text())
    monkeypatch.setattr(studies, "NETLIST", netlist)
    monkeypatch.setattr(studies, "r7", lambda base, root: 1)
    assert studies.main(["r7", "--run", str(tmp_path)]) == 1

    def failed(base, root):
        raise studies.StudyError("no value for v(vref)")
    monkeypatch.setattr(studies, "r7", failed)
    with pytest.raises(SystemExit) as failure:
        studies.main(["r7", "--run", str(tmp_path)])
    assert failure.value.code != 0


# ---------------------------------------------------------------- ota_run
def test_bias_reaches_the_corner_file():
    assert ".param ibias=2.07e-07" in ota_run.corner_lines("tt", 0.207, vcm=0.65).splitlines()


@pytest.mark.parametrize("argv", [["--bias", "0"], ["--bias", "-0.2"], ["--bias", "low"], ["--corner", "ss"]])
def test_bad_options_fail(monkeypatch, argv):
    monkeypatch.setattr("sys.argv", ["ota_run.py", *argv])
    with pytest.raises(SystemExit) as failure:
        ota_run.main()
    assert failure.value.code != 0
