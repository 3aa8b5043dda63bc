import argparse
import os
import re
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from mintrel.kit import KitError, kit_path, write_startup
from mintrel.trim import (MACRO_OPTIONS, ROOT, SEARCH_TEMPERATURE, Bench, MissingReading, SimulationError, Trim,
                          TrimError, common_mode_figures, search, search_simulated, write_deck)
from mintrel.trim_readings import FormatError, MissingCode, PartReadings, load

LIMITS = ROOT / "signoff" / "mintrel.limits.toml"
CONFIGURATION = ROOT / "signoff" / "mintrel.toml"
TOP = ROOT / "spice" / "mintrel.spice"

PROGRAM = "python3 -m mintrel.trim_command"

# Python exits with 1 on an uncaught error and argparse with 2 on a wrong command line.
TRIMMED, USAGE, UNTRIMMABLE, BAD_READINGS = 0, 2, 3, 4
SWEEP_SHARES = tuple(step / 8 for step in range(9))  # source common mode over VDDA
VERDICTS = {"trimmed": TRIMMED, "out-of-range": UNTRIMMABLE, "over-limit": UNTRIMMABLE, "bad-readings": BAD_READINGS}


# PROJECT SETTINGS
# Corners, the offset limit, the leaf cells and the simulator options are read where the sign-off keeps them.

