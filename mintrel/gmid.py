import argparse
import concurrent.futures
import csv
import functools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mintrel.kit import KitError, kit_path, write_startup

ROOT = Path(__file__).resolve().parents[1]
TABLE_DIR = ROOT / "build" / "gmid"
RUN_DIR = TABLE_DIR / "sweeps"

NGSPICE = "ngspice"
WORKERS = 3
RUN_TIMEOUT_S = 300

# SWEEP GRID
DEVICES = ("nmos", "pmos")
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 105)
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH_UM = 10.0
VDS = 1.5
VGS_START = 0.3
VGS_STOP = 1.6
VGS_STEP = 0.01
VGS_POINTS = 131

# NOISE
NOISE_HZ = 1e5
NOISE_SLOPE_HZ = 1e3
NOISE_AREA_UM2 = 400.0
NOISE_CHECK_VGS = 0.9
NOISE_CHECK_TOLERANCE = 0.01
GM_CHECK_TOLERANCE = 0.05

COLUMNS = ("l_um", "vgs", "id_per_w_ua_um", "gm_id", "gm_gds", "ft_mhz", "vth", "flicker_nv_rthz")
OPERATING_POINT = ("ide", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "sfl")
LOG_COLUMNS = ("id_per_w_ua_um", "flicker_nv_rthz")
COLUMN = {name: index for index, name in enumerate(COLUMNS)}


class GmidError(KitError):
    pass


def table_name(device, corner, temperature):
    tag = f"m{-temperature}" if temperature < 0 else str(temperature)
    return f"{device}_{corner}_{tag}"


def instance(device, index):
    return f"n.xm{index}.nsg13_hv_{device}"


def sweep_vectors(device):
    vectors = []
    for index in range(len(LENGTHS_UM)):
        vectors += [f"@{instance(device, index)}[{name}]" for name in OPERATING_POINT]
    return vectors


