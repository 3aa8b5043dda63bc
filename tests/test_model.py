import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from mintrel import model, model_bench, model_command, model_netlist, model_records
from mintrel.model import Element, ModelError, Nonlinearity

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
BENCH_NETS = "inp inn outp outn iref trim5 trim4 trim3 trim2 trim1 trim0 vdda 0".split()


# DEVIATIONS

def test_mos_current_error_known_answer():
    # 1 mV over gm = 0.1 mS withholds 100 nA; 0.2 % more current factor and 0.1 % more width return 30 nA.
    error = model.mos_current_error(1e-4, 1e-5, 1e-3, 1.002, 10.01e-6, 1e-6, 10e-6, 1e-6)
    assert error == pytest.approx(7e-8, rel=1e-9)


def test_mos_current_error_longer_channel_withholds():
    assert model.mos_current_error(1e-4, 1e-5, 0.0, 1.0, 10e-6, 1.01e-6, 10e-6, 1e-6) == pytest.approx(1e-7)


def test_mos_current_error_takes_the_size_coefficients():
    # A short channel whose current falls as L^-2.1: 1 % longer withholds 2.1 % of 10 uA.
    assert model.mos_current_error(1e-4, 1e-5, 0.0, 1.0, 10e-6, 1.01e-6, 10e-6, 1e-6, 1.0, -2.1) == pytest.approx(2.1e-7)
    assert model.mos_current_error(1e-4, 1e-5, 0.0, 1.0, 10.1e-6, 1e-6, 10e-6, 1e-6, 0.7, -1.0) == pytest.approx(-7e-8)


def test_size_response_known_answer():
    # I = 1 uA x (W/W0) x (L/L0)^-2 at steps of 0.5 %.
    step = model_bench.SIZE_STEP
    current = {"n": 1e-6, "wp": 1e-6 * (1 + step), "wm": 1e-6 * (1 - step), "lp": 1e-6 * (1 + step) ** -2,
               "lm": 1e-6 * (1 - step) ** -2}
    width, length = model_bench.size_response(current, 1e-6)
    assert width == pytest.approx(1.0, rel=1e-12)
    assert length == pytest.approx(-2.0, rel=1e-4)
    negative = {copy: -value for copy, value in current.items()}
    assert model_bench.size_response(negative, 1e-6) == pytest.approx((width, length), rel=1e-12)


def test_single_device_of_another_current_fails():
    current = {"n": 1.01e-6, "wp": 1.0e-6, "wm": 1.0e-6, "lp": 1.0e-6, "lm": 1.0e-6}
    with pytest.raises(model_bench.BenchError):
        model_bench.size_response(current, 1e-6)


def test_rppd_sheet_deviation_known_answer():
    # One sigma of sheet resistance on w=4u l=73u: 1.5 % um over sqrt(4.006 um x 73 um) is 0.0877 %.
    deviation = model.rppd_deviation(1.0, 0.0, 0.0, 4.0, 73.0, 4.012, 73.0)
    assert deviation == pytest.approx(8.7753e-4, rel=1e-4)


def test_rppd_width_deviation_lowers_resistance():
    # nsmm_w = 1 widens 4.012 um by 0.01 um / sqrt(73) = 1.1704 nm, so R falls by 1.1704e-3 / 4.0132.
    deviation = model.rppd_deviation(0.0, 1.0, 0.0, 4.0, 73.0, 4.012, 73.0)
    assert deviation == pytest.approx(-2.9164e-4, rel=1e-4)


def test_rppd_length_deviation_raises_resistance():
    # nsmm_l = 2 lengthens 73 um by 0.02 um / sqrt(4.006) = 9.993 nm.
    assert model.rppd_deviation(0.0, 0.0, 2.0, 4.0, 73.0, 4.012, 73.0) == pytest.approx(1.3689e-4, rel=1e-4)
    assert model.rppd_size_deviation(1.0, 2.0, 4.0, 73.0) == pytest.approx((1.17041e-3, 9.99251e-3), rel=1e-5)


def test_chain_current_error_weights_segments_by_resistance():
    # 100 uA through 500 + 1500 Ohm; only the short segment is 0.2 % high, so 0.05 % of 100 uA.
    assert model.chain_current_error(-1e-4, [(500.0, 0.002), (1500.0, 0.0)]) == pytest.approx(5e-8, rel=1e-9)


