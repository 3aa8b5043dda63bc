import math
import os
import random
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from mintrel import trim

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
PARTS = tomllib.loads((CASES / "trim_parts.toml").read_text())
READINGS = {case["name"]: case for case in tomllib.loads((CASES / "trim_readings.toml").read_text())["reading"]}
STANDIN = CASES / "trim_standin.spice"
VDD = 3.3


class Part:
    """A synthetic amplifier on a tester, its offset set by the DAC of trim_parts.toml."""

    def __init__(self, offset_mv, noise_mv=0.0, seed=0):
        self.offset_mv = offset_mv
        self.noise_mv = noise_mv
        self.random = random.Random(seed)
        self.count = 0

    def true_offset_mv(self, code):
        dac = PARTS["dac"]
        step = dac["positive_step_mv"] if code >= 0 else dac["negative_step_mv"]
        moved = step * abs(code) + dac["carry_mv"] * (abs(code) >= 16)
        return self.offset_mv + (moved if code >= 0 else -moved)

    def reading(self, code, offset_mv, common_mode=VDD / 2):
        self.count += 1
        return trim.Reading(self.count, f"op{self.count}", code, 2 * offset_mv * 1e-3, common_mode, VDD, 0.0)

    def __call__(self, code):
        return self.reading(code, self.true_offset_mv(code) + self.random.gauss(0, self.noise_mv))


# SEARCH ON SYNTHETIC PARTS

@pytest.mark.parametrize("case", PARTS["part"], ids=lambda case: case["name"])
def test_search_finds_code(case):
    part = Part(case["offset_mv"], case.get("noise_mv", 0.0), case.get("seed", 0))
    found = trim.search(part, VDD, averaging=case.get("averaging", False))
    assert found.code == case["code"]
    assert found.offset_mv == pytest.approx(case["residual_mv"], abs=case.get("tolerance_mv", 1e-9))
    assert found.in_range == case.get("in_range", True)
    assert found.untrimmed_mv == pytest.approx(case["offset_mv"], abs=case.get("tolerance_mv", 1e-9))


def test_miss_is_reported():
    found = trim.search(Part(-9.00), VDD)
    assert (found.code, found.in_range) == (31, False)
    assert abs(found.offset_mv) > 1.0


def test_residual_comes_from_fresh_reading():
    part = Part(1.30)
    fresh = Part(1.50)
    found = trim.search(part, VDD, fresh=fresh)
    assert found.code == -5
    assert found.offset_mv == pytest.approx(1.50 - 5 * 0.27)
    assert fresh.count == 1


def test_one_reading_per_code_without_averaging():
    part = Part(1.30)
    found = trim.search(part, VDD)
    assert found.readings == part.count == len(found.offsets) + 1


def test_code_moves_on_to_a_better_neighbour():
    # A part of -1.30 mV on a DAC whose code 5 reads 0.30 mV high: codes 4 to 7 read -0.30, 0.25, 0.20 and
    # 0.45 mV. The binary search stops at 4, its neighbour 5 reads less, and 6 beside that less again.
    count = []

    def measure(code):
        count.append(code)
        offset = -1.30 + 0.25 * code + 0.30 * (code == 5)
        return trim.Reading(len(count), f"op{len(count)}", code, 2 * offset * 1e-3, VDD / 2, VDD, 0.0)
    found = trim.search(measure, VDD)
    assert found.code == 6
    assert found.offset_mv == pytest.approx(0.20)
    assert {4, 5, 6, 7} <= set(found.offsets)


def test_averaging_takes_more_readings():
    part = Part(1.95, noise_mv=0.09, seed=7)
    found = trim.search(part, VDD, averaging=True)
    assert found.readings > 4 * len(found.offsets)


def test_noise_beyond_averaging_bound_raises():
    with pytest.raises(trim.NoisyReading):
        trim.search(Part(1.95, noise_mv=1.0, seed=7), VDD, averaging=True, most_readings=16)


# BAD READINGS IN THE SEARCH

