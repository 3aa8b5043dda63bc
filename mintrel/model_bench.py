import fcntl
import json
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from mintrel import model
from mintrel.fallback import FALLBACK, REST, FigureError, read_raw, shares
from mintrel.model import Element
from mintrel.model_netlist import NetlistError, block, dummy, match, subcircuits
from mintrel.trim import (COMMON_MODE_LIMIT, MACRO_OPTIONS, SATURATION, SENSE_CURRENTS, STEERED_SHARE, SWITCH_BOTH, Session,
                          bench_files, problems, startup_folder, write_deck)

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = ("vdda", "0")

LEAST_NET_CURRENT = 10e-9  # A; a net that carries less is not perturbed
INJECTION_SHARE = 0.1  # of the net's own current
MOST_INJECTION = 1e-6  # A
AGREEMENT = 1e-6  # V of (OUTP-OUTN)/2, a sweep's first point against the reading it must repeat

TEMPERATURE = 27.0  # C, as the trim bench's untrimmed offset
THD_FREQUENCY = 100e3
THD_AMPLITUDE = 1.0  # V peak of OUTP-OUTN, 2 Vpp differential
DRIVE_MOST = 7e-3  # A into the input pins, near 1.35 V of OUTP-OUTN
DRIVE_STEPS = 14  # each side of zero

# Source common mode over VDDA at each point of the fit.
COMMON_MODES = {"middle": 0.5, "low": 0.0, "high": 1.0}
RAIL_STEPS = 15  # DC sweep steps from VDDA/2 to a rail

FIT_FILE = "model_fit.json"
FIT_FAILED = "model_fit.failed"
FIT_LOCK = "model_fit.lock"
FIT_VERSION = 2
NOMINAL_TOLERANCE = 1e-9  # relative, a nominal instance against its drawn values

# MATCHED GROUPS
# Schematic names of each block's devices, so a drawn finger takes the group of the device it matches.
GROUPS = {
    "input_pairs": [("n pair", r"xmn[pn]"), ("p pair", r"xmp[pn]"), ("pair tails", r"xmt[np]")],
    "current_switch": [("current switches", r"xms[np]"),
                       ("steering mirror units", r"xm(pd|po|nd|no)\d+|xm[pn]t"),
                       ("cross lockout", r"xml[np]"), ("mirror keep-alive", r"xmk[np]"),
                       ("tail lag resistors", r"xrl[pn]")],
    "folded_cascode": [("top sources", r"xmt[pn]"), ("top degeneration", r"xrt[pn]"),
                       ("top tracking", r"xmtr[dpn]"), ("top tracking degeneration", r"xrtr[dpn]"),
                       ("cascodes", r"xmc[pn][pn]"), ("loop 1 sinks", r"xmc[ms][pn]"),
                       ("loop 1 sink degeneration", r"xrc[ms][pn]|xrcs"),
                       ("bottom tracking", r"xmtb[dpn]"), ("bottom tracking degeneration", r"xrtb[dpn]"),
                       ("tracking keep-alive", r"xmk[tb]")],
    "trim_dac": [("DAC units", r"xu\d+"), ("DAC switches", r"xsel\d+|xdump\d+|xsign[pn]"),
                 ("DAC decoder", r"xinv\w+")],
}


class BenchError(RuntimeError):
    pass


def group_of(cell, device):
    for name, pattern in GROUPS.get(cell, []):
        if re.fullmatch(pattern, device):
            return name
    return cell.replace("_", " ")


# CIRCUIT

@dataclass
class Device:
    path: str  # instance path below the bench, for @ expressions
    kind: str  # nmos, pmos or chain
    group: str
    schematic: str
    nets: tuple  # bench nets of the channel or of the chain's ends
    drawn: list  # (w, l) in m: one pair for a MOS, one per segment for a chain
    segments: list = field(default_factory=list)  # segment paths of a chain
    terminals: tuple = ()  # bench nets of a MOS's drain, gate, source and bulk
    fingers: int = 1


MOS_DEVIATIONS = ("delvto", "factuo", "w", "l")
RPPD_DEVIATIONS = ("sw_mman", "nsmm_rsh", "nsmm_w", "nsmm_l")
MOS_VALUES = ("gm", "ids", *MOS_DEVIATIONS)
RPPD_VALUES = ("r_dc", "weff_um", "leff_um", "ibody", *RPPD_DEVIATIONS)


def mos_vector(device):
    return f"@n.{device.path}.nsg13_hv_{device.kind}"


def rppd_vector(segment):
    return f"@n.{segment}.nr1"


def voltage(values, net):
    return 0.0 if net == "0" else values[f"v({net})"]


