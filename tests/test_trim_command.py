import io
import math
import os
import random
import subprocess
import sys
import tomllib
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import pytest

from mintrel import trim, trim_command, trim_readings

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
PARTS = tomllib.loads((CASES / "trim_parts.toml").read_text())
STANDIN = CASES / "trim_standin.spice"
HEADER = ",".join(trim_readings.COLUMNS)
VDD = 3.3


# SYNTHETIC TESTER

def pin_levels(code, vdd=VDD):
    bits = [code < 0, *((abs(code) >> index) & 1 for index in (4, 3, 2, 1, 0))]
    return [vdd - 0.002 if bit else 0.002 for bit in bits]


class Site:
    """One site of a tester on a synthetic part, whose DAC is the one in trim_parts.toml."""

    def __init__(self, name, offset_mv, noise_mv=0.0, seed=0, number=0, common_mode=VDD / 2, slope=0.0):
        self.name, self.offset_mv, self.noise_mv = name, offset_mv, noise_mv
        self.random = random.Random(seed)
        self.number = number
        self.sequence = 0
        self.common_mode, self.slope = common_mode, slope  # V of the source, and mV of offset per V from VDDA/2

    def true_offset_mv(self, code):
        dac = PARTS["dac"]
        step = dac["positive_step_mv"] if code >= 0 else dac["negative_step_mv"]
        moved = step * abs(code) + dac["carry_mv"] * (abs(code) >= 16)
        return self.offset_mv + self.slope * (self.common_mode - VDD / 2) + (moved if code >= 0 else -moved)

    def line(self, code):
        self.sequence += 1
        offset = self.true_offset_mv(code) + self.random.gauss(0, self.noise_mv)
        fields = [self.name, self.sequence, f"{0.0125 * self.sequence + 0.003 * self.number:.4f}", code,
                  f"{2 * offset * 1e-3:.7e}", f"{VDD / 2 + 0.0012:.4f}", f"{VDD + 0.0002:.4f}",
                  *(f"{level:.4f}" for level in pin_levels(code))]
        return ",".join(map(str, fields))


