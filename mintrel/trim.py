import math
import os
import queue
import re
import statistics
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

from mintrel.fallback import FALLBACK, NUMBER
from mintrel.kit import KitError, write_startup

ROOT = Path(__file__).resolve().parents[1]

CODE_LIMIT = 31
SEARCH_TEMPERATURE = 27.0
COLD = -40.0
HOT = 105.0

COMMON_MODE_LIMIT = 0.025  # V from vdd/2
SWITCH_SHARE = 1.1  # of its own tail, the most that either current switch may carry
SWITCH_BOTH = 5e-6  # A, both switches above this is the latched state
STEERED_SHARE = 0.5  # of its own tail, the least that the switch at a rail must carry
SATURATION = 0.25  # V of |OUTP-OUTN|, far beyond any trimmable offset
RAIL_SWITCHES = {0.0: "n", 1.0: "p"}  # source share: the switch that carries its tail there
SUPPLY_TOLERANCE = 0.001  # V
LEVEL_SHARE = 0.1  # of vdd, summed over the six trim pins
AGREEMENT_MV = 0.010  # fresh run against the search at the chosen code

TARGET_ERROR_MV = 0.030
FEWEST_AVERAGED = 4
MOST_AVERAGED = 64

READING_TIMEOUT = 600.0  # s for one operating point
NEEDED = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


# ERRORS

class TrimError(RuntimeError):
    pass


class SimulationError(TrimError):
    pass


class MissingReading(TrimError):
    pass


class GarbledReading(TrimError):
    pass


class StaleReading(TrimError):
    pass


class RepeatedReading(TrimError):
    pass


class WrongCode(TrimError):
    pass


class OperatingPointError(TrimError):
    pass


class OutOfRange(TrimError):
    pass


class NoisyReading(TrimError):
    pass


# READINGS

@dataclass(frozen=True)
class Reading:
    sequence: int
    plot: str
    code: int  # as decoded from the trim pin voltages
    difference: float  # OUTP-OUTN, V
    common_mode: float  # V
    supply: float  # V
    level: float  # summed distance of the trim pins from their rails, V
    status: str = "ok"  # ok, fallback or failed
    temperature: float | None = None
    switch_n: float = 0.0  # A, drain current of each current switch
    switch_p: float = 0.0
    tail_n: float = 0.0  # A, drain current of each input pair's tail
    tail_p: float = 0.0

    @property
    def offset_mv(self):
        return self.difference / 2 * 1e3


