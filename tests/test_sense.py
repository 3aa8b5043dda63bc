import re
from pathlib import Path

import pytest

from mintrel import trim

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = {"pairs": ("xpairs", "input_pairs"), "switch": ("xswitch", "current_switch"), "fold": ("xfold", "folded_cascode")}
SCALE = {"u": 1e-6, "n": 1e-9}


# NETLIST READING

def elements(text):
    """The X lines of a deck, ahead of its control section."""
    circuit = text.lower().split(".control")[0]
    return [line.split() for line in circuit.splitlines() if line.startswith("x")]


def subcircuits(text):
    found, name = {}, None
    for line in text.lower().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words[:1] == [".ends"]:
            name = None
        elif name and words and words[0][0] == "x":
            found[name]["lines"].append(words)
    return found


def instance(words):
    """Nets, model and parameters of an X line."""
    fixed = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return fixed[1:-1], fixed[-1], parameters


def size(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


# REPLICAS AGAINST THE SCHEMATICS

def resolve(net, path, scopes):
    """The bench's name for a net of the subcircuit instance at path."""
    while path:
        ports, connections = scopes[path]
        if net not in ports:
            return ".".join(path + (net,))
        net = connections[ports.index(net)]
        path = path[:-1]
    return net


def replica_checks(text):
    cells = {name: cell for file in (ROOT / "spice").glob("*.spice") for name, cell in subcircuits(file.read_text()).items()}
    scopes, replicas = {}, []
    for words in elements(text):
        nets, model, parameters = instance(words)
        if words[0].startswith("xsense_"):
            replicas.append((words[0], nets, model, parameters))
        elif model in cells:
            scopes[(words[0],)] = (cells[model]["ports"], nets)
    if ("xdut",) in scopes:
        for words in cells["mintrel"]["lines"]:
            nets, model, _ = instance(words)
            scopes[("xdut", words[0])] = (cells[model]["ports"], nets)
    assert replicas, "no sense replicas"
    for name, nets, model, parameters in replicas:
        block, device = name.removeprefix("xsense_").split("_")
        where, cell = BLOCKS[block]
        path = next(path for path in scopes if path[-1] == where)
        # A replica of repeated units (XMPD1 to XMPD5) stands for all of them at once.
        units = [instance(words) for words in cells[cell]["lines"] if re.fullmatch(f"x{device}\\d*", words[0])]
        assert units, f"{name} copies no device of {cell}"
        real_nets, real_model, real_parameters = units[0]
        assert all(unit[:2] == (real_nets, real_model) for unit in units), f"{name} copies units that differ"
        assert len({unit[2].get("l") for unit in units}) == 1, f"{name} copies units of different lengths"
        yield name, {
            "model": (model, real_model.replace("sg13_hv_", "sense_")),
            "nets": (nets, [resolve(net, path, scopes) for net in real_nets]),
            "l": (size(parameters["l"]), size(real_parameters["l"])),
            **{key: (size(parameters.get(key, "1")), sum(size(unit[2].get(key, "1")) for unit in units)) for key in ("w", "ng")},
        }


def deck_text(path):
    """The deck with the project's own includes in place, as the sign-off inlines them."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.include\s+(benches/\S+)\s*$", line, re.IGNORECASE)
        lines.append(deck_text(ROOT / match.group(1)) if match else line)
    return "\n".join(lines)


BENCHES = sorted(path for path in (ROOT / "benches").glob("*.sp") if "xsense_" in deck_text(path).lower())


def test_benches_hold_replicas():
    assert {path.stem for path in BENCHES} >= {"function", "loop", "noise", "startup", "dac", "rails"}


@pytest.mark.parametrize("bench", BENCHES, ids=lambda path: path.stem)
def test_bench_replicas_follow_schematic(bench):
    for name, pairs in replica_checks(deck_text(bench)):
        for key, (replica, real) in pairs.items():
            assert replica == real, f"{bench.stem} {name} {key}: {replica} against {real}"


def test_trim_replicas_follow_schematic(tmp_path):
    deck = trim.write_deck(tmp_path / "trim.sp", "header", "cells", ROOT / "spice" / "mintrel.spice")
    checked = 0
    for name, pairs in replica_checks(deck.read_text()):
        for key, (replica, real) in pairs.items():
            assert replica == real, f"trim {name} {key}: {replica} against {real}"
        checked += 1
    assert checked == len(trim.REPLICAS)


def test_no_probe_inside_a_drawn_block():
    drawn = re.compile(r"@n\.(xdut\.)?x(pairs|switch|fold|dac)\.", re.IGNORECASE)
    for path in [*(ROOT / "benches").glob("*.sp"), *(ROOT / "benches").glob("*.spice"), ROOT / "mintrel" / "trim.py"]:
        assert not drawn.search(path.read_text()), f"{path.name} probes a device of a drawn block"
