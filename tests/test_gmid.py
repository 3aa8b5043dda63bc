import math
import os
import shutil
import stat
from pathlib import Path

import numpy as np
import pytest

from mintrel import gmid

SLOPE_PER_V = 25.0  # exact gm/ID of an exponential current


# SYNTHETIC SWEEPS
def exponential_sweep(length_um, flicker_nv=1.0, exponent=1.0):
    vgs = gmid.VGS_START + gmid.VGS_STEP * np.arange(gmid.VGS_POINTS)
    current = 1e-12 * np.exp(SLOPE_PER_V * vgs)
    gm = SLOPE_PER_V * current
    area_scale = gmid.WIDTH_UM * length_um / gmid.NOISE_AREA_UM2
    sfl = (flicker_nv * 1e-9 * gm) ** 2 * gmid.NOISE_HZ ** exponent / area_scale
    return {
        "vgs": vgs,
        "ide": current,
        "gm": gm,
        "gds": current / 20.0,
        "cgg": np.full_like(vgs, 0.8e-13),
        "cgsol": np.full_like(vgs, 0.15e-13),
        "cgdol": np.full_like(vgs, 0.05e-13),
        "vth": np.full_like(vgs, 0.6),
        "sfl": sfl,
    }


def write_sweep_file(path, device, sweeps):
    header = ["v-sweep"] + gmid.sweep_vectors(device)
    columns = [sweeps[gmid.LENGTHS_UM[0]]["vgs"]]
    for length in gmid.LENGTHS_UM:
        columns += [sweeps[length][name] for name in gmid.OPERATING_POINT]
    lines = [" ".join(header)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def noise_text(device, powers, edge_share=0.0):
    lines = []
    for frequency in (gmid.NOISE_SLOPE_HZ, gmid.NOISE_HZ):
        lines.append(f"frequency = {frequency:e}")
        lines.append("inoise_spectrum = 1.0e-08")
        for index, length in enumerate(gmid.LENGTHS_UM):
            name = f"onoise_{gmid.instance(device, index)}_flicker"
            power = powers[length][frequency]
            lines.append(f"{name} = {math.sqrt(edge_share * power):e}")
            lines.append(f"{name} = {math.sqrt((1 - edge_share) * power):e}")
    return "\n".join(lines) + "\n"


# TABLE VALUES
def test_exponential_current_gives_exact_gm_id():
    rows = gmid.table_rows(2.0, exponential_sweep(2.0), 1.0)
    column = gmid.COLUMN
    assert rows.shape == (gmid.VGS_POINTS, len(gmid.COLUMNS))
    assert np.allclose(rows[:, column["gm_id"]], SLOPE_PER_V, rtol=1e-9)
    assert np.allclose(rows[:, column["gm_gds"]], 20.0 * SLOPE_PER_V, rtol=1e-9)
    assert np.allclose(rows[:, column["flicker_nv_rthz"]], 1.0, rtol=1e-9)
    current = 1e-12 * np.exp(SLOPE_PER_V * rows[:, column["vgs"]])
    assert np.allclose(rows[:, column["id_per_w_ua_um"]], current / gmid.WIDTH_UM * 1e6, rtol=1e-9)
    ft = SLOPE_PER_V * current / (2 * math.pi * 1e-13) / 1e6
    assert np.allclose(rows[:, column["ft_mhz"]], ft, rtol=1e-9)


def test_flicker_follows_exponent_and_area():
    sweep = exponential_sweep(4.0, flicker_nv=3.0, exponent=1.152)
    rows = gmid.table_rows(4.0, sweep, 1.152)
    assert np.allclose(rows[:, gmid.COLUMN["flicker_nv_rthz"]], 3.0, rtol=1e-9)
    rows = gmid.table_rows(4.0, sweep, 1.0)
    expected = 3.0 * math.sqrt(gmid.NOISE_HZ ** 0.152)
    assert np.allclose(rows[:, gmid.COLUMN["flicker_nv_rthz"]], expected, rtol=1e-9)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_gm_off_the_current_slope_raises(factor):
    sweep = exponential_sweep(2.0)
    sweep["gm"] = sweep["gm"] * factor
    with pytest.raises(gmid.GmidError, match="slope"):
        gmid.table_rows(2.0, sweep, 1.0)


def test_negative_current_raises():
    sweep = exponential_sweep(2.0)
    sweep["ide"] = -sweep["ide"]
    with pytest.raises(gmid.GmidError):
        gmid.table_rows(2.0, sweep, 1.0)


# SWEEP OUTPUT
def test_sweep_file_round_trip(tmp_path):
    sweeps = {length: exponential_sweep(length) for length in gmid.LENGTHS_UM}
    write_sweep_file(tmp_path / "sweep.dat", "pmos", sweeps)
    read = gmid.read_sweep(tmp_path / "sweep.dat", "pmos")
    for length in gmid.LENGTHS_UM:
        for name in ("vgs",) + gmid.OPERATING_POINT:
            assert np.allclose(read[length][name], sweeps[length][name], rtol=1e-9)


def test_missing_sweep_file_raises(tmp_path):
    with pytest.raises(gmid.GmidError, match="no sweep output"):
        gmid.read_sweep(tmp_path / "sweep.dat", "nmos")


@pytest.mark.parametrize("damage", ["truncated", "token", "header", "empty", "column"])
def test_garbled_sweep_file_raises(tmp_path, damage):
    path = tmp_path / "sweep.dat"
    write_sweep_file(path, "nmos", {length: exponential_sweep(length) for length in gmid.LENGTHS_UM})
    lines = path.read_text().splitlines()
    if damage == "truncated":
        lines = lines[:-10]
    elif damage == "token":
        lines[40] = lines[40].replace("e", "x", 3)
    elif damage == "header":
        lines[0] = lines[0].replace("[gm]", "[gmb]")
    elif damage == "empty":
        lines = []
    else:
        lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.GmidError):
        gmid.read_sweep(path, "nmos")