def command(*argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        try:
            status = trim_command.main([str(argument) for argument in argv])
        except SystemExit as stop:
            status = stop.code
    return status, out.getvalue(), err.getvalue()


def measure_lot(path, sites, most_rounds=200):
    """Runs every site as a tester program would: ask for the next code, measure it, append the line."""
    path.write_text(f"# synthetic lot\n{HEADER}\n")
    waiting = list(sites)
    for _ in range(most_rounds):
        for site in list(waiting):
            status, out, err = command("next", path, "--part", site.name)
            assert status == 0, err
            if out.strip() == "done":
                waiting.remove(site)
                continue
            word, code = out.split()
            assert word == "measure"
            with path.open("a") as file:
                file.write(site.line(int(code)) + "\n")
        if not waiting:
            return path
    pytest.fail(f"{[site.name for site in waiting]} still measuring after {most_rounds} rounds")


def rows(text):
    lines = text.splitlines()
    assert lines[0].startswith("source common mode ")
    lines = lines[1:]
    assert lines[0].split() == ["part", "code", "residual_mv", "untrimmed_mv", "readings", "verdict"]
    found = {}
    for line in lines[1:]:
        if not line.strip():
            break
        part, *figures, verdict = line.split()
        numbers = [None if figure == "-" else float(figure) for figure in figures]
        found[part] = dict(zip(("code", "residual_mv", "untrimmed_mv", "readings"), numbers), verdict=verdict)
    return found


def lot_line(text):
    return [line for line in text.splitlines() if line.startswith("lot:")][-1]


# KNOWN PARTS FROM A FILE

def test_lot_of_known_parts(tmp_path):
    sites = [Site(case["name"], case["offset_mv"], case.get("noise_mv", 0.0), case.get("seed", 0), number)
             for number, case in enumerate(PARTS["part"])]
    status, out, err = command("readings", measure_lot(tmp_path / "lot.csv", sites))
    found = rows(out)
    assert status == trim_command.UNTRIMMABLE
    for case in PARTS["part"]:
        row = found[case["name"]]
        tolerance = case.get("tolerance_mv", 1e-4)
        assert row["code"] == case["code"]
        assert row["residual_mv"] == pytest.approx(case["residual_mv"], abs=tolerance)
        assert row["untrimmed_mv"] == pytest.approx(case["offset_mv"], abs=tolerance)
        assert row["verdict"] == ("trimmed" if case.get("in_range", True) else "out-of-range")
    assert "ends the range" in out
    assert lot_line(out).endswith("exit 3")


def test_trimmed_lot_exits_zero(tmp_path):
    sites = [Site("P1", 1.30), Site("P2", -2.10, number=1), Site("P3", 4.40, number=2)]
    status, out, err = command("readings", measure_lot(tmp_path / "lot.csv", sites))
    assert status == trim_command.TRIMMED
    assert {part: row["code"] for part, row in rows(out).items()} == {"P1": -5, "P2": 8, "P3": -16}
    assert lot_line(out) == "lot: 3 parts, 3 trimmed, 0 not trimmable, 0 with bad readings, limit 0.6 mV, exit 0"


def test_report_names_half_supply_by_default(tmp_path):
    status, out, err = command("readings", measure_lot(tmp_path / "lot.csv", [Site("P1", 1.30)]))
    assert out.splitlines()[0] == "source common mode 1.650 V (VDDA/2)"


# TRIM AT ANOTHER SOURCE COMMON MODE
# Both parts read 1.30 mV and -2.10 mV at VDDA/2 and 1.5 mV more for each volt of source common mode,
# so at 0.40 V they read -0.575 and -3.975 mV: codes 2 (residual -0.075 mV) and 16 (residual 0.145 mV).

def test_trim_at_a_given_common_mode(tmp_path):
    sites = [Site("P1", 1.30, common_mode=0.40, slope=1.5), Site("P2", -2.10, number=1, common_mode=0.40, slope=1.5)]
    status, out, err = command("readings", measure_lot(tmp_path / "lot.csv", sites), "--common-mode", "0.4")
    found = rows(out)
    assert status == trim_command.TRIMMED, out
    assert out.splitlines()[0] == "source common mode 0.400 V"
    assert (found["P1"]["code"], found["P2"]["code"]) == (2, 16)
    assert found["P1"]["untrimmed_mv"] == pytest.approx(-0.575, abs=1e-4)
    assert found["P1"]["residual_mv"] == pytest.approx(-0.075, abs=1e-4)
    assert found["P2"]["untrimmed_mv"] == pytest.approx(-3.975, abs=1e-4)
    assert found["P2"]["residual_mv"] == pytest.approx(-3.975 + 16 * 0.25 + 0.12, abs=1e-4)


def test_garbled_reading_at_a_given_common_mode_fails(tmp_path):
    sites = [Site("P1", 1.30, common_mode=0.40, slope=1.5), Site("P2", -2.10, number=1, common_mode=0.40, slope=1.5)]
    path = measure_lot(tmp_path / "lot.csv", sites)
    path.write_text("\n".join(_first_of_p1(lambda line: [_field(line, "outp_outn_v", "-1.15x-03")])(
        path.read_text().splitlines())) + "\n")
    status, out, err = command("readings", path, "--common-mode", "0.4")
    found = rows(out)
    assert status == trim_command.BAD_READINGS
    assert found["P1"]["verdict"] == "bad-readings" and found["P2"]["verdict"] == "trimmed"
    assert "P1: GarbledReading: " in out
    assert out.splitlines()[0] == "source common mode 0.400 V"


def test_averaging_takes_more_readings_from_a_noisy_part(tmp_path):
    path = measure_lot(tmp_path / "lot.csv", [Site("quiet", 1.95), Site("noisy", 1.95, 0.09, 7, 1)])
    found = rows(command("readings", path)[1])
    assert found["quiet"]["readings"] == path.read_text().count("\nquiet,")
    assert found["noisy"]["readings"] > found["quiet"]["readings"]
    assert found["noisy"]["code"] == found["quiet"]["code"] == -7


def test_residual_over_limit_is_not_trimmed(tmp_path):
    path = measure_lot(tmp_path / "lot.csv", [Site("P1", 1.30), Site("P2", -2.10, number=1)])
    status, out, err = command("readings", path, "--limit", "0.08")
    found = rows(out)
    assert status == trim_command.UNTRIMMABLE
    assert (found["P1"]["verdict"], found["P2"]["verdict"]) == ("trimmed", "over-limit")
    assert "P2: -0.1000 mV at code 8 is beyond 0.08 mV" in out


def test_hand_written_lot_without_averaging():
    status, out, err = command("readings", CASES / "trim_tester.csv", "--no-average")
    found = rows(out)
    assert status == trim_command.TRIMMED
    assert found["W07-X12Y03"] == dict(code=-5, residual_mv=-0.04, untrimmed_mv=1.30, readings=8, verdict="trimmed")
    assert found["W07-X13Y03"] == dict(code=8, residual_mv=-0.11, untrimmed_mv=-2.10, readings=8, verdict="trimmed")


def test_averaging_needs_more_than_one_reading_a_code():
    status, out, err = command("readings", CASES / "trim_tester.csv")
    assert status == trim_command.BAD_READINGS
    assert "W07-X12Y03: MissingCode: no reading left at code 0, where the file holds 1" in out


# BAD READINGS IN A FILE
# Each change hits the first reading of P1 (code 0), which every search uses. P2 must still be trimmed.

def _field(line, column, value):
    fields = line.split(",")
    fields[trim_readings.COLUMNS.index(column)] = value
    return ",".join(fields)


def _first_of_p1(change):
    def corrupt(lines):
        index = next(index for index, line in enumerate(lines) if line.startswith("P1,1,"))
        lines[index:index + 1] = change(lines[index])
        return lines
    return corrupt


def _drop_code(code):
    return lambda lines: [line for line in lines if not (line.startswith("P1,") and line.split(",")[3] == str(code))]


def _stale(lines):
    second = next(line for line in lines if line.startswith("P1,2,"))
    index = lines.index(second)
    lines[index] = _field(second, "time_s", next(line for line in lines if line.startswith("P1,1,")).split(",")[2])
    return lines


def _earlier(lines):
    index = next(index for index, line in enumerate(lines) if line.startswith("P1,3,"))
    lines[index] = _field(lines[index], "time_s", "0.0010")
    return lines


BAD = {
    "garbled_number": (_first_of_p1(lambda line: [_field(line, "outp_outn_v", "2.6x-03")]), "GarbledReading",
                       "is not a number"),
    "not_finite": (_first_of_p1(lambda line: [_field(line, "outp_outn_v", "nan")]), "GarbledReading", "nan"),
    "short_line": (_first_of_p1(lambda line: [line.rsplit(",", 1)[0]]), "GarbledReading", "12 fields"),
    "code_not_whole": (_first_of_p1(lambda line: [_field(line, "code", "0.5")]), "GarbledReading", "whole number"),
    "code_beyond_range": (_first_of_p1(lambda line: [_field(line, "code", "32")]), "GarbledReading", "-31 to 31"),
    "missing_code": (_drop_code(-8), "MissingCode", "no reading left at code -8, where the file holds 0"),
    "repeated": (_first_of_p1(lambda line: [line, line]), "RepeatedReading", "reading 1 is on lines"),
    "stale_same_time": (_stale, "StaleReading", "not after reading 1"),
    "stale_earlier_time": (_earlier, "StaleReading", "was taken at 0.001 s, not after reading 2"),
    "wrong_supply": (_first_of_p1(lambda line: [_field(line, "vdda_v", "3.2500")]), "OutOfRange", "VDDA is 3.2500 V"),
    "common_mode": (_first_of_p1(lambda line: [_field(line, "output_cm_v", f"{VDD / 2 + 0.030:.4f}")]), "OutOfRange",
                    "output common mode"),
    "wrong_code": (_first_of_p1(lambda line: [_field(line, "trim0_v", "3.2980")]), "WrongCode",
                   "saw code 1, not 0"),
    "pin_level": (_first_of_p1(lambda line: [_field(line, "trim3_v", "1.0000")]), "OutOfRange", "trim pins"),
    "saturated": (_first_of_p1(lambda line: [_field(line, "outp_outn_v", "0.3")]), "OutOfRange", "saturated"),
}


@pytest.mark.parametrize("name", BAD)
def test_bad_reading_fails_its_part(tmp_path, name):
    corrupt, error, words = BAD[name]
    path = measure_lot(tmp_path / "lot.csv", [Site("P1", 1.30), Site("P2", -2.10, number=1)])
    path.write_text("\n".join(corrupt(path.read_text().splitlines())) + "\n")
    status, out, err = command("readings", path)
    found = rows(out)
    assert status == trim_command.BAD_READINGS
    assert found["P1"] == dict(code=None, residual_mv=None, untrimmed_mv=None, readings=None, verdict="bad-readings")
    assert found["P2"]["verdict"] == "trimmed"
    message = next(line for line in out.splitlines() if line.startswith("P1: "))
    assert message.startswith(f"P1: {error}: ")
    assert words in message
    assert lot_line(out).endswith("1 with bad readings, limit 0.6 mV, exit 4")


def test_bad_reading_wins_over_an_untrimmable_part(tmp_path):
    path = measure_lot(tmp_path / "lot.csv", [Site("P1", 1.30), Site("P2", -9.00, number=1)])
    path.write_text(path.read_text().replace("P1,1,0.0125,0,2.6000000e-03", "P1,1,0.0125,0,2.6O00000e-03"))
    status, out, err = command("readings", path)
    assert status == trim_command.BAD_READINGS
    assert [row["verdict"] for row in rows(out).values()] == ["bad-readings", "out-of-range"]


def test_file_readings_pass_the_guard():
    reading = trim.Reading(1, "the measurement at 0.1 s", 0, 2e-3, VDD / 2, VDD, 0.0)
    records = [trim_readings.Record(line, "P1", 1, 0.1, 0, reading) for line in (2, 3)]
    part = trim_readings.PartReadings(trim_readings.Lot({"P1": records}, {}), "P1", VDD)
    part.read(0)
    with pytest.raises(trim.RepeatedReading):
        part.read(0)


# WHOLE FILE

@pytest.mark.parametrize("text, status, words", [
    (f"{HEADER}\nP 1,1,0.0125,0,2.6e-03,1.6512,3.3002,0.002,0.002,0.002,0.002,0.002,0.002\n",
     trim_command.BAD_READINGS, "is not a part name"),
    (f"{HEADER}\n", trim_command.BAD_READINGS, "the file holds no readings"),
    (f"{HEADER.replace('vdda_v', 'vdda_mv')}\n", trim_command.USAGE, "the header must read"),
    ("# nothing measured\n", trim_command.USAGE, "holds no header line"),
], ids=["part name", "no readings", "wrong unit", "no header"])
def test_unusable_file(tmp_path, text, status, words):
    path = tmp_path / "lot.csv"
    path.write_text(text)
    found, out, err = command("readings", path)
    assert found == status
    assert words in out + err
    assert "trimmed" not in out.replace("0 trimmed", "")


def test_missing_file(tmp_path):
    status, out, err = command("readings", tmp_path / "absent.csv")
    assert status == trim_command.USAGE
    assert "can't be read" in err


@pytest.mark.parametrize("argv", [["readings"], ["readings", "lot.csv", "--vdd", "-3.3"], ["simulate", "--seed", "0"],
                                  ["simulate", "--corner", "xx"], ["simulate", "--netlist", "absent.spice"],
                                  ["next", "lot.csv"], ["readings", "lot.csv", "--common-mode", "-0.1"],
                                  ["simulate", "--common-mode", "3.4"], ["readings", "lot.csv", "--common-mode", "1.6x"],
                                  ["sweep", "--run", "run", "--out", "table.txt"]])
def test_wrong_command_line(argv):
    assert command(*argv)[0] == trim_command.USAGE


# NEXT CODE

def test_next_starts_at_code_zero(tmp_path):
    path = tmp_path / "lot.csv"
    path.write_text(HEADER + "\n")
    assert command("next", path, "--part", "P1")[:2] == (0, "measure 0\n")


def test_next_reports_bad_readings(tmp_path):
    path = measure_lot(tmp_path / "lot.csv", [Site("P1", 1.30)])
    path.write_text(path.read_text().replace("P1,2,", "P1,1,"))
    status, out, err = command("next", path, "--part", "P1")
    assert (status, out) == (trim_command.BAD_READINGS, "")
    assert "RepeatedReading" in err


# PIN LEVELS

@pytest.mark.parametrize("code", [-31, -16, -5, -1, 0, 1, 6, 15, 31])
def test_decode_both_signs(code):
    assert trim_readings.decode(pin_levels(code), VDD) == (code, pytest.approx(6 * 0.002))


def test_decode_sums_distance_from_the_rails():
    pins = [3.0, 0.1, 0.0, 0.2, 3.3, 0.0]
    assert trim_readings.decode(pins, VDD) == (-2, pytest.approx(0.3 + 0.1 + 0.2))


# SIMULATED PARTS

def test_header_at_a_slow_corner_with_mismatch(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    corners, limit, configuration = trim_command._settings()
    lines = trim_command._header(corners["ss_3v0_105c"], 3, "reltol=1e-4").splitlines()
    models = "/kit/ihp-sg13g2/libs.tech/ngspice/models"
    assert f".lib {models}/cornerMOShv.lib mos_ss_mismatch" in lines
    assert f".lib {models}/cornerRES.lib res_wcs_mismatch" in lines
    assert f".lib {models}/cornerCAP.lib cap_wcs_mismatch" in lines
    assert lines[-3:] == [".option seed=3 reltol=1e-4", ".temp 27", ".param vdd=3.0"]


def test_header_without_mismatch(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    corners, limit, configuration = trim_command._settings()
    text = trim_command._header(corners["tt"], None, "")
    assert "mismatch" not in text
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n" in text
    assert limit == 0.6


def simulate(tmp_path, *argv, top=STANDIN):
    done = subprocess.run([sys.executable, "-m", "mintrel.trim_command", "simulate", "--top", str(top), "--out",
                           str(tmp_path / "run"), *argv], cwd=ROOT, env=dict(os.environ), capture_output=True,
                          text=True, timeout=300)
    return done.returncode, done.stdout, done.stderr


def test_standin_agrees_with_the_signoff_bench(tmp_path, capsys):
    from tests.test_trim import environment, figures
    assert trim.main(environment(tmp_path / "signoff"), top=STANDIN) == 0
    signoff = figures(capsys.readouterr().out)

    status, out, err = simulate(tmp_path)
    row = rows(out)["tt_nominal"]
    assert status == trim_command.TRIMMED, err
    assert row["code"] == signoff["trim_code"] < 0
    assert row["untrimmed_mv"] == pytest.approx(signoff["offset_untrimmed_mv"], abs=1e-4)
    assert abs(row["residual_mv"]) == pytest.approx(signoff["offset_trimmed_mv"], abs=1e-4)
    assert 2.2 < row["untrimmed_mv"] < 2.6
    assert row["verdict"] == "trimmed"


def test_standin_samples_are_parts_of_a_lot(tmp_path):
    status, out, err = simulate(tmp_path, "--seed", "1", "2")
    found = rows(out)
    assert status == trim_command.TRIMMED, err
    assert list(found) == ["tt_seed1", "tt_seed2"]
    assert found["tt_seed1"]["untrimmed_mv"] != found["tt_seed2"]["untrimmed_mv"]
    assert (tmp_path / "run" / "tt_seed2" / "header.spice").read_text().count("seed=2") == 1


def test_standin_beyond_range_is_reported(tmp_path):
    far = tmp_path / "far.spice"
    far.write_text(STANDIN.read_text().replace("XRTOPP VDDA OUTP VSSA rppd w=2u l=7.455u",
                                               "XRTOPP VDDA OUTP VSSA rppd w=2u l=7.2u"))
    status, out, err = simulate(tmp_path, top=far)
    row = rows(out)["tt_nominal"]
    assert status == trim_command.UNTRIMMABLE, err
    assert (row["code"], row["verdict"]) == (-31, "out-of-range")
    assert row["residual_mv"] > 0.6
    assert "ends the range" in out


def test_standin_fallback_is_a_bad_reading(tmp_path):
    floating = tmp_path / "floating.spice"
    floating.write_text(STANDIN.read_text().replace(".ends mintrel",
                                                    "XCFLOAT FLOAT VSSA cap_cmim w=10u l=10u\n.ends mintrel"))
    status, out, err = simulate(tmp_path, top=floating)
    assert status == trim_command.BAD_READINGS
    assert rows(out)["tt_nominal"]["verdict"] == "bad-readings"
    assert "tt_nominal: OperatingPointError" in out


def test_standin_trimmed_at_source_common_mode_zero(tmp_path):
    # The stand-in reads about 1.0 mV less at source common mode 0 than at VDDA/2.
    status, out, err = simulate(tmp_path / "middle")
    middle = rows(out)["tt_nominal"]
    status, out, err = simulate(tmp_path / "low", "--common-mode", "0")
    low = rows(out)["tt_nominal"]
    assert status == trim_command.TRIMMED, err
    assert out.splitlines()[0] == "source common mode 0.000 V"
    assert 0.85 < middle["untrimmed_mv"] - low["untrimmed_mv"] < 1.15
    assert abs(low["residual_mv"]) < 0.15
    assert low["code"] > middle["code"]
    assert "source_share=0" in (tmp_path / "low" / "run" / "tt_nominal" / "trim.sp").read_text()


# COMMON-MODE SWEEP

def sweep_run(folder, samples):
    """A run folder as the sign-off leaves it, with the stand-in's header and an empty netlist for each sample."""
    from tests.test_trim import environment
    for sample in samples:
        where = folder / "spec" / "trim" / f"tt_sample_{sample}"
        setting = environment(where)
        assert Path(setting["SIGNOFF_HEADER"]).parent == where
    return folder


def test_sweep_on_the_standin(tmp_path):
    run = sweep_run(tmp_path / "run", [1, 3])
    out = tmp_path / "records" / "offset.txt"
    status = trim_command.sweep(run, out, [1, 2, 3], jobs=2, top=STANDIN)
    lines = out.read_text().splitlines()
    assert status == trim_command.BAD_READINGS
    first = next(index for index, line in enumerate(lines) if line.split()[:2] == ["sample", "code"]) + 1
    last = next(index for index, line in enumerate(lines) if line.split()[:1] == ["sigma"])
    table = {line.split()[0]: line.split()[1:] for line in lines[first:last]}
    assert list(table) == ["1", "2", "3"]
    assert table["2"] == ["failed"] * 11
    for sample in ("1", "3"):
        offsets = [float(value) for value in table[sample][1:10]]
        steps = [after - before for before, after in zip(offsets, offsets[1:])]
        # About 2 mV from 0 to VDDA in eight equal steps, rising with the source.
        assert all(0.22 < step < 0.28 for step in steps)
        assert abs(offsets[4]) < 0.15
        assert float(table[sample][10]) == pytest.approx(20 * math.log10(VDD / (offsets[8] - offsets[0]) * 1e3), abs=0.01)
    assert lines[-1] == "3 samples, 1 failed"
    assert any(line.startswith("sample 2 failed: MissingReading: ") for line in lines)


def test_sweep_without_a_run_fails_every_sample(tmp_path):
    out = tmp_path / "offset.txt"
    assert trim_command.sweep(tmp_path / "absent", out, [1, 2]) == trim_command.BAD_READINGS
    assert out.read_text().splitlines()[-1] == "2 samples, 2 failed"
