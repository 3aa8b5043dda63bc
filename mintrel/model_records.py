import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from mintrel import model
from mintrel.kit import KitError, write_startup
from mintrel.model_bench import (ROOT, BenchError, Circuit, ModelSession, THD_FREQUENCY, bench_nets, dac_groups,
                                 feedback_resistors, fit_point, fit_session, model_deck, open_loop_gains, parse_values,
                                 perturbation_lines, point_offset, point_trim_offset, read_deviations, size_coefficients,
                                 static_curves)
from mintrel.trim import problems

CODES = range(-31, 32)
SHARES = (0.0, 0.5, 1.0)  # source common mode over VDDA
TEMPERATURES = (-40.0, 27.0, 105.0)
AMPLITUDES = (0.25, 0.5, 1.0, 1.25, 1.5)  # V peak of OUTP-OUTN
FREQUENCIES = (10e3, 30e3, 100e3, 300e3, 1e6)
RECORD_DRIVE = 9.5e-3  # A into the input pins, past 1.6 V of OUTP-OUTN
RECORD_STEPS = 19


class Record:
    """Lines of a record, written as they come, so that a record that stops keeps what it reached."""

    def __init__(self, path, title, command):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.file = open(self.path, "w", buffering=1)
        self.add(title, f"command: {command}", "")

    def add(self, *lines):
        for line in lines:
            self.file.write(line + "\n")
            print(line, flush=True)

    def close(self, error=None):
        self.add("", f"record failed: {error}" if error else "record complete")
        self.file.close()


# RUN FOLDER

def sources(run, sample):
    """Header and netlist that a model bench run left for its nominal run or one sample."""
    where = Path(run) / "spec" / "model" / (f"tt_sample_{sample}" if sample else "tt")
    header, netlist = where / "header.spice", where / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist; run make model-run first")
    found = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header.read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError(f"{header} sets no vdd")
    return header.resolve(), netlist.resolve(), float(found[1])


def startup_for(folder):
    try:
        return write_startup(folder / "startup")
    except KitError as error:
        raise BenchError(str(error)) from None


def session_for(folder, header, netlist, vdd, share=0.5):
    """A model session whose shorted inputs sit at share x VDDA, and the circuit of its netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    top = ROOT / "spice" / "mintrel.spice"
    probe = model_deck(folder / "model.sp", header, netlist, top, share)
    circuit = Circuit(netlist.read_text(), ROOT / "spice", top.read_text(), bench_nets(probe.read_text()))
    deck = model_deck(folder / "model.sp", header, netlist, top, share, perturbation_lines(circuit.nets()))
    return ModelSession(deck, folder / "model.log", startup_for(folder), vdd, levels=True), circuit


class Seed:
    """A mismatch sample of the run: its drawn deviations, and nominal fits on the run's nominal header."""

    def __init__(self, run, sample, folder):
        self.header, self.netlist, self.vdd = sources(run, sample)
        self.nominal, _, _ = sources(run, None)
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        self.startup = startup_for(folder)
        self.top = ROOT / "spice" / "mintrel.spice"
        deck = model_deck(folder / "seed.sp", self.header, self.netlist, self.top)
        self.circuit = Circuit(self.netlist.read_text(), ROOT / "spice", self.top.read_text(),
                               bench_nets(deck.read_text()))
        self.deviations = read_deviations(deck, folder, self.startup, self.vdd, self.circuit)

    def fit(self, name, share, temperature):
        """A nominal point at share and temperature, from a session with its own levels transient there."""
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        session = fit_session(place, "nominal", self.nominal, self.netlist, self.top, self.circuit, self.vdd,
                              self.startup, share)
        try:
            point, values = fit_point(session, self.circuit, self.circuit.nets(), temperature)
        except BaseException:
            session.close(check=False)
            raise
        session.close()
        for (_, path), (width, length) in size_coefficients(place, self.nominal, self.circuit, {name: values},
                                                            self.vdd, self.startup, temperature).items():
            point["devices"][path].update(width=width, length=length)
        untrimmed = point_offset(point, self.circuit, self.deviations)
        groups = dac_groups(point, self.circuit, self.deviations)
        return point, untrimmed, groups

    def session(self, name, share):
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        deck = model_deck(place / "seed.sp", self.header, self.netlist, self.top, share)
        return ModelSession(deck, place / "seed.log", self.startup, self.vdd, levels=True)