class Circuit:
    """Every transistor and rppd chain of the macro, named in the bench's terms."""

    def __init__(self, netlist_text, schematic_folder, top_text, bench_nets):
        cells = subcircuits(netlist_text)
        top = subcircuits(top_text)["mintrel"]
        self.devices = []
        for instance in top.elements:
            cell = instance.model
            if cell not in cells:
                raise NetlistError(f"the netlist holds no {cell}")
            schematic_file = Path(schematic_folder) / f"{cell}.spice"
            if not schematic_file.is_file():
                raise NetlistError(f"no schematic {schematic_file}")
            drawn, schematic = block(cells[cell]), block(subcircuits(schematic_file.read_text())[cell])
            names = match(drawn, schematic)
            ports = dict(zip(cells[cell].ports, instance.nets))

            def resolve(net):
                if net in ports:
                    outer = ports[net]
                    return bench_nets[top.ports.index(outer)] if outer in top.ports else f"xdut.{outer}"
                return f"xdut.{instance.name}.{net}"

            for device in drawn.mos:
                if dummy(device):
                    continue
                terminals = tuple(map(resolve, (device.drain, device.gate, device.source, device.bulk)))
                self.devices.append(Device(f"xdut.{instance.name}.{device.name}", device.kind,
                                           group_of(cell, names[device.name]), names[device.name],
                                           (terminals[0], terminals[2]), [(device.w, device.l)],
                                           terminals=terminals, fingers=device.fingers))
            for chain in drawn.chains:
                if len(chain.ends) != 2:
                    continue
                self.devices.append(Device(f"xdut.{instance.name}.{chain.names[0]}", "chain",
                                           group_of(cell, names[chain.names[0]]),
                                           names[chain.names[0]], tuple(resolve(net) for net in sorted(chain.ends)),
                                           [(chain.w, length) for length in chain.lengths],
                                           [f"xdut.{instance.name}.{name}" for name in chain.names]))

    def nets(self):
        return sorted({net for device in self.devices for net in device.nets} - set(SUPPLIES))

    def device_vectors(self, rppd_names, mos_names):
        """The named parameters of every rppd segment and every MOS instance."""
        found = []
        for device in self.devices:
            if device.kind == "chain":
                found += [f"{rppd_vector(segment)}[{name}]" for segment in device.segments for name in rppd_names]
            else:
                found += [f"{mos_vector(device)}[{name}]" for name in mos_names]
        return found

    def deviation_expressions(self):
        """The drawn deviations of every instance, which the netlist fixes before any analysis."""
        return self.device_vectors(RPPD_DEVIATIONS, MOS_DEVIATIONS)

    def expressions(self):
        """Everything that an operating point of the fit reads: node voltages, currents, gm and resistances."""
        gates = {net for device in self.devices for net in device.terminals} - set(SUPPLIES) - set(self.nets())
        return [f"v({net})" for net in (*self.nets(), *sorted(gates), "vdda")] + self.device_vectors(RPPD_VALUES,
                                                                                                   MOS_VALUES)

    def check_nominal(self, values):
        """Raises unless every instance of the operating point sits at its drawn, undeviated values."""
        for device in self.devices:
            if device.kind == "chain":
                # The kit's nominal rppd keeps nsmm_* at 1 and switches them off with sw_mman = 0.
                drawn = {f"{rppd_vector(segment)}[sw_mman]": 0.0 for segment in device.segments}
            else:
                (w, l), = device.drawn
                vector = mos_vector(device)
                drawn = {f"{vector}[delvto]": 0.0, f"{vector}[factuo]": 1.0, f"{vector}[w]": w, f"{vector}[l]": l}
            for name, expected in drawn.items():
                if abs(values[name] - expected) > NOMINAL_TOLERANCE * max(abs(expected), 1.0):
                    raise BenchError(f"{name} = {values[name]:.6g} in the nominal fit, not {expected:g}, "
                                     "so its header draws mismatch")

    def sensitivities(self, values):
        """Each device's orientation, current and gm or segment sizes at an operating point, by path."""
        found = {}
        for device in self.devices:
            first, second = device.nets
            high, low = (first, second) if voltage(values, first) >= voltage(values, second) else (second, first)
            if device.kind == "chain":
                segments = [[values[f"{rppd_vector(segment)}[{name}]"] for name in ("r_dc", "weff_um", "leff_um")]
                            for segment in device.segments]
                current = abs(values[f"{rppd_vector(device.segments[0])}[ibody]"])
                found[device.path] = {"group": device.group, "high": high, "low": low, "current": current,
                                      "segments": segments}
            else:
                vector = mos_vector(device)
                found[device.path] = {"group": device.group, "high": high, "low": low,
                                      "current": abs(values[f"{vector}[ids]"]), "gm": values[f"{vector}[gm]"]}
        return found

    def elements(self, sensitivities, deviations):
        """The model's elements: each device's drawn deviations at the nominal sensitivities."""
        missing = sorted({device.path for device in self.devices} - set(sensitivities))
        extra = sorted(set(sensitivities) - {device.path for device in self.devices})
        if missing or extra:
            raise BenchError(f"the fit and the netlist differ: {len(missing)} devices without a fit "
                             f"({(missing or ['none'])[0]} first), {len(extra)} fitted devices not in the netlist")
        found = []
        for device in self.devices:
            point = sensitivities[device.path]
            if device.kind == "chain":
                error = chain_error(device, point, deviations)
            else:
                error = mos_error(device, point, deviations)
            found.append(Element(device.schematic, device.group, point["high"], point["low"], error))
        return found


def mos_error(device, point, deviations):
    read = {name: deviations[f"{mos_vector(device)}[{name}]"] for name in MOS_DEVIATIONS}
    (w, l), = device.drawn
    return model.mos_current_error(point["gm"], point["current"], read["delvto"], read["factuo"], read["w"],
                                   read["l"], w, l, point["width"], point["length"])


def chain_error(device, point, deviations):
    if len(point["segments"]) != len(device.segments):
        raise BenchError(f"{device.path}: {len(point['segments'])} fitted segments, {len(device.segments)} drawn")
    segments = []
    for segment, (w, l), (resistance, weff, leff) in zip(device.segments, device.drawn, point["segments"]):
        switch, *drawn = [deviations[f"{rppd_vector(segment)}[{name}]"] for name in RPPD_DEVIATIONS]
        if switch not in (0.0, 1.0):
            raise BenchError(f"{segment}: sw_mman = {switch:g}")
        drawn = [switch * number for number in drawn]
        segments.append((resistance, model.rppd_deviation(*drawn, w * 1e6, l * 1e6, weff, leff)))
    return model.chain_current_error(point["current"], segments)


def level_nodes():
    """Nets whose nodesets the trim deck takes from its level_ parameters, one parameter each."""
    found = re.findall(r"\blevel_(\w+)=", " ".join(line for line in MACRO_OPTIONS if line.startswith(".param")))
    if not found:
        raise BenchError("the trim deck's options hold no level parameter")
    return found


