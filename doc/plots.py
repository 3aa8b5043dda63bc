import argparse
import cmath
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_3v0_105c", "ss_3v0_m40c", "ff_3v6_m40c"]
SHARES = ["0", "0.5", "1"]
PLOTS = ["open_loop", "loop_sweep", "settling", "thd", "noise", "offset", "offset_common_mode"]
ROOT = Path(__file__).resolve().parents[1]

# AGREEMENT WITH THE BENCH'S OWN FIGURES
UGB_TOLERANCE = 0.01  # relative
DC_GAIN_TOLERANCE_DB = 0.1
MARGIN_TOLERANCE_DEG = 0.5
SETTLING_TOLERANCE_NS = 1.0
THD_TOLERANCE_DB = 0.05
NOISE_TOLERANCE = 0.01  # relative
STEP_TOLERANCE_V = 0.05

INPUT_EDGE = {"rise": 1.0005e-6, "fall": 2.0005e-6}  # s, midpoint of the settle bench's input edges
SETTLING_SHARE = 0.001
FINAL_WINDOW = 20e-9  # s at the end of each cut-out, where the step has settled
NOISE_FREQUENCY = 100e3
COMMON_MODE_POINTS = 9  # 0 to VDDA in eighths, as the sweep reads them
CMRR_TOLERANCE = 2e-3  # relative, on the rail-to-rail offset change
TABLE_ROUNDING_MV = 2e-4  # two steps of the last digit


class PlotDataError(RuntimeError):
    pass


# READERS

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotDataError(f"{path}: {error.strerror}") from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotDataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotDataError(f"{where}: {text}")
    return value


def read_wrdata(path, name, complex_values=False, fewest=2):
    """Scale and values of one vector that ngspice's wrdata wrote with wr_vecnames set."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise PlotDataError(f"{path}: empty")
    header = lines[0]
    expected = 3 if complex_values else 2
    if len(header) != expected or any(word != name for word in header[1:]):
        raise PlotDataError(f"{path}: header {' '.join(header)!r}, expected a scale and {name}")
    scale, values = [], []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != expected:
            raise PlotDataError(f"{path} line {number}: {len(words)} columns, expected {expected}")
        numbers = [_number(word, f"{path} line {number}") for word in words]
        scale.append(numbers[0])
        values.append(complex(numbers[1], numbers[2]) if complex_values else numbers[1])
    if len(scale) < fewest:
        raise PlotDataError(f"{path}: {len(scale)} points, expected at least {fewest}")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise PlotDataError(f"{path}: the scale does not rise")
    return scale, values


FIGURE = re.compile(r"^figure (\w+) (\S+)\s*$")
STEP = re.compile(r"^step cm (\S+) dc_gain (\S+) ugb (\S+) pm_diff (\S+) pm_loop1 (\S+) pm_loop2 (\S+) "
                  r"wrong states (\S+)\s*$")
SHARE_LINE = re.compile(r"^source_cm_share = (\S+) (.*)$")
HARMONIC = re.compile(r"^harmonic cm_share (\S+) order (\S+) amplitude (\S+)\s*$")
NAMED = re.compile(r"(\w+) = (\S+)")


def figures(log, where):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = _number(match[2], f"{where} figure {match[1]}")
    return found


def figure(log, name, where):
    found = figures(log, where)
    if name not in found:
        raise PlotDataError(f"{where}: no figure {name}, so the bench was voided or did not finish")
    return found[name]


def loop_steps(log, where):
    steps = []
    for line in log.splitlines():
        text = line.strip()
        if not text.startswith("step cm"):
            continue
        match = STEP.match(text)
        if match is None:
            raise PlotDataError(f"{where}: garbled step line {text!r}")
        values = [_number(word, f"{where} step line") for word in match.groups()]
        if values[6] != 0:
            raise PlotDataError(f"{where}: step at {values[0]} V met a wrong state")
        steps.append(dict(zip(["cm", "dc_gain", "ugb", "pm_diff", "pm_loop1", "pm_loop2"], values)))
    if len(steps) < 2:
        raise PlotDataError(f"{where}: {len(steps)} step lines")
    if any(later["cm"] <= earlier["cm"] for earlier, later in zip(steps, steps[1:])):
        raise PlotDataError(f"{where}: the step lines do not rise in common mode")
    return steps


def share_values(log, where):
    """The name = value pairs of each 'source_cm_share = X' line, by share."""
    found = {}
    for line in log.splitlines():
        match = SHARE_LINE.match(line.strip())
        if match is None:
            continue
        share = match[1]
        if share in found:
            raise PlotDataError(f"{where}: source common-mode share {share} printed twice")
        found[share] = {name: _number(value, f"{where} share {share} {name}")
                        for name, value in NAMED.findall(match[2])}
    missing = [share for share in SHARES if share not in found]
    if missing:
        raise PlotDataError(f"{where}: no line for source common-mode share {', '.join(missing)}")
    return found


def harmonic_amplitudes(log, where):
    """{share: {order: amplitude}} from the THD bench's harmonic lines, orders 2 to 9."""
    found = {}
    for line in log.splitlines():
        text = line.strip()
        if not text.startswith("harmonic "):
            continue
        match = HARMONIC.match(text)
        if match is None:
            raise PlotDataError(f"{where}: garbled harmonic line {text!r}")
        order = _number(match[2], where)
        if order != int(order):
            raise PlotDataError(f"{where}: harmonic order {match[2]}")
        orders = found.setdefault(match[1], {})
        if int(order) in orders:
            raise PlotDataError(f"{where}: harmonic {int(order)} at share {match[1]} printed twice")
        orders[int(order)] = _number(match[3], where)
    for share in SHARES:
        if sorted(found.get(share, {})) != list(range(2, 10)):
            raise PlotDataError(f"{where}: share {share} lacks some of harmonics 2 to 9")
    return found


