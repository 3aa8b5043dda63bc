import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from mintrel import model
from mintrel.fallback import FALLBACK, REST, FigureError, read_raw, shares
from mintrel.model import Element
from mintrel.model_netlist import NetlistError, block, dummy, match, subcircuits
from mintrel.trim import MACRO_OPTIONS, Session, bench_files, problems, startup_folder, write_deck

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = ("vdda", "0")

LEAST_NET_CURRENT = 10e-9  # A; a net that carries less is not perturbed
INJECTION_SHARE = 0.1  # of the net's own current
MOST_INJECTION = 1e-6  # A
AGREEMENT = 1e-6  # V of (OUTP-OUTN)/2, perturbation sweep against the transistors' reading

TEMPERATURE = 27.0  # C, as the trim bench's untrimmed offset
THD_FREQUENCY = 100e3
THD_AMPLITUDE = 1.0  # V peak of OUTP-OUTN, 2 Vpp differential
DRIVE_MOST = 7e-3  # A into the input pins, near 1.35 V of OUTP-OUTN
DRIVE_STEPS = 14  # each side of zero
COMMON_MODE_LIMIT = 0.025  # V from vdd/2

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
                self.devices.append(Device(f"xdut.{instance.name}.{device.name}", device.kind,
                                           group_of(cell, names[device.name]), names[device.name],
                                           (resolve(device.drain), resolve(device.source)),
                                           [(device.w, device.l)]))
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

    def expressions(self):
        found = [f"v({net})" for net in (*self.nets(), "vdda")]
        for device in self.devices:
            if device.kind == "chain":
                found += [f"@n.{segment}.nr1[{name}]" for segment in device.segments for name in RPPD_VALUES]
            else:
                found += [f"{mos_vector(device)}[{name}]" for name in MOS_VALUES]
        return found

    def elements(self, values):
        """The model's elements, each with its own channel current (A), from an operating point's values."""
        found = []
        for device in self.devices:
            first, second = device.nets
            high, low = (first, second) if voltage(values, first) >= voltage(values, second) else (second, first)
            if device.kind == "chain":
                error, current = chain_error(device, values)
            else:
                error, current = mos_error(device, values)
            found.append((Element(device.schematic, device.group, high, low, error), current))
        return found


MOS_VALUES = ("delvto", "factuo", "w", "l", "gm", "ids")
RPPD_VALUES = ("nsmm_rsh", "nsmm_w", "nsmm_l", "weff_um", "leff_um", "r_dc", "ibody")


def voltage(values, net):
    return 0.0 if net == "0" else values[f"v({net})"]


def mos_error(device, values):
    read = {name: values[f"{mos_vector(device)}[{name}]"] for name in MOS_VALUES}
    (w, l), = device.drawn
    error = model.mos_current_error(read["gm"], read["ids"], read["delvto"], read["factuo"], read["w"], read["l"], w, l)
    return error, abs(read["ids"])


def chain_error(device, values):
    segments = []
    for segment, (w, l) in zip(device.segments, device.drawn):
        read = {name: values[f"@n.{segment}.nr1[{name}]"] for name in RPPD_VALUES}
        deviation = model.rppd_deviation(read["nsmm_rsh"], read["nsmm_w"], read["nsmm_l"], w * 1e6, l * 1e6,
                                         read["weff_um"], read["leff_um"])
        segments.append((read["r_dc"], deviation))
    current = values[f"@n.{device.segments[0]}.nr1[ibody]"]
    return model.chain_current_error(current, segments), abs(current)


def mos_vector(device):
    return f"@n.{device.path}.nsg13_hv_{device.kind}"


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

@dataclass
class Fit:
    """The model at one operating point: its elements, their transresistances, and the transistors' reading."""
    reading: object
    elements: list  # (Element, channel current in A)
    transresistance: dict  # net: V of (OUTP-OUTN)/2 per A
    values: dict
    seconds: tuple = (0.0, 0.0)  # wall time of the transistors' reading and of the model's own steps

    @property
    def bare(self):
        return [element for element, _ in self.elements]

    def offset(self):
        return model.offset(self.bare, self.transresistance)

    def dac_groups(self):
        """Sum of the unit currents of each DAC group, by weight."""
        groups = dict.fromkeys(DAC_WEIGHTS, 0.0)
        units = 0
        for element, current in self.elements:
            if element.group != "DAC units":
                continue
            found = re.search(r"\.group(\d+)$", element.high)
            if not found or int(found[1]) not in groups:
                raise BenchError(f"DAC unit {element.name} drains into {element.high}, no group line")
            groups[int(found[1])] += current
            units += 1
        if not units:
            raise BenchError("the netlist holds no DAC unit")
        return groups

    def trim_step(self):
        """Largest input-referred change (V) between adjacent codes from -31 to +31."""
        transfer = {code: self.trim_offset(code) for code in range(-31, 32)}
        return max(abs(step) for step in model.trim_steps(transfer).values())

    def trim_offset(self, code):
        return model.trim_offset(code, self.offset(), self.dac_groups(), self.transresistance[FOLD_P],
                                 self.transresistance[FOLD_N])