# NOISE OUTPUT
def test_noise_exponent_from_two_frequencies():
    powers = {length: {gmid.NOISE_SLOPE_HZ: 1e-20, gmid.NOISE_HZ: 1e-20 * 100 ** -1.152} for length in gmid.LENGTHS_UM}
    flicker = gmid.read_noise(noise_text("pmos", powers, edge_share=0.3), "pmos")
    for length in gmid.LENGTHS_UM:
        assert flicker[length][gmid.NOISE_HZ] == pytest.approx(powers[length][gmid.NOISE_HZ], rel=1e-5, abs=0)
        assert gmid.flicker_exponent(flicker[length]) == pytest.approx(1.152, abs=1e-4)


def test_noise_check_against_table():
    rows = gmid.table_rows(2.0, exponential_sweep(2.0, flicker_nv=3.0), 1.0)
    row = rows[np.argmin(np.abs(rows[:, 1] - gmid.NOISE_CHECK_VGS))]
    gm = SLOPE_PER_V * row[gmid.COLUMN["id_per_w_ua_um"]] * gmid.WIDTH_UM * 1e-6
    area_scale = gmid.WIDTH_UM * 2.0 / gmid.NOISE_AREA_UM2
    power = (3e-9 * gm) ** 2 / area_scale
    gmid.check_noise(rows, {gmid.NOISE_HZ: power}, 2.0)
    with pytest.raises(gmid.GmidError, match="from .noise"):
        gmid.check_noise(rows, {gmid.NOISE_HZ: 2.0 * power}, 2.0)