def view(folder):
    """The view that a run simulated, from the cell netlist signoff wrote beside it."""
    text = read_text(Path(folder) / "cells.spice")
    extracted = len(re.findall(r"^\* \w+, extracted by Magic", text, flags=re.MULTILINE))
    return f"extracted core ({extracted} drawn blocks extracted)" if extracted else "schematic"


def corners(run, bench):
    folder = Path(run) / "spec" / bench
    found = [corner for corner in CORNERS if (folder / corner / "run.log").is_file()]
    if not found:
        raise PlotDataError(f"{folder}: no corner of the {bench} bench has a run.log")
    return found


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not (folder / "run.log").is_file():
        raise PlotDataError(f"{folder}: no run.log")
    return folder


# CURVE FIGURES

def crossing(frequency, magnitude_db):
    """First falling 0 dB crossing, interpolated in log frequency."""
    for index in range(1, len(frequency)):
        if magnitude_db[index - 1] >= 0 > magnitude_db[index]:
            share = magnitude_db[index - 1] / (magnitude_db[index - 1] - magnitude_db[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            return 10 ** (low + share * (high - low)), index
    raise PlotDataError("the curve never falls through 0 dB")


def unwrapped_phase(values):
    phases = [math.degrees(cmath.phase(value)) for value in values]
    for index in range(1, len(phases)):
        while phases[index] - phases[index - 1] > 180:
            phases[index] -= 360
        while phases[index] - phases[index - 1] < -180:
            phases[index] += 360
    return phases


def decibels(values):
    return [20 * math.log10(abs(value)) for value in values]


def phase_margin(frequency, loop_gain):
    magnitude = decibels(loop_gain)
    unity, index = crossing(frequency, magnitude)
    phases = unwrapped_phase(loop_gain)
    low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
    share = (math.log10(unity) - low) / (high - low)
    phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
    margin = 180 + phase
    return margin - 360 if margin > 180 else margin


def settling_ns(time, vout, edge):
    """Last excursion beyond 0.1 % of the step, from the input edge's midpoint, and the step."""
    start = INPUT_EDGE[edge]
    before = [value for moment, value in zip(time, vout) if moment < start]
    after = [value for moment, value in zip(time, vout) if moment >= time[-1] - FINAL_WINDOW]
    if len(before) < 2 or len(after) < 2:
        raise PlotDataError(f"the {edge} waveform does not span its edge and a settled end")
    base, final = sum(before) / len(before), sum(after) / len(after)
    tolerance = SETTLING_SHARE * abs(final - base)
    last = None
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        error_before = abs(vout[index - 1] - final) - tolerance
        error_after = abs(vout[index] - final) - tolerance
        if error_before > 0 >= error_after:
            share = error_before / (error_before - error_after)
            last = time[index - 1] + share * (time[index] - time[index - 1])
    if last is None:
        raise PlotDataError(f"the {edge} waveform never enters its 0.1 % band")
    if abs(vout[-1] - final) > tolerance:
        raise PlotDataError(f"the {edge} waveform leaves its 0.1 % band at the end of the record")
    return (last - start) * 1e9, final - base, final


def thd_db(amplitude, harmonics):
    """THD from the peak output amplitude and the harmonic lines, as the bench sums it."""
    return 10 * math.log10(sum(value ** 2 for value in harmonics.values())) - 20 * math.log10(amplitude / 2)


def value_at(scale, values, point):
    for index in range(1, len(scale)):
        if scale[index - 1] <= point <= scale[index]:
            low, high = math.log10(scale[index - 1]), math.log10(scale[index])
            share = (math.log10(point) - low) / (high - low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise PlotDataError(f"the curve does not reach {point:g}")


def _check(name, value, reference, tolerance, where, relative=False):
    limit = tolerance * abs(reference) if relative else tolerance
    if not abs(value - reference) <= limit:
        raise PlotDataError(f"{where}: {name} from the curve is {value:.6g}, the bench printed {reference:.6g}")


# DATA OF EACH PLOT

def open_loop_data(run):
    data = []
    for corner in corners(run, "loop"):
        folder = bench_folder(run, "loop", corner)
        steps = loop_steps(read_text(folder / "run.log"), folder)
        curves = sorted(folder.glob("loop_open_gain_*"))
        if len(curves) != 1:
            raise PlotDataError(f"{folder}: {len(curves)} open-loop gain curves, expected one")
        cm_text = curves[0].name.removeprefix("loop_open_gain_")
        cm = _number(cm_text, curves[0])
        step = next((step for step in steps if abs(step["cm"] - cm) < 1e-6), None)
        if step is None:
            raise PlotDataError(f"{folder}: no step line at source common mode {cm_text} V")
        frequency, open_gain = read_wrdata(curves[0], "open_gain", complex_values=True, fewest=20)
        loop_frequency, loop_gain = read_wrdata(folder / f"loop_gain_{cm_text}", "loop_gain", complex_values=True,
                                                fewest=20)
        _check("ugb", crossing(frequency, decibels(open_gain))[0], step["ugb"], UGB_TOLERANCE, curves[0], True)
        _check("dc_gain", decibels(open_gain)[0], step["dc_gain"], DC_GAIN_TOLERANCE_DB, curves[0])
        _check("pm_diff", phase_margin(loop_frequency, loop_gain), step["pm_diff"], MARGIN_TOLERANCE_DEG,
               folder / f"loop_gain_{cm_text}")
        data.append(dict(corner=corner, cm=cm, frequency=frequency, open_gain=open_gain,
                         loop_frequency=loop_frequency, loop_gain=loop_gain, step=step, view=view(folder)))
    return data


def loop_sweep_data(run):
    data = []
    for corner in corners(run, "loop"):
        folder = bench_folder(run, "loop", corner)
        log = read_text(folder / "run.log")
        steps = loop_steps(log, folder)
        _check("least ugb", min(step["ugb"] for step in steps) / 1e6, figure(log, "ugb_mhz", folder), 1e-4, folder,
               True)
        _check("least pm_diff", min(step["pm_diff"] for step in steps), figure(log, "pm_diff_deg", folder), 1e-3,
               folder)
        data.append(dict(corner=corner, steps=steps, view=view(folder)))
    return data


def settling_data(run, corner):
    folder = bench_folder(run, "settle", corner)
    log = read_text(folder / "run.log")
    printed = share_values(log, folder)
    worst = figure(log, "t_settle_ns", folder)
    waves = {}
    for share in SHARES:
        for edge in ("rise", "fall"):
            path = folder / f"settle_{edge}_{share}"
            time, vout = read_wrdata(path, "vout", fewest=50)
            settle, step, final = settling_ns(time, vout, edge)
            _check(f"{edge}_ns", settle, printed[share][f"{edge}_ns"], SETTLING_TOLERANCE_NS, path)
            if abs(abs(step) - 1) > STEP_TOLERANCE_V:
                raise PlotDataError(f"{path}: the step is {step:.3f} V, not 1 V")
            waves[share, edge] = dict(time=time, vout=vout, settle=settle, step=step, final=final)
    _check("greatest settling", max(wave["settle"] for wave in waves.values()), worst, SETTLING_TOLERANCE_NS, folder)
    return dict(corner=corner, waves=waves, view=view(folder))


def thd_data(run, corner):
    folder = bench_folder(run, "thd", corner)
    log = read_text(folder / "run.log")
    printed = share_values(log, folder)
    harmonics = harmonic_amplitudes(log, folder)
    worst = figure(log, "thd_db", folder)
    result = {}
    for share in SHARES:
        amplitude = printed[share]["amplitude_v"]
        _check("thd", thd_db(amplitude, harmonics[share]), printed[share]["thd_db_run"], THD_TOLERANCE_DB, folder)
        result[share] = dict(amplitude=amplitude, harmonics=harmonics[share], thd=printed[share]["thd_db_run"])
    _check("worst thd", max(entry["thd"] for entry in result.values()), worst, THD_TOLERANCE_DB, folder)
    return dict(corner=corner, shares=result, view=view(folder))


def noise_data(run, corner):
    folder = bench_folder(run, "noise", corner)
    log = read_text(folder / "run.log")
    printed = share_values(log, folder)
    worst = figure(log, "en_nv", folder)
    curves = {}
    for share in SHARES:
        path = folder / f"noise_curve_{share}"
        frequency, output = read_wrdata(path, "onoise_spectrum", fewest=20)
        gain = printed[share]["pin_gain"]
        density = [value / gain * 1e9 for value in output]
        _check("density at 100 kHz", value_at(frequency, density, NOISE_FREQUENCY), printed[share]["en_nv_run"],
               NOISE_TOLERANCE, path, True)
        curves[share] = dict(frequency=frequency, density=density, at_100k=printed[share]["en_nv_run"])
    _check("greatest density", max(curve["at_100k"] for curve in curves.values()), worst, 1e-4, folder, True)
    return dict(corner=corner, curves=curves, view=view(folder))


SAMPLE = re.compile(r"^tt_sample_(\d+)$")
TRIM_FIGURES = ("trim_code", "offset_untrimmed_mv", "offset_trimmed_mv")


def offset_data(run):
    folder = Path(run) / "spec" / "trim"
    samples = {}
    for path in sorted(folder.glob("tt_sample_*")):
        match = SAMPLE.match(path.name)
        if match is None:
            continue
        text = read_text(path / "command.log")
        found = {}
        for line in text.splitlines():
            named = re.match(r"^(\w+) = (\S+)\s*$", line.strip())
            if named and named[1] in TRIM_FIGURES:
                found[named[1]] = _number(named[2], f"{path} {named[1]}")
        missing = [name for name in TRIM_FIGURES if name not in found]
        if missing:
            raise PlotDataError(f"{path}: {', '.join(missing)} not printed, so the trim failed on this sample")
        samples[int(match[1])] = found
    if not samples:
        raise PlotDataError(f"{folder}: no mismatch sample of the trim bench")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise PlotDataError(f"{folder}: samples {sorted(samples)} are not numbered 1 to {len(samples)}")

    # SAME RUN AS THE TABLE
    table = Path(run) / "spec" / "values.csv"
    rows = [row for row in csv.DictReader(read_text(table).splitlines()) if row.get("row") == "offset_trimmed"]
    listed = {}
    for row in rows:
        match = re.match(r"^tt sample (\d+)$", row["where"])
        if match is None:
            raise PlotDataError(f"{table}: offset_trimmed at {row['where']!r}")
        listed[int(match[1])] = _number(row["value"], table)
    if sorted(listed) != sorted(samples):
        raise PlotDataError(f"{table}: offset_trimmed lists samples {sorted(listed)}, the run holds {sorted(samples)}")
    for sample, value in listed.items():
        _check(f"sample {sample} offset_trimmed_mv", samples[sample]["offset_trimmed_mv"], value, 1e-4, table, True)
    return dict(samples=samples, view=view(folder / "tt_sample_1"))


# OFFSET OVER SOURCE COMMON MODE
# The table of make offset-common-mode, read as the sweep writes it.

COMMON_MODE_TITLE = re.compile(r"^Trimmed offset over source common mode, from the sign-off trim run in (.+?)\s*$")
COMMON_MODE_COLUMN = re.compile(r"^(\S+)V$")
COMMON_MODE_COUNT = re.compile(r"^(\d+) samples, (\d+) failed$")
FAILED_POINT = re.compile(r"^sample \d+.* failed: ")


def _whole(text, where):
    value = _number(text, where)
    if value != int(value):
        raise PlotDataError(f"{where}: {text!r} is not a whole number")
    return int(value)


def read_common_mode(path):
    """Common modes, each sample's code, offsets (mV) and CMRR, and the trim run of one sweep table."""
    lines = read_text(path).splitlines()
    title = COMMON_MODE_TITLE.match(lines[0]) if lines else None
    if title is None:
        raise PlotDataError(f"{path}: no title line naming the trim run")

    # COLUMN HEADING
    heading = next((number for number, line in enumerate(lines) if line.split()[:2] == ["sample", "code"]), None)
    if heading is None:
        raise PlotDataError(f"{path}: no column heading")
    columns = lines[heading].split()
    if columns[-1] != "cmrr_db":
        raise PlotDataError(f"{path}: no cmrr_db column")
    common_modes = []
    for column in columns[2:-1]:
        match = COMMON_MODE_COLUMN.match(column)
        if match is None:
            raise PlotDataError(f"{path}: column {column!r} is not a source common mode in V")
        common_modes.append(_number(match[1], f"{path} column {column}"))
    if len(common_modes) != COMMON_MODE_POINTS:
        raise PlotDataError(f"{path}: {len(common_modes)} source common modes, expected {COMMON_MODE_POINTS}")
    vdd = common_modes[-1]
    steps = len(common_modes) - 1
    if vdd <= 0 or any(abs(point - index * vdd / steps) > 1e-3 for index, point in enumerate(common_modes)):
        raise PlotDataError(f"{path}: source common modes {common_modes} do not run from 0 to VDDA in even steps")

    # SAMPLE ROWS
    samples = {}
    sigma = None
    body = iter(enumerate(lines[heading + 1:], start=heading + 2))
    for number, line in body:
        words = line.split()
        where = f"{path} line {number}"
        if not words:
            continue
        if words[0] == "sigma":
            sigma = words[1:]
            break
        if len(words) != len(columns):
            raise PlotDataError(f"{where}: {len(words)} columns, expected {len(columns)}")
        sample = _whole(words[0], where)
        if "failed" in words:
            failed = [columns[index] for index, word in enumerate(words) if word == "failed"]
            raise PlotDataError(f"{where}: sample {sample} failed ({', '.join(failed)}), so the record is incomplete")
        if sample in samples:
            raise PlotDataError(f"{where}: sample {sample} written twice")
        samples[sample] = dict(code=_whole(words[1], where), offsets=[_number(word, where) for word in words[2:-1]],
                               cmrr_db=_number(words[-1], where))
    if sigma is None:
        raise PlotDataError(f"{path}: no sigma row, so the table is cut short")
    if len(sigma) != len(common_modes):
        raise PlotDataError(f"{path}: sigma row of {len(sigma)} values, expected {len(common_modes)}")

    # CLOSING LINES
    rest = [(number, line.strip()) for number, line in body if line.strip()]
    count = COMMON_MODE_COUNT.match(rest[-1][1]) if rest else None
    if count is None:
        raise PlotDataError(f"{path}: no closing count line, so the sweep did not finish")
    for number, line in rest[:-1]:
        if FAILED_POINT.match(line):
            raise PlotDataError(f"{path} line {number}: {line}")
        raise PlotDataError(f"{path} line {number}: garbled line {line!r}")
    if int(count[1]) != len(samples):
        raise PlotDataError(f"{path}: the closing line counts {count[1]} samples, the table holds {len(samples)}")
    if int(count[2]):
        raise PlotDataError(f"{path}: the closing line counts {count[2]} failed, so the record is incomplete")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise PlotDataError(f"{path}: samples {sorted(samples)} are not numbered 1 to {len(samples)}")

    # TABLE'S OWN FIGURES
    for sample, entry in samples.items():
        swing = abs(entry["offsets"][-1] - entry["offsets"][0])
        printed = vdd / 10 ** (entry["cmrr_db"] / 20) * 1e3
        if not abs(printed - max(swing, 1e-6)) <= TABLE_ROUNDING_MV + CMRR_TOLERANCE * swing:
            raise PlotDataError(f"{path}: sample {sample} cmrr_db {entry['cmrr_db']} does not match its offsets at "
                                f"0 and {vdd:g} V")
    for index, (point, printed) in enumerate(zip(common_modes, sigma)):
        values = [entry["offsets"][index] for entry in samples.values()]
        if len(values) < 2:
            if printed != "-":
                raise PlotDataError(f"{path}: sigma {printed!r} at {point:g} V from one sample")
            continue
        spread = statistics.stdev(values)
        if not abs(spread - _number(printed, f"{path} sigma row")) <= TABLE_ROUNDING_MV:
            raise PlotDataError(f"{path}: sigma at {point:g} V is {spread:.4f} mV from the samples, the table "
                                f"prints {printed}")
    return dict(common_modes=common_modes, samples=samples, run=Path(title[1]), vdd=vdd)


def spec_limit(path, name):
    """The max of one [[spec]] row of a sign-off file."""
    try:
        rows = tomllib.loads(read_text(path)).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise PlotDataError(f"{path}: {error}") from None
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise PlotDataError(f"{path}: no single row {name} with a max")
    return float(found[0]["max"])


def offset_common_mode_data(table):
    data = read_common_mode(table)

    # The table does not name its corner, so it is taken from the sample folders of its trim run.
    folder = data["run"] / "spec" / "trim"
    firsts = sorted(folder.glob("*_sample_1"))
    if len(firsts) != 1:
        raise PlotDataError(f"{folder}: {len(firsts)} folders of sample 1, so the corner of the sweep is not known")
    data["corner"] = firsts[0].name.removesuffix("_sample_1")
    data["view"] = view(firsts[0])
    data["table"] = Path(table)
    data["rails_limit"] = spec_limit(ROOT / "signoff" / "mintrel.toml", "offset_trimmed_rails")
    data["trimmed_limit"] = spec_limit(ROOT / "signoff" / "mintrel.limits.toml", "offset_trimmed")
    return data


# DRAWING

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "figure.dpi": 100})
    return pyplot


COLOURS = {"tt": "tab:blue", "ss_3v0_105c": "tab:red", "ss_3v0_m40c": "tab:purple", "ff_3v6_m40c": "tab:green",
           "0": "tab:blue", "0.5": "tab:orange", "1": "tab:green"}
SHARE_LABEL = {"0": "source CM 0", "0.5": "source CM VDDA/2", "1": "source CM VDDA"}


def _finish(pyplot, figure_handle, note, path):
    figure_handle.text(0.01, 0.005, note, fontsize=6, color="0.4", va="bottom")
    figure_handle.tight_layout(rect=(0, 0.03, 1, 1))
    figure_handle.savefig(path, dpi=100)
    pyplot.close(figure_handle)


def draw_open_loop(data, path):
    pyplot = _pyplot()
    figure_handle, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for entry in data:
        colour = COLOURS[entry["corner"]]
        label = f"{entry['corner']}, source CM {entry['cm']:g} V"
        magnitude.semilogx(entry["frequency"], decibels(entry["open_gain"]), color=colour,
                           label=f"A, {label}, unity at {entry['step']['ugb'] / 1e6:.1f} MHz")
        magnitude.semilogx(entry["loop_frequency"], decibels(entry["loop_gain"]), color=colour, ls="--",
                           label=f"T, {label}, margin {entry['step']['pm_diff']:.1f} deg")
        phase.semilogx(entry["frequency"], unwrapped_phase(entry["open_gain"]), color=colour)
        phase.semilogx(entry["loop_frequency"], unwrapped_phase(entry["loop_gain"]), color=colour, ls="--")
        magnitude.plot([entry["step"]["ugb"]], [0], "o", color=colour, ms=3)
    magnitude.axhline(0, color="0.3", lw=0.6)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_title("Open-loop gain A and differential loop gain T")
    magnitude.legend(fontsize=6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    _finish(pyplot, figure_handle, data[0]["view"], path)


def draw_loop_sweep(data, path):
    pyplot = _pyplot()
    figure_handle, (bandwidth, margin) = pyplot.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for entry in data:
        colour = COLOURS[entry["corner"]]
        cm = [step["cm"] for step in entry["steps"]]
        bandwidth.plot(cm, [step["ugb"] / 1e6 for step in entry["steps"]], ".-", color=colour, ms=3,
                       label=entry["corner"])
        margin.plot(cm, [step["pm_diff"] for step in entry["steps"]], ".-", color=colour, ms=3)
        margin.plot(cm, [min(step["pm_loop1"], step["pm_loop2"]) for step in entry["steps"]], ":", color=colour)
    bandwidth.set_ylabel("unity-gain frequency of A (MHz)")
    bandwidth.legend(fontsize=6)
    margin.set_ylabel("phase margin (deg)")
    margin.set_xlabel("source common mode (V)")
    margin.set_title("differential loop (solid), lower of the two common-mode loops (dotted)", fontsize=7)
    _finish(pyplot, figure_handle, data[0]["view"], path)


def draw_settling(data, path):
    pyplot = _pyplot()
    figure_handle, (wave, error) = pyplot.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for share in SHARES:
        colour = COLOURS[share]
        for edge, style in (("rise", "-"), ("fall", "--")):
            entry = data["waves"][share, edge]
            start = INPUT_EDGE[edge]
            time = [(moment - start) * 1e9 for moment in entry["time"]]
            label = f"{SHARE_LABEL[share]}, {edge} {entry['settle']:.1f} ns"
            if edge == "rise":
                wave.plot(time, entry["vout"], style, color=colour, label=label)
            deviation = [max(abs(value - entry["final"]) / abs(entry["step"]) * 100, 1e-4) for value in entry["vout"]]
            error.semilogy(time, deviation, style, color=colour, label=label)
    wave.set_ylabel("OUTP-OUTN, rising step (V)")
    wave.set_title(f"1 V differential output step at {data['corner']}")
    error.axhline(SETTLING_SHARE * 100, color="0.3", lw=0.6)
    error.set_ylabel("|error| (% of step)")
    error.set_xlabel("time from the input edge (ns)")
    error.legend(fontsize=6)
    _finish(pyplot, figure_handle, data["view"], path)


def draw_thd(data, path):
    pyplot = _pyplot()
    figure_handle, axes = pyplot.subplots(figsize=(6.4, 3.6))
    width = 0.25
    levels = {share: {order: 20 * math.log10(2 * amplitude / entry["amplitude"])
                      for order, amplitude in entry["harmonics"].items()}
              for share, entry in data["shares"].items()}
    floor = 20 * math.floor(min(min(values.values()) for values in levels.values()) / 20 - 0.5)
    for offset, share in enumerate(SHARES):
        orders = sorted(levels[share])
        axes.bar([order + (offset - 1) * width for order in orders], [levels[share][order] - floor for order in orders],
                 width, bottom=floor, color=COLOURS[share],
                 label=f"{SHARE_LABEL[share]}, THD {data['shares'][share]['thd']:.1f} dB")
    axes.set_xticks(range(2, 10))
    axes.set_xlabel("harmonic of 100 kHz")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(bottom=floor)
    axes.set_title(f"Harmonics at 2 Vpp differential output, {data['corner']}")
    axes.legend(fontsize=6)
    _finish(pyplot, figure_handle, data["view"], path)


def draw_noise(data, path):
    pyplot = _pyplot()
    figure_handle, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for share in SHARES:
        curve = data["curves"][share]
        axes.loglog(curve["frequency"], curve["density"], color=COLOURS[share],
                    label=f"{SHARE_LABEL[share]}, {curve['at_100k']:.1f} nV/rtHz at 100 kHz")
        axes.plot([NOISE_FREQUENCY], [curve["at_100k"]], "o", color=COLOURS[share], ms=3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/rtHz)")
    axes.set_title(f"Input-referred noise (output density over the pin gain at 100 kHz), {data['corner']}")
    axes.legend(fontsize=6)
    _finish(pyplot, figure_handle, data["view"], path)


def draw_offset(data, path):
    pyplot = _pyplot()
    samples = data["samples"].values()
    figure_handle, (before, after) = pyplot.subplots(1, 2, figsize=(6.4, 3.0))
    before.hist([sample["offset_untrimmed_mv"] for sample in samples], bins=12, color="tab:gray")
    before.set_xlabel("offset before trim (mV)")
    before.set_ylabel("samples")
    after.hist([sample["offset_trimmed_mv"] for sample in samples], bins=12, color="tab:blue")
    after.set_xlabel("|offset| after trim (mV)")
    figure_handle.suptitle(f"Input-referred offset, {len(data['samples'])} mismatch samples at tt", fontsize=8)
    _finish(pyplot, figure_handle, data["view"], path)


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def draw_offset_common_mode(data, path):
    pyplot = _pyplot()
    figure_handle, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for index, entry in enumerate(data["samples"].values()):
        axes.plot(data["common_modes"], entry["offsets"], color="tab:blue", lw=0.6, alpha=0.7,
                  label=f"{len(data['samples'])} samples, each trimmed at VDDA/2" if index == 0 else None)
    for limit, colour, label in ((data["rails_limit"], "tab:red", "offset_trimmed_rails (own row), at 0 and VDDA"),
                                 (data["trimmed_limit"], "tab:green", "offset_trimmed, at VDDA/2")):
        axes.axhline(limit, color=colour, ls="--", lw=0.8, label=f"{label}, \u00b1{limit:g} mV")
        axes.axhline(-limit, color=colour, ls="--", lw=0.8)
    axes.set_xlim(0, data["vdd"])
    axes.set_xlabel("source common mode (V)")
    axes.set_ylabel("input-referred offset after trim (mV)")
    axes.set_title(f"Trimmed offset over source common mode, {len(data['samples'])} mismatch samples at "
                   f"{data['corner']}, 27 C")
    axes.legend(fontsize=6)
    note = f"{data['view']}, table {_shown(data['table'])} from the trim run in {_shown(data['run'])}"
    _finish(pyplot, figure_handle, note, path)


def make(run, name, corner, out, common_mode=None):
    path = Path(out) / f"plot_{name}.png"
    if name == "open_loop":
        draw_open_loop(open_loop_data(run), path)
    elif name == "loop_sweep":
        draw_loop_sweep(loop_sweep_data(run), path)
    elif name == "settling":
        draw_settling(settling_data(run, corner), path)
    elif name == "thd":
        draw_thd(thd_data(run, corner), path)
    elif name == "noise":
        draw_noise(noise_data(run, corner), path)
    elif name == "offset":
        draw_offset(offset_data(run), path)
    elif name == "offset_common_mode":
        if common_mode is None:
            raise PlotDataError("needs the table of make offset-common-mode, named by --common-mode FILE")
        draw_offset_common_mode(offset_common_mode_data(common_mode), path)
    else:
        raise PlotDataError(f"no plot named {name}")
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run folder")
    parser.add_argument("run", help="the --out folder of signoff sim, or build/signoff/mintrel")
    parser.add_argument("plots", nargs="*", help=f"some of {' '.join(PLOTS)}; every plot whose input is named "
                        "if none")
    parser.add_argument("--corner", default="tt", help="corner of the settling, THD and noise plots")
    parser.add_argument("--common-mode", metavar="FILE",
                        help="table of make offset-common-mode, for the offset_common_mode plot")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    options = parser.parse_args(arguments)
    names = options.plots or [name for name in PLOTS if name != "offset_common_mode" or options.common_mode]
    failed = 0
    for name in names:
        try:
            print(f"wrote {make(options.run, name, options.corner, options.out, options.common_mode)}")
        except PlotDataError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