# DECK
def deck(device, corner, temperature):
    vectors = sweep_vectors(device)
    controls = " ".join(f"vds{index}" for index in range(len(LENGTHS_UM)))
    gains = " ".join("1" for _ in LENGTHS_UM)
    lines = [
        f"gm/ID sweep {table_name(device, corner, temperature)}",
        f".lib {kit_path('models') / 'cornerMOShv.lib'} mos_{corner}",
        f".temp {temperature}",
    ]

    # The pmos has its gate and drain below a grounded source to keep VGS and VDS positive in the sweep.
    if device == "nmos":
        lines.append(f"vgs g 0 dc {NOISE_CHECK_VGS} ac 1")
    else:
        lines.append(f"vgs 0 g dc {NOISE_CHECK_VGS} ac 1")
    for index, length in enumerate(LENGTHS_UM):
        if device == "nmos":
            lines.append(f"vds{index} d{index} 0 {VDS}")
        else:
            lines.append(f"vds{index} 0 d{index} {VDS}")
        lines.append(f"xm{index} d{index} g 0 0 sg13_hv_{device} w={WIDTH_UM}u l={length}u ng=1")

    # Unit transresistance from the summed drain currents makes .noise report drain noise in A/rtHz.
    lines.append(f"hsense sense 0 poly({len(LENGTHS_UM)}) {controls} 0 {gains}")
    lines.append(".save all " + " ".join(vectors))

    lines += [
        ".control",
        "op",
        f"noise v(sense) vgs lin 1 {NOISE_SLOPE_HZ:g} {NOISE_SLOPE_HZ:g} 1",
        "print all",
        f"noise v(sense) vgs lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
        "print all",
        f"dc vgs {VGS_START} {VGS_STOP} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# PARSING
def read_sweep(path, device):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: no sweep output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    expected = ["v-sweep"] + sweep_vectors(device)
    if not lines or [name.lower() for name in lines[0]] != [name.lower() for name in expected]:
        raise GmidError(f"{path}: unexpected header")
    if len(lines) - 1 != VGS_POINTS:
        raise GmidError(f"{path}: {len(lines) - 1} rows, expected {VGS_POINTS}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise GmidError(f"{path}: {error}") from None
    if data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: garbled rows")

    vgs = data[:, 0]
    width = len(OPERATING_POINT)
    sweeps = {}
    for index, length in enumerate(LENGTHS_UM):
        block = data[:, 1 + index * width: 1 + (index + 1) * width]
        sweeps[length] = {"vgs": vgs}
        for column, name in enumerate(OPERATING_POINT):
            sweeps[length][name] = block[:, column]
    return sweeps


def read_noise(text, device):
    spectra = {}
    frequency = None
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name = match.group(1).lower()
        if name != "frequency" and not name.startswith("onoise_"):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise GmidError(f"unparsed noise value {match.group(2)!r} for {name}") from None
        if name == "frequency":
            frequency = value
            spectra[frequency] = {}
        elif frequency is None:
            raise GmidError(f"noise value {name} before its frequency")
        else:
            spectra[frequency].setdefault(name, []).append(value)

    # The kit's PSP reports edge flicker under the same name, and the entries are summed.
    flicker = {}
    for index, length in enumerate(LENGTHS_UM):
        flicker[length] = {}
        for frequency in (NOISE_SLOPE_HZ, NOISE_HZ):
            parts = spectra.get(frequency, {}).get(f"onoise_{instance(device, index)}_flicker")
            if not parts:
                raise GmidError(f"no flicker noise at {frequency:g} Hz for L = {length} um")
            power = sum(part * part for part in parts)
            if not (math.isfinite(power) and power > 0):
                raise GmidError(f"no usable flicker noise at {frequency:g} Hz for L = {length} um")
            flicker[length][frequency] = power
    return flicker


def flicker_exponent(drain_flicker):
    ratio = drain_flicker[NOISE_SLOPE_HZ] / drain_flicker[NOISE_HZ]
    return math.log(ratio) / math.log(NOISE_HZ / NOISE_SLOPE_HZ)


# TABLE VALUES
def table_rows(length_um, sweep, exponent):
    vgs = np.asarray(sweep["vgs"], dtype=float)
    current = np.asarray(sweep["ide"], dtype=float)
    gm = np.asarray(sweep["gm"], dtype=float)
    gds = np.asarray(sweep["gds"], dtype=float)
    # PSP's cgg is intrinsic. The overlap and fringe terms are added as in its own fug.
    cgg = sum(np.asarray(sweep[name], dtype=float) for name in ("cgg", "cgsol", "cgdol"))
    sfl = np.asarray(sweep["sfl"], dtype=float)
    positive = np.stack([current, gm, gds, cgg])
    if not (np.all(positive > 0) and np.all(sfl >= 0) and np.all(np.isfinite(positive)) and np.all(np.isfinite(sfl))):
        raise GmidError(f"L = {length_um} um: current, conductance, capacitance or noise out of range")

    # instance gm against the current's slope
    slope = np.gradient(current, vgs)[1:-1]
    if not np.median(np.abs(slope / gm[1:-1] - 1.0)) <= GM_CHECK_TOLERANCE:
        raise GmidError(f"L = {length_um} um: instance gm disagrees with the slope of the drain current")

    # The instance reports flicker at 1 Hz. At fixed L and current density, input-referred flicker power falls as 1/W.
    area_scale = WIDTH_UM * length_um / NOISE_AREA_UM2
    flicker = np.sqrt(sfl / NOISE_HZ ** exponent * area_scale) / gm

    return np.column_stack([
        np.full_like(vgs, length_um),
        vgs,
        current / WIDTH_UM * 1e6,
        gm / current,
        gm / gds,
        gm / (2 * math.pi * cgg) * 1e-6,
        np.asarray(sweep["vth"], dtype=float),
        flicker * 1e9,
    ])


def check_noise(rows, drain_flicker, length_um):
    row = rows[int(np.argmin(np.abs(rows[:, COLUMN["vgs"]] - NOISE_CHECK_VGS)))]
    if abs(row[COLUMN["vgs"]] - NOISE_CHECK_VGS) > 1e-6:
        raise GmidError(f"no sweep point at {NOISE_CHECK_VGS} V")
    gm = row[COLUMN["gm_id"]] * row[COLUMN["id_per_w_ua_um"]] * WIDTH_UM * 1e-6
    area_scale = WIDTH_UM * length_um / NOISE_AREA_UM2
    expected = math.sqrt(drain_flicker[NOISE_HZ] * area_scale) / gm * 1e9
    flicker = row[COLUMN["flicker_nv_rthz"]]
    if not abs(flicker / expected - 1.0) <= NOISE_CHECK_TOLERANCE:
        raise GmidError(
            f"L = {length_um} um: flicker {flicker:.4g} nV/rtHz from the operating point, {expected:.4g} from .noise")


# RUNS
def run_sweep(device, corner, temperature, run_dir=RUN_DIR):
    name = table_name(device, corner, temperature)
    folder = Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.dat").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck(device, corner, temperature))

    env = dict(os.environ, SPICE_USERINIT_DIR=str(Path(run_dir).resolve()))
    try:
        result = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise GmidError(f"{name}: ngspice did not run ({error})") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise GmidError(f"{name}: ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise GmidError(f"{name}: ngspice reported an error, see {folder / 'ngspice.log'}")

    try:
        sweeps = read_sweep(folder / "sweep.dat", device)
        flicker = read_noise(result.stdout, device)
        tables = []
        for length in LENGTHS_UM:
            rows = table_rows(length, sweeps[length], flicker_exponent(flicker[length]))
            check_noise(rows, flicker[length], length)
            tables.append(rows)
    except GmidError as error:
        raise GmidError(f"{name}: {error}") from None
    return np.vstack(tables)


def write_table(path, rows):
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])
    os.replace(temporary, path)


def build(table_dir=TABLE_DIR, run_dir=RUN_DIR):
    write_startup(Path(run_dir))
    jobs = [(device, corner, temperature)
            for device in DEVICES for corner in CORNERS for temperature in TEMPERATURES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {job: pool.submit(run_sweep, *job, run_dir) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    # tables only after every sweep passed
    Path(table_dir).mkdir(parents=True, exist_ok=True)
    for job, rows in results.items():
        write_table(Path(table_dir) / f"{table_name(*job)}.csv", rows)
    load_table.cache_clear()
    return [Path(table_dir) / f"{table_name(*job)}.csv" for job in jobs]


# LOOKUP
@functools.lru_cache(maxsize=None)
def load_table(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise GmidError(f"{path}: unexpected header")
        try:
            return np.array([[float(value) for value in row] for row in reader])
        except ValueError as error:
            raise GmidError(f"{path}: {error}") from None


def lookup(device, corner, temperature, l_um, gm_id, table_dir=TABLE_DIR):
    path = Path(table_dir) / f"{table_name(device, corner, int(temperature))}.csv"
    if not path.is_file():
        raise GmidError(f"{path}: no table, run python3 -m mintrel.gmid")
    table = load_table(str(path))
    rows = table[np.isclose(table[:, 0], l_um)]
    if len(rows) == 0:
        raise ValueError(f"L = {l_um} um is not in the table (lengths {LENGTHS_UM})")
    rows = rows[np.argsort(rows[:, 1])]

    # falling branch above the subthreshold peak
    rows = rows[int(np.argmax(rows[:, 3])):]
    ratio = rows[:, 3]
    if np.any(np.diff(ratio) >= 0):
        raise GmidError(f"{path}: gm/ID does not fall monotonically at L = {l_um} um")
    if not ratio[-1] <= gm_id <= ratio[0]:
        raise ValueError(f"gm/ID = {gm_id} is outside {ratio[-1]:.3g} to {ratio[0]:.3g} at L = {l_um} um")

    point = {}
    for column, name in enumerate(COLUMNS):
        values = rows[:, column]
        if name in LOG_COLUMNS:
            point[name] = float(np.exp(np.interp(gm_id, ratio[::-1], np.log(values[::-1]))))
        else:
            point[name] = float(np.interp(gm_id, ratio[::-1], values[::-1]))
    point["gm_id"] = float(gm_id)
    return point


def show(device, corner, temperature, l_um, gm_id, table_dir=TABLE_DIR):
    point = lookup(device, corner, temperature, l_um, gm_id, table_dir)
    units = {
        "l_um": "um", "vgs": "V", "id_per_w_ua_um": "uA/um", "gm_id": "S/A", "gm_gds": "", "ft_mhz": "MHz",
        "vth": "V", "flicker_nv_rthz": f"nV/rtHz at {NOISE_HZ / 1e3:g} kHz, {NOISE_AREA_UM2:g} um2",
    }
    lines = [f"{device} {corner} {temperature} C"]
    lines += [f"{name:16s} {point[name]:10.4g} {units[name]}".rstrip() for name in COLUMNS]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mintrel.gmid")
    parser.add_argument("--show", nargs=5, metavar=("DEVICE", "CORNER", "TEMP", "L_UM", "GM_ID"))
    arguments = parser.parse_args(argv)

    if arguments.show:
        device, corner, temperature, length, ratio = arguments.show
        try:
            print(show(device, corner, int(temperature.replace("m", "-")), float(length), float(ratio)))
        except (KitError, ValueError) as error:
            print(f"gmid: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        paths = build()
    except KitError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"gmid: {len(paths)} tables in {TABLE_DIR}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