# BENCH DECK

def perturbation_lines(nets):
    """One behavioural injection a net, active only while the selector sits on its index."""
    lines = ["* MODEL PERTURBATIONS", "* Each net takes its own current while vmodel_select sits on its index.",
             "vmodel_select model_select 0 dc 0"]
    for index, net in enumerate(nets):
        lines += [f".param inject_{index}=0 inject_at_{index}=-1",
                  f"binject_{index} 0 {net} i={{inject_{index}}}*(abs(v(model_select)-{{inject_at_{index}}})<0.5)"]
    lines += ["", "* INPUT DRIVE", "* The sine runs only in the records' transient check.",
              ".param model_drive_amplitude=0 model_drive_frequency=100k",
              "idrive inn inp dc 0 ac 1m sin(0 {model_drive_amplitude} {model_drive_frequency})"]
    return lines


def bench_nets(deck_text):
    line = next((line for line in deck_text.splitlines() if line.lower().startswith("xdut ")), None)
    if line is None:
        raise BenchError("the deck holds no xdut line")
    return line.lower().split()[1:-1]


_MIDDLE_SOURCE = "vmid mid 0 {vdd/2}"
_SUM_NODESET = ".nodeset v(xdut.sump)="


def model_deck(path, header, netlist, top, share=0.5, extra=()):
    """The trim bench's deck with its shorted inputs at share x VDDA and the lines in extra.

    The source follows the supply ramp of the levels transient, so that the inputs never sit above
    VDDA while it rises, and the summing nodes' nodesets move with it.
    """
    level = "(2*source_share+0.5)*vdd/3"
    options = [f".nodeset v(xdut.sump)={{(1-levels)*{level}}} v(xdut.sumn)={{(1-levels)*{level}}}"
               if line.startswith(_SUM_NODESET) else line for line in MACRO_OPTIONS]
    if options == MACRO_OPTIONS:
        raise BenchError("the trim deck's options hold no nodeset of the summing nodes")
    deck = write_deck(path, header, netlist, top, [*options, f".param source_share={share:g}", "", *extra])
    text = deck.read_text()
    if text.count(_MIDDLE_SOURCE) != 1:
        raise BenchError("the trim deck's shorted-input source was not found")
    deck.write_text(text.replace(_MIDDLE_SOURCE, "vmid mid 0 dc {source_share*vdd} "
                                                 "pwl(0 {source_share*vdd*(1-levels)} 10u {source_share*vdd})"))
    return deck


# NGSPICE SESSION

_VALUE = re.compile(r"^(\S+) = (\S+)\s*$")
_ROW = re.compile(r"^(\d+)\s+(\S+)\s+(\S+)\s*$")


def parse_values(text, wanted):
    found = {}
    for match_ in filter(None, map(_VALUE.match, text.splitlines())):
        found.setdefault(match_[1].lower(), match_[2])
    values = {}
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise BenchError(f"{len(missing)} values were not printed, {missing[0]} first")
    for name in wanted:
        try:
            values[name] = float(found[name.lower()])
        except ValueError:
            raise BenchError(f"{name} = {found[name.lower()]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} = {values[name]}")
    return values


def parse_vector(text, name, length):
    if length == 1:
        return [parse_values(text, ["model_vector"])["model_vector"]]
    rows = {}
    for match_ in filter(None, map(_ROW.match, text.splitlines())):
        index = int(match_[1])
        if index in rows:
            raise BenchError(f"{name}: point {index} was printed twice")
        try:
            rows[index] = float(match_[3])
        except ValueError:
            raise BenchError(f"{name}[{index}] = {match_[3]!r} is not a number") from None
    if sorted(rows) != list(range(length)):
        raise BenchError(f"{name}: {len(rows)} points printed, {length} swept")
    values = [rows[index] for index in range(length)]
    if not all(map(math.isfinite, values)):
        raise BenchError(f"{name} holds a value that is not a number")
    return values


class ModelSession(Session):
    """The trim bench's session, which also prints values and sweeps in the same mismatch draw."""

    def set_levels(self, temperature):
        # The levels transient ramps VDDA from zero with the trim pins at their levels, and after a read
        # at code 31 it stopped at 0.2 ns on a time step too small, so it always runs at code 0.
        self._exchange(["alterparam trim_code=0"], "model_levels_code")
        super().set_levels(temperature)

    def start_from(self, levels, temperature):
        """Nodesets from the nominal operating point in place of the levels transient."""
        self.command([*(f"alterparam level_{node}={value:.10g}" for node, value in levels.items()),
                      "alterparam levels=0"], "model_levels_nominal")
        self.levels_temperature = temperature

    @staticmethod
    def fresh(temperature):
        return ["reset", f"option temp={temperature:g}"]

    def command(self, commands, marker):
        text = self._exchange(["set width=400 height=100000", *commands], marker)
        found = problems(text)
        if found:
            raise BenchError(f"ngspice: {'; '.join(found[:3])}")
        if FALLBACK.search(text):
            raise BenchError(f"{marker}: an operating point fell back to the transient method")
        return text

    def values(self, expressions, chunk=24):
        values = {}
        for start in range(0, len(expressions), chunk):
            part = expressions[start:start + chunk]
            text = self.command(["print " + " ".join(part)], f"model_values {start}")
            values.update(parse_values(text, part))
        return values

    def sweep(self, analysis, vectors, length, marker):
        self.command(analysis, marker)
        found = {}
        for index, (name, expression) in enumerate(vectors.items()):
            text = self.command([f"let model_vector = {expression}", "print model_vector"], f"{marker} {index}")
            found[name] = parse_vector(text, name, length)
        return found


# FIT
# A fitted point is one nominal operating point: its transistors' offset, and each device's
# orientation, current and gm or segment sizes, and the transresistance of each perturbed net.

