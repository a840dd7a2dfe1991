# ------------------------------------------------------------------
# test_ota_studies.py: bandgap studies and ota_run.py options
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

CASE   = Path("tests/cases/studies/ota_bias_lines.spice")
CHAINS = Path("tests/cases/studies/resistor_chains.spice")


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
    with pytest.raises(SystemExit):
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
    with pytest.raises(SystemExit):
        studies.r8(CASE.read_text(), tmp_path)


# ---------------------------------------------------------------- study decks
def test_deck_sets_the_signoff_reltol(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(studies.spice, "pdk_root", lambda: "/pdk")
    monkeypatch.setattr(studies.kit, "models", lambda *args: ["* models"])
    monkeypatch.setattr(studies.spice, "run", lambda kit, deck, folder: decks.append(deck) or "")
    studies.run(CASE.read_text(), "tt", ["op"], tmp_path)
    assert ".options reltol=1e-4" in decks[0].splitlines()


# ---------------------------------------------------------------- r7 scaling
def test_scaling_lengthens_only_its_chain():
    edited = studies.scaled(CHAINS.read_text(), "ROUT", 1.01)
    assert "XROUT_0 ROUT ROUT_n1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=30.9868" in edited
    assert "XROUT_1 ROUT_n2 ROUT_n1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=30.9868" in edited
    assert "XD_0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=30.68" in edited
    assert "XRBA_0 RBA RBA_n1 VSS sky130_fd_pr__res_high_po_0p35 l=28.14" in edited


def test_scaling_both_rb_halves():
    edited = studies.scaled(CHAINS.read_text(), "RB[AB]", 1.01)
    assert edited.count("l=28.4214") == 2


def test_missing_chain_fails():
    with pytest.raises(SystemExit):
        studies.scaled(CHAINS.read_text(), "R2P", 1.01)


# ---------------------------------------------------------------- ota_run
def test_bias_reaches_the_corner_file():
    assert ".param ibias=2.07e-07" in ota_run.corner_lines("tt", 0.207, vcm=0.65).splitlines()


@pytest.mark.parametrize("argv", [["--bias", "0"], ["--bias", "-0.2"], ["--bias", "low"], ["--corner", "ss"]])
def test_bad_options_fail(monkeypatch, argv):
    monkeypatch.setattr("sys.argv", ["ota_run.py", *argv])
    with pytest.raises(SystemExit) as failure:
        ota_run.main()
    assert failure.value.code != 0
