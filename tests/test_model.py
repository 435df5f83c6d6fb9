import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from withstanddac import dummies, model, linearity_bench
from withstanddac.records import RecordError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
UNIT = 250e-6


def ideal():
    return model.read(CASES / "model_ideal.json")


# static transfer

def test_ideal_converter_is_exact():
    dnl, inl = model.linearity(ideal())
    assert np.abs(dnl).max() < 1e-9
    assert np.abs(inl).max() < 1e-9
    currents = model.transfer(ideal())["total"]
    assert currents[0] == pytest.approx(750e-6, rel=1e-12)
    assert currents[255] - currents[0] == pytest.approx(255 * 7.8125e-6, rel=1e-9)


def test_one_unit_high_gives_the_carry_dnl():
    parameters = ideal()
    parameters["units"]["current_a"][3] *= 1.01
    dnl, inl = model.linearity(parameters)
    # unit 3 comes on at 128 while the ladder gives up 31/32 of its unit
    lsb = (7 * UNIT + 0.01 * UNIT + 31 / 32 * UNIT) / 255
    carry = (1.01 * UNIT - 31 / 32 * UNIT) / lsb - 1
    assert dnl[127] == pytest.approx(carry, abs=1e-9)
    assert carry == pytest.approx(0.31835, abs=1e-5)
    assert np.abs(np.delete(dnl, 127)).max() == pytest.approx(abs(UNIT / 32 / lsb - 1), abs=1e-9)
    assert inl[128] == pytest.approx((4 * UNIT + 0.01 * UNIT) / lsb - 128, abs=1e-9)


def test_ladder_without_dummies_bends_by_current_division():
    parameters = ideal()
    parameters["ladder"]["dummy_ohm"][:] = 0.0
    parameters["ladder"]["terminator_switch_ohm"] = 0.0
    arm, series, terminator = 600.0 + 200.0, 300.0, 600.0
    # impedance below each node k, looking away from the input: node 0 sees its arm and the terminator
    below = [arm * terminator / (arm + terminator)]
    for _ in range(1, 5):
        below.append(arm * (series + below[-1]) / (arm + series + below[-1]))
    current, shares = UNIT, {}
    for bit in range(4, 0, -1):
        onward = series + below[bit - 1]
        shares[bit] = current * onward / (arm + onward)
        current -= shares[bit]
    shares[0] = current * terminator / (arm + terminator)
    for bit in range(5):
        out, _ = model.ladder(parameters, [int(bit == other) for other in range(5)], 0.0, UNIT)
        assert out == pytest.approx(shares[bit], rel=1e-9)
    dnl, _ = model.linearity(parameters)
    lsb = (7 * UNIT + sum(shares.values())) / 255
    assert dnl[15] == pytest.approx((shares[4] - shares[3] - shares[2] - shares[1] - shares[0]) / lsb - 1, abs=1e-9)
    assert abs(dnl[15]) > 0.5


def test_out_bus_above_the_dump_bus_adds_to_the_out_current():
    parameters = ideal()
    low, _ = model.ladder(parameters, [1, 1, 1, 1, 1], 0.0, UNIT)
    high, _ = model.ladder(parameters, [1, 1, 1, 1, 1], 1e-3, UNIT)
    # with every arm on the out bus, 1 mV drives the terminator's 2R' of 800 ohm in series with the rest of the
    # ladder seen from node 0, unit 8 being open: 800 ohm at the input, then R' and an arm in parallel at each node
    rest = 800.0
    for _ in range(4):
        rest = 800.0 * (400.0 + rest) / (800.0 + 400.0 + rest)
    assert rest == pytest.approx(401.173, abs=1e-3)
    assert high - low == pytest.approx(1e-3 / (800.0 + rest), rel=1e-9)
    assert low == pytest.approx(31 / 32 * UNIT, rel=1e-12)


# spectrum

def test_ideal_sine_is_quantisation_limited():
    codes = model.sine_codes()
    assert codes.size == 50 and codes.min() == 0 and codes.max() == 255
    _, _, levels, found = model.spectrum(ideal())
    # the hold weights harmonic m of the 50 samples by sinc(m / 50)
    harmonics = np.abs(np.fft.rfft(codes))[1:26] * np.sinc(np.arange(1, 26) / 50)
    expected = 20 * np.log10(harmonics[0] / harmonics[1:].max())
    assert found == pytest.approx(expected, abs=1e-6)
    assert found == pytest.approx(55.83, abs=0.01)
    assert levels[20] == pytest.approx(-found, abs=1e-6)