def corrupt(part, at_call, make):
    def measure(code):
        reading = part(code)
        return make(reading, code) if part.count == at_call else reading
    return measure


def test_missing_reading_raises():
    with pytest.raises(trim.MissingReading):
        trim.search(corrupt(Part(1.30), 3, lambda reading, code: None), VDD)


def test_garbled_reading_raises():
    def garble(reading, code):
        return trim.Reading(reading.sequence, reading.plot, code, float("nan"), VDD / 2, VDD, 0.0)
    with pytest.raises(trim.GarbledReading):
        trim.search(corrupt(Part(1.30), 3, garble), VDD)


def test_stale_reading_raises():
    def stale(reading, code):
        return trim.Reading(reading.sequence, "op2", code, reading.difference, VDD / 2, VDD, 0.0)
    with pytest.raises(trim.StaleReading):
        trim.search(corrupt(Part(1.30), 3, stale), VDD)


def test_repeated_reading_raises():
    def repeat(reading, code):
        return trim.Reading(2, "op99", code, reading.difference, VDD / 2, VDD, 0.0)
    with pytest.raises(trim.RepeatedReading):
        trim.search(corrupt(Part(1.30), 3, repeat), VDD)


# UNTRIMMED OFFSET
# The untrimmed figure is the search's first reading, at code 0.

@pytest.mark.parametrize("offset_mv", [2.10, -2.10, 5.00, -0.40])
def test_untrimmed_offset_keeps_size_and_sign(offset_mv):
    part = Part(offset_mv)
    found = trim.search(part, VDD)
    assert found.untrimmed_mv == pytest.approx(offset_mv, abs=1e-9)
    assert found.offsets[0] == found.untrimmed_mv


def test_missing_untrimmed_reading_raises():
    with pytest.raises(trim.MissingReading):
        trim.search(corrupt(Part(1.30), 1, lambda reading, code: None), VDD)


def test_garbled_untrimmed_reading_raises():
    def garble(reading, code):
        return trim.Reading(reading.sequence, reading.plot, code, float("inf"), VDD / 2, VDD, 0.0)
    with pytest.raises(trim.GarbledReading):
        trim.search(corrupt(Part(1.30), 1, garble), VDD)


@pytest.mark.parametrize("error", [trim.MissingReading("no reading at code 0"),
                                   trim.GarbledReading("reading 1: trim_diff = '4.7x-03' is not a number")])
def test_no_untrimmed_figure_from_a_bad_reading(monkeypatch, capsys, error):
    def bench(environment, top=None):
        raise error
    monkeypatch.setattr(trim, "bench", bench)
    assert trim.main({}) == 1
    printed = capsys.readouterr()
    assert "offset_untrimmed_mv" not in printed.out
    assert type(error).__name__ in printed.err

def test_wrong_code_raises():
    def shifted(reading, code):
        return trim.Reading(reading.sequence, reading.plot, code + 1, reading.difference, VDD / 2, VDD, 0.0)
    with pytest.raises(trim.WrongCode):
        trim.search(corrupt(Part(1.30), 3, shifted), VDD)


def test_fallback_reading_raises():
    def fallback(reading, code):
        return trim.Reading(reading.sequence, reading.plot, code, reading.difference, VDD / 2, VDD, 0.0, "fallback")
    with pytest.raises(trim.OperatingPointError):
        trim.search(corrupt(Part(1.30), 3, fallback), VDD)


def test_saturated_reading_raises():
    with pytest.raises(trim.OutOfRange):
        trim.search(Part(400.0), VDD)


def test_common_mode_out_of_range_raises():
    part = Part(1.30)
    with pytest.raises(trim.OutOfRange):
        trim.search(lambda code: part.reading(code, 1.0, VDD / 2 + 0.030), VDD)


def test_bad_fresh_reading_raises():
    part = Part(1.30)
    with pytest.raises(trim.WrongCode):
        trim.search(part, VDD, fresh=lambda code: part.reading(code + 1, 0.0))


