import pytest

from mintrel import fallback

CASES = "tests/cases"


def read(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


def test_clean_log_gives_every_figure():
    found, fallbacks = fallback.figures(read("fallback_clean.log"))
    assert fallbacks == 0
    assert found == [("dc_gain_db", "84.0223"), ("pm_cm_deg", "15.4279"), ("pm_cm_deg", "12.6429")]


def test_transient_fallback_is_counted():
    found, fallbacks = fallback.figures(read("fallback_transient.log"))
    assert fallbacks == 1
    assert found == [("dc_gain_db", "84.0223")]


def test_garbled_figure_raises():
    with pytest.raises(ValueError):
        fallback.figures(read("fallback_garbled.log"))


def test_post_prints_nothing_after_fallback(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(read("fallback_transient.log"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fallback.main() == 0
    assert " = " not in capsys.readouterr().out


def test_post_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fallback.main() == 1