class Guard:
    """Raises on any reading that can't be trusted, in the order that names the root cause."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.sequences = set()
        self.plots = set()

    def check(self, reading, code, steered=None):
        """steered names the switch ("n" or "p") that must carry its tail, at a rail."""
        if reading is None:
            raise MissingReading(f"no reading at code {code}")
        if reading.status != "ok":
            raise OperatingPointError(f"reading {reading.sequence} at code {code}: operating point {reading.status}")
        numbers = (reading.difference, reading.common_mode, reading.supply, reading.level, reading.switch_n,
                   reading.switch_p, reading.tail_n, reading.tail_p)
        if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
            raise GarbledReading(f"reading {reading.sequence} at code {code} holds {numbers}")
        if reading.sequence in self.sequences:
            raise RepeatedReading(f"reading {reading.sequence} was delivered twice")
        if reading.plot in self.plots:
            raise StaleReading(f"reading {reading.sequence} at code {code} comes from {reading.plot}, "
                               "which an earlier reading made")
        self.sequences.add(reading.sequence)
        self.plots.add(reading.plot)
        if reading.code != code:
            raise WrongCode(f"reading {reading.sequence}: the circuit saw code {reading.code}, not {code}")
        if abs(reading.supply - self.vdd) > SUPPLY_TOLERANCE:
            raise OutOfRange(f"reading {reading.sequence}: VDDA is {reading.supply:.4f} V, not {self.vdd} V")
        if reading.level > LEVEL_SHARE * self.vdd:
            raise OutOfRange(f"reading {reading.sequence}: trim pins sit {reading.level:.3f} V off their rails")
        if abs(reading.common_mode - self.vdd / 2) > COMMON_MODE_LIMIT:
            raise OutOfRange(f"reading {reading.sequence} at code {code}: output common mode "
                             f"{reading.common_mode:.4f} V, more than {COMMON_MODE_LIMIT * 1e3:.0f} mV from vdd/2")
        switches = (abs(reading.switch_n), abs(reading.switch_p))
        tails = (abs(reading.tail_n), abs(reading.tail_p))
        if any(switch > SWITCH_SHARE * tail for switch, tail in zip(switches, tails)) or min(switches) > SWITCH_BOTH:
            raise OutOfRange(f"reading {reading.sequence} at code {code}: the switches carry {switches[0] * 1e6:.1f} "
                             f"and {switches[1] * 1e6:.1f} uA from tails of {tails[0] * 1e6:.1f} and "
                             f"{tails[1] * 1e6:.1f} uA, not the intended state")
        if steered:
            on = "np".index(steered)
            if switches[on] < STEERED_SHARE * tails[on] or switches[1 - on] > SWITCH_BOTH:
                raise OutOfRange(f"reading {reading.sequence} at code {code}: the switches carry "
                                 f"{switches[0] * 1e6:.1f} and {switches[1] * 1e6:.1f} uA, but the {steered} switch "
                                 f"must carry its tail of {tails[on] * 1e6:.1f} uA at this source common mode")
        if abs(reading.difference) > SATURATION:
            raise OutOfRange(f"reading {reading.sequence} at code {code}: OUTP-OUTN = {reading.difference:.4f} V, "
                             "the amplifier is saturated")
        return reading


# SEARCH

@dataclass
class Trim:
    code: int
    offset_mv: float  # residual, from a fresh reading
    untrimmed_mv: float
    in_range: bool  # False when code +-31 still leaves the offset on its starting side
    offsets: dict = field(default_factory=dict)  # code: mean offset in mV seen by the search
    readings: int = 0


def _crossed(offset, start):
    return offset == 0 or (offset > 0) != (start > 0)


def _standard_error(values):
    return statistics.stdev(values) / math.sqrt(len(values))


def search(measure, vdd, fresh=None, averaging=False, target_error_mv=TARGET_ERROR_MV, most_readings=MOST_AVERAGED):
    """The code of least |offset|, from measure(code) -> Reading, and its residual from fresh(code)."""
    taken = 0
    offsets = {}
    searching, confirming = Guard(vdd), Guard(vdd)

    def take(source, guard, code):
        nonlocal taken
        values = []
        for _ in range(most_readings if averaging else 1):
            values.append(guard.check(source(code), code).offset_mv)
            taken += 1
            if not averaging or len(values) >= FEWEST_AVERAGED and _standard_error(values) < target_error_mv:
                break
        else:
            raise NoisyReading(f"code {code}: standard error still {_standard_error(values) * 1e3:.0f} uV "
                               f"after {most_readings} readings")
        return statistics.fmean(values)

    def offset(code):
        if code not in offsets:
            offsets[code] = take(measure, searching, code)
        return offsets[code]

    # SIGN
    start = offset(0)
    side = -1 if start > 0 else 1

    # MAGNITUDE
    magnitude = 0
    for bit in (16, 8, 4, 2, 1):
        if not _crossed(offset(side * (magnitude + bit)), start):
            magnitude += bit

    # NEIGHBOURS
    # Step to a neighbour that reads nearer zero until neither does. A DAC that is not monotonic
    # (at the 15/16 carry) then can't leave a better code beside the result.
    code = side * magnitude
    for _ in range(2 * CODE_LIMIT + 1):
        candidates = [code, *(near for near in (code - 1, code + 1) if abs(near) <= CODE_LIMIT)]
        best = min(candidates, key=lambda candidate: (abs(offset(candidate)), abs(candidate)))
        if best == code:
            break
        code = best

    in_range = any(_crossed(value, start) for value in offsets.values())
    residual = take(fresh, confirming, code) if fresh else take(measure, searching, code)
    return Trim(code, residual, start, in_range, dict(offsets), taken)


def common_mode_figures(low_mv, high_mv, vdd):
    """offset_rails_mv and cmrr_db from signed offsets at source common mode 0 and VDDA."""
    # A difference below 1 nV reads as 1 nV, so that a circuit without common-mode error still
    # prints a finite CMRR.
    difference = max(abs(high_mv - low_mv) * 1e-3, 1e-9)
    return max(abs(low_mv), abs(high_mv)), 20 * math.log10(vdd / difference)


def temperature_figures(residual_mv, cold_mv, hot_mv):
    """offset_temp_mv and drift_uv_per_c from signed offsets at 27, -40 and 105 C."""
    drift = max(abs(cold_mv - residual_mv) / (SEARCH_TEMPERATURE - COLD),
                abs(hot_mv - residual_mv) / (HOT - SEARCH_TEMPERATURE))
    return max(abs(cold_mv), abs(hot_mv)), drift * 1e3


# NGSPICE OUTPUT

_VALUE = re.compile(r"^(trim_\w+) = (\S+)\s*$")
_TAG = re.compile(r"^trim_reading (\S+) (\S+)\s*$")
_TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)")
_FAILED = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|DC solution failed|"
                     r"[Tt]imestep too small|no such command|is not a valid|Undefined parameter|Unable to open|"
                     r"Could not find|[Tt]oo (few|many) parameters|[Uu]nknown subckt")
_FIELDS = ("trim_seen", "trim_diff", "trim_cm", "trim_supply", "trim_level", "trim_nswitch", "trim_pswitch",
           "trim_ntail", "trim_ptail")


def problems(text):
    return [line.strip() for line in text.splitlines() if _FAILED.search(line)]


def _number(name, text, sequence):
    try:
        value = float(text)
    except ValueError:
        raise GarbledReading(f"reading {sequence}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GarbledReading(f"reading {sequence}: {name} = {text}")
    return value


def parse_reading(text, sequence, temperature=SEARCH_TEMPERATURE):
    """The reading that ngspice printed for request number sequence."""
    lines = text.splitlines()
    tags = [match for match in map(_TAG.match, lines) if match]
    if not tags:
        raise MissingReading(f"reading {sequence}: no reading was printed")
    if len(tags) > 1:
        raise RepeatedReading(f"reading {sequence}: {len(tags)} readings were printed for one point")
    if tags[0][1] != str(sequence):
        raise StaleReading(f"reading {sequence}: the printed reading is tagged {tags[0][1]}")

    status = "failed" if problems(text) else "fallback" if any(map(FALLBACK.search, lines)) else "ok"
    values = {}
    for match in filter(None, map(_VALUE.match, lines)):
        if match[1] in values:
            raise RepeatedReading(f"reading {sequence}: {match[1]} was printed twice")
        values[match[1]] = match[2]
    missing = [name for name in _FIELDS if name not in values]
    if missing and status != "ok":
        raise OperatingPointError(f"reading {sequence}: operating point {status}: {'; '.join(problems(text)[:2])}")
    if missing:
        raise MissingReading(f"reading {sequence}: {', '.join(missing)} not printed")
    numbers = {name: _number(name, values[name], sequence) for name in _FIELDS}
    if numbers["trim_seen"] != round(numbers["trim_seen"]) or abs(numbers["trim_seen"]) > CODE_LIMIT:
        raise GarbledReading(f"reading {sequence}: decoded code {values['trim_seen']}")

    temperatures = [match for match in map(_TEMPERATURE.match, lines) if match]
    if len(temperatures) != 1:
        raise MissingReading(f"reading {sequence}: {len(temperatures)} analyses reported for one point")
    analysed = _number("TEMP", temperatures[0][1], sequence)
    if analysed != temperature:
        raise OutOfRange(f"reading {sequence} was analysed at {analysed:g} C, not {temperature:g} C")
    return Reading(sequence, tags[0][2], int(round(numbers["trim_seen"])), numbers["trim_diff"], numbers["trim_cm"],
                   numbers["trim_supply"], numbers["trim_level"], status, analysed, numbers["trim_nswitch"],
                   numbers["trim_pswitch"], numbers["trim_ntail"], numbers["trim_ptail"])


# BENCH DECK

def _bit(index):
    return f"{{vdd*(floor(abs(trim_code)/{2 ** index})-2*floor(abs(trim_code)/{2 ** (index + 1)}))}}"


# Newton from zero loses its way in the two CMFB loops and ends in the transient operating point,
# which the search rejects. Fixed tt levels were not enough at 3.6 V and at the cold corners, so each
# session powers the macro up in a short transient at its temperature and takes the nodesets from it.
# ngspice takes nodesets as initial values under uic, so they read zero while levels is 1. Otherwise
# each transient after the first would start from the last temperature's levels at zero supply.
LEVEL_NODES = ["tailn", "tailp", "vrefn", "vrefp", "vtop", "vcp", "vcn", "foldtopp", "foldbotp", "cmctl", "vpl",
               "firstp", "ncs", "pcs", "tracktop", "trackbot"]
LEVELS_AT = "35u"
MACRO_OPTIONS = [
    ".options method=gear reltol=1e-4 itl1=1000",
    ".param level_tailn=0.8 level_tailp={vdd-0.87} level_vrefn=0.96 level_vrefp={vdd-0.89}",
    ".param level_vtop={vdd-1.64} level_vcp={vdd-1.99} level_vcn=2.22 level_foldtopp={vdd-0.94} level_foldbotp=1.23",
    ".param level_cmctl=1.66 level_vpl={vdd-1.3} level_firstp=1.58 level_ncs=0.3 level_pcs={vdd-0.3}",
    ".param level_tracktop={vdd-0.9} level_trackbot=0.9",
    ".nodeset v(xdut.tailn)={(1-levels)*level_tailn} v(xdut.tailp)={(1-levels)*level_tailp} v(xdut.vrefn)={(1-levels)*level_vrefn} v(xdut.vrefp)={(1-levels)*level_vrefp}",
    ".nodeset v(xdut.vtop)={(1-levels)*level_vtop} v(xdut.vcp)={(1-levels)*level_vcp} v(xdut.vcn)={(1-levels)*level_vcn}",
    ".nodeset v(xdut.foldtopp)={(1-levels)*level_foldtopp} v(xdut.foldtopn)={(1-levels)*level_foldtopp} v(xdut.foldbotp)={(1-levels)*level_foldbotp} v(xdut.foldbotn)={(1-levels)*level_foldbotp}",
    ".nodeset v(xdut.ncs)={(1-levels)*level_ncs} v(xdut.pcs)={(1-levels)*level_pcs} v(xdut.tracktop)={(1-levels)*level_tracktop} v(xdut.trackbot)={(1-levels)*level_trackbot}",
    ".nodeset v(xdut.cmctl)={(1-levels)*level_cmctl} v(xdut.vpl)={(1-levels)*level_vpl}",
    ".nodeset v(xdut.sump)={(1-levels)*(vdd/2)} v(xdut.sumn)={(1-levels)*(vdd/2)}",
    ".nodeset v(xdut.firstp)={(1-levels)*level_firstp} v(xdut.firstn)={(1-levels)*level_firstp} v(outp)={(1-levels)*(vdd/2)} v(outn)={(1-levels)*(vdd/2)}",
]
_LEVEL = re.compile(r"^(level_\w+)\s*=\s*(\S+)\s*$")


# Switch and tail currents come from replicas at the sizes of the devices in current_switch and
# input_pairs, because the extracted blocks keep no device names. The n switch is read through a copy
# of its PMOS diode (XMPD1 to XMPD5), as in the rails bench. A copy of XMSN misses the switch's own
# mismatch by about 4 % rms, and at a rail the switch carries its whole tail, near the guard's limit.
SENSE = ROOT / "benches" / "sense.spice"
REPLICAS = [
    "xsense_switch_mpd xdut.xswitch.nswitch xdut.xswitch.nswitch vdda vdda sense_pmos w=150u l=1u ng=5",
    "xsense_switch_msp xdut.xswitch.pswitch xdut.vrefp xdut.pcs xdut.pcs sense_pmos w=396u l=0.5u ng=11",
    "xsense_pairs_mtn xdut.ncs xdut.tailn 0 0 sense_nmos w=110u l=2u ng=11",
    "xsense_pairs_mtp xdut.pcs xdut.tailp vdda vdda sense_pmos w=330u l=2u ng=11",
]
SENSE_CURRENTS = {"n switch": "@n.xsense_switch_mpd.xm.nsg13_hv_pmos[ids]",
                  "p switch": "@n.xsense_switch_msp.xm.nsg13_hv_pmos[ids]",
                  "n tail": "@n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids]",
                  "p tail": "@n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids]"}


def source_lines(source_share, guesses):
    """The shorted inputs at VDDA/2, or at source_share x VDDA as a parameter that a session can alter."""
    if source_share is None:
        return ["vmid mid 0 {vdd/2}"]
    lines = [f".param source_share={source_share:g}",
             "vmid mid 0 dc {source_share*vdd} pwl(0 {source_share*vdd*(1-levels)} 10u {source_share*vdd})"]
    # The summing nodes sit at (2 x source + output) / 3 through Rin and Rf, so their nodesets follow the
    # source. This later nodeset takes the place of the one at VDDA/2 in the guesses.
    if guesses:
        lines.append(".nodeset v(xdut.sump)={(1-levels)*(2*source_share+0.5)*vdd/3} "
                     "v(xdut.sumn)={(1-levels)*(2*source_share+0.5)*vdd/3}")
    return lines


def write_deck(path, header, netlist, top, guesses=(), source_share=None):
    lines = [
        "* mintrel production trim bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        f'.include "{SENSE}"',
        ".param trim_code=0 levels=0",
        "",
        "xdut inp inn outp outn iref trim5 trim4 trim3 trim2 trim1 trim0 vdda 0 mintrel",
        *guesses,
        "",
        "* SENSE REPLICAS",
        *REPLICAS,
        "",
        "* SUPPLY AND SHORTED INPUTS",
        "* The ramps run only while levels is 1, in the levels transient.",
        "vsupply vdda 0 dc {vdd} pwl(0 {vdd*(1-levels)} 10u {vdd})",
        *source_lines(source_share, guesses),
        "rsourcep mid inp 50",
        "rsourcen mid inn 50",
        "",
        "* REFERENCE CURRENT",
        "iref vdda iref dc 10u pwl(0 {10u*(1-levels)} 11u {10u*(1-levels)} 12u 10u)",
        "rref vdda iref 10meg",
        "cref vdda iref 1p",
        "",
        "* SAMPLING CAPACITORS",
        "xloadp outp 0 cap_cmim w=36.5u l=36.5u",
        "xloadn outn 0 cap_cmim w=36.5u l=36.5u",
        "",
        "* TRIM PINS",
        "vtrim5 drive5 0 {trim_code < 0 ? vdd : 0}",
        "rtrim5 drive5 trim5 1k",
    ]
    for index in range(4, -1, -1):
        lines += [f"vtrim{index} drive{index} 0 {_bit(index)}", f"rtrim{index} drive{index} trim{index} 1k"]
    lines += ["", ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


# The code is decoded from the pin voltages, so a parameter that never reached the circuit shows.
_MEASURE = [
    "let trim_half = v(vdda)/2",
    "let trim_sign = v(trim5) gt trim_half",
    "let trim_magnitude = 16*(v(trim4) gt trim_half) + 8*(v(trim3) gt trim_half) + 4*(v(trim2) gt trim_half)"
    " + 2*(v(trim1) gt trim_half) + (v(trim0) gt trim_half)",
    "let trim_seen = trim_magnitude*(1 - 2*trim_sign)",
    "let trim_diff = v(outp) - v(outn)",
    "let trim_cm = (v(outp) + v(outn))/2",
    "let trim_supply = v(vdda)",
    "let trim_level = " + " + ".join(f"abs(v(trim{index}) - v(vdda)*(v(trim{index}) gt trim_half))"
                                      for index in range(6)),
    f"let trim_nswitch = {SENSE_CURRENTS['n switch']}",
    f"let trim_pswitch = {SENSE_CURRENTS['p switch']}",
    f"let trim_ntail = {SENSE_CURRENTS['n tail']}",
    f"let trim_ptail = {SENSE_CURRENTS['p tail']}",
    "print " + " ".join(_FIELDS),
]


# NGSPICE SESSION

class Session:
    """One ngspice process in pipe mode, so that every reading keeps the sample's mismatch draw."""

    def __init__(self, deck, log, startup, vdd, levels=False, source_share=None):
        self.guard = Guard(vdd)
        self.sequence = 0
        self.levels = levels
        self.levels_temperature = None
        self.source_share = source_share  # as written in the deck, None for the fixed VDDA/2
        self.closed = False
        self.log = open(log, "w", buffering=1)
        self.lines = queue.Queue()
        deck = Path(deck).resolve()
        # stdbuf keeps ngspice's output line by line, or the end marker waits in its buffer.
        try:
            self.process = subprocess.Popen(
                ["stdbuf", "-oL", "-eL", "ngspice", "-p", str(deck)], cwd=Path(deck).parent,
                env=dict(os.environ, SPICE_USERINIT_DIR=str(startup)), text=True, bufsize=1,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            self.log.close()
            raise SimulationError(f"ngspice could not start: {error}") from None
        threading.Thread(target=self._pump, daemon=True).start()
        found = problems(self._exchange(["set numdgt=10"], "trim_ready"))
        if found:
            self.close(check=False)
            raise SimulationError(f"ngspice could not load {deck}: {'; '.join(found[:3])}")

    def _pump(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def _exchange(self, commands, marker):
        try:
            self.process.stdin.write("\n".join([*commands, f'echo "{marker}"']) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError("ngspice ended early") from None
        text = []
        while True:
            try:
                line = self.lines.get(timeout=READING_TIMEOUT)
            except queue.Empty:
                raise SimulationError(f"ngspice gave no {marker} within {READING_TIMEOUT:.0f} s") from None
            if line is None:
                # The end mark goes back on the queue, so that close finds it.
                self.lines.put(None)
                raise SimulationError(f"ngspice ended before {marker}")
            self.log.write(line)
            if line.strip() == marker:
                return "".join(text)
            text.append(line)

    def set_levels(self, temperature):
        commands = ["alterparam levels=1", "reset", f"option temp={temperature:g}", "tran 200n 36u uic"]
        for node in LEVEL_NODES:
            commands += [f"let level_{node} = 1e99", f"meas tran level_{node} find v(xdut.{node}) at={LEVELS_AT}"]
        commands += ["print " + " ".join(f"level_{node}" for node in LEVEL_NODES), "destroy $curplot"]
        text = self._exchange(commands, f"trim_levels {temperature:g}")
        found = dict(match.groups() for match in map(_LEVEL.match, text.splitlines()) if match)
        settings = []
        for node in LEVEL_NODES:
            value = found.get(f"level_{node}")
            if value is None or not NUMBER.match(value) or abs(float(value)) > 10:
                raise SimulationError(f"the levels transient at {temperature:g} C gave no level of {node}")
            settings.append(f"alterparam level_{node}={value}")
        self._exchange([*settings, "alterparam levels=0"], f"trim_levels_set {temperature:g}")
        self.levels_temperature = temperature

    def set_source(self, share):
        """Moves the shorted inputs to share x VDDA; the levels transient then runs again."""
        text = self._exchange([f"alterparam source_share={share:g}"], f"trim_source {share:g}")
        found = problems(text)
        if found:
            raise SimulationError(f"the source common mode could not be set: {'; '.join(found[:2])}")
        self.source_share = share
        self.levels_temperature = None

    def read(self, code, temperature=SEARCH_TEMPERATURE, source_share=None):
        if source_share is not None and source_share != self.source_share:
            self.set_source(source_share)
        if self.levels and temperature != self.levels_temperature:
            self.set_levels(temperature)
        self.sequence += 1
        text = self._exchange([f"alterparam trim_code={code}", "reset", f"option temp={temperature:g}", "op",
                               f'echo "trim_reading {self.sequence} $curplot"', *_MEASURE],
                              f"trim_end {self.sequence}")
        return self.guard.check(parse_reading(text, self.sequence, temperature), code,
                                RAIL_SWITCHES.get(self.source_share))

    def close(self, check=True):
        if self.closed:
            return
        self.closed = True
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            code = self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            code = self.process.wait()
        while (line := self.lines.get(timeout=60)) is not None:
            self.log.write(line)
        self.log.close()
        if check and code != 0:
            raise SimulationError(f"ngspice exited with {code}")


class Bench:
    """The search session and the fresh one, never both at once."""

    def __init__(self, deck, folder, startup, vdd, levels=False, source_share=None):
        self.deck, self.folder, self.startup, self.vdd, self.levels = deck, Path(folder), startup, vdd, levels
        self.source_share = source_share
        self.searching = self.confirming = None
        self.fresh_logs = 0

    def session(self, name):
        return Session(self.deck, self.folder / name, self.startup, self.vdd, self.levels, self.source_share)

    def measure(self, code):
        if self.searching is None:
            self.searching = self.session("trim_search.log")
        return self.searching.read(code)

    def fresh(self, code, temperature=SEARCH_TEMPERATURE, source_share=None):
        if self.searching is not None:
            self.searching.close()
            self.searching = None
        if self.confirming is None:
            self.fresh_logs += 1
            self.confirming = self.session("trim_fresh.log" if self.fresh_logs == 1 else
                                           f"trim_fresh_{self.fresh_logs}.log")
        return self.confirming.read(code, temperature, source_share)

    def drop_fresh(self):
        """Ends a fresh session that failed, so that the next reading starts a new one."""
        if self.confirming is not None:
            self.confirming.close(check=False)
            self.confirming = None

    def close(self, check=True):
        for session in (self.searching, self.confirming):
            if session is not None:
                session.close(check)


def search_simulated(runs, vdd, averaging=False):
    """The search on a Bench, whose fresh session must read what the search read at the chosen code."""
    trim = search(runs.measure, vdd, fresh=runs.fresh, averaging=averaging)
    if abs(trim.offset_mv - trim.offsets[trim.code]) > AGREEMENT_MV:
        raise SimulationError(f"the fresh run reads {trim.offset_mv:.4f} mV at code {trim.code}, the search "
                              f"{trim.offsets[trim.code]:.4f} mV, so the sample did not keep its draw")
    return trim


@dataclass(frozen=True)
class BenchFiles:
    folder: Path  # the run's own folder
    vdd: float
    header: Path
    netlist: Path
    top: Path


def bench_files(environment, top=None):
    """The run folder, supply and files that the sign-off hands a command bench."""
    missing = [name for name in NEEDED if not environment.get(name)]
    if missing:
        raise TrimError(f"{', '.join(missing)} not set")
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = BenchFiles(folder, float(environment["SIGNOFF_VDD"]), Path(environment["SIGNOFF_HEADER"]).resolve(),
                       Path(environment["SIGNOFF_NETLIST"]).resolve(),
                       Path(top or ROOT / "spice" / "mintrel.spice").resolve())
    for path in (files.header, files.netlist, files.top):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return files


def startup_folder(environment, folder):
    """The sign-off's ngspice start-up folder, or one written here with the kit's OSDI models."""
    try:
        return environment.get("SPICE_USERINIT_DIR") or write_startup(Path(folder) / "startup")
    except KitError as error:
        raise SimulationError(str(error)) from None


def bench(environment, top=None):
    """The figures of one corner and mismatch sample."""
    files = bench_files(environment, top)
    folder, vdd = files.folder, files.vdd
    guesses = () if top else MACRO_OPTIONS
    deck = write_deck(folder / "trim.sp", files.header, files.netlist, files.top, guesses, source_share=0.5)
    startup = startup_folder(environment, folder)

    runs = Bench(deck, folder, startup, vdd, levels=bool(guesses), source_share=0.5)
    try:
        trim = search_simulated(runs, vdd)
        cold = runs.fresh(trim.code, COLD).offset_mv
        hot = runs.fresh(trim.code, HOT).offset_mv
        low = runs.fresh(trim.code, source_share=0.0).offset_mv
        high = runs.fresh(trim.code, source_share=1.0).offset_mv
    except BaseException:
        runs.close(check=False)
        raise
    runs.close()

    if not trim.in_range:
        print(f"trim: code {trim.code} ends the range and leaves {trim.offset_mv:.3f} mV", file=sys.stderr)
    print(f"trim: code {trim.code} reads {low:+.4f} mV at source common mode 0 and {high:+.4f} mV at VDDA",
          file=sys.stderr)
    offset_temp, drift = temperature_figures(trim.offset_mv, cold, hot)
    offset_rails, cmrr = common_mode_figures(low, high, vdd)
    return {"trim_code": trim.code, "offset_untrimmed_mv": trim.untrimmed_mv, "offset_trimmed_mv": abs(trim.offset_mv),
            "offset_temp_mv": offset_temp, "drift_uv_per_c": drift, "offset_rails_mv": offset_rails,
            "cmrr_db": cmrr}


def main(environment=None, top=None):
    try:
        figures = bench(os.environ if environment is None else environment, top)
    except TrimError as error:
        print(f"trim: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:]:
        print("python3 -m mintrel.trim is the sign-off's trim bench and takes no arguments; "
              "the production trim is python3 -m mintrel.trim_command", file=sys.stderr)
        sys.exit(2)
    sys.exit(main())