def test_chain_of_no_resistance_fails():
    with pytest.raises(ModelError):
        model.chain_current_error(1e-4, [])


# OFFSET

def test_offset_known_answer():
    # A top source withholding 50 nA from FOLDTOPP and a pair half withholding 20 nA that FOLDTOPN
    # would have given to NCS: 50n x (0 - (-2000)) + 20n x (2000 - 10) = 100 uV + 39.8 uV.
    elements = [Element("xmtp", "top sources", "vdda", "xdut.foldtopp", 5e-8),
                Element("xmnn", "n pair", "xdut.foldtopn", "xdut.ncs", 2e-8)]
    transresistance = {"xdut.foldtopp": -2000.0, "xdut.foldtopn": 2000.0, "xdut.ncs": 10.0}
    assert model.offset(elements, transresistance) == pytest.approx(1.398e-4, rel=1e-9)
    assert model.offset_by_group(elements, transresistance) == pytest.approx(
        {"top sources": 1e-4, "n pair": 3.98e-5}, rel=1e-9)


def test_offset_changes_sign_with_the_side():
    transresistance = {"xdut.foldtopp": -2000.0, "xdut.foldtopn": 2000.0}
    p_side = [Element("xmtp", "top sources", "vdda", "xdut.foldtopp", 5e-8)]
    n_side = [Element("xmtn", "top sources", "vdda", "xdut.foldtopn", 5e-8)]
    assert model.offset(p_side, transresistance) == pytest.approx(-model.offset(n_side, transresistance))


# NETLIST AND CIRCUIT

def read_block(path, name):
    return model_netlist.block(model_netlist.subcircuits(Path(path).read_text())[name])


def test_drawn_fingers_match_schematic():
    names = model_netlist.match(read_block(CASES / "model_drawn.spice", "pair"),
                                read_block(CASES / "model_schematic" / "pair.spice", "pair"))
    assert names == {"x0": "xmnp", "x1": "xmnp", "x2": "xmnn", "x3": "xmnn", "x5": "xmt",
                     "x6": "xrp", "x7": "xrp", "x8": "xrn", "x9": "xrn"}


def test_chains_join_segments_through_inner_nets():
    chains = read_block(CASES / "model_drawn.spice", "pair").chains
    found = {frozenset(chain.names): (chain.ends, chain.l) for chain in chains}
    assert found[frozenset({"x6", "x7"})] == (frozenset({"vdda", "foldtopp"}), pytest.approx(100e-6))
    assert found[frozenset({"x8", "x9"})] == (frozenset({"vdda", "foldtopn"}), pytest.approx(100e-6))


@pytest.mark.parametrize("case", ["model_drawn_stray.spice", "model_drawn_short.spice"])
def test_unplaceable_drawn_device_fails(case):
    with pytest.raises(model_netlist.NetlistError):
        model_netlist.match(read_block(CASES / case, "pair"), read_block(CASES / "model_schematic" / "pair.spice", "pair"))


PAIR_MOS = {  # nominal gm and ids; drawn delvto, factuo, w and l
    "x0": (1e-4, 2.5e-5, 1e-3, 1.0, 10e-6, 2e-6),
    "x1": (1e-4, 2.5e-5, 0.0, 1.004, 10e-6, 2e-6),
    "x2": (1e-4, 2.5e-5, -2e-3, 1.0, 10e-6, 2e-6),
    "x3": (1e-4, 2.5e-5, 0.0, 1.0, 10.02e-6, 2e-6),
    "x5": (2e-4, 5e-5, 1e-3, 1.0, 10e-6, 2e-6),
}
PAIR_RESISTORS = {"x6": (1.0, 500.0, 50.0), "x7": (0.0, 500.0, 50.0), "x8": (0.0, 600.0, 60.0),
                  "x9": (0.0, 400.0, 40.0)}  # drawn nsmm_rsh; nominal resistance and length