FOLD_P, FOLD_N = "xdut.foldtopp", "xdut.foldtopn"
DAC_WEIGHTS = (1, 2, 4, 8, 16)


def fit(session, circuit, nets, temperature=27.0):
    started = time.monotonic()
    reading = session.read(0, temperature)
    read = time.monotonic()
    values = session.values(circuit.expressions())
    elements = circuit.elements(values)
    transresistance = transresistances(session, elements, nets, reading.difference / 2, temperature)
    return Fit(reading, elements, transresistance, values, (read - started, time.monotonic() - read))


def transresistances(session, elements, nets, half_difference, temperature):
    """(OUTP-OUTN)/2 per ampere injected into each net that carries current, by one DC sweep."""
    carried = {}
    for element, current in elements:
        for net in (element.high, element.low):
            carried[net] = carried.get(net, 0.0) + current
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


def feedback_resistors(circuit, values):
    """Rin and Rf from the operating point, each the mean of the two sides."""
    found = {"rin": [], "rf": []}
    for device in circuit.devices:
        if device.kind == "chain" and device.group == "feedback":
            total = sum(values[f"@n.{segment}.nr1[r_dc]"] for segment in device.segments)
            found["rin" if device.schematic.startswith("xri") else "rf"].append(total)
    if len(found["rin"]) != 2 or len(found["rf"]) != 2:
        raise BenchError(f"feedback chains: {len(found['rin'])} input and {len(found['rf'])} feedback")
    return sum(found["rin"]) / 2, sum(found["rf"]) / 2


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

def bench(environment):
    files = bench_files(environment)
    folder, vdd, header, netlist, top = files.folder, files.vdd, files.header, files.netlist, files.top
    sampled = bool(environment.get("SIGNOFF_SEED"))

    probe = write_deck(folder / "model.sp", header, netlist, top, MACRO_OPTIONS)
    circuit = Circuit(netlist.read_text(), ROOT / "spice", top.read_text(), bench_nets(probe.read_text()))
    nets = circuit.nets()
    deck = write_deck(folder / "model.sp", header, netlist, top, [*MACRO_OPTIONS, "", *perturbation_lines(nets)])
    startup = startup_folder(environment, folder)

    session = ModelSession(deck, folder / "model.log", startup, vdd, levels=True)
    try:
        fitted = fit(session, circuit, nets, TEMPERATURE)
        figures = {}
        if not sampled:
            rin, rf = feedback_resistors(circuit, fitted.values)
            figures = distortion(session, vdd, rin, rf, folder)
            figures["trim_step_mv"] = fitted.trim_step() * 1e3
    except BaseException:
        session.close(check=False)
        raise
    session.close()

    predicted, measured = fitted.offset(), fitted.reading.difference / 2
    report(folder / "model_offset.txt", fitted, predicted, measured)
    return {"offset_error_mv": abs(predicted - measured) * 1e3, "offset_model_mv": predicted * 1e3,
            "offset_transistor_mv": measured * 1e3, **figures}


def report(path, fitted, predicted, measured):
    lines = [f"model {predicted * 1e3:.4f} mV, transistors {measured * 1e3:.4f} mV, "
             f"{len(fitted.transresistance)} nets perturbed",
             f"{fitted.seconds[0]:.1f} s for the transistors' reading (levels transient and operating point), "
             f"{fitted.seconds[1]:.1f} s for the model's values and perturbations", "", "group contributions, mV"]
    groups = model.offset_by_group(fitted.bare, fitted.transresistance)
    for group, share in sorted(groups.items(), key=lambda item: -abs(item[1])):
        lines.append(f"  {group:32s} {share * 1e3:+.4f}")
    lines += ["", "transresistance, mV per uA"]
    lines += [f"  {net:32s} {value * 1e-3:+.4f}" for net, value in sorted(fitted.transresistance.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def main(environment=None):
    try:
        figures = bench(os.environ if environment is None else environment)
    except Exception as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