def transfer_against_transistors(record, session, modelled_at, temperature):
    """Model and transistor offset at every code; returns both transfers in V."""
    modelled, measured = {}, {}
    record.add(f"{'code':>5} {'model mV':>10} {'transistors mV':>15} {'difference mV':>14}")
    for code in CODES:
        modelled[code] = modelled_at(code)
        measured[code] = session.read(code, temperature).offset_mv * 1e-3
        record.add(f"{code:5d} {modelled[code] * 1e3:10.4f} {measured[code] * 1e3:15.4f} "
                   f"{(modelled[code] - measured[code]) * 1e3:14.4f}")
    return modelled, measured


def summary(record, modelled, measured):
    difference = model.worst(modelled[code] - measured[code] for code in CODES)
    record.add(f"worst difference {difference * 1e3:+.4f} mV",
               f"greatest step: model {model.worst(model.trim_steps(modelled).values()) * 1e3:.4f} mV, "
               f"transistors {model.worst(model.trim_steps(measured).values()) * 1e3:.4f} mV")


# RECORDS

def trim_record(record, run, sample, folder):
    seed = Seed(run, sample, folder)
    for share in SHARES:
        record.add(f"source common mode {share * seed.vdd:.3f} V")
        point, untrimmed, groups = seed.fit(f"trim_{share:g}", share, 27.0)
        session = seed.session(f"trim_{share:g}", share)
        try:
            record.add(f"model untrimmed {untrimmed * 1e3:+.4f} mV, model LSB step "
                       f"{-point['transresistance']['xdut.foldtopp'] * groups[1] * 1e3:.4f} mV")
            summary(record, *transfer_against_transistors(
                record, session, lambda code: point_trim_offset(point, code, untrimmed, groups), 27.0))
        except BaseException:
            session.close(check=False)
            raise
        session.close()
        record.add("")


def temperature_record(record, run, sample, folder):
    seed = Seed(run, sample, folder)
    transfers = {}
    for temperature in TEMPERATURES:
        # One session a temperature: a levels transient at 27 C after one at -40 C in the same
        # session stopped at 0.2 ns on a time step too small.
        point, untrimmed, groups = seed.fit(f"temperature_{temperature:g}", 0.5, temperature)
        session = seed.session(f"temperature_{temperature:g}", 0.5)
        try:
            record.add(f"temperature {temperature:g} C", f"model untrimmed {untrimmed * 1e3:+.4f} mV")
            transfers[temperature] = transfer_against_transistors(
                record, session, lambda code: point_trim_offset(point, code, untrimmed, groups), temperature)
            summary(record, *transfers[temperature])
            record.add("")
        except BaseException:
            session.close(check=False)
            raise
        session.close()
    record.add("drift per code against 27 C, uV/C (model, transistors), worst of -40 and 105 C")
    for code in CODES:
        drifts = []
        for which in (0, 1):
            middle = transfers[27.0][which][code]
            drifts.append(model.worst([(transfers[-40.0][which][code] - middle) / 67 * 1e6,
                                       (transfers[105.0][which][code] - middle) / 78 * 1e6]))
        record.add(f"{code:5d} {drifts[0]:9.3f} {drifts[1]:9.3f}")


# Transistor checks of the THD table where the model expects the most distortion.
CHECKS = ((1e6, 0.5, 3e-6), (1e6, 1.0, 3e-6), (1e6, 1.5, 3e-6))  # Hz, V peak of OUTP-OUTN, s before the window
CHECK_STEP = 0.25e-9  # s, fixed tmax


def transistor_thd(session, frequency, drive, start):
    """THD (dB) and amplitude (V) of OUTP-OUTN over two periods from start of a transient with a sine drive."""
    stop = start + 2 / frequency
    # The linearized record holds both ends of the two periods, and the repeated end leaked a sine
    # lagging 3 degrees into the harmonics at -89 dB, so the last point is left out.
    last = round(2 / frequency / CHECK_STEP) - 1
    commands = [f"alterparam model_drive_amplitude={drive:.6g}", f"alterparam model_drive_frequency={frequency:g}",
                "reset", "option temp=27 reltol=1e-5", "save outp outn",
                f"tran {CHECK_STEP:g} {stop:g} {start:g} {CHECK_STEP:g}",
                "linearize v(outp) v(outn)", f"let check_out = v(outp)[0,{last}] - v(outn)[0,{last}]",
                f"let check_phase = 2 * pi * {frequency:g} * (time[0,{last}] - {start:g})", "let check_power = 0"]
    commands += ["let check_fundamental = sqrt(mean(check_out * cos(check_phase))^2 + "
                 "mean(check_out * sin(check_phase))^2)"]
    for order in model.HARMONICS:
        commands += [f"let check_power = check_power + mean(check_out * cos({order} * check_phase))^2 + "
                     f"mean(check_out * sin({order} * check_phase))^2"]
    commands += ["let check_thd = 10 * log10(4 * check_power) - 20 * log10(2 * check_fundamental)",
                 "let check_amplitude = 2 * check_fundamental", "print check_thd check_amplitude",
                 "destroy all", "delete all", "alterparam model_drive_amplitude=0"]
    found = parse_values(session.command(commands, f"model_check {frequency:g}"), ["check_thd", "check_amplitude"])
    return found["check_thd"], found["check_amplitude"]