def pair_nominal():
    """A nominal operating point of the drawn pair, every number chosen by hand."""
    values = {"v(xdut.foldtopp)": 2.3, "v(xdut.foldtopn)": 2.3, "v(xdut.ncs)": 0.3, "v(vdda)": 3.3,
              "v(xdut.sump)": 1.65, "v(xdut.sumn)": 1.65, "v(xdut.tailn)": 0.8}
    for name, (gm, ids, *_) in PAIR_MOS.items():
        numbers = {"gm": gm, "ids": ids, "delvto": 0.0, "factuo": 1.0, "w": 10e-6, "l": 2e-6}
        values.update({f"@n.xdut.xpairs.{name}.nsg13_hv_nmos[{key}]": number for key, number in numbers.items()})
    for name, (_, resistance, length) in PAIR_RESISTORS.items():
        numbers = {"r_dc": resistance, "weff_um": 2.012, "leff_um": length, "ibody": -1e-4, "sw_mman": 0.0,
                   "nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 1.0}
        values.update({f"@n.xdut.xpairs.{name}.nr1[{key}]": number for key, number in numbers.items()})
    return values


def pair_deviations():
    values = {}
    for name, (*_, delvto, factuo, w, l) in PAIR_MOS.items():
        numbers = {"delvto": delvto, "factuo": factuo, "w": w, "l": l}
        values.update({f"@n.xdut.xpairs.{name}.nsg13_hv_nmos[{key}]": number for key, number in numbers.items()})
    for name, (sheet, *_) in PAIR_RESISTORS.items():
        numbers = {"sw_mman": 1.0, "nsmm_rsh": sheet, "nsmm_w": 0.0, "nsmm_l": 0.0}
        values.update({f"@n.xdut.xpairs.{name}.nr1[{key}]": number for key, number in numbers.items()})
    return values


def pair_circuit():
    netlist = (CASES / "model_drawn.spice").read_text()
    return model_bench.Circuit(netlist, CASES / "model_schematic", (CASES / "model_top.spice").read_text(), BENCH_NETS)


def pair_devices(circuit):
    """The pair's sensitivities, each MOS with the long-channel size coefficients."""
    devices = circuit.sensitivities(pair_nominal())
    for device in devices.values():
        if "gm" in device:
            device.update(width=1.0, length=-1.0)
    return devices


PAIR_TRANSRESISTANCE = {"xdut.foldtopp": -2000.0, "xdut.foldtopn": 2000.0, "xdut.ncs": 10.0}


def test_circuit_offset_known_answer():
    # Withheld currents, high net to low net, and transresistances -2000, +2000 and 10 Ohm:
    #   x0 delvto 1 mV:           +100 nA  foldtopp to ncs   -> 100n x (-2010) = -201.0 uV
    #   x1 (swapped) factuo +0.4%: -100 nA  foldtopp to ncs   -> +201.0 uV
    #   x2 delvto -2 mV:          -200 nA  foldtopn to ncs   -> -398.0 uV
    #   x3 w +0.2 %:              -50 nA   foldtopn to ncs   -> -99.5 uV
    #   x5 tail delvto 1 mV:      +200 nA  ncs to ground     -> +2.0 uV
    #   xrp, x6 1 sigma of sheet: exp(0.015 / sqrt(2.006 x 50)) - 1 = 1.498877e-3 on 500 of 1000 Ohm
    #                             of 100 uA: +74.944 nA  vdda to foldtopp -> +149.888 uV
    # in all -345.612 uV, and the nominal offset of 20 uV on top.
    circuit = pair_circuit()
    assert circuit.nets() == ["xdut.foldtopn", "xdut.foldtopp", "xdut.ncs"]
    point = {"offset": 2e-5, "devices": pair_devices(circuit), "transresistance": PAIR_TRANSRESISTANCE}
    assert model_bench.point_offset(point, circuit, pair_deviations()) == pytest.approx(-3.256123e-4, abs=1e-9)


def test_deviations_switched_off_add_nothing():
    circuit = pair_circuit()
    point = {"offset": 0.0, "devices": pair_devices(circuit), "transresistance": PAIR_TRANSRESISTANCE}
    deviations = pair_deviations()
    deviations["@n.xdut.xpairs.x6.nr1[sw_mman]"] = 0.0
    assert model_bench.point_offset(point, circuit, deviations) == pytest.approx(-4.955e-4, abs=1e-9)
    deviations["@n.xdut.xpairs.x6.nr1[sw_mman]"] = 0.5
    with pytest.raises(model_bench.BenchError):
        model_bench.point_offset(point, circuit, deviations)


def test_circuit_reads_every_value_it_uses():
    circuit = pair_circuit()
    values = pair_nominal()
    assert set(circuit.expressions()) == set(values)
    assert set(circuit.deviation_expressions()) == set(pair_deviations())
    assert not set(circuit.deviation_expressions()) & {name for name in circuit.expressions()
                                                       if name.endswith(("[gm]", "[ids]", "[r_dc]", "[ibody]"))}
    values.pop("@n.xdut.xpairs.x3.nsg13_hv_nmos[gm]")
    with pytest.raises(KeyError):
        circuit.sensitivities(values)
    deviations = pair_deviations()
    deviations.pop("@n.xdut.xpairs.x3.nsg13_hv_nmos[w]")
    with pytest.raises(KeyError):
        circuit.elements(pair_devices(circuit), deviations)


def test_nominal_check_passes_a_nominal_point_only():
    circuit = pair_circuit()
    circuit.check_nominal(pair_nominal())
    for name, value in [("@n.xdut.xpairs.x2.nsg13_hv_nmos[delvto]", 1e-4), ("@n.xdut.xpairs.x1.nsg13_hv_nmos[w]", 10.01e-6),
                        ("@n.xdut.xpairs.x9.nr1[sw_mman]", 1.0)]:
        seeded = {**pair_nominal(), name: value}
        with pytest.raises(model_bench.BenchError):
            circuit.check_nominal(seeded)


def test_fit_of_another_netlist_fails():
    circuit = pair_circuit()
    devices = pair_devices(circuit)
    devices.pop("xdut.xpairs.x5")
    with pytest.raises(model_bench.BenchError):
        circuit.elements(devices, pair_deviations())


def test_macro_schematic_is_its_own_drawing():
    netlist = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.spice"))
                        if path.stem != "mintrel")
    circuit = model_bench.Circuit(netlist, ROOT / "spice", (ROOT / "spice" / "mintrel.spice").read_text(), BENCH_NETS)
    groups = {device.group for device in circuit.devices}
    assert {"n pair", "p pair", "steering mirror units", "top sources", "top degeneration", "DAC units"} <= groups
    units = [device for device in circuit.devices if device.group == "DAC units"]
    assert len(units) == 31 and all(device.nets[0].startswith("xdut.xdac.group") for device in units)