# NGSPICE TEXT

@pytest.mark.parametrize("name", READINGS)
def test_parse_reading(name):
    case = READINGS[name]
    guard = trim.Guard(VDD)
    if "earlier" in case:
        earlier = READINGS[case["earlier"]]
        guard.check(trim.parse_reading(earlier["text"], earlier["request"]), earlier["code"])

    def read():
        return guard.check(trim.parse_reading(case["text"], case["request"]), case["code"])

    if case["error"] == "none":
        reading = read()
        assert reading.offset_mv == pytest.approx(case["offset_mv"], abs=1e-9)
        assert reading.common_mode == pytest.approx(case["common_mode"], abs=1e-9)
        assert (reading.code, reading.plot, reading.status) == (case["code"], "op1", "ok")
    else:
        with pytest.raises(getattr(trim, case["error"])):
            read()


def test_fallback_is_tagged():
    case = READINGS["fallback"]
    assert trim.parse_reading(case["text"], case["request"]).status == "fallback"


# TEMPERATURE FIGURES

@pytest.mark.parametrize("cold, hot, offset_temp, drift", [
    (-0.50, 0.30, 0.50, 0.60 / 67 * 1e3),
    (0.30, -0.50, 0.50, 0.60 / 78 * 1e3),
    (0.20, 0.05, 0.20, 0.10 / 67 * 1e3),
    (0.05, 0.20, 0.20, 0.10 / 78 * 1e3),
])
def test_temperature_figures(cold, hot, offset_temp, drift):
    assert trim.temperature_figures(0.10, cold, hot) == pytest.approx((offset_temp, drift))


# NGSPICE ON THE STAND-IN

def environment(folder, top_text=None):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".option seed=1",
        ".temp 27",
        ".param vdd=3.3",
    ]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no leaf cells\n")
    return {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder / "run"),
        "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1", "SIGNOFF_CORNER": "tt",
        "SPICE_USERINIT_DIR": str(trim.write_startup(folder / "startup")),
    }


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_standin_bench(tmp_path, capsys):
    setting = environment(tmp_path)
    assert trim.main(setting, top=STANDIN) == 0
    printed = figures(capsys.readouterr().out)
    assert list(printed) == ["trim_code", "offset_untrimmed_mv", "offset_trimmed_mv", "offset_temp_mv", "drift_uv_per_c",
                             "offset_rails_mv", "cmrr_db"]

    session = trim.Session(Path(setting["SIGNOFF_DIR"]) / "trim.sp", tmp_path / "sweep.log",
                           setting["SPICE_USERINIT_DIR"], VDD, source_share=0.5)
    try:
        offsets = {code: session.read(code).offset_mv for code in range(-trim.CODE_LIMIT, trim.CODE_LIMIT + 1)}
        best = min(offsets, key=lambda code: abs(offsets[code]))
        low = session.read(best, source_share=0.0).offset_mv
        high = session.read(best, source_share=1.0).offset_mv
    finally:
        session.close()

    # The stand-in's resistor from INP to OUTP raises the offset by about 2 mV from 0 to VDDA.
    assert 1.8 < high - low < 2.2
    assert low < offsets[best] < high
    assert printed["offset_rails_mv"] == pytest.approx(max(abs(low), abs(high)), abs=1e-5)
    assert printed["cmrr_db"] == pytest.approx(20 * math.log10(VDD / (high - low) * 1e3), abs=1e-3)
    assert 63.5 < printed["cmrr_db"] < 65.0
    steps = [offsets[code + 1] - offsets[code] for code in range(-trim.CODE_LIMIT, trim.CODE_LIMIT)]
    assert all(0.2 < step < 0.3 for step in steps)
    assert 2.2 < offsets[0] < 2.6
    assert printed["trim_code"] == best < 0
    assert printed["offset_untrimmed_mv"] == pytest.approx(offsets[0], abs=1e-5)
    assert printed["offset_trimmed_mv"] == pytest.approx(abs(offsets[best]), abs=1e-5)
    assert printed["offset_temp_mv"] < 0.3
    assert 0 < printed["drift_uv_per_c"] < 5


