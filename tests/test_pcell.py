# ------------------------------------------------------------------
# test_pcell.py: SG13_dev PCells drawn by klayout -zz
# ------------------------------------------------------------------

import tempfile

import pytest

from arolay.leaves import sg13g2_pcell as pcell


def test_nmos_drawn_with_gate_and_diffusion():
    layout = pcell.draw("nmos", {"model": "sg13_lv_nmos", "w": "2u", "l": "1u", "ng": "1"})
    top = layout.top_cell()
    layers = {(layout.get_info(i).layer, layout.get_info(i).datatype) for i in layout.layer_indexes()
              if not top.bbox_per_layer(i).empty()}
    assert {(1, 0), (5, 0), (6, 0), (8, 0)} <= layers
    assert not list(top.each_inst())


def test_unknown_parameter_refused():
    with pytest.raises(pcell.PCellError, match="has no parameters wx"):
        pcell.draw("nmos", {"model": "sg13_lv_nmos", "wx": "2u"})


def test_unknown_pcell_refused():
    with pytest.raises(pcell.PCellError, match="no PCell nokit_device"):
        pcell.draw("nokit_device", {})


def test_numbers_refused():
    with pytest.raises(pcell.PCellError, match="must be strings"):
        pcell.draw("nmos", {"w": 2e-6})


def test_missing_kit_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pcell.PCellError, match="no KLayout set-up"):
        pcell.run("nmos", {})


def test_each_run_has_its_own_temporary_folder(monkeypatch):
    # The kit's PCell library writes its preprocessed modules under fixed
    # names in the temporary folder; two runs at once must not share one.
    seen = []
    real = pcell.subprocess.run

    def spy(command, **options):
        seen.append(options["env"]["TMPDIR"])
        return real(command, **options)

    monkeypatch.setattr(pcell.subprocess, "run", spy)
    for side in ("6u", "7u"):
        pcell.run("cmim", {"w": side, "l": side})
    assert len(set(seen)) == 2
    assert all(folder.startswith(tempfile.gettempdir()) and folder.endswith("/tmp") for folder in seen)