# TRIM

GROUP_CURRENTS = {1: 0.1e-6, 2: 0.2e-6, 4: 0.4e-6, 8: 0.8e-6, 16: 1.6e-6}


def test_trim_offset_known_answer():
    # Code 5 sinks groups 1 and 4, 0.5 uA, from FOLDTOPP: 0.5 uA x 2000 Ohm raises the offset by 1 mV.
    assert model.trim_offset(5, -0.2e-3, GROUP_CURRENTS, -2000.0, 2100.0) == pytest.approx(0.8e-3, rel=1e-9)
    assert model.trim_offset(-5, -0.2e-3, GROUP_CURRENTS, -2000.0, 2100.0) == pytest.approx(-1.25e-3, rel=1e-9)


@pytest.mark.parametrize("code", [32, -32, 2.5])
def test_trim_code_out_of_range_fails(code):
    with pytest.raises(ModelError):
        model.trim_offset(code, 0.0, GROUP_CURRENTS, -2000.0, 2000.0)


def test_trim_steps_need_every_code():
    transfer = {code: model.trim_offset(code, 0.0, GROUP_CURRENTS, -2000.0, 2000.0) for code in range(-31, 31)}
    with pytest.raises(ModelError):
        model.trim_steps(transfer)


def test_worst_step_in_both_orders():
    # Group 16 at 0.03 uA above its weight makes the 15/16 carries 0.26 mV, against 0.2 mV elsewhere.
    currents = {**GROUP_CURRENTS, 16: 1.6e-6 + 0.3e-7}
    transfer = {code: model.trim_offset(code, 0.0, currents, -2000.0, 2000.0) for code in range(-31, 32)}
    steps = model.trim_steps(transfer)
    assert model.worst(steps.values()) == pytest.approx(0.26e-3, rel=1e-9)
    assert model.worst(reversed(list(steps.values()))) == pytest.approx(0.26e-3, rel=1e-9)
    assert model.worst([-0.3, 0.2]) == -0.3 and model.worst([0.2, -0.3]) == -0.3


def test_worst_thd_in_both_orders():
    assert model.worst([-101.0, -97.5, -120.0], key=float) == -97.5
    assert model.worst([-120.0, -97.5, -101.0], key=float) == -97.5


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        model.worst([])


# GAIN AND NOISE

def test_closed_loop_gain_known_answer():
    assert model.closed_loop_gain(1e4, 2000.0, 4000.0) == pytest.approx(2 / (1 + 3e-4), rel=1e-12)


