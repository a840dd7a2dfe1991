# ------------------------------------------------------------------
# test_lvs_klayout.py: verdicts read from the kit deck's log
# ------------------------------------------------------------------

import pytest

from arolay.checks import lvs_klayout

MATCH_LOG    = "2026-12-25 INFO : Congratulations! Netlists match.\n"
MISMATCH_LOG = "2026-12-25 Memory Usage (409872K) : ERROR : Netlists don't match\n"


def test_match_passes():
    assert lvs_klayout.judge_log(MATCH_LOG, "cell").code == 0


def test_mismatch_fails():
    result = lvs_klayout.judge_log(MISMATCH_LOG, "cell")
    assert result.code == 1
    assert result.lines()[-1] == "lvs_klayout: FAIL cell does not match its schematic"


def test_both_lines_fail():
    assert lvs_klayout.judge_log(MATCH_LOG + MISMATCH_LOG, "cell").code == 1
    assert lvs_klayout.judge_log(MISMATCH_LOG + MATCH_LOG, "cell").code == 1


@pytest.mark.parametrize("text", ["", "\x00\x17garbled", "Comparison mode: completed\n"])
def test_log_without_a_verdict_cannot_be_judged(text):
    assert lvs_klayout.judge_log(text, "cell").code == 2


def test_missing_layout_cannot_be_judged(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".subckt cell A\n.ends\n")
    result = lvs_klayout.check(tmp_path / "none.gds", spice, "cell", tmp_path / "run", python="python3")
    assert result.code == 2 and "no layout" in result.error


def test_missing_python_cannot_be_judged(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    for name in ("cell.gds", "cell.spice"):
        (tmp_path / name).write_text("x")
    result = lvs_klayout.check(tmp_path / "cell.gds", tmp_path / "cell.spice", "cell", tmp_path / "run")
    assert result.code == 2 and "PYTHON_EXE" in result.error


def test_usage_error_exits_2(capsys):
    assert lvs_klayout.main(["only.gds"]) == 2
