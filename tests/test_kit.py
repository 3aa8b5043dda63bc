import pytest

from mintrel import kit


def test_unset_kit_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.write_startup(tmp_path)


def test_missing_model_raises(monkeypatch, tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    folder.mkdir(parents=True)
    (folder / "psp103.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="r3_cmc.osdi"):
        kit.write_startup(tmp_path / "run")
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_startup_loads_every_model_on_one_thread(monkeypatch, tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    folder.mkdir(parents=True)
    for name in kit.OSDI_FILES:
        (folder / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = (kit.write_startup(tmp_path / "run") / ".spiceinit").read_text().splitlines()
    assert lines == [f"osdi {folder / name}" for name in kit.OSDI_FILES] + ["set num_threads=1"]