def thd_record(record, run, folder):
    header, netlist, vdd = sources(run, None)
    session, circuit = session_for(folder / "thd", header, netlist, vdd)
    try:
        reading = session.read(0)
        rin, rf = feedback_resistors(circuit, session.values(circuit.expressions()))
        amplifier, network = static_curves(session, vdd, RECORD_DRIVE, RECORD_STEPS)
        transfer = open_loop_gains(session, [10.0], ratio="(v(outp)-v(outn))")[0].real / 1e-3
        record.add(f"output offset at code 0 {reading.offset_mv:+.4f} mV, Rin {rin:.1f} Ohm, Rf {rf:.1f} Ohm",
                   f"static fit spans {amplifier.span:.3f} V, residuals {amplifier.residual * 1e6:.3f} uV "
                   f"(FIRSTP-FIRSTN) and {network.residual * 1e6:.3f} uV (INP-INN)", "")
        beta = model.feedback_factor(rin, rf)
        loops = {frequency: open_loop_gains(session, [k * frequency for k in range(1, 10)])
                 for frequency in FREQUENCIES}
        checks = []
        for frequency, amplitude, start in CHECKS:
            found = transistor_thd(session, frequency, amplitude / transfer, start)
            beta_loop = [beta * gain for gain in open_loop_gains(session, [k * frequency for k in range(1, 10)])]
            checks.append((frequency, start, found, model.thd(found[1], lambda k: beta_loop[k - 1], amplifier,
                                                                   network, rf / rin)))
    except BaseException:
        session.close(check=False)
        raise
    session.close()
    record.add("THD in dB, amplitude in V peak of OUTP-OUTN across, frequency down",
               f"{'kHz':>8}" + "".join(f"{amplitude:>9.2f}" for amplitude in AMPLITUDES))
    for frequency in FREQUENCIES:
        row = []
        for amplitude in AMPLITUDES:
            try:
                row.append(f"{model.thd(amplitude, lambda k: beta * loops[frequency][k - 1], amplifier, network, rf / rin):9.1f}")
            except model.ModelError:
                row.append(f"{'beyond':>9}")
        record.add(f"{frequency / 1e3:8g}" + "".join(row))
    record.add("", "loop gain |T| at the fundamental: " + ", ".join(
        f"{abs(beta * loops[frequency][0]):.1f} at {frequency / 1e3:g} kHz" for frequency in FREQUENCIES), "",
        f"transistor checks, transient with a fixed step of {CHECK_STEP * 1e9:g} ns and reltol 1e-5")
    for frequency, start, (measured, reached), modelled in checks:
        record.add(f"{frequency / 1e3:g} kHz, {reached:.3f} V peak, two periods from {start * 1e6:g} us: "
                   f"transistors {measured:.1f} dB, model {modelled:.1f} dB")
    if THD_FREQUENCY not in FREQUENCIES:
        raise BenchError("the record misses the specification's frequency")


# Single devices of the pair and degeneration sizes, each altered in turn from its own mismatch draw.
DEVICE_DECK = """* model device check
.include "{header}"
vdn dn 0 2.0
vgn gn 0 0.85
xmn dn gn 0 0 sg13_hv_nmos w=17u l=6u
vdp dp 0 1.3
vgp gp 0 2.45
vsp sp 0 3.3
xmp dp gp sp sp sg13_hv_pmos w=35u l=2.85u
vr r 0 1.0
xr r 0 0 rppd w=4u l=36.5u
.control
set numdgt=12
{steps}
.endc
.end
"""
ALTERATIONS = {"delvto": ("+", 1e-3), "factuo": ("*", 1.01), "w": ("*", 1.01), "l": ("*", 1.01)}
DEVICE_VECTORS = {"n": "@n.xmn.nsg13_hv_nmos", "p": "@n.xmp.nsg13_hv_pmos"}
RPPD = "@n.xr.nr1"


