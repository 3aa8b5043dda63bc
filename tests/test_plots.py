import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


# SYNTHETIC CURVES

def decade_points(start, stop, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def one_pole(frequency, gain=1e4, pole=1e3):
    return [gain / (1 + 1j * point / pole) for point in frequency]


def integrator_and_pole(frequency, crossing=1e7):
    """Loop gain that crosses unity at crossing with exactly 45 degrees of margin."""
    return [crossing * math.sqrt(2) / (1j * point) / (1 + 1j * point / crossing) for point in frequency]


def write_complex(path, name, frequency, values):
    lines = [f" frequency {name} {name}"]
    lines += [f" {point:.10e} {value.real:.10e} {value.imag:.10e}" for point, value in zip(frequency, values)]
    path.write_text("\n".join(lines) + "\n")


def write_real(path, scale_name, name, scale, values):
    lines = [f" {scale_name} {name}"] + [f" {point:.10e} {value:.10e}" for point, value in zip(scale, values)]
    path.write_text("\n".join(lines) + "\n")


def step_wave(edge, tau=10e-9, size=1.0):
    start = plots.INPUT_EDGE[edge]
    time = [start - 20e-9 + index * 0.5e-9 for index in range(541)]
    sign = 1 if edge == "rise" else -1
    return time, [0.0 if moment < start else sign * size * (1 - math.exp(-(moment - start) / tau)) for moment in time]


# READERS

def test_wrdata_complex_reads_scale_and_values(tmp_path):
    frequency = decade_points(1, 1e3)
    write_complex(tmp_path / "curve", "open_gain", frequency, one_pole(frequency))
    scale, values = plots.read_wrdata(tmp_path / "curve", "open_gain", complex_values=True)
    assert scale[0] == pytest.approx(1)
    assert values[0] == pytest.approx(one_pole([1])[0], rel=1e-9)


@pytest.mark.parametrize("text, message", [
    (" frequency other other\n 1 2 3\n 2 3 4\n", "header"),
    (" frequency open_gain open_gain\n 1 2 3\n 2 x 4\n", "not a number"),
    (" frequency open_gain open_gain\n 1 2 3\n 2 3\n", "columns"),
    (" frequency open_gain open_gain\n 2 2 3\n 1 3 4\n", "does not rise"),
    (" frequency open_gain open_gain\n 1 2 3\n", "points"),
    ("", "empty"),
])
def test_wrdata_garbled_fails(tmp_path, text, message):
    (tmp_path / "curve").write_text(text)
    with pytest.raises(plots.PlotDataError, match=message):
        plots.read_wrdata(tmp_path / "curve", "open_gain", complex_values=True)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotDataError):
        plots.read_wrdata(tmp_path / "absent", "vout")


def test_loop_steps_read_every_field():
    steps = plots.loop_steps((CASES / "plots_loop.log").read_text(), "case")
    assert [step["cm"] for step in steps] == [0, 0.1, 0.2]
    assert steps[1]["ugb"] == 6.2e7
    assert steps[2]["pm_loop1"] == 57.2


def test_loop_steps_garbled_line_fails():
    with pytest.raises(plots.PlotDataError, match="garbled"):
        plots.loop_steps((CASES / "plots_loop_garbled.log").read_text(), "case")


def test_loop_steps_wrong_state_fails():
    with pytest.raises(plots.PlotDataError, match="wrong state"):
        plots.loop_steps((CASES / "plots_loop_wrong_state.log").read_text(), "case")


def test_harmonics_and_thd_agree_with_the_printed_figures():
    log = (CASES / "plots_thd.log").read_text()
    harmonics = plots.harmonic_amplitudes(log, "case")
    printed = plots.share_values(log, "case")
    for share in plots.SHARES:
        assert plots.thd_db(printed[share]["amplitude_v"], harmonics[share]) == pytest.approx(
            printed[share]["thd_db_run"], abs=1e-9)


def test_harmonics_missing_order_fails():
    log = (CASES / "plots_thd.log").read_text().replace("harmonic cm_share 1 order 9 amplitude 0\n", "")
    with pytest.raises(plots.PlotDataError, match="lacks"):
        plots.harmonic_amplitudes(log, "case")


def test_share_line_missing_or_repeated_fails():
    log = (CASES / "plots_thd.log").read_text()
    with pytest.raises(plots.PlotDataError, match="no line"):
        plots.share_values(log.replace("source_cm_share = 0.5", "source_cm_share = 0.7"), "case")
    with pytest.raises(plots.PlotDataError, match="twice"):
        plots.share_values(log + "source_cm_share = 1 thd_db_run = -80 amplitude_v = 1\n", "case")