def test_feedback_factor_flat_when_compensated():
    # Rf Cf = Rin Csum keeps beta at 1/3 at any frequency.
    beta = model.feedback_factor(2000.0, 4000.0, 50e6, 2.4e-12, 1.2e-12)
    assert beta == pytest.approx(1 / 3, rel=1e-9)
    assert abs(model.feedback_factor(2000.0, 4000.0, 50e6, 2.4e-12, 0.0)) < 1 / 3


def test_input_noise_known_answer():
    # 12 nV at the output from the network and 4 nV at the summing nodes times 3, over a gain of 2.
    assert model.input_noise(12e-9, 4e-9, 3.0, 2.0) == pytest.approx(math.sqrt(144 + 144) / 2 * 1e-9, rel=1e-12)


# DISTORTION

def test_harmonics_of_a_cube():
    # cos^3 = 3/4 cos + 1/4 cos 3
    parts = model.harmonics(lambda v: v ** 3, 2.0)
    assert parts[1] == pytest.approx(6.0, rel=1e-9)
    assert parts[3] == pytest.approx(2.0, rel=1e-9)
    assert abs(parts[2]) < 1e-12 and abs(parts[5]) < 1e-12


def test_thd_known_answer():
    # d = 1e-3 vout^3 at 1 V gives 0.25 mV of third harmonic, divided by |1 + 100|.
    amplifier = Nonlinearity([0.0, 0.05, 0.0, 1e-3], 1.5)
    found = model.thd(1.0, lambda k: 100.0, amplifier)
    assert found == pytest.approx(20 * math.log10(0.25e-3 / 101), abs=1e-9)


def test_thd_network_part_takes_the_gain():
    # n = 1e-6 vout^3 reaches the output times the gain: 2 x 0.25 uV.
    network = Nonlinearity([0.0, 0.5, 0.0, 1e-6], 1.5)
    quiet = Nonlinearity([0.0, 0.05], 1.5)
    found = model.thd(1.0, lambda k: 100.0, quiet, network, 2.0)
    assert found == pytest.approx(20 * math.log10(0.5e-6), abs=1e-9)


def test_thd_beyond_the_fit_fails():
    with pytest.raises(ModelError):
        model.thd(1.2, lambda k: 100.0, Nonlinearity([0.0, 0.05, 0.0, 1e-3], 1.0))


def test_thd_of_a_linear_stage_fails():
    with pytest.raises(ModelError):
        model.thd(1.0, lambda k: 100.0, Nonlinearity([0.0, 0.05], 1.5))


def test_fit_recovers_a_cubic():
    output = [step / 10 for step in range(-13, 14)]
    first = [0.04 * v + 2e-4 * v ** 3 for v in output]
    fitted = model.fit_nonlinearity(output, first)
    assert fitted.coefficients[1] == pytest.approx(0.04, rel=1e-9)
    assert fitted.coefficients[3] == pytest.approx(2e-4, rel=1e-6)
    assert fitted.span == pytest.approx(1.3)


@pytest.mark.parametrize("broken", ["nan", "short"])
def test_fit_of_a_bad_sweep_fails(broken):
    output = [step / 10 for step in range(-13, 14)]
    first = [0.04 * v for v in output]
    if broken == "nan":
        first[4] = float("nan")
    else:
        output, first = output[:5], first[:5]
    with pytest.raises(ModelError):
        model.fit_nonlinearity(output, first)


# BENCH OUTPUT

def test_values_are_read():
    text = "@n.x1.nr1[r_dc] = 1.0e+03\nv(xdut.ncs) = 3.0e-01\n"
    assert model_bench.parse_values(text, ["@n.x1.nr1[r_dc]", "v(xdut.ncs)"]) == {"@n.x1.nr1[r_dc]": 1000.0,
                                                                                  "v(xdut.ncs)": 0.3}


@pytest.mark.parametrize("text", ["v(xdut.ncs) = 3.0e-01\n", "@n.x1.nr1[r_dc] = 1.0e+0x\nv(xdut.ncs) = 0.3\n",
                                  "@n.x1.nr1[r_dc] = nan\nv(xdut.ncs) = 0.3\n", ""])
def test_missing_or_garbled_value_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_values(text, ["@n.x1.nr1[r_dc]", "v(xdut.ncs)"])