BASE_VALUES = ([f"{vector}[{name}]" for vector in DEVICE_VECTORS.values() for name in ("ids", "gm", *ALTERATIONS)]
               + [f"{RPPD}[{name}]" for name in ("nsmm_rsh", "nsmm_w", "nsmm_l", "weff_um", "leff_um")] + ["i(vr)"])


def run_devices(folder, header, startup, name, steps, wanted):
    """One batch run of the device deck; the values it printed."""
    deck = folder / f"devices_{name}.sp"
    deck.write_text(DEVICE_DECK.format(header=header, steps="\n".join(steps)))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(startup)))
    text = done.stdout + done.stderr
    (folder / f"devices_{name}.log").write_text(text)
    if done.returncode != 0 or problems(text):
        raise BenchError(f"ngspice: {'; '.join(problems(text)[:3]) or done.returncode}")
    return parse_values(text, wanted)


def device_record(record, run, sample, folder):
    header, _, _ = sources(run, sample)
    folder.mkdir(parents=True, exist_ok=True)
    startup = startup_for(folder)
    base = run_devices(folder, header, startup, "base", ["op", f"print {' '.join(BASE_VALUES)}"], BASE_VALUES)
    record.add("relative change of |ID| per relative change of each parameter (per volt over gm for delvto)",
               f"{'parameter':>10} {'nmos':>9} {'pmos':>9} {'model':>7}")
    for name, (how, size) in ALTERATIONS.items():
        row = []
        for side, vector in DEVICE_VECTORS.items():
            kept = base[f"{vector}[{name}]"]
            value = kept + size if how == "+" else kept * size
            current = f"{vector}[ids]"
            changed = run_devices(folder, header, startup, f"{side}_{name}",
                                  [f"alter {vector}[{name}] = {value:.12g}", "op", f"print {current}"], [current])
            if name == "delvto":
                row.append((changed[current] - base[current]) / size / base[f"{vector}[gm]"])
            else:
                row.append((changed[current] / base[current] - 1) / (size - 1))
        expected = {"delvto": -1, "factuo": 1, "w": 1, "l": -1}[name]
        record.add(f"{name:>10} {row[0]:9.4f} {row[1]:9.4f} {expected:7d}")
    undone = run_devices(folder, header, startup, "rppd", [*(f"alter {RPPD}[{name}] = 0" for name in
                                                             ("nsmm_rsh", "nsmm_w", "nsmm_l")), "op", "print i(vr)"],
                         ["i(vr)"])["i(vr)"]
    measured = undone / base["i(vr)"] - 1
    drawn = [base[f"{RPPD}[{name}]"] for name in ("nsmm_rsh", "nsmm_w", "nsmm_l")]
    widened, lengthened = model.rppd_size_deviation(drawn[1], drawn[2], 4.0, 36.5)
    predicted = model.rppd_deviation(*drawn, 4.0, 36.5, base[f"{RPPD}[weff_um]"] - widened,
                                     base[f"{RPPD}[leff_um]"] - lengthened)
    record.add("", f"rppd w=4u l=36.5u, nsmm_rsh {base[RPPD + '[nsmm_rsh]']:+.4f}, nsmm_w {base[RPPD + '[nsmm_w]']:+.4f}, "
               f"nsmm_l {base[RPPD + '[nsmm_l]']:+.4f}: resistance deviation {measured:+.4e} from the operating "
               f"points, {predicted:+.4e} from the model")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mintrel.model_records")
    parser.add_argument("record", choices=("trim", "temperature", "thd", "devices"))
    parser.add_argument("--run", required=True, help="out folder of a signoff sim run of the model bench")
    parser.add_argument("--sample", type=int, default=1)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    folder = Path(options.out).with_suffix("").resolve()
    titles = {"trim": "trim transfer, model against transistors, at three source common modes",
              "temperature": "offset per code at -40, 27 and 105 C, model against transistors",
              "thd": "model THD over amplitude and frequency, tt, source common mode VDDA/2",
              "devices": "the model's deviation coefficients against single devices of the kit"}
    record = Record(options.out, titles[options.record], "python3 -m mintrel.model_records " + " ".join(
        sys.argv[1:] if arguments is None else arguments))
    started = time.monotonic()
    try:
        if options.record == "trim":
            trim_record(record, options.run, options.sample, folder)
        elif options.record == "temperature":
            temperature_record(record, options.run, options.sample, folder)
        elif options.record == "devices":
            device_record(record, options.run, options.sample, folder)
        else:
            thd_record(record, options.run, folder)
    except Exception as error:
        record.close(f"{type(error).__name__}: {error}")
        return 1
    record.add("", f"{time.monotonic() - started:.0f} s")
    record.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