@pytest.mark.parametrize("damage", ["missing", "value", "zero", "nothing"])
def test_garbled_noise_output_raises(damage):
    powers = {length: {gmid.NOISE_SLOPE_HZ: 1e-20, gmid.NOISE_HZ: 1e-22} for length in gmid.LENGTHS_UM}
    text = noise_text("nmos", powers)
    name = f"onoise_{gmid.instance('nmos', 3)}_flicker"
    if damage == "missing":
        text = "\n".join(line for line in text.splitlines() if not line.startswith(name))
    elif damage == "value":
        text = text.replace(f"{name} = 1.0", f"{name} = 1.0x", 1)
    elif damage == "zero":
        text = "\n".join(line for line in text.splitlines() if not line.startswith(name) or "0.000000e+00" in line)
    else:
        text = ""
    with pytest.raises(gmid.GmidError):
        gmid.read_noise(text, "nmos")


# RUNS
def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


@pytest.mark.parametrize("body", ["exit 1", "exit 0", "echo 'Error: no such vector'", "echo 'x y' > sweep.dat"])
def test_failed_or_silent_ngspice_raises(tmp_path, monkeypatch, body):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(gmid, "NGSPICE", fake_ngspice(tmp_path, body))
    with pytest.raises(gmid.GmidError):
        gmid.run_sweep("nmos", "tt", 27, tmp_path / "runs")


def test_failed_sweep_writes_no_table(tmp_path, monkeypatch):
    # With no OSDI files under the fake kit the start-up writer would raise first, before any sweep.
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(gmid, "write_startup", lambda folder: folder)

    def run_sweep(device, corner, temperature, run_dir):
        if (device, corner, temperature) == ("pmos", "ff", 105):
            raise gmid.GmidError("failed")
        rows = [gmid.table_rows(length, exponential_sweep(length), 1.0) for length in gmid.LENGTHS_UM]
        return np.vstack(rows)

    monkeypatch.setattr(gmid, "run_sweep", run_sweep)
    with pytest.raises(gmid.GmidError):
        gmid.build(tmp_path / "tables", tmp_path / "runs")
    assert not list((tmp_path / "tables").glob("*.csv"))


# LOOKUP
def test_lookup_interpolates_on_gm_id(tmp_path):
    vgs = gmid.VGS_START + gmid.VGS_STEP * np.arange(gmid.VGS_POINTS)
    ratio = 30.0 - 20.0 * (vgs - vgs[0])
    rows = np.column_stack([
        np.full_like(vgs, 2.0), vgs, np.exp(vgs), ratio, 100 + vgs, 10 * vgs, np.full_like(vgs, 0.6), np.exp(-vgs),
    ])
    gmid.write_table(tmp_path / f"{gmid.table_name('nmos', 'ss', -40)}.csv", rows)
    point = gmid.lookup("nmos", "ss", -40, 2, 10.0, tmp_path)
    assert point["vgs"] == pytest.approx(1.3, abs=1e-6)
    assert point["gm_id"] == 10.0
    assert point["id_per_w_ua_um"] == pytest.approx(math.exp(1.3), rel=1e-5)
    assert point["ft_mhz"] == pytest.approx(13.0, rel=1e-5)
    with pytest.raises(ValueError):
        gmid.lookup("nmos", "ss", -40, 2, 40.0, tmp_path)
    with pytest.raises(ValueError):
        gmid.lookup("nmos", "ss", -40, 3, 10.0, tmp_path)
    with pytest.raises(gmid.GmidError):
        gmid.lookup("pmos", "ss", -40, 2, 10.0, tmp_path)


# KIT SWEEP
@pytest.mark.skipif(not shutil.which(gmid.NGSPICE) or not os.environ.get("PDK_ROOT"), reason="needs ngspice and the PDK")
def test_kit_sweep_typical(tmp_path):
    gmid.write_startup(tmp_path)
    rows = gmid.run_sweep("nmos", "tt", 27, tmp_path)
    at_two = rows[np.isclose(rows[:, 0], 2.0)]
    assert 0.55 < at_two[0, gmid.COLUMN["vth"]] < 0.63
    assert 20 < at_two[:, gmid.COLUMN["gm_id"]].max() < 40
    assert Path(tmp_path, "nmos_tt_27", "ngspice.log").is_file()