@pytest.mark.parametrize("spur, harmonic, expected, bin", [(-60.0, -70.0, 60.0, 37), (-75.0, -65.0, 65.0, 20)])
def test_spur_and_harmonic_in_either_order(spur, harmonic, expected, bin):
    points = np.arange(1000)
    record = 0.3 + np.sin(2 * np.pi * 10 * points / 1000)
    record += 10 ** (harmonic / 20) * np.sin(2 * np.pi * 20 * points / 1000 + 0.3)
    record += 10 ** (spur / 20) * np.cos(2 * np.pi * 37 * points / 1000)
    found, where = model.sfdr(record, 10, 500)
    assert found == pytest.approx(expected, abs=1e-6)
    assert where == bin


def test_spurs_beyond_the_last_bin_are_left_out():
    points = np.arange(1000)
    record = np.sin(2 * np.pi * 10 * points / 1000) + 0.1 * np.sin(2 * np.pi * 300 * points / 1000)
    record += 1e-3 * np.sin(2 * np.pi * 30 * points / 1000)
    assert model.sfdr(record, 10, 250)[0] == pytest.approx(60, abs=1e-6)
    with pytest.raises(RecordError):
        model.sfdr(record, 10, 600)


def test_skew_between_segments_lowers_the_sfdr():
    parameters = ideal()
    parameters["timing"]["thermometer_delay_s"][:] = 1e-9
    _, _, _, skewed = model.spectrum(parameters)
    assert skewed < model.spectrum(ideal())[3] - 1


# parameter record

@pytest.mark.parametrize("case, words", [("model_truncated.json", "cut short"), ("model_garbled.json", "garbled"),
                                          ("model_six_units.json", "units.current_a"), ("model_absent.json", "no such")])
def test_bad_record_fails_clearly(case, words):
    with pytest.raises(RecordError, match=words):
        model.read(CASES / case)