def point_offset(point, circuit, deviations):
    """Input-referred offset (V): the nominal offset and every drawn deviation through its sensitivity."""
    return point["offset"] + model.offset(circuit.elements(point["devices"], deviations), point["transresistance"])


def dac_groups(point, circuit=None, deviations=None):
    """Sum of the unit currents of each DAC group, by weight: nominal, or less each unit's withheld
    current when a seed's deviations are given."""
    groups = dict.fromkeys(DAC_WEIGHTS, 0.0)
    withheld = {}
    if deviations is not None:
        withheld = {device.path: mos_error(device, point["devices"][device.path], deviations)
                    for device in circuit.devices if device.group == "DAC units"}
    units = 0
    for path, device in point["devices"].items():
        if device["group"] != "DAC units":
            continue
        found = re.search(r"\.group(\d+)$", device["high"])
        if not found or int(found[1]) not in groups:
            raise BenchError(f"DAC unit {path} drains into {device['high']}, no group line")
        groups[int(found[1])] += device["current"] - withheld.get(path, 0.0)
        units += 1
    if not units:
        raise BenchError("the fit holds no DAC unit")
    return groups


def point_trim_offset(point, code, untrimmed, groups):
    transresistance = point["transresistance"]
    return model.trim_offset(code, untrimmed, groups, transresistance[FOLD_P], transresistance[FOLD_N])


def trim_step(point):
    """Largest input-referred change (V) between adjacent codes from -31 to +31, nominal."""
    groups = dac_groups(point)
    transfer = {code: point_trim_offset(point, code, 0.0, groups) for code in range(-31, 32)}
    return max(abs(step) for step in model.trim_steps(transfer).values())


class Fit:
    """The model of one corner: a fitted point at each source common mode, the nominal levels, and
    the figures that the nominal operating point alone gives (trim step, gain, noise, distortion)."""

    def __init__(self, data):
        self.data = data
        try:
            if data["version"] != FIT_VERSION:
                raise BenchError(f"fit version {data['version']}, not {FIT_VERSION}")
            self.points = {name: data["points"][name] for name in COMMON_MODES}
            for point in self.points.values():
                if not (math.isfinite(point["offset"]) and point["devices"] and point["transresistance"]):
                    raise BenchError("a fitted common mode holds no devices, no transresistance or no offset")
            self.levels = {node: float(value) for node, value in data["levels"].items()}
            self.figures = {name: float(value) for name, value in data["figures"].items()}
            self.feedback = tuple(float(value) for value in data["feedback"])
        except (KeyError, TypeError, AttributeError, ValueError) as error:
            raise BenchError(f"the fit is incomplete: {type(error).__name__} {error}") from None

    def offset(self, circuit, deviations, point="middle"):
        return point_offset(self.points[point], circuit, deviations)

    def by_group(self, circuit, deviations, point="middle"):
        fitted = self.points[point]
        return model.offset_by_group(circuit.elements(fitted["devices"], deviations), fitted["transresistance"])


FOLD_P, FOLD_N = "xdut.foldtopp", "xdut.foldtopn"
DAC_WEIGHTS = (1, 2, 4, 8, 16)


def transresistances(session, sensitivities, nets, half_difference, temperature):
    """(OUTP-OUTN)/2 per ampere injected into each net that carries current, by one DC sweep."""
    carried = {}
    for point in sensitivities.values():
        for net in (point["high"], point["low"]):
            carried[net] = carried.get(net, 0.0) + point["current"]
    chosen = [net for net in nets if carried.get(net, 0.0) > LEAST_NET_CURRENT]
    settings, currents = [], {}
    for position, net in enumerate(chosen, start=1):
        index = nets.index(net)
        currents[net] = min(MOST_INJECTION, INJECTION_SHARE * carried[net])
        settings += [f"alterparam inject_{index}={currents[net]:.6g}", f"alterparam inject_at_{index}={position}"]
    swept = session.sweep([*settings, *session.fresh(temperature), f"dc vmodel_select 0 {len(chosen)} 1"],
                          {"half": "(v(outp)-v(outn))/2"}, len(chosen) + 1, "model_perturbations")["half"]
    session.command([f"alterparam inject_{nets.index(net)}=0" for net in chosen], "model_perturbations_off")
    if abs(swept[0] - half_difference) > AGREEMENT:
        raise BenchError(f"the perturbation sweep starts at {swept[0] * 1e3:.4f} mV, the transistors' reading "
                         f"at {half_difference * 1e3:.4f} mV, so they are not one operating point")
    return {net: (swept[position] - swept[0]) / currents[net] for position, net in enumerate(chosen, start=1)}


def fit_point(session, circuit, nets, temperature):
    """Sensitivities at the session's nominal operating point, and the values read there."""
    reading = session.read(0, temperature)
    values = session.values([*circuit.expressions(), *(f"v(xdut.{node})" for node in level_nodes())])
    circuit.check_nominal(values)
    devices = circuit.sensitivities(values)
    transresistance = transresistances(session, devices, nets, reading.difference / 2, temperature)
    point = {"temperature": temperature, "offset": reading.difference / 2, "devices": devices,
             "transresistance": transresistance}
    return point, values


SIZE_STEP = 0.005  # relative change of W and of L in the single-device runs
SIZE_CHECK = 1e-3  # relative, a single device's current against the macro's