def test_vector_is_read():
    text = "Index   v-sweep   model_vector\n-----\n0\t0.0\t1.5e-03\n1\t1.0\t-2.5e-03\n"
    assert model_bench.parse_vector(text, "half", 2) == [1.5e-3, -2.5e-3]


@pytest.mark.parametrize("text", ["0\t0.0\t1.5e-03\n", "0\t0.0\t1.5e-03\n1\t1.0\tabc\n",
                                  "0\t0.0\t1.5e-03\n0\t0.0\t1.5e-03\n1\t1.0\t2e-3\n", "0\t0.0\t1.5e-03\n1\t1.0\tinf\n"])
def test_missing_or_garbled_vector_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_vector(text, "half", 2)


def test_command_fails_without_netlist(tmp_path, capsys):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_HEADER": str(CASES / "model_top.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}
    assert model_command.main(environment) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_without_environment(capsys):
    assert model_command.main({}) == 1
    assert capsys.readouterr().out == ""


# SHARED FIT

SAMPLE_HEADER = """* tt sample 3
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=3 reltol=1e-4
.temp 27
.param vdd=3.3
"""


def test_nominal_header_known_answer():
    assert model_bench.nominal_header(SAMPLE_HEADER, "3") == SAMPLE_HEADER.replace(" sample 3", "").replace(
        "_mismatch", "").replace("seed=3", "seed=1")
    nominal = model_bench.nominal_header(SAMPLE_HEADER, "3")
    assert model_bench.nominal_header(nominal, None) == nominal


@pytest.mark.parametrize("header, seed", [(SAMPLE_HEADER, "4"), (SAMPLE_HEADER.replace("* tt sample 3\n", ""), "3"),
                                          (SAMPLE_HEADER + ".include /kit/models/mismatch.lib\n", "3"),
                                          (SAMPLE_HEADER.replace(" sample 3", ""), None)])
def test_header_that_keeps_its_sample_fails(header, seed):
    with pytest.raises(model_bench.BenchError):
        model_bench.nominal_header(header, seed)


def test_nominal_folder_lies_beside_the_sample(tmp_path):
    assert model_bench.nominal_folder(tmp_path / "tt_sample_12", "12") == tmp_path / "tt"
    assert model_bench.nominal_folder(tmp_path / "tt", None) == tmp_path / "tt"
    with pytest.raises(model_bench.BenchError):
        model_bench.nominal_folder(tmp_path / "tt_sample_12", "2")


def recorded_fit(circuit, header, offsets=(0.0, 0.0, 0.0)):
    """A fit written by hand for every device of the circuit, with a few perturbed nets."""
    devices = {}
    for device in circuit.devices:
        high, low = device.nets
        if device.kind == "chain":
            segments = [[1000.0, w * 1e6 + 0.012, l * 1e6] for w, l in device.drawn]
            devices[device.path] = {"group": device.group, "high": high, "low": low, "current": 1e-5,
                                    "segments": segments}
        else:
            devices[device.path] = {"group": device.group, "high": high, "low": low, "current": 1e-5, "gm": 1e-4,
                                    "width": 1.0, "length": -1.5}
    points = {}
    for (name, share), offset, scale in zip(model_bench.COMMON_MODES.items(), offsets, (1.0, 1.5, 0.5)):
        transresistance = {"xdut.foldtopp": -2000.0 * scale, "xdut.foldtopn": 2000.0 * scale, "xdut.ncs": 10.0,
                           "xdut.sump": -500.0 * scale, "xdut.sumn": 500.0 * scale}
        points[name] = {"share": share, "offset": offset, "devices": devices, "transresistance": transresistance}
    return {"version": model_bench.FIT_VERSION, "header": header, "vdd": 3.3, "temperature": 27.0, "points": points,
            "levels": {node: 1.0 for node in model_bench.level_nodes()}, "seconds": {}, "feedback": [2000.0, 4000.0],
            "figures": {"thd_db": -120.0, "trim_step_mv": 0.25}}


def test_fit_is_made_once_by_runs_side_by_side(tmp_path):
    made = []

    def make():
        time.sleep(0.2)
        made.append(1)
        return recorded_fit(pair_circuit(), "")

    with ThreadPoolExecutor(4) as pool:
        fits = list(pool.map(lambda _: model_bench.shared_fit(tmp_path / "tt", make), range(4)))
    assert len(made) == 1
    assert all(fit.figures == {"thd_db": -120.0, "trim_step_mv": 0.25} for fit in fits)


