"""Figures of an operating-point bench, printed only when no operating point fell back.

The deck echoes each figure as "figure NAME VALUE". ngspice reaches a point that Newton, gmin
and source stepping could not find by a pseudo-transient, which may settle in another state, so a
run that used it prints no figure at all.
"""

import os
import re
import sys
from pathlib import Path

FALLBACK = re.compile(r"Transient op started")
FIGURE = re.compile(r"^figure (\w+) (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


def figures(log: str) -> tuple[list[tuple[str, str]], int]:
    lines = log.splitlines()
    fallbacks = sum(1 for line in lines if FALLBACK.search(line))
    found = []
    for line in lines:
        match = FIGURE.match(line.strip())
        if match is None:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise ValueError(f"figure {name} is not a number: {value!r}")
        found.append((name, value))
    return found, fallbacks


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set")
        return 1
    log_path = Path(folder, "run.log")
    if not log_path.is_file():
        print(f"no log at {log_path}")
        return 1
    found, fallbacks = figures(log_path.read_text(errors="replace"))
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