def size_coefficients(folder, header, circuit, readings, vdd, startup, temperature=TEMPERATURE):
    """The relative change of each MOS's current per relative change of its W and of its L, at its
    terminal voltages in each nominal operating point of readings {point: values}.

    The macro's own gm and current don't give these: in the short channels the current falls with
    L faster than 1/L. Each distinct size and bias runs once, as a single device of the kit between
    ideal sources, with W and L each moved up and down; the unmoved copy must repeat the macro's
    current, or the copies are not the devices they stand for.
    """
    entries, where = {}, {}
    for name, values in readings.items():
        for device in circuit.devices:
            if device.kind == "chain":
                continue
            voltages = tuple(round(voltage(values, net), 9) for net in device.terminals)
            key = (device.kind, *device.drawn[0], device.fingers, voltages)
            entries.setdefault(key, len(entries))
            where[name, device.path] = entries[key]
    lines = ["* model single devices", f'.include "{header}"', ""]
    copies = {"n": (1, 1), "wp": (1 + SIZE_STEP, 1), "wm": (1 - SIZE_STEP, 1), "lp": (1, 1 + SIZE_STEP),
              "lm": (1, 1 - SIZE_STEP)}
    for (kind, w, l, fingers, voltages), index in entries.items():
        lines += [f"v{terminal}{index} {terminal}{index} 0 {value:.9g}" for terminal, value in zip("dgsb", voltages)]
        lines += [f"x{copy}{index} d{index} g{index} s{index} b{index} sg13_hv_{kind} w={w * width:.10g} "
                  f"l={l * length:.10g} ng={fingers}" for copy, (width, length) in copies.items()]
    deck = folder / "model_devices.sp"
    deck.write_text("\n".join([*lines, ".end", ""]))
    session = ModelSession(deck, folder / "model_devices.log", startup, vdd)
    kinds = {index: kind for (kind, *_), index in entries.items()}
    try:
        session.command([f"option temp={temperature:g}", "op"], "model_devices_op")
        currents = session.values([f"@n.x{copy}{index}.nsg13_hv_{kinds[index]}[ids]" for index in entries.values()
                                   for copy in copies])
    except BaseException:
        session.close(check=False)
        raise
    session.close()

    found = {}
    for (name, path), index in where.items():
        current = {copy: currents[f"@n.x{copy}{index}.nsg13_hv_{kinds[index]}[ids]"] for copy in copies}
        try:
            found[name, path] = size_response(current, abs(readings[name][f"@n.{path}.nsg13_hv_{kinds[index]}[ids]"]))
        except BenchError as error:
            raise BenchError(f"{path} at {name} source common mode: {error}") from None
    return found


def size_response(current, expected):
    """(current per W, current per L), both relative, from the copies n, wp, wm, lp and lm of a device."""
    if abs(abs(current["n"]) - expected) > SIZE_CHECK * expected + 1e-12:
        raise BenchError(f"the single device carries {abs(current['n']):.6g} A, the macro's {expected:.6g} A")
    if current["n"] == 0:
        return 1.0, -1.0
    return tuple((current[up] - current[down]) / (2 * SIZE_STEP * current["n"])
                 for up, down in (("wp", "wm"), ("lp", "lm")))


def fit_session(folder, name, header, netlist, top, circuit, vdd, startup, share=0.5):
    """A nominal session with the perturbation sources, powered up at source common mode share x VDDA."""
    deck = model_deck(folder / f"fit_{name}.sp", header, netlist, top, share, perturbation_lines(circuit.nets()))
    return ModelSession(deck, folder / f"fit_{name}.log", startup, vdd, levels=True)


def move_source(session, vdd, share, levels, temperature):
    """Nodesets at source common mode share x VDDA, from a DC sweep of the source from the middle.

    The sweep starts from the middle levels and each point from the one before, so the rail is
    reached in the middle's state without a levels transient there. Returns (OUTP-OUTN)/2 at its end.
    """
    session.command([*(f"alterparam level_{node}={value:.10g}" for node, value in levels.items()),
                     "alterparam source_share=0.5"], "model_source_middle")
    target = share * vdd
    step = (target - vdd / 2) / RAIL_STEPS
    nodes = {node: f"v(xdut.{node})" for node in levels}
    found = session.sweep([*session.fresh(temperature), f"dc vmid {vdd / 2:.6g} {target:.6g} {step:.6g}"],
                          {"source": "v(mid)", "half": "(v(outp)-v(outn))/2", **nodes}, RAIL_STEPS + 1,
                          f"model_source {share:g}")
    if abs(found["source"][-1] - target) > 1e-3:
        raise BenchError(f"the source sweep ended at {found['source'][-1]:.4f} V, not {target:.4f} V")
    session.command([*(f"alterparam level_{node}={found[node][-1]:.10g}" for node in levels),
                     f"alterparam source_share={share:g}"], "model_source_moved")
    return found["half"][-1]


def make_fit(folder, header, netlist, top, circuit, vdd, startup, temperature=TEMPERATURE):
    """The fit of one corner from nominal operating points in one session: the levels transient and
    the middle, then each rail, reached by a sweep of the source and read from an operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    nets = circuit.nets()
    data = {"version": FIT_VERSION, "header": header.read_text(), "vdd": vdd, "temperature": temperature,
            "points": {}, "seconds": {}}
    readings = {}
    session = fit_session(folder, "nominal", header, netlist, top, circuit, vdd, startup)
    try:
        for name, share in COMMON_MODES.items():
            started = time.monotonic()
            swept = move_source(session, vdd, share, data["levels"], temperature) if share != 0.5 else None
            point, values = fit_point(session, circuit, nets, temperature)
            if swept is not None and abs(swept - point["offset"]) > AGREEMENT:
                raise BenchError(f"at source common mode {share * vdd:.3f} V the sweep ends at {swept * 1e3:.4f} mV "
                                 f"and the operating point reads {point['offset'] * 1e3:.4f} mV, so they are "
                                 "not one state")
            data["points"][name] = {"share": share, **point}
            readings[name] = values
            if name == "middle":
                data["levels"] = {node: values[f"v(xdut.{node})"] for node in level_nodes()}
                data["feedback"] = feedback_resistors(circuit, values)
            data["seconds"][name] = time.monotonic() - started
    except BaseException:
        session.close(check=False)
        raise
    session.close()
    started = time.monotonic()
    for (name, path), (width, length) in size_coefficients(folder, header, circuit, readings, vdd, startup,
                                                           temperature).items():
        data["points"][name]["devices"][path].update(width=width, length=length)
    data["seconds"]["single devices"] = time.monotonic() - started
    data["figures"] = {"trim_step_mv": trim_step(data["points"]["middle"]) * 1e3}
    return data


def nominal_figures(deck, folder, startup, vdd, fit):
    """Trim step, THD, gain and noise of the model, in a nominal session that starts from the fit's levels."""
    session = ModelSession(deck, folder / "model.log", startup, vdd)
    try:
        session.start_from(fit.levels, TEMPERATURE)
        figures = distortion(session, vdd, *fit.feedback, folder)
    except BaseException:
        session.close(check=False)
        raise
    session.close()
    return {**figures, **fit.figures}