def test_failed_fit_fails_every_later_run(tmp_path):
    def make():
        raise model_bench.BenchError("the perturbation sweep starts elsewhere")

    with pytest.raises(model_bench.BenchError):
        model_bench.shared_fit(tmp_path / "tt", make)
    with pytest.raises(model_bench.BenchError, match="perturbation sweep starts elsewhere"):
        model_bench.shared_fit(tmp_path / "tt", lambda: recorded_fit(pair_circuit(), ""))
    assert not (tmp_path / "tt" / model_bench.FIT_FILE).exists()


@pytest.mark.parametrize("text", ["{\"version\": 1, \"points\"", "{\"version\": 1, \"points\": {}}", "[]"])
def test_garbled_fit_fails(tmp_path, text):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / model_bench.FIT_FILE).write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.shared_fit(tmp_path / "tt", lambda: pytest.fail("a fit was there, so none is made"))


def test_dac_groups_take_the_seed_deviations():
    # Two units of 1 uA and gm 10 uS on GROUP1; a delvto of 1 mV on one withholds 10 nA.
    circuit = model_bench.Circuit.__new__(model_bench.Circuit)
    circuit.devices = [model_bench.Device(f"xdut.xdac.u{index}", "nmos", "DAC units", f"xu{index}",
                                          ("xdut.xdac.group1", "0"), [(2e-6, 4e-6)]) for index in (1, 2)]
    point = {"devices": {device.path: {"group": "DAC units", "high": "xdut.xdac.group1", "low": "0", "current": 1e-6,
                                       "gm": 1e-5, "width": 1.0, "length": -1.0} for device in circuit.devices}}
    deviations = {}
    for device, delvto in zip(circuit.devices, (1e-3, 0.0)):
        deviations.update({f"@n.{device.path}.nsg13_hv_nmos[delvto]": delvto,
                           f"@n.{device.path}.nsg13_hv_nmos[factuo]": 1.0,
                           f"@n.{device.path}.nsg13_hv_nmos[w]": 2e-6, f"@n.{device.path}.nsg13_hv_nmos[l]": 4e-6})
    assert model_bench.dac_groups(point)[1] == pytest.approx(2e-6, rel=1e-12)
    assert model_bench.dac_groups(point, circuit, deviations)[1] == pytest.approx(1.99e-6, rel=1e-12)
    assert model_bench.dac_groups(point, circuit, deviations)[2] == 0.0


# SAMPLE RUNS ON A FAKE NGSPICE

def macro_netlist():
    return "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.spice")) if path.stem != "mintrel")


