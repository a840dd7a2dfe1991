# ------------------------------------------------------------------
# test_direct.py: stepping fallbacks counted in a run log
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("direct", Path("benches/direct.py"))
direct = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(direct)

FINISHED = "No. of Data Rows : 51\n"


def test_clean_log_counts_nothing():
    assert direct.fallbacks("Doing analysis at TEMP = 50\n" + FINISHED) == 0


def test_each_fallback_counts_once():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
           "Note: Starting source stepping\n" + FINISHED)
    assert direct.fallbacks(log) == 3


def test_unfinished_or_empty_log_fails():
    with pytest.raises(ValueError):
        direct.fallbacks("Note: Starting dynamic gmin stepping\n")
    with pytest.raises(ValueError):
        direct.fallbacks("")


def test_main_prints_the_count(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n" + FINISHED)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert direct.main() == 0
    assert capsys.readouterr().out == "gmin_steps = 1\n"


def test_main_fails_without_a_log_or_a_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert direct.main() == 2
    monkeypatch.delenv("SIGNOFF_DIR")
    assert direct.main() == 2