def feedback_resistors(circuit, values):
    """Rin and Rf from the operating point, each the mean of the two sides."""
    found = {"rin": [], "rf": []}
    for device in circuit.devices:
        if device.kind == "chain" and device.group == "feedback":
            total = sum(values[f"{rppd_vector(segment)}[r_dc]"] for segment in device.segments)
            found["rin" if device.schematic.startswith("xri") else "rf"].append(total)
    if len(found["rin"]) != 2 or len(found["rf"]) != 2:
        raise BenchError(f"feedback chains: {len(found['rin'])} input and {len(found['rf'])} feedback")
    return sum(found["rin"]) / 2, sum(found["rf"]) / 2


# SHARED FIT
# The nominal run and the samples of a corner may run side by side, in any order, and a sample may
# run without the nominal run. So whichever comes first makes the fit under a lock, always from the
# nominal models, and the others wait for it and read it. A failed fit is left as a note that fails
# every later run of the corner, so that no run fits on its own.

def nominal_folder(folder, seed):
    """The nominal run's folder beside a sample's (tt beside tt_sample_3)."""
    if not seed:
        return folder
    suffix = f"_sample_{seed}"
    if not folder.name.endswith(suffix) or folder.name == suffix:
        raise BenchError(f"the run folder {folder.name} does not end in {suffix}")
    return folder.with_name(folder.name[:-len(suffix)])


def nominal_header(text, seed):
    """A sample's header with the kit's nominal model sections and no seed; a nominal run's as it is."""
    lines = text.splitlines()
    if seed:
        suffix = f" sample {seed}"
        if not lines or not lines[0].startswith("*") or not lines[0].endswith(suffix):
            raise BenchError(f"the header's title does not name sample {seed}")
        lines[0] = lines[0][:-len(suffix)]
        for index, line in enumerate(lines):
            if line.lower().startswith(".lib "):
                lines[index] = re.sub(r"_mismatch\s*$", "", line)
            elif line.lower().startswith(".option"):
                lines[index] = re.sub(r"\bseed=\d+", "seed=1", line)
    found = "\n".join(lines) + "\n"
    if "mismatch" in found.lower():
        raise BenchError("the nominal header names a mismatch section")
    return found


