"""Figures of a bench, printed only when no operating point fell back and the deck did not void itself.

The deck echoes each figure as "figure NAME VALUE" and a wrong state as "void REASON". ngspice
reaches a point that Newton, gmin and source stepping could not find by a pseudo-transient, which
may settle in another state, so a run that used it prints no figure at all. A figure line whose
value is missing or not a number stops the post with an error, because ngspice leaves an empty
value where a vector was never made.
"""

import math
import os
import re
import sys
from pathlib import Path

FALLBACK = re.compile(r"Transient op started")
FIGURE = re.compile(r"^figure (\w+) (\S+)\s*$")
VOID = re.compile(r"^void\b\s*(.*)$")
CONTRIBUTIONS = re.compile(r"^contributions (\S+) (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")

# NOISE GROUPS
# By block instance inside the macro, because the devices of a drawn block are renumbered on extraction.
GROUPS = {
    "xpairs": "input pairs",
    "xswitch": "current switch",
    "xfold": "folded cascode",
    "xdac": "trim DAC",
    "xfeedback": "feedback resistors",
    "xout": "output stage",
    "xcmfb": "CMFB",
    "xbias": "bias",
}
REST = "rest"


class FigureError(ValueError):
    pass


class MissingFigure(FigureError):
    pass


class GarbledFigure(FigureError):
    pass


def figures(log: str) -> tuple[list[tuple[str, str]], int]:
    lines = log.splitlines()
    fallbacks = sum(1 for line in lines if FALLBACK.search(line))
    found = []
    for line in lines:
        text = line.strip()
        if not re.match(r"figure\b", text):
            continue
        match = FIGURE.match(text)
        if match is None:
            raise MissingFigure(f"figure line without a value: {text!r}")
        name, value = match.groups()
        if not NUMBER.match(value):
            raise GarbledFigure(f"figure {name} is not a number: {value!r}")
        found.append((name, value))
    return found, fallbacks


def voids(log: str) -> list[str]:
    return [match[1] or "no reason given" for match in map(VOID.match, map(str.strip, log.splitlines())) if match]


# NOISE CONTRIBUTIONS

def read_raw(text: str) -> dict[str, float]:
    """The first point of every vector in an ngspice ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = [float(word) for word in words[1:count + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise GarbledFigure(f"the noise file is not an ASCII raw file: {error}") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise GarbledFigure(f"the noise file holds {len(values)} finite values for {count} vectors")
    return dict(zip(names, values))


def block(name: str) -> str:
    """The block instance inside the macro of a device's noise vector, or the bench's own instance."""
    parts = name.removeprefix("onoise_").split(".")
    if len(parts) >= 3 and parts[1] == "xdut":
        return parts[2]
    if len(parts) >= 2 and parts[1].startswith("x"):
        return parts[1]
    return parts[0]


def shares(vectors: dict[str, float]) -> dict[str, float]:
    """Each group's share of the output noise power, from the devices' own totals."""
    if "onoise_spectrum" not in vectors:
        raise MissingFigure("the noise file holds no onoise_spectrum")
    devices = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    # A device's parts (flicker, thermal, junctions) are named after its total with a suffix.
    totals = [name for name in devices if not any(name != other and name.startswith(other + "_") for other in devices)]
    power = {group: 0.0 for group in GROUPS.values()} | {REST: 0.0}
    for name in totals:
        power[GROUPS.get(block(name), REST)] += vectors[name] ** 2
    total = vectors["onoise_spectrum"] ** 2
    if not total > 0:
        raise GarbledFigure(f"output noise of {vectors['onoise_spectrum']}")
    if abs(sum(power.values()) - total) > 0.01 * total:
        raise GarbledFigure(f"the devices' noise adds up to {math.sqrt(sum(power.values())):.4g} V/rtHz, "
                            f"the output to {vectors['onoise_spectrum']:.4g}")
    return {group: value / total for group, value in power.items()}


def contribution_lines(log: str, folder: Path) -> list[str]:
    lines = []
    for match in filter(None, map(CONTRIBUTIONS.match, map(str.strip, log.splitlines()))):
        label, file_name = match.groups()
        path = folder / file_name
        if not path.is_file():
            raise MissingFigure(f"no noise file {path}")
        for group, share in shares(read_raw(path.read_text(errors="replace"))).items():
            lines.append(f"noise share at {label}: {group} {100 * share:.1f} %")
    return lines


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set")
        return 1
    log_path = Path(folder, "run.log")
    if not log_path.is_file():
        print(f"no log at {log_path}")
        return 1
    log = log_path.read_text(errors="replace")
    try:
        found, fallbacks = figures(log)
        listed = contribution_lines(log, Path(folder))
    except FigureError as error:
        print(f"fallback: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for line in listed:
        print(line)
    reasons = voids(log)
    if reasons:
        for reason in reasons:
            print(f"bench void: {reason}")
        print("the bench met a wrong state or a missing step, so no figure")
        return 0
    if fallbacks:
        print(f"{fallbacks} operating points fell back to the transient method, so no figure")
        return 0
    if not found:
        print("the deck printed no figure")
        return 0
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