def _settings():
    limits = tomllib.loads(LIMITS.read_text())
    configuration = tomllib.loads(CONFIGURATION.read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    limit = next(row["max"] for row in limits["spec"] if row["name"] == "offset_trimmed")
    return corners, limit, configuration


# SIMULATED PARTS

def _header(corner, seed, options):
    """The kit's models at the corner as the sign-off loads them, so seed N is its mismatch sample N."""
    folder = kit_path("models")
    end = "" if seed is None else "_mismatch"
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f"* {corner['name']} {'nominal' if seed is None else f'seed {seed}'}"]
    lines += [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed={seed or 1} {options}",
              f".temp {SEARCH_TEMPERATURE:g}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def simulate_part(folder, corner, seed, options, netlist, top=None, averaging=False, common_mode=None):
    """The search on one simulated part, with its inputs shorted at common_mode (default VDDA/2)."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    try:
        header.write_text(_header(corner, seed, options))
        startup = write_startup(folder / "startup")
    except KitError as error:
        raise SimulationError(str(error)) from None

    # A given top is a stand-in, which needs no starting guesses.
    guesses = MACRO_OPTIONS if top is None else ()
    for path in (netlist, top or TOP):
        if not Path(path).is_file():
            raise SimulationError(f"{path} does not exist")
    share = None if common_mode is None else common_mode / corner["vdd"]
    deck = write_deck(folder / "trim.sp", header, Path(netlist).resolve(), Path(top or TOP).resolve(), guesses,
                      source_share=share)
    runs = Bench(deck, folder, startup, corner["vdd"], levels=bool(guesses), source_share=share)
    try:
        trim = search_simulated(runs, corner["vdd"], averaging)
    except BaseException:
        runs.close(check=False)
        raise
    runs.close()
    return trim


def _schematics(folder, configuration):
    """A netlist that includes the schematic of every leaf cell."""
    library = configuration["library"]
    lines = [f'.include "{ROOT / library["schematic"].format(cell=cell)}"' for cell in library["cells"]]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "schematics.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# COMMON-MODE SWEEP
# Each sample of a sign-off trim run is trimmed at VDDA/2 with the header and netlist that the
# sign-off gave its trim bench, and then read at every source common mode with that code.

@dataclass
class SweepRow:
    sample: int
    vdd: float | None = None
    code: int | None = None
    offsets: dict = field(default_factory=dict)  # share: offset in mV, or the error that stopped it
    error: TrimError | None = None  # the whole sample failed

    def failures(self):
        if self.error:
            return [(None, self.error)]
        return [(share, value) for share, value in self.offsets.items() if isinstance(value, TrimError)]

    def cmrr_db(self):
        low, high = self.offsets.get(0.0), self.offsets.get(1.0)
        if not all(isinstance(value, float) for value in (low, high)):
            return None
        return common_mode_figures(low, high, self.vdd)[1]


def _header_vdd(header):
    found = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header.read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SimulationError(f"{header} sets no vdd")
    try:
        return float(found[1])
    except ValueError:
        raise SimulationError(f"{header} sets vdd to {found[1]!r}") from None


def sweep_sample(run_folder, folder, sample, shares=SWEEP_SHARES, top=None):
    """One sample: the search at VDDA/2, then the chosen code at every source share, each point on its own."""
    row = SweepRow(sample)
    header, netlist = run_folder / "header.spice", run_folder / "cells.spice"
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise MissingReading(f"{path} does not exist")
        row.vdd = _header_vdd(header)
        folder.mkdir(parents=True, exist_ok=True)
        guesses = MACRO_OPTIONS if top is None else ()
        deck = write_deck(folder / "trim.sp", header.resolve(), netlist.resolve(), Path(top or TOP).resolve(), guesses,
                          source_share=0.5)
        startup = write_startup(folder / "startup")
    except (KitError, OSError) as error:
        row.error = SimulationError(str(error))
        return row
    except TrimError as error:
        row.error = error
        return row

    runs = Bench(deck, folder, startup, row.vdd, levels=bool(guesses), source_share=0.5)
    try:
        trim = search_simulated(runs, row.vdd)
        row.code = trim.code
        for share in shares:
            if share == 0.5:
                row.offsets[share] = trim.offset_mv
                continue
            try:
                row.offsets[share] = runs.fresh(trim.code, source_share=share).offset_mv
            except TrimError as error:
                row.offsets[share] = error
                runs.drop_fresh()
    except TrimError as error:
        row.error = error
    finally:
        runs.close(check=False)
    return row


def sweep_table(rows, shares, run, out):
    vdd = next((row.vdd for row in rows if row.vdd), None)
    lines = [f"Trimmed offset over source common mode, from the sign-off trim run in {run}",
             "Each sample is trimmed by the search at VDDA/2 and 27 C and read with that code at every source",
             "common mode. Offsets are input-referred, (OUTP-OUTN) / 2, in mV.", ""]
    columns = [f"{share * vdd:.3f}V" if vdd else f"{share:g}VDDA" for share in shares]
    lines.append(f"{'sample':>6}  {'code':>4}  " + "  ".join(f"{column:>8}" for column in columns) + f"  {'cmrr_db':>7}")
    for row in rows:
        code = "failed" if row.error else f"{row.code:>4}"
        figures = []
        for share in shares:
            value = row.offsets.get(share)
            figures.append(f"{value:>+8.4f}" if isinstance(value, float) else f"{'failed':>8}")
        cmrr = row.cmrr_db()
        lines.append(f"{row.sample:>6}  {code:>4}  " + "  ".join(figures) + f"  {'failed' if cmrr is None else f'{cmrr:7.2f}':>7}")

    spreads = []
    for share in shares:
        values = [row.offsets[share] for row in rows if isinstance(row.offsets.get(share), float)]
        spreads.append(f"{statistics.stdev(values):>8.4f}" if len(values) > 1 else f"{'-':>8}")
    lines.append(f"{'sigma':>6}  {'':>4}  " + "  ".join(spreads))

    failures = [(row.sample, share, error) for row in rows for share, error in row.failures()]
    lines.append("")
    for sample, share, error in failures:
        where = "" if share is None else f" at {share * vdd:.3f} V" if vdd else f" at {share:g} VDDA"
        lines.append(f"sample {sample}{where} failed: {type(error).__name__}: {error}")
    lines.append(f"{len(rows)} samples, {len(failures)} failed")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return BAD_READINGS if failures else TRIMMED


def sweep(run, out, samples, corner="tt", jobs=1, top=None):
    folders = {sample: run / "spec" / "trim" / f"{corner}_sample_{sample}" for sample in samples}
    work = out.parent / out.stem

    def one(sample):
        row = sweep_sample(folders[sample], work / f"sample_{sample}", sample, top=top)
        print(f"sample {sample}: code {'-' if row.code is None else row.code}, "
              f"{len(row.failures())} failed", file=sys.stderr, flush=True)
        return row

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(one, samples))
    return sweep_table(rows, SWEEP_SHARES, run, out)


# VERDICTS

@dataclass
class Result:
    part: str
    verdict: str
    trim: Trim | None = None
    error: TrimError | None = None


def judge(part, run, limit):
    try:
        trim = run()
    except TrimError as error:
        return Result(part, "bad-readings", error=error)
    if abs(trim.offset_mv) <= limit:
        return Result(part, "trimmed", trim)
    return Result(part, "over-limit" if trim.in_range else "out-of-range", trim)


def common_mode_words(common_mode, vdd):
    return f"{common_mode:.3f} V" + (" (VDDA/2)" if abs(common_mode - vdd / 2) < 5e-4 else "")


def report(results, limit, out=None, common_mode=None, vdd=None):
    out = out or sys.stdout
    if common_mode is not None:
        print(f"source common mode {common_mode_words(common_mode, vdd)}", file=out)
    width = max([len("part"), *(len(result.part) for result in results)])
    print(f"{'part':<{width}}  {'code':>4}  {'residual_mv':>11}  {'untrimmed_mv':>12}  {'readings':>8}  verdict",
          file=out)
    for result in results:
        if result.trim:
            trim = result.trim
            figures = f"{trim.code:>4}  {trim.offset_mv:>11.4f}  {trim.untrimmed_mv:>12.4f}  {trim.readings:>8}"
        else:
            figures = f"{'-':>4}  {'-':>11}  {'-':>12}  {'-':>8}"
        print(f"{result.part:<{width}}  {figures}  {result.verdict}", file=out)

    problems = [result for result in results if result.error or result.verdict != "trimmed"]
    if problems:
        print(file=out)
    for result in problems:
        if result.error:
            print(f"{result.part}: {type(result.error).__name__}: {result.error}", file=out)
        elif result.verdict == "out-of-range":
            print(f"{result.part}: code {result.trim.code} ends the range and leaves {result.trim.offset_mv:.4f} mV",
                  file=out)
        else:
            print(f"{result.part}: {result.trim.offset_mv:.4f} mV at code {result.trim.code} is beyond "
                  f"{limit:g} mV", file=out)

    count = {verdict: sum(result.verdict == verdict for result in results) for verdict in VERDICTS}
    status = max((VERDICTS[result.verdict] for result in results), default=BAD_READINGS)
    print(f"\nlot: {len(results)} part{'' if len(results) == 1 else 's'}, {count['trimmed']} trimmed, "
          f"{count['out-of-range'] + count['over-limit']} not trimmable, {count['bad-readings']} with bad readings, "
          f"limit {limit:g} mV, exit {status}", file=out)
    return status


# COMMAND LINE

def _parser(corners, limit, vdd):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Production trim of Mintrel's offset.")
    commands = parser.add_subparsers(dest="command", required=True)

    readings = commands.add_parser("readings", help="trim every part in a file of tester readings")
    readings.add_argument("file", type=Path)

    following = commands.add_parser("next", help="the code that one part's search needs measured next")
    following.add_argument("file", type=Path)
    following.add_argument("--part", required=True)

    for command in (readings, following):
        command.add_argument("--vdd", type=float, default=vdd, help=f"forced VDDA in V (default {vdd})")
        command.add_argument("--average", action=argparse.BooleanOptionalAction, default=True,
                             help="average each code's readings to the target error (default on)")

    simulate = commands.add_parser("simulate", help="trim simulated parts in ngspice")
    simulate.add_argument("--corner", choices=sorted(corners), default="tt")
    simulate.add_argument("--seed", type=int, nargs="+", metavar="N",
                          help="mismatch samples, one part each (default: one part without mismatch)")
    simulate.add_argument("--netlist", type=Path, help="leaf cells, such as an extracted netlist "
                          "(default: the schematics under spice/)")
    simulate.add_argument("--top", type=Path, help="a stand-in for spice/mintrel.spice, run without starting guesses")
    simulate.add_argument("--out", type=Path, help="run folder (default build/trim/CORNER)")
    simulate.add_argument("--average", action=argparse.BooleanOptionalAction, default=False,
                          help="average each code's readings (default off, since a simulation has no noise)")

    for command in (readings, simulate):
        command.add_argument("--limit", type=float, default=limit,
                             help=f"largest residual of a trimmed part in mV (default {limit:g})")
        command.add_argument("--common-mode", type=float, metavar="V",
                             help="source common mode of INP and INN during the trim (default VDDA/2)")

    sweeping = commands.add_parser("sweep", help="trim each sample of a sign-off trim run at VDDA/2 and read "
                                   "its offset at nine source common modes from 0 to VDDA")
    sweeping.add_argument("--run", type=Path, required=True,
                          help="run folder of signoff sim signoff/mintrel.toml trim --samples N --out RUN")
    sweeping.add_argument("--samples", type=int, required=True, metavar="N", help="samples 1 to N")
    sweeping.add_argument("--corner", choices=sorted(corners), default="tt")
    sweeping.add_argument("--out", type=Path, required=True, help="text table to write")
    sweeping.add_argument("--jobs", type=int, choices=range(1, (os.cpu_count() or 1) + 1), default=1,
                          metavar="N", help="samples simulated at once, one ngspice each")
    return parser


def _next(arguments):
    """Prints 'measure CODE' while the part's search needs a reading, and 'done' once it needs none."""
    try:
        part = PartReadings(load(arguments.file), arguments.part, arguments.vdd)
        search(part.read, arguments.vdd, fresh=part.read, averaging=arguments.average)
    except MissingCode as need:
        print(f"measure {need.code}")
        return TRIMMED
    except TrimError as error:
        print(f"{arguments.part}: {type(error).__name__}: {error}", file=sys.stderr)
        return BAD_READINGS
    print("done")
    return TRIMMED


def main(argv):
    corners, limit, configuration = _settings()
    parser = _parser(corners, limit, corners["tt"]["vdd"])
    arguments = parser.parse_args(argv)
    if any(value is not None and value <= 0 for value in (getattr(arguments, "limit", None),
                                                            getattr(arguments, "vdd", None))):
        parser.error("--limit and --vdd must be positive")

    if arguments.command == "sweep":
        if arguments.samples < 1:
            parser.error("--samples must be 1 or more")
        return sweep(arguments.run.resolve(), arguments.out.resolve(), range(1, arguments.samples + 1),
                     arguments.corner, arguments.jobs)

    if arguments.command == "next":
        try:
            return _next(arguments)
        except FormatError as error:
            print(f"{PROGRAM}: {error}", file=sys.stderr)
            return USAGE

    supply = arguments.vdd if arguments.command == "readings" else corners[arguments.corner]["vdd"]
    common_mode = supply / 2 if arguments.common_mode is None else arguments.common_mode
    if not 0 <= common_mode <= supply:
        parser.error(f"--common-mode must lie from 0 to VDDA ({supply:g} V)")

    if arguments.command == "readings":
        try:
            lot = load(arguments.file)
        except FormatError as error:
            print(f"{PROGRAM}: {error}", file=sys.stderr)
            return USAGE
        except TrimError as error:
            print(f"{arguments.file}: {type(error).__name__}: {error}")
            print(f"\nlot: no part judged, exit {BAD_READINGS}")
            return BAD_READINGS

        def run(part):
            readings = PartReadings(lot, part, arguments.vdd)
            return search(readings.read, arguments.vdd, fresh=readings.read, averaging=arguments.average)

        parts = sorted(set(lot.records) | set(lot.broken))
        if not parts:
            print(f"{arguments.file}: MissingReading: the file holds no readings")
            print(f"\nlot: no part judged, exit {BAD_READINGS}")
            return BAD_READINGS
        results = [judge(part, lambda part=part: run(part), arguments.limit) for part in parts]
        return report(results, arguments.limit, common_mode=common_mode, vdd=supply)

    if arguments.seed and min(arguments.seed) < 1:
        parser.error("seeds start at 1")
    for path in (arguments.netlist, arguments.top):
        if path and not path.is_file():
            parser.error(f"{path} does not exist")
    corner = corners[arguments.corner]
    out = (arguments.out or ROOT / "build" / "trim" / arguments.corner).resolve()
    netlist = arguments.netlist or _schematics(out, configuration)
    options = configuration.get("spice", {}).get("options", "")
    results = []
    for seed in arguments.seed or [None]:
        part = f"{arguments.corner}_{'nominal' if seed is None else f'seed{seed}'}"
        results.append(judge(part, lambda seed=seed, part=part: simulate_part(
            out / part, corner, seed, options, netlist, arguments.top, arguments.average,
            None if arguments.common_mode is None else common_mode), arguments.limit))
    return report(results, arguments.limit, common_mode=common_mode, vdd=supply)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