def test_standin_fallback_fails(tmp_path, capsys):
    floating = tmp_path / "floating.spice"
    floating.write_text(STANDIN.read_text().replace(".ends mintrel", "XCFLOAT FLOAT VSSA cap_cmim w=10u l=10u\n.ends mintrel"))
    setting = environment(tmp_path)
    del setting["SPICE_USERINIT_DIR"]
    assert trim.main(setting, top=floating) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "OperatingPointError" in printed.err


def test_standin_without_switch_net_fails(tmp_path, capsys):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(STANDIN.read_text().replace("NSWITCH", "NDRAIN"))
    setting = environment(tmp_path)
    assert trim.main(setting, top=renamed) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "OperatingPointError" in printed.err


def test_standin_without_steered_switch_fails(tmp_path, capsys):
    # The n switch's inverter tied on, so the n switch stays off at source common mode 0.
    stuck = tmp_path / "stuck.spice"
    stuck.write_text(STANDIN.read_text().replace("XMINVN VREFN INP VSSA", "XMINVN VREFN VDDA VSSA"))
    assert trim.main(environment(tmp_path), top=stuck) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "OutOfRange" in printed.err and "the n switch must carry its tail" in printed.err


def test_command_fails_without_netlist(tmp_path):
    setting = environment(tmp_path)
    setting["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    done = subprocess.run([sys.executable, "-m", "mintrel.trim"], cwd=ROOT, env=dict(os.environ, **setting),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""


def test_command_takes_no_arguments():
    done = subprocess.run([sys.executable, "-m", "mintrel.trim", "readings", "lot.csv"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "python3 -m mintrel.trim_command" in done.stderr


# SOURCE COMMON MODE

@pytest.mark.parametrize("low, high, rails", [(-1.20, 0.50, 1.20), (0.50, -1.20, 1.20), (0.30, -0.90, 0.90),
                                              (-0.90, 0.30, 0.90)])
def test_common_mode_figures(low, high, rails):
    offset_rails, cmrr = trim.common_mode_figures(low, high, VDD)
    assert offset_rails == pytest.approx(rails)
    assert cmrr == pytest.approx(20 * math.log10(VDD / (abs(high - low) * 1e-3)))


def test_common_mode_figures_without_error_stay_finite():
    assert trim.common_mode_figures(0.25, 0.25, VDD) == (0.25, pytest.approx(20 * math.log10(VDD / 1e-9)))


def test_default_deck_keeps_its_source_at_half_supply(tmp_path):
    text = trim.write_deck(tmp_path / "trim.sp", "header", "cells", "top", trim.MACRO_OPTIONS).read_text()
    assert "\nvmid mid 0 {vdd/2}\n" in text
    assert "source_share" not in text


def test_deck_with_a_source_share(tmp_path):
    text = trim.write_deck(tmp_path / "trim.sp", "header", "cells", "top", trim.MACRO_OPTIONS,
                           source_share=0.125).read_text()
    lines = text.splitlines()
    assert ".param source_share=0.125" in lines
    assert "vmid mid 0 dc {source_share*vdd} pwl(0 {source_share*vdd*(1-levels)} 10u {source_share*vdd})" in lines
    # The summing-node nodeset that follows the source comes after the guesses' own.
    sums = [index for index, line in enumerate(lines) if line.startswith(".nodeset v(xdut.sump)")]
    assert len(sums) == 2 and "source_share" in lines[sums[1]]
    bare = trim.write_deck(tmp_path / "bare.sp", "header", "cells", "top", source_share=0.0).read_text()
    assert "nodeset" not in bare


def rail_reading(code, switches, tails=(110e-6, 112e-6)):
    return trim.Reading(1, "op1", code, 1e-3, VDD / 2, VDD, 0.0, switch_n=switches[0], switch_p=switches[1],
                        tail_n=tails[0], tail_p=tails[1])


@pytest.mark.parametrize("steered, switches", [("n", (111e-6, 0.0)), ("p", (0.2e-6, 113e-6)), (None, (0.2e-6, 0.0))])
def test_steered_switch_passes(steered, switches):
    assert trim.Guard(VDD).check(rail_reading(0, switches), 0, steered).offset_mv == pytest.approx(0.5)


@pytest.mark.parametrize("steered, switches", [
    ("n", (0.2e-6, 0.0)),  # neither switch on at source common mode 0
    ("n", (0.2e-6, 113e-6)),  # the wrong switch
    ("p", (111e-6, 0.0)),
    ("p", (0.2e-6, 50e-6)),  # the p switch carries less than half its tail
])
def test_wrong_switch_at_a_rail_raises(steered, switches):
    with pytest.raises(trim.OutOfRange):
        trim.Guard(VDD).check(rail_reading(0, switches), 0, steered)


class _SyntheticSession(trim.Session):
    """A session whose ngspice is a synthetic part of 1.30 mV at VDDA/2, with rails that add to it."""

    rails, garbled = {}, None

    def __init__(self, deck, log, startup, vdd, levels=False, source_share=None):
        self.guard, self.sequence, self.levels, self.levels_temperature = trim.Guard(vdd), 0, levels, None
        self.source_share, self.code, self.temperature = source_share, 0, 27
        self.part = Part(1.30)

    def _exchange(self, commands, marker):
        for command in commands:
            name, _, value = command.partition("=")
            if name == "alterparam trim_code":
                self.code = int(value)
            elif name == "option temp":
                self.temperature = float(value)
        if not marker.startswith("trim_end "):
            return ""
        offset = self.part.true_offset_mv(self.code) + self.rails.get(self.source_share, 0.0)
        difference = "4.7x-03" if self.source_share == self.garbled else f"{2 * offset * 1e-3:.10e}"
        switches = {0.0: (111e-6, 0.0), 1.0: (0.2e-6, 112e-6)}.get(self.source_share, (0.2e-6, 0.0))
        return "\n".join([
            f"Doing analysis at TEMP = {self.temperature:f} and TNOM = 27.000000",
            f"trim_reading {self.sequence} op{self.sequence}",
            f"trim_seen = {self.code}", f"trim_diff = {difference}", f"trim_cm = {VDD / 2}", f"trim_supply = {VDD}",
            f"trim_level = {0.001}", f"trim_nswitch = {switches[0]}", f"trim_pswitch = {switches[1]}",
            "trim_ntail = 110e-6", "trim_ptail = 112e-6", ""])

    def close(self, check=True):
        pass


def synthetic(monkeypatch, rails, garbled=None):
    monkeypatch.setattr(_SyntheticSession, "rails", rails)
    monkeypatch.setattr(_SyntheticSession, "garbled", garbled)
    monkeypatch.setattr(trim, "Session", _SyntheticSession)


@pytest.mark.parametrize("rails", [{0.0: -1.40, 1.0: 0.60}, {0.0: 0.60, 1.0: -1.40}])
def test_bench_rail_figures(tmp_path, monkeypatch, capsys, rails):
    synthetic(monkeypatch, rails)
    assert trim.main(environment(tmp_path), top=STANDIN) == 0
    printed = figures(capsys.readouterr().out)
    residual = 1.30 - 5 * 0.27
    assert printed["trim_code"] == -5
    assert printed["offset_trimmed_mv"] == pytest.approx(abs(residual), abs=1e-6)
    assert printed["offset_rails_mv"] == pytest.approx(abs(residual - 1.40), abs=1e-6)
    assert printed["cmrr_db"] == pytest.approx(20 * math.log10(VDD / 2.0e-3), abs=1e-4)


@pytest.mark.parametrize("share", [0.0, 1.0])
def test_bench_with_a_garbled_rail_reading_fails(tmp_path, monkeypatch, capsys, share):
    synthetic(monkeypatch, {0.0: -1.40, 1.0: 0.60}, garbled=share)
    assert trim.main(environment(tmp_path), top=STANDIN) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "GarbledReading" in printed.err


# SWITCH STATE
# A switch may carry its whole tail, never more than 1.1 times it, and never both switches at once.

@pytest.mark.parametrize("switches, tails", [
    ((130e-6, 0.0), (110e-6, 119e-6)),
    ((0.0, 131e-6), (110e-6, 119e-6)),
    ((6e-6, 6e-6), (110e-6, 119e-6)),
    ((-6e-6, 6e-6), (110e-6, 119e-6)),
    ((60e-6, 0.0), (50e-6, 119e-6)),
])
def test_wrong_switch_state_raises(switches, tails):
    part = Part(1.30)

    def latched(code):
        reading = part(code)
        return trim.Reading(reading.sequence, reading.plot, code, reading.difference, VDD / 2, VDD, 0.0,
                            switch_n=switches[0], switch_p=switches[1], tail_n=tails[0], tail_p=tails[1])
    with pytest.raises(trim.OutOfRange):
        trim.search(latched, VDD)


@pytest.mark.parametrize("switches, tails", [
    ((110e-6, 4e-6), (110e-6, 119e-6)),
    ((4e-6, 123e-6), (110e-6, 119e-6)),
    ((0.6e-6, 0.6e-6), (110e-6, 119e-6)),
])
def test_intended_switch_state_passes(switches, tails):
    part = Part(1.30)

    def steered(code):
        reading = part(code)
        return trim.Reading(reading.sequence, reading.plot, code, reading.difference, VDD / 2, VDD, 0.0,
                            switch_n=switches[0], switch_p=switches[1], tail_n=tails[0], tail_p=tails[1])
    assert trim.search(steered, VDD).code == -5


def test_garbled_switch_current_raises():
    text = READINGS["good"]["text"].replace("trim_nswitch = 0.0000000000e+00", "trim_nswitch = 0.00000x0000e+00")
    with pytest.raises(trim.GarbledReading):
        trim.parse_reading(text, 1)


@pytest.mark.parametrize("line", ["trim_pswitch = 0.0000000000e+00\n", "trim_ntail = 0.0000000000e+00\n"])
def test_missing_switch_or_tail_current_raises(line):
    text = READINGS["good"]["text"].replace(line, "")
    with pytest.raises(trim.MissingReading):
        trim.parse_reading(text, 1)


class _LevelsSession(trim.Session):
    def __init__(self, text):
        self.text, self.sent = text, []
        self.levels, self.levels_temperature = True, None

    def _exchange(self, commands, marker):
        self.sent.append(commands)
        return self.text if marker.startswith("trim_levels ") else ""


def _levels_text(skip=None, value="1.25"):
    return "\n".join(f"level_{node} = {value}" for node in trim.LEVEL_NODES if node != skip)


def test_levels_are_set_from_the_transient():
    session = _LevelsSession(_levels_text())
    session.set_levels(27)
    assert session.levels_temperature == 27
    assert "alterparam level_firstp=1.25" in session.sent[1]
    assert session.sent[0][-1] == "destroy $curplot"
    assert session.sent[1][-1] == "alterparam levels=0"


@pytest.mark.parametrize("text", [_levels_text(skip="vcp"), _levels_text(value="1e99"), _levels_text(value="1.2.5")],
                         ids=["missing", "never measured", "garbled"])
def test_bad_level_raises(text):
    with pytest.raises(trim.SimulationError):
        _LevelsSession(text).set_levels(27)


def test_session_that_ends_early_closes_at_once(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text('#!/bin/sh\nread line\nread line\necho trim_ready\nread line\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    deck = tmp_path / "trim.sp"
    deck.write_text("* stand-in\n.end\n")
    session = trim.Session(deck, tmp_path / "session.log", tmp_path, 3.3)
    with pytest.raises(trim.SimulationError):
        session.read(0)
    started = time.monotonic()
    session.close(check=False)
    assert time.monotonic() - started < 10