def sample_run(tmp_path, monkeypatch, netlist, mode="", fit=True):
    """One sample of a fake run folder, with a recorded fit beside it; returns the exit status."""
    folder = tmp_path / "bin"
    folder.mkdir(parents=True)
    fake = folder / "ngspice"
    fake.write_text(f'#!/bin/sh\nexec {sys.executable} {CASES / "model_fake_ngspice.py"} "$@"\n')
    fake.chmod(0o755)
    run = tmp_path / "run" / "tt_sample_3"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(netlist)
    (run / "header.spice").write_text(SAMPLE_HEADER)
    circuit = model_bench.Circuit(macro_netlist(), ROOT / "spice", (ROOT / "spice" / "mintrel.spice").read_text(),
                                  BENCH_NETS)
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({model_bench.mos_vector(device): device.drawn[0] for device in circuit.devices
                                 if device.kind != "chain"}))
    if fit:
        (tmp_path / "run" / "tt").mkdir()
        data = recorded_fit(circuit, model_bench.nominal_header(SAMPLE_HEADER, "3"), (1e-5, 2e-5, -3e-5))
        (tmp_path / "run" / "tt" / model_bench.FIT_FILE).write_text(json.dumps(data))
    environment = {"SIGNOFF_DIR": str(run), "SIGNOFF_VDD": "3.3", "SIGNOFF_SEED": "3",
                   "SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                   "SPICE_USERINIT_DIR": str(tmp_path), "MODEL_FAKE_MODE": mode, "MODEL_FAKE_SIZES": str(sizes),
                   "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    return model_command.main(environment)


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_swapped_device_moves_the_transistors_but_not_the_model(tmp_path, monkeypatch, capsys):
    # The fake's transistor readings follow the whole netlist and its drawn deviations the instance
    # names alone, as a simulation's would. A sample whose model took any number from its own
    # operating point would therefore move with the swap too.
    netlist = macro_netlist()
    swapped = netlist.replace("XMNP FOLDTOPP SUMP NCS VSSA", "XMNP NCS SUMP FOLDTOPP VSSA")
    assert swapped != netlist
    figures = []
    for index, text in enumerate((netlist, swapped)):
        status = sample_run(tmp_path / str(index), monkeypatch, text)
        captured = capsys.readouterr()
        assert status == 0, captured.err
        figures.append(figures_of(captured.out))
    kept, moved = figures
    for name in ("offset_model_mv", "offset_low_model_mv", "offset_high_model_mv"):
        assert kept[name] == moved[name]
    assert kept["offset_transistor_mv"] != moved["offset_transistor_mv"]
    assert kept["offset_error_mv"] != moved["offset_error_mv"]
    # The fake's rails add +0.3 and -0.2 mV to the middle reading.
    for figure in figures:
        assert figure["offset_low_transistor_mv"] - figure["offset_transistor_mv"] == pytest.approx(0.3, abs=1e-5)
        assert figure["offset_high_transistor_mv"] - figure["offset_transistor_mv"] == pytest.approx(-0.2, abs=1e-5)
        assert figure["model_offset_rails_mv"] == pytest.approx(max(
            abs(figure["offset_low_model_mv"] - figure["offset_low_transistor_mv"]),
            abs(figure["offset_high_model_mv"] - figure["offset_high_transistor_mv"])), abs=1e-5)


def test_fallback_from_nominal_nodesets_runs_the_levels_transient(tmp_path, monkeypatch, capsys):
    status = sample_run(tmp_path, monkeypatch, macro_netlist(), "fallback")
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert "own levels transient" in (tmp_path / "run" / "tt_sample_3" / "model_offset.txt").read_text()


@pytest.mark.parametrize("mode, said", [("garbled", "is not a number"), ("missing", "were not printed"),
                                        ("ends", "ngspice")])
def test_bad_simulation_prints_no_figure(tmp_path, capsys, monkeypatch, mode, said):
    status = sample_run(tmp_path, monkeypatch, macro_netlist(), mode)
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert said in captured.err


def test_sample_without_its_fit_fails_when_the_fit_failed(tmp_path, capsys, monkeypatch):
    nominal = tmp_path / "run" / "tt"
    nominal.mkdir(parents=True)
    (nominal / model_bench.FIT_FAILED).write_text("BenchError: ngspice: Timestep too small\n")
    status = sample_run(tmp_path, monkeypatch, macro_netlist(), fit=False)
    captured = capsys.readouterr()
    assert status == 1 and captured.out == ""
    assert "Timestep too small" in captured.err


def test_fit_of_another_header_fails(tmp_path, capsys, monkeypatch):
    nominal = tmp_path / "run" / "tt"
    nominal.mkdir(parents=True)
    circuit = model_bench.Circuit(macro_netlist(), ROOT / "spice", (ROOT / "spice" / "mintrel.spice").read_text(),
                                  BENCH_NETS)
    data = recorded_fit(circuit, model_bench.nominal_header(SAMPLE_HEADER.replace("vdd=3.3", "vdd=3.6"), "3"))
    (nominal / model_bench.FIT_FILE).write_text(json.dumps(data))
    status = sample_run(tmp_path, monkeypatch, macro_netlist(), fit=False)
    captured = capsys.readouterr()
    assert status == 1 and captured.out == ""
    assert "another header" in captured.err


# RECORDS

def test_record_without_run_fails_and_says_so(tmp_path, capsys):
    out = tmp_path / "trim.txt"
    assert model_records.main(["trim", "--run", str(tmp_path / "absent"), "--out", str(out)]) == 1
    lines = out.read_text().splitlines()
    assert lines[-1].startswith("record failed: BenchError") and "make model-run" in lines[-1]


def test_record_needs_the_supply_of_its_header(tmp_path):
    where = tmp_path / "spec" / "model" / "tt_sample_1"
    where.mkdir(parents=True)
    (where / "header.spice").write_text("* tt sample 1\n.temp 27\n")
    (where / "cells.spice").write_text("")
    with pytest.raises(model_bench.BenchError):
        model_records.sources(tmp_path, 1)
    (where / "header.spice").write_text("* tt sample 1\n.param vdd=3.3\n")
    assert model_records.sources(tmp_path, 1)[2] == 3.3