def test_view_counts_extracted_blocks(tmp_path):
    shutil.copy(CASES / "plots_extracted.spice", tmp_path / "cells.spice")
    assert plots.view(tmp_path) == "extracted core (2 drawn blocks extracted)"
    shutil.copy(CASES / "plots_schematic.spice", tmp_path / "cells.spice")
    assert plots.view(tmp_path) == "schematic"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(plots.PlotDataError):
        plots.view(tmp_path)


# KNOWN ANSWERS

def test_crossing_of_one_pole_gain():
    frequency = decade_points(1, 1e9)
    unity, _ = plots.crossing(frequency, plots.decibels(one_pole(frequency)))
    assert unity == pytest.approx(1e7, rel=0.01)


def test_crossing_missing_fails():
    frequency = decade_points(1, 1e3)
    with pytest.raises(plots.PlotDataError):
        plots.crossing(frequency, plots.decibels(one_pole(frequency)))


def test_phase_margin_of_integrator_and_pole():
    frequency = decade_points(1e3, 1e9)
    assert plots.phase_margin(frequency, integrator_and_pole(frequency)) == pytest.approx(45, abs=0.5)
    inverted = [-value for value in integrator_and_pole(frequency)]
    assert plots.phase_margin(frequency, inverted) == pytest.approx(-135, abs=0.5)


def test_unwrapped_phase_runs_past_180():
    frequency = decade_points(1e3, 1e9)
    three_poles = [1e6 / (1 + 1j * point / 1e4) ** 3 for point in frequency]
    assert plots.unwrapped_phase(three_poles)[-1] == pytest.approx(-270, abs=1)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_settling_of_exponential_step(edge):
    time, vout = step_wave(edge)
    settle, step, final = plots.settling_ns(time, vout, edge)
    assert settle == pytest.approx(10 * math.log(1000), abs=0.2)
    assert step == pytest.approx(1 if edge == "rise" else -1, abs=1e-6)


def test_settling_slower_step_reads_longer():
    fast = plots.settling_ns(*step_wave("rise", tau=10e-9), "rise")[0]
    slow = plots.settling_ns(*step_wave("rise", tau=20e-9), "rise")[0]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_settling_that_never_ends_fails():
    time, vout = step_wave("rise")
    ringing = [value + (0.01 * math.sin(moment * 1e9) if moment > time[-1] - 40e-9 else 0)
               for moment, value in zip(time, vout)]
    with pytest.raises(plots.PlotDataError):
        plots.settling_ns(time, ringing, "rise")


def test_thd_of_one_harmonic():
    harmonics = {order: 0.0 for order in range(2, 10)}
    harmonics[3] = 0.5e-3
    assert plots.thd_db(1.0, harmonics) == pytest.approx(-60)
    assert plots.thd_db(2.0, harmonics) == pytest.approx(-66.02, abs=0.01)


# SYNTHETIC RUNS