def shared_fit(folder, make):
    """The fit kept in folder, made by make() under the lock when no run has made it yet."""
    folder.mkdir(parents=True, exist_ok=True)
    path, failed = folder / FIT_FILE, folder / FIT_FAILED
    with open(folder / FIT_LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if failed.is_file():
            raise BenchError(f"the fit of this corner failed: {failed.read_text().strip()}")
        if not path.is_file():
            try:
                data = make()
                written = path.with_suffix(".part")
                written.write_text(json.dumps(data))
                written.replace(path)
            except Exception as error:
                failed.write_text(f"{type(error).__name__}: {error}\n")
                raise
    try:
        return Fit(json.loads(path.read_text()))
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not a fit: {error}") from None


# TRANSISTORS

@dataclass
class Readings:
    """The seed's own transistor offsets, input-referred, in V."""
    middle: float
    low: float
    high: float
    levels_transient: bool  # the nominal nodesets failed and the seed's own levels transient ran


def read_transistors(session, fit, vdd, temperature=TEMPERATURE):
    levels_transient = False
    session.start_from(fit.levels, temperature)
    try:
        reading = session.read(0, temperature)
    except Exception:
        # Any failure from the nominal nodesets (fallback, wrong state) gets one try from the seed's
        # own power-up, as the trim bench reads it.
        session.set_levels(temperature)
        reading = session.read(0, temperature)
        levels_transient = True
    half = reading.difference / 2
    return Readings(half, rail_reading(session, vdd, 0.0, half, temperature),
                    rail_reading(session, vdd, 1.0, half, temperature), levels_transient)


def rail_reading(session, vdd, share, middle, temperature):
    """(OUTP-OUTN)/2 at source common mode share x VDDA, by a DC sweep of the source from VDDA/2.

    Each point starts from the one before, so the rail is reached in the state that the middle
    reading holds, and the sweep's first point must repeat that reading.
    """
    target = share * vdd
    step = (target - vdd / 2) / RAIL_STEPS
    vectors = {"source": "v(mid)", "half": "(v(outp)-v(outn))/2", "common": "(v(outp)+v(outn))/2"}
    found = session.sweep([*session.fresh(temperature), f"dc vmid {vdd / 2:.6g} {target:.6g} {step:.6g}"],
                          vectors, RAIL_STEPS + 1, f"model_rail {share:g}")
    # The devices keep the last point's state, so their currents are read as plain values.
    state = session.values(list(SENSE_CURRENTS.values()))
    currents = {name: abs(state[expression]) for name, expression in SENSE_CURRENTS.items()}
    where = f"source common mode {target:.3f} V"
    if abs(found["source"][-1] - target) > 1e-3:
        raise BenchError(f"the sweep toward {where} ended at {found['source'][-1]:.4f} V")
    if abs(found["half"][0] - middle) > AGREEMENT:
        raise BenchError(f"the sweep toward {where} starts at {found['half'][0] * 1e3:.4f} mV, the reading at "
                         f"{middle * 1e3:.4f} mV")
    if abs(found["common"][-1] - vdd / 2) > COMMON_MODE_LIMIT:
        raise BenchError(f"output common mode {found['common'][-1]:.4f} V at {where}")
    if abs(found["half"][-1]) > SATURATION / 2:
        raise BenchError(f"OUTP-OUTN = {2 * found['half'][-1]:.4f} V at {where}, the amplifier is saturated")
    on, off = ("n", "p") if share < 0.5 else ("p", "n")
    if currents[f"{on} switch"] < STEERED_SHARE * currents[f"{on} tail"] or currents[f"{off} switch"] > SWITCH_BOTH:
        raise BenchError(f"at {where} the n and p switches carry {currents['n switch'] * 1e6:.1f} and "
                         f"{currents['p switch'] * 1e6:.1f} uA from tails of {currents['n tail'] * 1e6:.1f} and "
                         f"{currents['p tail'] * 1e6:.1f} uA, not the intended state")
    return found["half"][-1]


# DISTORTION, GAIN AND NOISE

def static_curves(session, vdd, drive=DRIVE_MOST, steps=DRIVE_STEPS, temperature=TEMPERATURE):
    """d(vout) and n(vout) from a closed-loop DC sweep of the input pins, each side from zero."""
    vectors = {"out": "v(outp)-v(outn)", "first": "v(xdut.firstp)-v(xdut.firstn)", "in": "v(inp)-v(inn)",
               "cm": "(v(outp)+v(outn))/2"}
    sides = []
    for sign in (1, -1):
        analysis = [*session.fresh(temperature), f"dc idrive 0 {sign * drive:.6g} {sign * drive / steps:.6g}"]
        sides.append(session.sweep(analysis, vectors, steps + 1, f"model_static {sign:+d}"))
    curve = {name: list(reversed(sides[1][name][1:])) + sides[0][name] for name in vectors}
    wrong = [cm for cm in curve["cm"] if abs(cm - vdd / 2) > COMMON_MODE_LIMIT]
    if wrong:
        raise BenchError(f"the output common mode reached {wrong[0]:.4f} V in the static sweep")
    return model.fit_nonlinearity(curve["out"], curve["first"]), model.fit_nonlinearity(curve["out"], curve["in"])


def open_loop_gains(session, frequencies, temperature=TEMPERATURE, ratio="(v(outp)-v(outn))/(v(xdut.sump)-v(xdut.sumn))"):
    """Complex A = (OUTP-OUTN) / (SUMP-SUMN) in the closed loop, at equally spaced frequencies."""
    gain = {"real": f"real({ratio})", "imaginary": f"imag({ratio})"}
    count = len(frequencies)
    analysis = f"ac lin {count} {frequencies[0]:g} {frequencies[-1]:g}"
    found = session.sweep([*session.fresh(temperature), analysis], gain, count, "model_loop")
    return [complex(a, b) for a, b in zip(found["real"], found["imaginary"])]


def model_noise(session, folder, beta, gain, temperature=TEMPERATURE):
    """Input-referred density (V/rtHz) at THD_FREQUENCY from the network and the amplifier's .noise parts."""
    noise_file = folder / "model_noise.raw"
    noise_file.unlink(missing_ok=True)
    session.command([*session.fresh(temperature), f"noise v(outp,outn) idrive lin 1 {THD_FREQUENCY:g} "
                     f"{THD_FREQUENCY:g} 1", "set filetype=ascii", f"write {noise_file}"], "model_noise")
    if not noise_file.is_file():
        raise BenchError(f"ngspice wrote no {noise_file}")
    try:
        vectors = read_raw(noise_file.read_text(errors="replace"))
        parts = shares(vectors)
    except FigureError as error:
        raise BenchError(f"noise: {error}") from None
    # The bench's 50 Ohm sources fall under rest and stay out of the macro's noise.
    output = vectors["onoise_spectrum"]
    noise_gain = 1 / abs(beta)
    feedback_density = output * math.sqrt(parts["feedback resistors"])
    amplifier_density = output * math.sqrt(1 - parts["feedback resistors"] - parts[REST]) / noise_gain
    return model.input_noise(feedback_density, amplifier_density, noise_gain, gain)


def distortion(session, vdd, rin, rf, folder):
    """The model's THD at 2 Vpp and 100 kHz, its gain and its noise."""
    amplifier, network = static_curves(session, vdd)
    dc_gain = open_loop_gains(session, [10.0])[0]
    open_loop = open_loop_gains(session, [k * THD_FREQUENCY for k in range(1, 10)])
    beta = model.feedback_factor(rin, rf)

    def loop(k):
        return beta * open_loop[k - 1]

    inside, outside = model.harmonics(amplifier.error, THD_AMPLITUDE), model.harmonics(network.error, THD_AMPLITUDE)
    lines = [f"amplifier d(vout): fit residual {amplifier.residual * 1e6:.3f} uV, span {amplifier.span:.3f} V",
             f"network n(vout): fit residual {network.residual * 1e6:.3f} uV, span {network.span:.3f} V",
             f"dc gain {abs(dc_gain):.1f}, Rin {rin:.1f} Ohm, Rf {rf:.1f} Ohm", "",
             "harmonic  |T|        amplifier part (V)  network part (V)"]
    for k in model.HARMONICS:
        lines.append(f"{k:8d}  {abs(loop(k)):9.2f}  {abs(inside[k] / (1 + loop(k))):.3e}           "
                     f"{abs(rf / rin * outside[k]):.3e}")
    (folder / "model_distortion.txt").write_text("\n".join(lines) + "\n")

    gain_at = abs(model.closed_loop_gain(open_loop[0], rin, rf, THD_FREQUENCY))
    return {"thd_db": model.thd(THD_AMPLITUDE, loop, amplifier, network, rf / rin),
            "gain": abs(model.closed_loop_gain(dc_gain, rin, rf)),
            "dc_gain_db": 20 * math.log10(abs(dc_gain)),
            "noise_nv": model_noise(session, folder, beta, gain_at) * 1e9}


# BENCH

def read_deviations(deck, folder, startup, vdd, circuit):
    """Every instance's drawn deviations, from a session of the seeded netlist that runs no analysis."""
    session = ModelSession(deck, folder / "model_deviations.log", startup, vdd)
    try:
        deviations = session.values(circuit.deviation_expressions())
    except BaseException:
        session.close(check=False)
        raise
    session.close()
    return deviations


def bench(environment):
    files = bench_files(environment)
    folder, vdd, netlist, top = files.folder, files.vdd, files.netlist, files.top
    seed = environment.get("SIGNOFF_SEED") or None
    started = time.monotonic()

    deck = model_deck(folder / "model.sp", files.header, netlist, top)
    circuit = Circuit(netlist.read_text(), ROOT / "spice", top.read_text(), bench_nets(deck.read_text()))
    startup = startup_folder(environment, folder)
    header = nominal_header(files.header.read_text(), seed)
    kept = nominal_folder(folder, seed)

    def make():
        fit_folder = kept / "model_fit"
        fit_folder.mkdir(parents=True, exist_ok=True)
        (fit_folder / "header.spice").write_text(header)
        data = make_fit(fit_folder, fit_folder / "header.spice", netlist, top, circuit, vdd, startup)
        report_fit(kept / "model_fit.txt", data)
        return data

    fit = shared_fit(kept, make)
    if fit.data["header"] != header:
        raise BenchError(f"the fit in {kept} was made from another header than this run's nominal one")
    fitted = time.monotonic()
    if not seed:
        deck = model_deck(folder / "model.sp", files.header, netlist, top, extra=perturbation_lines(circuit.nets()))
        return nominal_figures(deck, folder, startup, vdd, fit)

    deviations = read_deviations(deck, folder, startup, vdd, circuit)
    read = time.monotonic()
    session = ModelSession(deck, folder / "model.log", startup, vdd)
    try:
        readings = read_transistors(session, fit, vdd)
    except BaseException:
        session.close(check=False)
        raise
    session.close()
    done = time.monotonic()

    modelled = {name: fit.offset(circuit, deviations, name) for name in COMMON_MODES}
    measured = {"middle": readings.middle, "low": readings.low, "high": readings.high}
    report(folder / "model_offset.txt", fit, circuit, deviations, modelled, measured, readings,
           (fitted - started, read - fitted, done - read))
    rails = max(abs(modelled[name] - measured[name]) for name in ("low", "high"))
    return {"offset_error_mv": abs(modelled["middle"] - measured["middle"]) * 1e3,
            "offset_model_mv": modelled["middle"] * 1e3, "offset_transistor_mv": measured["middle"] * 1e3,
            "model_offset_rails_mv": rails * 1e3,
            "offset_low_model_mv": modelled["low"] * 1e3, "offset_low_transistor_mv": measured["low"] * 1e3,
            "offset_high_model_mv": modelled["high"] * 1e3, "offset_high_transistor_mv": measured["high"] * 1e3}


def report(path, fit, circuit, deviations, modelled, measured, readings, seconds):
    lines = ["source common mode  model mV   transistors mV"]
    for name in COMMON_MODES:
        lines.append(f"  {name:16s} {modelled[name] * 1e3:+9.4f}  {measured[name] * 1e3:+9.4f}")
    lines += ["", f"{seconds[0]:.1f} s to reach the fit, {seconds[1]:.1f} s for the drawn deviations, "
              f"{seconds[2]:.1f} s for the transistors' readings"
              + (" (own levels transient)" if readings.levels_transient else "")]
    for name in COMMON_MODES:
        lines += ["", f"group contributions at {name} source common mode, mV"]
        groups = fit.by_group(circuit, deviations, name)
        lines += [f"  {group:32s} {share * 1e3:+.4f}" for group, share in sorted(groups.items(), key=lambda item: -abs(item[1]))]
    Path(path).write_text("\n".join(lines) + "\n")


def report_fit(path, data):
    lines = [f"nominal fit at {data['temperature']:g} C, VDDA {data['vdd']:g} V"]
    for name, point in data["points"].items():
        lines.append(f"  {name}: nominal offset {point['offset'] * 1e3:+.5f} mV, "
                     f"{len(point['transresistance'])} nets perturbed, {data['seconds'][name]:.1f} s")
    lines += [f"  single devices: {data['seconds']['single devices']:.1f} s", "",
              "figures"] + [f"  {name} = {value:.6g}" for name, value in data["figures"].items()]
    for name, point in data["points"].items():
        lines += ["", f"current per W and per L of the devices above 1 uA at {name} source common mode"]
        groups = {}
        for device in point["devices"].values():
            if "length" in device and device["current"] > 1e-6:
                groups.setdefault(device["group"], []).append((device["width"], device["length"]))
        for group, found in sorted(groups.items()):
            widths, lengths = zip(*found)
            lines.append(f"  {group:32s} W {min(widths):+.3f} to {max(widths):+.3f}, "
                         f"L {min(lengths):+.3f} to {max(lengths):+.3f}")
    for name, point in data["points"].items():
        lines += ["", f"transresistance at {name} source common mode, mV per uA"]
        lines += [f"  {net:32s} {value * 1e-3:+.4f}" for net, value in sorted(point["transresistance"].items())]
    Path(path).write_text("\n".join(lines) + "\n")
