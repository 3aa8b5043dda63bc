import math
import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from mintrel.trim import (CODE_LIMIT, GarbledReading, Guard, MissingReading, Reading, RepeatedReading, StaleReading,
                          TrimError)

COLUMNS = ("part", "sequence", "time_s", "code", "outp_outn_v", "output_cm_v", "vdda_v",
           "trim5_v", "trim4_v", "trim3_v", "trim2_v", "trim1_v", "trim0_v")
PINS = COLUMNS[7:]
PART = re.compile(r"^[A-Za-z0-9_.\-]+$")
INTEGER = re.compile(r"^[-+]?\d+$")


# ERRORS

class FormatError(TrimError):
    pass


class MissingCode(MissingReading):
    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


# PIN LEVELS

def decode(pins, supply):
    """Signed code and summed distance from the rails of TRIM5..TRIM0, decoded as the bench does."""
    high = [pin > supply / 2 for pin in pins]
    magnitude = sum(16 >> index for index, bit in enumerate(high[1:]) if bit)
    level = sum(abs(pin - supply * bit) for pin, bit in zip(pins, high))
    return -magnitude if high[0] else magnitude, level


# ONE LINE

@dataclass(frozen=True)
class Record:
    line: int
    part: str
    sequence: int
    time: float
    code: int  # the code the tester set
    reading: Reading


def _number(line, column, text):
    try:
        value = float(text)
    except ValueError:
        raise GarbledReading(f"line {line}: {column} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GarbledReading(f"line {line}: {column} = {text}")
    return value


def _integer(line, column, text, least, most):
    if not INTEGER.match(text) or not least <= int(text) <= most:
        raise GarbledReading(f"line {line}: {column} = {text!r} is not a whole number from {least} to {most}")
    return int(text)


def _record(line, fields):
    part = fields[0]
    if len(fields) != len(COLUMNS):
        raise GarbledReading(f"line {line} holds {len(fields)} fields, not {len(COLUMNS)}")
    sequence = _integer(line, "sequence", fields[1], 1, 10 ** 9)
    time = _number(line, "time_s", fields[2])
    code = _integer(line, "code", fields[3], -CODE_LIMIT, CODE_LIMIT)
    difference, common_mode, supply, *pins = (_number(line, column, text)
                                              for column, text in zip(COLUMNS[4:], fields[4:]))
    seen, level = decode(pins, supply)
    reading = Reading(sequence, f"the measurement at {time:g} s", seen, difference, common_mode, supply, level)
    return Record(line, part, sequence, time, code, reading)


# WHOLE FILE

@dataclass
class Lot:
    records: dict  # part: records in sequence order
    broken: dict  # part: the first error in its lines


def load(path):
    """The readings of every part in a tester file, or FormatError when it is not one."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FormatError(f"{path} can't be read: {error}") from None

    header = None
    records, broken = {}, {}
    for line, text in enumerate(lines, 1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if header is None:
            if tuple(fields) != COLUMNS:
                raise FormatError(f"{path} line {line}: the header must read {','.join(COLUMNS)}")
            header = fields
            continue
        if not PART.match(fields[0]):
            raise GarbledReading(f"line {line}: part {fields[0]!r} is not a part name, so the line belongs to no part")
        try:
            records.setdefault(fields[0], []).append(_record(line, fields))
        except TrimError as error:
            broken.setdefault(fields[0], error)
    if header is None:
        raise FormatError(f"{path} holds no header line")

    for part, found in records.items():
        found.sort(key=lambda record: record.sequence)
        for before, after in zip(found, found[1:]):
            if part in broken:
                break
            if after.sequence == before.sequence:
                broken[part] = RepeatedReading(f"reading {after.sequence} is on lines {before.line} and {after.line}")
            elif after.time <= before.time:
                broken[part] = StaleReading(f"reading {after.sequence} (line {after.line}) was taken at "
                                            f"{after.time:g} s, not after reading {before.sequence} at {before.time:g} s")
    return Lot(records, broken)


# ONE PART

class PartReadings:
    """Hands over a part's readings at each code in sequence order, through one Guard for the part."""

    def __init__(self, lot, part, vdd):
        if part in lot.broken:
            raise lot.broken[part]
        self.part = part
        self.guard = Guard(vdd)
        self.waiting = {}
        for record in lot.records.get(part, []):
            self.waiting.setdefault(record.code, deque()).append(record)
        self.held = {code: len(queue) for code, queue in self.waiting.items()}
        self.used = 0

    def read(self, code):
        queue = self.waiting.get(code)
        if not queue:
            raise MissingCode(f"no reading left at code {code}, where the file holds {self.held.get(code, 0)}", code)
        self.used += 1
        return self.guard.check(queue.popleft().reading, code)