def make_loop_run(run, ugb_printed=1e7, margin_printed=45.0):
    folder = run / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_extracted.spice", folder / "cells.spice")
    frequency = decade_points(1, 1e9)
    write_complex(folder / "loop_open_gain_1.6", "open_gain", frequency, one_pole(frequency))
    write_complex(folder / "loop_gain_1.6", "loop_gain", frequency, integrator_and_pole(frequency))
    gain_db = 80.0
    lines = [f"step cm {cm} dc_gain {gain_db} ugb {ugb_printed:E} pm_diff {margin_printed} pm_loop1 60 pm_loop2 70 "
             "wrong states 0" for cm in (1.5, 1.6, 1.7)]
    lines += [f"figure ugb_mhz {ugb_printed / 1e6}", f"figure pm_diff_deg {margin_printed}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return run


def test_open_loop_data_agrees_with_its_steps(tmp_path):
    data = plots.open_loop_data(make_loop_run(tmp_path))
    assert data[0]["cm"] == 1.6
    assert data[0]["view"].startswith("extracted core")


@pytest.mark.parametrize("ugb, margin", [(1.05e7, 45.0), (1e7, 47.0)])
def test_open_loop_curve_that_disagrees_with_its_step_fails(tmp_path, ugb, margin):
    with pytest.raises(plots.PlotDataError, match="from the curve"):
        plots.open_loop_data(make_loop_run(tmp_path, ugb, margin))


def test_open_loop_without_curve_fails(tmp_path):
    run = make_loop_run(tmp_path)
    (run / "spec" / "loop" / "tt" / "loop_open_gain_1.6").unlink()
    with pytest.raises(plots.PlotDataError, match="0 open-loop gain curves"):
        plots.open_loop_data(run)


def test_loop_sweep_checks_the_least_figures(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_extracted.spice", folder / "cells.spice")
    shutil.copy(CASES / "plots_loop.log", folder / "run.log")
    assert len(plots.loop_sweep_data(tmp_path)[0]["steps"]) == 3
    (folder / "run.log").write_text((CASES / "plots_loop.log").read_text().replace("ugb_mhz 58", "ugb_mhz 59"))
    with pytest.raises(plots.PlotDataError):
        plots.loop_sweep_data(tmp_path)


def make_noise_run(run, densities, printed_worst):
    folder = run / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_extracted.spice", folder / "cells.spice")
    frequency = decade_points(10, 1e7, 10)
    lines = []
    for share, density in zip(plots.SHARES, densities):
        output = [2 * density * 1e-9 * (1 + 1e4 / point) ** 0.5 for point in frequency]
        write_real(folder / f"noise_curve_{share}", "frequency", "onoise_spectrum", frequency, output)
        at_100k = density * (1 + 1e4 / 1e5) ** 0.5
        lines.append(f"source_cm_share = {share} en_nv_run = {at_100k} pin_gain = 2 wrong states 0")
    lines.append(f"figure en_nv {printed_worst}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return run


@pytest.mark.parametrize("densities", [[20, 17, 19], [19, 17, 20]])
def test_noise_density_is_output_over_gain(tmp_path, densities):
    worst = max(densities) * (1.1 ** 0.5)
    data = plots.noise_data(make_noise_run(tmp_path, densities, worst), "tt")
    assert data["curves"]["0.5"]["density"][-1] == pytest.approx(17 * (1 + 1e4 / 1e7) ** 0.5, rel=1e-6)


def test_noise_figure_that_is_not_the_greatest_fails(tmp_path):
    with pytest.raises(plots.PlotDataError, match="greatest"):
        plots.noise_data(make_noise_run(tmp_path, [20, 17, 19], 17 * 1.1 ** 0.5), "tt")


def test_noise_curve_that_disagrees_with_the_log_fails(tmp_path):
    run = make_noise_run(tmp_path, [20, 17, 19], 20 * 1.1 ** 0.5)
    log = run / "spec" / "noise" / "tt" / "run.log"
    log.write_text(log.read_text().replace("pin_gain = 2 ", "pin_gain = 1 ", 1))
    with pytest.raises(plots.PlotDataError, match="density at 100 kHz"):
        plots.noise_data(run, "tt")


def make_settle_run(run, taus):
    folder = run / "spec" / "settle" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_extracted.spice", folder / "cells.spice")
    lines = []
    for share, tau in zip(plots.SHARES, taus):
        for edge in ("rise", "fall"):
            time, vout = step_wave(edge, tau)
            write_real(folder / f"settle_{edge}_{share}", "time", "vout", time, vout)
        settle = tau * 1e9 * math.log(1000)
        lines.append(f"source_cm_share = {share} rise_ns = {settle} fall_ns = {settle} step_v = 1")
    return folder, lines


@pytest.mark.parametrize("taus", [[10e-9, 8e-9, 9e-9], [9e-9, 8e-9, 10e-9]])
def test_settling_run_takes_the_greatest(tmp_path, taus):
    folder, lines = make_settle_run(tmp_path, taus)
    (folder / "run.log").write_text("\n".join(lines + [f"figure t_settle_ns {10 * math.log(1000)}"]) + "\n")
    data = plots.settling_data(tmp_path, "tt")
    assert max(wave["settle"] for wave in data["waves"].values()) == pytest.approx(10 * math.log(1000), abs=0.2)


def test_settling_run_without_figure_fails(tmp_path):
    folder, lines = make_settle_run(tmp_path, [10e-9, 8e-9, 9e-9])
    (folder / "run.log").write_text("\n".join(lines + ["void a source common mode was not judged"]) + "\n")
    with pytest.raises(plots.PlotDataError, match="no figure"):
        plots.settling_data(tmp_path, "tt")


def test_thd_run_reads_the_case(tmp_path):
    folder = tmp_path / "spec" / "thd" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_extracted.spice", folder / "cells.spice")
    shutil.copy(CASES / "plots_thd.log", folder / "run.log")
    assert plots.thd_data(tmp_path, "tt")["shares"]["0"]["thd"] == -60
    (folder / "run.log").write_text((CASES / "plots_thd.log").read_text().replace("thd_db_run = -80", "thd_db_run = -70", 1))
    with pytest.raises(plots.PlotDataError):
        plots.thd_data(tmp_path, "tt")


def make_trim_run(run, offsets):
    folder = run / "spec" / "trim"
    rows = ["row,where,value,unit,netlist"]
    for sample, (untrimmed, trimmed) in enumerate(offsets, start=1):
        path = folder / f"tt_sample_{sample}"
        path.mkdir(parents=True)
        shutil.copy(CASES / "plots_extracted.spice", path / "cells.spice")
        code = -round(untrimmed / 0.25)
        (path / "command.log").write_text(f"trim_code = {code}\noffset_untrimmed_mv = {untrimmed}\n"
                                          f"offset_trimmed_mv = {trimmed}\noffset_temp_mv = 0.2\n")
        rows.append(f"offset_trimmed,tt sample {sample},{trimmed},mV,schematic")
    (run / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return run


OFFSETS = [(-1.2, 0.05), (0.4, 0.11), (2.1, 0.02)]


def test_offset_samples_are_read(tmp_path):
    data = plots.offset_data(make_trim_run(tmp_path, OFFSETS))
    assert [data["samples"][sample]["offset_untrimmed_mv"] for sample in (1, 2, 3)] == [-1.2, 0.4, 2.1]
    assert data["samples"][3]["trim_code"] == -8


def test_offset_sample_without_figures_fails(tmp_path):
    run = make_trim_run(tmp_path, OFFSETS)
    (run / "spec" / "trim" / "tt_sample_2" / "command.log").write_text("trim: SimulationError: ngspice ended early\n")
    with pytest.raises(plots.PlotDataError, match="sample_2"):
        plots.offset_data(run)


def test_offset_table_from_another_run_fails(tmp_path):
    run = make_trim_run(tmp_path, OFFSETS)
    table = run / "spec" / "values.csv"
    table.write_text(table.read_text().replace("tt sample 2,0.11", "tt sample 2,0.12"))
    with pytest.raises(plots.PlotDataError, match="sample 2"):
        plots.offset_data(run)


def test_offset_without_table_or_with_a_gap_fails(tmp_path):
    run = make_trim_run(tmp_path, OFFSETS)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(plots.PlotDataError, match="values.csv"):
        plots.offset_data(run)
    shutil.rmtree(tmp_path / "spec")
    run = make_trim_run(tmp_path, OFFSETS)
    shutil.rmtree(run / "spec" / "trim" / "tt_sample_2")
    with pytest.raises(plots.PlotDataError, match="numbered"):
        plots.offset_data(run)


def test_main_fails_on_a_missing_run(tmp_path):
    assert plots.main([str(tmp_path / "absent"), "settling", "--out", str(tmp_path)]) == 1
    assert plots.main([str(tmp_path), "no_such_plot", "--out", str(tmp_path)]) == 1


# OFFSET OVER SOURCE COMMON MODE

COMMON_MODE = (CASES / "plots_common_mode.txt").read_text()


def without_column(text, heading):
    """The table with one column taken out of the heading, every sample row and the sigma row."""
    lines = text.splitlines()
    index = lines[4].split().index(heading)
    for number in range(4, 8):
        words = lines[number].split()
        del words[index]
        lines[number] = " ".join(words)
    sigma = lines[8].split()
    if index - 1 < len(sigma):
        del sigma[index - 1]  # the sigma row has no code column
    lines[8] = " ".join(sigma)
    return "\n".join(lines) + "\n"


def test_common_mode_table_is_read():
    data = plots.read_common_mode(CASES / "plots_common_mode.txt")
    assert data["common_modes"] == [0, 0.412, 0.825, 1.237, 1.65, 2.062, 2.475, 2.887, 3.3]
    assert data["vdd"] == 3.3
    assert str(data["run"]) == "/work/wt/trim/build/common_mode/run"
    samples = data["samples"]
    assert [samples[sample]["code"] for sample in (1, 2, 3)] == [0, -4, -2]
    assert samples[1]["offsets"][0] == -1.221
    assert samples[2]["offsets"][-1] == -0.9321
    assert samples[3]["offsets"][1] == -0.4694
    assert samples[1]["offsets"][4] == -0.0242
    assert [samples[sample]["cmrr_db"] for sample in (1, 2, 3)] == [65.85, 71.8, 81.54]


@pytest.mark.parametrize("name, message", [
    ("plots_common_mode_garbled.txt", "not a number"),
    ("plots_common_mode_failed.txt", r"sample 2 failed \(2.475V\)"),
])
def test_common_mode_case_that_must_fail(name, message):
    with pytest.raises(plots.PlotDataError, match=message):
        plots.read_common_mode(CASES / name)


FAILED_SAMPLE = "     3  failed" + "    failed" * 9 + "   failed\n"


@pytest.mark.parametrize("text, message", [
    (without_column(COMMON_MODE, "cmrr_db"), "no cmrr_db column"),
    (without_column(COMMON_MODE, "2.062V"), "8 source common modes"),
    (without_column(COMMON_MODE, "0.000V"), "8 source common modes"),
    (COMMON_MODE.replace("-0.2516   ", "", 1), "11 columns, expected 12"),
    (COMMON_MODE.replace("3 samples, 0 failed", "4 samples, 0 failed"), "counts 4 samples"),
    ("\n".join(line for line in COMMON_MODE.splitlines() if not line.startswith("     3")), "counts 3 samples"),
    (COMMON_MODE.replace("3 samples, 0 failed\n", ""), "no closing count line"),
    (COMMON_MODE.split(" sigma")[0], "no sigma row"),
    (COMMON_MODE.replace("3 samples, 0 failed", "3 samples, 1 failed"), "counts 1 failed"),
    (COMMON_MODE.replace("3 samples", "sample 3 failed: MissingReading: no reading was printed\n3 samples"),
     "MissingReading"),
    (COMMON_MODE.replace("     3    -2", "     2    -2"), "written twice"),
    ("".join(FAILED_SAMPLE if line.startswith("     3") else line for line in COMMON_MODE.splitlines(True)),
     "sample 3 failed"),
    (COMMON_MODE.replace("+0.4625", "-0.4625"), "sample 1 cmrr_db"),
    (COMMON_MODE.replace("65.85", "71.80").replace("    71.80\n     3", "    65.85\n     3"), "sample 1 cmrr_db"),
    (COMMON_MODE.replace("0.5879", "0.5979"), "sigma at 0 V"),
    (COMMON_MODE.replace("Trimmed offset", "Offset", 1), "no title line"),
    (COMMON_MODE.replace("0.412V", "0.512V"), "even steps"),
    (COMMON_MODE.replace("3.300V", "3.300VDDA"), "not a source common mode"),
    ("", "no title line"),
])
def test_common_mode_bad_table_fails(tmp_path, text, message):
    (tmp_path / "offset.txt").write_text(text)
    with pytest.raises(plots.PlotDataError, match=message):
        plots.read_common_mode(tmp_path / "offset.txt")


def test_common_mode_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotDataError, match="absent"):
        plots.read_common_mode(tmp_path / "absent")


def make_common_mode_run(root):
    sample = root / "run" / "spec" / "trim" / "tt_sample_1"
    sample.mkdir(parents=True)
    shutil.copy(CASES / "plots_extracted.spice", sample / "cells.spice")
    table = root / "offset.txt"
    table.write_text(COMMON_MODE.replace("/work/wt/trim/build/common_mode/run", str(root / "run")))
    return table


def test_common_mode_data_takes_view_and_corner_from_the_trim_run(tmp_path):
    data = plots.offset_common_mode_data(make_common_mode_run(tmp_path))
    assert data["corner"] == "tt"
    assert data["view"] == "extracted core (2 drawn blocks extracted)"
    assert data["rails_limit"] > data["trimmed_limit"] > 0


def test_common_mode_data_without_its_trim_run_fails(tmp_path):
    table = make_common_mode_run(tmp_path)
    shutil.rmtree(tmp_path / "run")
    with pytest.raises(plots.PlotDataError, match="folders of sample 1"):
        plots.offset_common_mode_data(table)


def test_spec_limit_reads_one_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "offset_trimmed"\nmax = 0.6\n\n[[spec]]\nname = "other"\nmax = 2\n')
    assert plots.spec_limit(path, "offset_trimmed") == 0.6
    with pytest.raises(plots.PlotDataError, match="no single row"):
        plots.spec_limit(path, "offset_trimmed_rails")
    path.write_text('[[spec]]\nname = "offset_trimmed"\nmax = "0.6"\n')
    with pytest.raises(plots.PlotDataError, match="no single row"):
        plots.spec_limit(path, "offset_trimmed")


def test_main_fails_on_a_common_mode_plot_without_a_complete_table(tmp_path):
    assert plots.main([str(tmp_path), "offset_common_mode", "--out", str(tmp_path)]) == 1
    assert plots.main([str(tmp_path), "offset_common_mode", "--out", str(tmp_path), "--common-mode",
                       str(CASES / "plots_common_mode_failed.txt")]) == 1
    assert not list(tmp_path.glob("*.png"))