def test_record_command(tmp_path):
    done = subprocess.run([sys.executable, "-m", "withstanddac.model", CASES / "model_ideal.json"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0
    found = {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines())}
    assert found["model_dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["noise_pa_rthz"] == pytest.approx(100, rel=1e-9)
    done = subprocess.run([sys.executable, "-m", "withstanddac.model", CASES / "model_truncated.json"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and "cut short" in done.stderr


def test_record_round_trip(tmp_path):
    model.write(ideal(), tmp_path / "record.json")
    again = model.read(tmp_path / "record.json")
    assert again["ladder"]["arm_ohm"].tolist() == [600.0] * 5
    text = json.loads((tmp_path / "record.json").read_text())
    text["buses"]["offset_v"] = float("nan")
    (tmp_path / "record.json").write_text(json.dumps(text))
    with pytest.raises(RecordError, match="offset_v is not finite"):
        model.read(tmp_path / "record.json")


# bench measurements

def test_delays_loop_and_load_of_a_known_step():
    found = linearity_bench.timing(CASES / "model_step.txt")
    assert found["thermometer_delay_s"] == pytest.approx([180e-12, 160e-12], abs=1e-12)
    assert found["ladder_delay_s"] == pytest.approx([230e-12, 200e-12], abs=1e-12)
    assert found["loop_area_s"] == pytest.approx([10e-12, 20e-12], abs=0.5e-12)
    assert found["loop_tau_s"] == pytest.approx(0.6e-9, rel=0.02)
    assert found["load_tau_s"] == pytest.approx(100e-12, rel=0.05)


def test_truncated_step_record_fails(tmp_path):
    lines = (CASES / "model_step.txt").read_text().splitlines()
    (tmp_path / "step.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(RecordError, match="ends at"):
        linearity_bench.timing(tmp_path / "step.txt")


def schematic_core():
    text = "\n".join((ROOT / "cells" / name).read_text() for name in
                     ("dac_core.spice", "unit_cell.spice", "thermo_switch.spice", "ladder_switch.spice", "r2r_ladder.spice"))
    circuits = linearity_bench.subcircuits(text + "\n" + linearity_bench.connecting_level())
    return circuits, list(linearity_bench.flatten(circuits, "dac_core"))


def test_roles_and_nodes_of_the_schematic_core():
    circuits, devices = schematic_core()
    found = linearity_bench.roles(devices)
    assert all(len(members) == 1 for members in found.values())
    assert found["dummy4"] == ["@m.xdut.xcore.xladder.xmd4.msky130_fd_pr__nfet_01v8_lvt[id]"]
    assert found["thermometer_out5"] == ["@m.xdut.xcore.xpair5.xmout.msky130_fd_pr__nfet_01v8_lvt[id]"]
    nodes = linearity_bench.node_names(circuits, linearity_bench.blocks_fixture(), devices)
    assert nodes["xladder_n0"] == "xdut.xcore.xladder.n0"
    assert nodes["obus"] == "xdut.obus"
    assert nodes["iout"] == "iout"
    assert nodes["cgate"] == "cgate"


def test_a_core_without_a_role_fails():
    _, devices = schematic_core()
    devices = [device for device in devices if device[0][-1] != "xmdt"]
    with pytest.raises(linearity_bench.BenchError, match="terminator"):
        linearity_bench.roles(devices)


def synthetic_points(parameters):
    """Operating points of an ideal converter at the bench's codes, with the ladder's inner nodes from its own solve."""
    ladder = parameters["ladder"]
    roles = {role: [f"{role} device"] for role in linearity_bench.ROLES}
    points = {}
    for name, code, lift in linearity_bench.OPERATING_POINTS:
        bits, on = model.ladder_bits(code), code >> model.BITS
        dump = 0.6 + 1e-3 * on
        out, _ = model.ladder(parameters, bits, 0.2e-3, ladder["unit_a"])
        offset = 0.2e-3 - 1e-3 * out
        out, _ = model.ladder(parameters, bits, offset, ladder["unit_a"])
        # node voltages of the ladder from the same solve, taken again by hand
        conductance = np.zeros((5, 5))
        source = np.zeros(5)
        for bit in range(5):
            switch = ladder["out_switch_ohm"][bit] if bits[bit] else ladder["dump_switch_ohm"][bit]
            conductance[bit, bit] += 1 / (ladder["arm_ohm"][bit] + switch)
            source[bit] += offset * bits[bit] / (ladder["arm_ohm"][bit] + switch)
        for bit in range(1, 5):
            series = 1 / (ladder["series_ohm"][bit - 1] + ladder["dummy_ohm"][bit - 1])
            conductance[[bit, bit - 1], [bit, bit - 1]] += series
            conductance[bit, bit - 1] -= series
            conductance[bit - 1, bit] -= series
        conductance[0, 0] += 1 / (ladder["terminator_ohm"] + ladder["terminator_switch_ohm"])
        source[4] -= ladder["unit_a"]
        nodes = np.linalg.solve(conductance, source)
        point = {"out_cascode": 750e-6 + out, "gate": 1.2 - out * 1e-3, "load": 0.0}
        volts = {"dbus": dump, "obus": dump + offset, "iout": 1.8 - 200 * (750e-6 + out + on * UNIT) + lift, "dump": 1.0}
        for bit in range(5):
            volts[linearity_bench.LADDER_NODES[bit]] = dump + nodes[bit]
            switch = ladder["out_switch_ohm"][bit] if bits[bit] else ladder["dump_switch_ohm"][bit]
            current = ((offset if bits[bit] else 0.0) - nodes[bit]) / (ladder["arm_ohm"][bit] + switch)
            volts[f"arm{bit}"] = dump + nodes[bit] + current * ladder["arm_ohm"][bit]
            point[f"ladder_out{bit}_0"] = current if bits[bit] else 0.0
            point[f"ladder_dump{bit}_0"] = 0.0 if bits[bit] else current
        for bit in range(1, 5):
            current = (nodes[bit - 1] - nodes[bit]) / (ladder["series_ohm"][bit - 1] + ladder["dummy_ohm"][bit - 1])
            volts[linearity_bench.SERIES_NODES[bit]] = dump + nodes[bit] + current * ladder["series_ohm"][bit - 1]
            point[f"dummy{bit}_0"] = current
        current = -nodes[0] / (ladder["terminator_ohm"] + ladder["terminator_switch_ohm"])
        volts["xladder_t0"] = dump + nodes[0] + current * ladder["terminator_ohm"]
        point["terminator_0"] = current
        for unit in range(model.UNITS):
            volts[f"src{unit}"] = 0.6
            point[f"thermometer_out{unit}_0"] = UNIT * (1 + 0.01 * unit) if unit < on else 0.0
            point[f"thermometer_dump{unit}_0"] = 0.0 if unit < on else UNIT
        point |= {f"v_{net}": value for net, value in volts.items()}
        points[name] = point
    return points, roles


def test_block_parameters_of_a_known_ladder():
    parameters = ideal()
    parameters["ladder"]["arm_ohm"] = np.array([590.0, 595.0, 600.0, 605.0, 610.0])
    parameters["ladder"]["dummy_ohm"] = np.array([101.0, 99.0, 102.0, 98.0])
    parameters["ladder"]["out_switch_ohm"] = np.array([205.0, 201.0, 199.0, 198.0, 202.0])
    parameters["ladder"]["terminator_switch_ohm"] = 207.0
    points, roles = synthetic_points(parameters)
    timing = linearity_bench.timing(CASES / "model_step.txt")
    noise = {"frequency_hz": [1e6], "density_a_rthz": [1e-10]}
    found = linearity_bench.parameters(points, roles, noise, timing, {"supply_v": 1.8, "load_ohm": 200.0})
    for name in ("arm_ohm", "series_ohm", "dummy_ohm", "out_switch_ohm", "dump_switch_ohm"):
        assert found["ladder"][name] == pytest.approx(parameters["ladder"][name], rel=1e-9), name
    assert found["ladder"]["terminator_switch_ohm"] == pytest.approx(207.0, rel=1e-9)
    assert found["ladder"]["unit_a"] == pytest.approx(UNIT, rel=1e-9)
    assert found["buses"]["offset_v"] == pytest.approx(0.2e-3, rel=1e-6)
    assert found["units"]["current_a"][6] == pytest.approx(1.06 * UNIT, rel=1e-12)
    assert found["output"]["standing_a"] == pytest.approx(750e-6, rel=1e-9)


def test_on_resistance_is_a_conductance_linear_in_the_bus():
    ladder = {"dummy_ohm": np.array([100.0]), "dummy_ohm_per_v": np.array([500.0])}
    assert model.on_resistance(ladder, "dummy", 0.0, 0) == pytest.approx(100.0)
    step = 1e-6
    slope = (model.on_resistance(ladder, "dummy", step, 0) - model.on_resistance(ladder, "dummy", -step, 0)) / (2 * step)
    assert slope == pytest.approx(500.0, rel=1e-6)
    conductances = [1 / model.on_resistance(ladder, "dummy", shift, 0) for shift in (0.0, 0.01, 0.02)]
    assert conductances[2] - conductances[1] == pytest.approx(conductances[1] - conductances[0], rel=1e-12)


# dummies record

def test_shorted_ladder_keeps_its_resistors():
    text = (ROOT / "cells" / "r2r_ladder.spice").read_text()
    variant = dummies.shorted(text)
    assert variant.count("sky130_fd_pr__res_high_po") == text.count("sky130_fd_pr__res_high_po")
    assert "nfet_01v8_lvt" not in variant
    assert "vMd4 n3 s4 0" in variant and "vMd1 n0 s1 0" in variant and "vMdt dbus t0 0" in variant
    assert "XMg g4 vbn vssa vssa sky130_fd_pr__nfet_01v8 " in variant


def test_ladder_carry_of_a_known_staircase(tmp_path):
    currents = 750e-6 + np.arange(256) * 7.8125e-6
    currents[16:] -= 0.5 * 7.8125e-6
    currents[255] += 0.5 * 7.8125e-6
    (tmp_path / "dummies.txt").write_text("v-sweep iout\n" + "".join(f"{code} {currents[code]:.12e}\n" for code in range(33)))
    (tmp_path / "dummies_full.txt").write_text(f"v-sweep iout\n255 {currents[255]:.12e}\n")
    found = dummies.figures(tmp_path)
    assert found["dnl_16_lsb"] == pytest.approx(-0.5, abs=1e-9)
    assert found["ladder_dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert found["ladder_step"] == 16
    (tmp_path / "dummies_full.txt").unlink()
    with pytest.raises(RecordError):
        dummies.figures(tmp_path)


def out_stage(name):
    text = (ROOT / name).read_text()
    return linearity_bench.subcircuits(text + "\n" + linearity_bench.connecting_level())


def test_out_cascode_found_by_its_nets_in_the_schematic():
    found = linearity_bench.cascode_fingers(out_stage("cells/out_stage.spice"))
    assert found == ["@m.xdut.xout.xmocas.msky130_fd_pr__nfet_01v8_lvt[id]"]


def test_out_cascode_fingers_found_by_their_nets_when_drawn():
    found = linearity_bench.cascode_fingers(out_stage("tests/cases/out_stage_drawn.spice"))
    assert found == [f"@m.xdut.xout.x{index}.msky130_fd_pr__nfet_01v8_lvt[id]" for index in (0, 1, 3)]


def test_sense_source_must_carry_the_fingers_current():
    # a finger whose drain and source came back swapped reads negative
    point = {"out_cascode": 1.2e-3, "cascode_finger_0": 0.4e-3, "cascode_finger_1": -0.4e-3, "cascode_finger_2": 0.4e-3}
    linearity_bench.check_sense({"full": point}, 3)
    with pytest.raises(linearity_bench.BenchError, match="full: the out cascode's 2 fingers"):
        linearity_bench.check_sense({"full": point}, 2)
