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


def test_missing_value_raises():
    with pytest.raises(fallback.MissingFigure):
        fallback.figures(read("fallback_missing.log"))


def test_post_fails_on_missing_value(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(read("fallback_missing.log"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fallback.main() == 1
    assert " = " not in capsys.readouterr().out


def test_post_fails_on_garbled_value(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(read("fallback_garbled.log"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fallback.main() == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("value", ["nan", "inf", "-", "1e99e3", "0x10"])
def test_non_numbers_raise(value):
    with pytest.raises(fallback.GarbledFigure):
        fallback.figures(f"figure pm_cm_deg {value}\n")


def test_void_prints_no_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(read("fallback_void.log"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fallback.main() == 0
    printed = capsys.readouterr().out
    assert " = " not in printed
    assert "step 1 met a wrong state" in printed


def test_voids_are_listed():
    assert fallback.voids(read("fallback_void.log")) == ["step 1 met a wrong state in 2 analyses"]
    assert fallback.voids(read("fallback_clean.log")) == []


# NOISE SHARES

def test_noise_shares_known_answer():
    shares = fallback.shares(fallback.read_raw(read("noise_shares.txt")))
    assert shares["input pairs"] == pytest.approx(9 / 25, abs=1e-9)
    assert shares["feedback resistors"] == pytest.approx(16 / 25, abs=1e-9)
    assert sum(shares.values()) == pytest.approx(1, abs=1e-9)
    assert all(shares[group] == 0 for group in shares if group not in ("input pairs", "feedback resistors"))


def test_noise_shares_follow_the_devices():
    vectors = fallback.read_raw(read("noise_shares.txt"))
    vectors["onoise_n.xdut.xpairs.xmnp.nsg13_hv_nmos"], vectors["onoise_n.xdut.xfeedback.xrfp1.nr1"] = 4e-9, 3e-9
    shares = fallback.shares(vectors)
    assert (shares["input pairs"], shares["feedback resistors"]) == pytest.approx((16 / 25, 9 / 25), abs=1e-9)


@pytest.mark.parametrize("where, group", [
    ("onoise_n.xdut.xpairs.xmnp.nsg13_hv_nmos", "input pairs"),
    ("onoise_n.xdut.xpairs.x17.nsg13_hv_pmos", "input pairs"),
    ("onoise_n.xdut.xswitch.x3.nsg13_hv_nmos", "current switch"),
    ("onoise_n.xdut.xfold.xmtp.nsg13_hv_pmos", "folded cascode"),
    ("onoise_n.xdut.xfold.x40.nr1", "folded cascode"),
    ("onoise_n.xdut.xdac.x101.nsg13_hv_nmos", "trim DAC"),
    ("onoise_n.xdut.xfeedback.xrfp1.nr1", "feedback resistors"),
    ("onoise_n.xdut.xout.xmdp.nsg13_hv_nmos", "output stage"),
    ("onoise_n.xdut.xcmfb.xmdet.nsg13_hv_nmos", "CMFB"),
    ("onoise_n.xdut.xbias.xmref.nsg13_hv_nmos", "bias"),
    ("onoise_n.xsense_switch_msn.xm.nsg13_hv_nmos", "rest"),
    ("onoise_n.xpairs.x5.nsg13_hv_nmos", "input pairs"),
    ("onoise_rsp", "rest"),
])
def test_noise_groups(where, group):
    vectors = {"onoise_spectrum": 2e-9, where: 2e-9}
    assert fallback.shares(vectors)[group] == pytest.approx(1)


def test_noise_that_does_not_add_up_raises():
    vectors = fallback.read_raw(read("noise_shares.txt"))
    vectors["onoise_spectrum"] = 10e-9
    with pytest.raises(fallback.GarbledFigure):
        fallback.shares(vectors)


def test_garbled_noise_file_raises():
    text = read("noise_shares.txt").replace("4.000000000000000e-09", "4.0x0e-09", 1)
    with pytest.raises(fallback.GarbledFigure):
        fallback.read_raw(text)


def test_short_noise_file_raises():
    text = read("noise_shares.txt")
    with pytest.raises(fallback.GarbledFigure):
        fallback.read_raw(text[:text.index("Values:") + 40])


def test_post_lists_shares(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("contributions cm_share_0 noise_share_0\nfigure en_nv 20.8\n")
    (tmp_path / "noise_share_0").write_text(read("noise_shares.txt"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fallback.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "noise share at cm_share_0: input pairs 36.0 %" in printed
    assert "noise share at cm_share_0: feedback resistors 64.0 %" in printed
    assert printed[-1] == "en_nv = 20.8"


def test_post_fails_without_noise_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("contributions cm_share_0 noise_share_0\nfigure en_nv 20.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fallback.main() == 1
    assert " = " not in capsys.readouterr().out
