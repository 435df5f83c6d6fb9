import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from withstanddac import linearity, spreads, transient
from withstanddac.records import RecordError, read_table

CASES = Path(__file__).parent / "cases"


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", f"withstanddac.{module}", *map(str, arguments)], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)


def printed(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


# static linearity

def test_perfect_staircase():
    found = linearity.figures(CASES / "linearity_ideal.txt")
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["lsb_ua"] == pytest.approx(7.8125, rel=1e-9)


@pytest.mark.parametrize("case, code", [("linearity_inl_late.txt", 200), ("linearity_inl_early.txt", 60)])
def test_worst_pick_in_either_order(case, code):
    found = linearity.figures(CASES / case)
    assert found["inl_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert found["inl_code"] == code
    assert found["dnl_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert found["dnl_step"] in (code - 1, code)


def test_signed_errors_against_the_endpoint_line():
    currents = 250e-6 + np.arange(256) * 7.8125e-6
    currents[10] += 0.25 * 7.8125e-6
    dnl, inl = linearity.endpoint(currents)
    assert inl[10] == pytest.approx(0.25)
    assert dnl[9] == pytest.approx(0.25)
    assert dnl[10] == pytest.approx(-0.25)


def test_headroom_is_printed_at_the_listed_codes():
    found = linearity.figures(CASES / "linearity_ideal.txt")
    assert found["source_margin_mv_code255"] == pytest.approx(200, rel=1e-6)
    assert found["cascode_margin_mv_code0"] == pytest.approx(50, rel=1e-6)
    assert found["bus_offset_mv"] == pytest.approx(1, rel=1e-6)


def offset_record(tmp_path, offsets):
    lines = (CASES / "linearity_ideal.txt").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row, offset in zip(rows, offsets):
        row[4] = f"{offset:.10e}"
    record = tmp_path / "offsets.txt"
    record.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    return record


@pytest.mark.parametrize("small, large", [(96, 192), (192, 96)])
def test_carry_offset_takes_the_largest_carry(tmp_path, small, large):
    offsets = np.full(256, 1e-3)
    offsets[small:] += 0.2e-3
    offsets[large:] -= 0.7e-3
    offsets[100] += 5e-3
    found = linearity.figures(offset_record(tmp_path, offsets))
    assert found["carry_offset_mv"] == pytest.approx(0.7, abs=1e-6)
    assert found["carry_offset_code"] == large


def test_carry_offset_needs_every_code(tmp_path):
    with pytest.raises(RecordError, match="255 bus offsets"):
        linearity.carry_offset(np.zeros(255))
    lines = (CASES / "linearity_ideal.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:33] + [lines[33].rsplit(" ", 1)[0] + " 1.0e-0q"] + lines[34:]) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        linearity.figures(garbled)
    without = tmp_path / "without.txt"
    without.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(RecordError, match="no column bus_offset"):
        linearity.figures(without)


def test_falling_staircase_fails():
    with pytest.raises(RecordError, match="not above zero scale"):
        linearity.figures(CASES / "linearity_falling.txt")


def test_linearity_command_prints_figures():
    done = run("linearity", CASES / "linearity_inl_late.txt")
    assert done.returncode == 0
    assert printed(done.stdout)["inl_lsb"] == pytest.approx(0.5, abs=1e-5)


# unreadable records

def test_truncated_record_fails(tmp_path):
    lines = (CASES / "linearity_ideal.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:200]) + "\n" + lines[200][:20] + "\n")
    with pytest.raises(RecordError, match="fields where the header has"):
        linearity.figures(cut)
    done = run("linearity", cut)
    assert done.returncode != 0 and "linearity:" in done.stderr


def test_short_record_fails(tmp_path):
    lines = (CASES / "linearity_ideal.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(RecordError, match="codes are not 0 to 255"):
        linearity.figures(short)


def test_garbled_record_fails(tmp_path):
    lines = (CASES / "linearity_ideal.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e-04", "e-0x", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        linearity.figures(garbled)


def test_missing_record_and_column_fail(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_table(tmp_path / "absent.txt", ["iout"])
    with pytest.raises(RecordError, match="no column"):
        read_table(CASES / "supply_spread.txt", ["scale", "iref"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(RecordError, match="empty"):
        read_table(empty, ["iout"])


# clocked records

def test_settling_of_exponential_steps():
    found = transient.step_figures(read_table(CASES / "step_exponential.txt", transient.BENCHES["step"][0]))
    expected = math.log(510)
    assert found["settle_up_ns"] == pytest.approx(expected, abs=0.02)
    assert found["settle_down_ns"] == pytest.approx(expected, abs=0.02)
    assert found["error_5ns_lsb"] == pytest.approx(255 * math.exp(-5), rel=0.01)


@pytest.mark.parametrize("case, slow", [("step_slow_up.txt", "up"), ("step_slow_down.txt", "down")])
def test_error_at_5ns_takes_the_slower_step(case, slow):
    found = transient.step_figures(read_table(CASES / case, transient.BENCHES["step"][0]))
    fast = "down" if slow == "up" else "up"
    assert found[f"error_5ns_{slow}_lsb"] == pytest.approx(255 * math.exp(-5), rel=0.01)
    assert found[f"error_5ns_{fast}_lsb"] == pytest.approx(255 * math.exp(-6.25), rel=0.01)
    assert found["error_5ns_lsb"] == found[f"error_5ns_{slow}_lsb"]
    assert found[f"settle_{slow}_ns"] > found[f"settle_{fast}_ns"]
    assert found["settle_ns"] == found[f"settle_{slow}_ns"]


def test_step_that_never_moves_fails():
    with pytest.raises(RecordError, match="less than 240 LSB"):
        transient.step_figures(read_table(CASES / "step_flat.txt", transient.BENCHES["step"][0]))
    done = run("transient", "step", CASES / "step_flat.txt")
    assert done.returncode != 0 and "less than 240 LSB" in done.stderr


def test_settling_counts_from_the_edge_and_needs_a_settled_end():
    from withstanddac.waveforms import settling_time
    time = np.linspace(0, 20e-9, 2001)
    value = np.where(time < 5e-9, 0.0, 1.0)
    assert settling_time(time, value, 4e-9, 20e-9, 1.0, 0.1) * 1e9 == pytest.approx(1.0, abs=0.02)
    with pytest.raises(RecordError, match="still"):
        settling_time(time, value, 4e-9, 20e-9, 2.0, 0.1)


def test_clean_delayed_step_gives_no_glitch():
    found = transient.glitch_figures(read_table(CASES / "glitch_clean.txt", transient.BENCHES["glitch"][0]), "t3")
    assert found["glitch_pvs"] == pytest.approx(0, abs=0.02)


def test_known_glitch_area_and_its_direction():
    found = transient.glitch_figures(read_table(CASES / "glitch_pulse.txt", transient.BENCHES["glitch"][0]), "t3")
    assert found["glitch_up_pvs"] == pytest.approx(10, abs=0.05)
    assert found["glitch_down_pvs"] == pytest.approx(0, abs=0.02)
    assert found["glitch_pvs"] == pytest.approx(10, abs=0.05)
    assert found["bus_diff_peak_mv"] == pytest.approx(2, abs=1e-6)


def test_larger_glitch_after_the_down_step():
    found = transient.glitch_figures(read_table(CASES / "glitch_pulse_down.txt", transient.BENCHES["glitch"][0]), "t3")
    assert found["glitch_up_pvs"] == pytest.approx(5, abs=0.05)
    assert found["glitch_down_pvs"] == pytest.approx(10, abs=0.05)
    assert found["glitch_pvs"] == pytest.approx(10, abs=0.05)


def test_bus_peak_is_taken_in_the_glitch_windows_only():
    table = read_table(CASES / "glitch_pulse.txt", transient.BENCHES["glitch"][0])
    table["bus_diff"][table["scale"] < 20e-9] = 0.05
    assert transient.glitch_figures(table, "t3")["bus_diff_peak_mv"] == pytest.approx(2, abs=1e-6)


def test_glitch_step_is_placed_at_the_register_crossing():
    from withstanddac.waveforms import glitch_area
    time = np.linspace(0, 20e-9, 20001)
    value = np.where(time < 6.5e-9, 0.0, 1.5625e-3)
    assert glitch_area(time, value, 5e-9, 15e-9, 6.5e-9, 0.0, 1.5625e-3) * 1e12 == pytest.approx(0, abs=0.01)
    # placed at the clock edge instead, the 1.5 ns wait would count as 2.34 pV s
    assert glitch_area(time, value, 5e-9, 15e-9, 5e-9, 0.0, 1.5625e-3) * 1e12 == pytest.approx(2.344, abs=0.01)


def glitch_table(case="glitch_clean.txt"):
    return read_table(CASES / case, transient.BENCHES["glitch"][0])


def ramped_step(time, start, stop, low, high):
    """low, then high from start to stop, with 100 ps linear edges centred on both times."""
    rise = np.clip((time - start) / 100e-12 + 0.5, 0, 1)
    fall = np.clip((time - stop) / 100e-12 + 0.5, 0, 1)
    return low + (high - low) * (rise - fall)


def set_segment_delays(table, thermo, ladder):
    """Thermometer and out-bus currents that switch thermo[0] and ladder[0] after the up edge, thermo[1] and ladder[1] after the down edge."""
    held = transient.periods(table)
    up = transient.transitions(held, 127, 128)[0][0]
    down = transient.transitions(held, 128, 127)[0][0]
    time = table["scale"]
    table["ithermo"] = ramped_step(time, up + thermo[0], down + thermo[1], 0.0, 250e-6)
    table["iladder"] = ramped_step(time, up + ladder[0], down + ladder[1], 992e-6, 750e-6)
    return table


def test_segment_skew_and_its_sign():
    found = transient.glitch_figures(glitch_table(), "t3")
    assert found["skew_up_ps"] == pytest.approx(100, abs=2)
    assert found["skew_down_ps"] == pytest.approx(-150, abs=2)


def test_segment_skew_in_the_other_order():
    table = set_segment_delays(glitch_table(), (1.6e-9, 1.9e-9), (1.75e-9, 1.8e-9))
    found = transient.glitch_figures(table, "t3")
    assert found["skew_up_ps"] == pytest.approx(-150, abs=2)
    assert found["skew_down_ps"] == pytest.approx(100, abs=2)


def test_segment_skew_ignores_a_kick_that_comes_back():
    table = set_segment_delays(glitch_table(), (1.0e-9, 1.0e-9), (1.0e-9, 1.0e-9))
    held = transient.periods(table)
    up = transient.transitions(held, 127, 128)[0][0]
    time = table["scale"]
    # the out-bus current first dips past its half level for 100 ps, 600 ps after the edge
    kick = (time > up + 0.5e-9) & (time < up + 0.6e-9)
    table["iladder"][kick] = 800e-6
    assert transient.glitch_figures(table, "t3")["skew_up_ps"] == pytest.approx(0, abs=2)


def test_segment_skew_needs_both_currents_to_switch(tmp_path):
    table = glitch_table()
    table["ithermo"] = np.zeros_like(table["ithermo"])
    with pytest.raises(RecordError, match="segment current moves"):
        transient.glitch_figures(table, "t3")
    late = set_segment_delays(glitch_table(), (1.0e-9, 1.0e-9), (11e-9, 1.0e-9))
    with pytest.raises(RecordError, match="no crossing"):
        transient.glitch_figures(late, "t3")
    lines = (CASES / "glitch_clean.txt").read_text().splitlines()
    cut = tmp_path / "no_ladder.txt"
    cut.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    done = run("transient", "glitch", cut)
    assert done.returncode != 0 and "no column iladder" in done.stderr


def function_table(path):
    return read_table(path, transient.BENCHES["function"][0])


def test_function_figures_of_the_whole_sequence():
    found = transient.function_figures(function_table(CASES / "function_sequence.txt"))
    assert found["error_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert found["full_scale_ma"] == pytest.approx(2.0, rel=1e-4)
    assert found["zero_scale_ma"] == pytest.approx(0.25, rel=1e-4)
    assert found["samples"] == 24


def test_powerup_is_judged_at_the_split_code_against_its_settled_value():
    # settled 0.4 LSB under the line, so a band around the ideal 128 or around zero scale gives another time
    found = transient.function_figures(function_table(CASES / "function_sequence.txt"))
    assert found["powerup_ns"] == pytest.approx(50 + 20 * math.log(6), abs=0.3)


def test_powerup_peak_and_its_time():
    found = transient.function_figures(function_table(CASES / "function_overshoot.txt"))
    assert found["powerup_peak_ma"] == pytest.approx(0.25 + 227.6 * 7.8125e-3, rel=1e-4)
    assert found["powerup_peak_ns"] == pytest.approx(50, abs=0.06)
    # rst_n rises at 5 ns, a quarter of the way up the 20 ns ramp to zero scale
    assert found["reset_peak_ma"] == pytest.approx(0.25 / 4, abs=0.003)


def test_function_command_prints_figures():
    done = run("transient", "function", CASES / "function_sequence.txt")
    assert done.returncode == 0
    assert printed(done.stdout) == pytest.approx({"error_lsb": 0.4, "full_scale_ma": 2.0, "zero_scale_ma": 0.25,
                                                  "powerup_ns": 85.835, "powerup_peak_ma": 0.25 + 127.6 * 7.8125e-3,
                                                  "powerup_peak_ns": 310, "reset_peak_ma": 0.06, "samples": 24}, rel=1e-3)


@pytest.mark.parametrize("stop_ns", [95, 400, 788])
def test_function_record_cut_short_fails(stop_ns):
    table = function_table(CASES / "function_sequence.txt")
    kept = table["scale"] <= stop_ns * 1e-9
    with pytest.raises(RecordError, match="stops after"):
        transient.function_figures({name: values[kept] for name, values in table.items()})


def test_function_command_fails_on_a_cut_record(tmp_path):
    lines = (CASES / "function_sequence.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    done = run("transient", "function", cut)
    assert done.returncode != 0 and "stops after" in done.stderr


def test_function_code_held_two_periods_fails():
    with pytest.raises(RecordError, match="code 127 is held 2 periods"):
        transient.function_figures(function_table(CASES / "function_short_hold.txt"))


def test_function_needs_a_settled_powerup_code():
    with pytest.raises(RecordError, match="power-up code moves by 0.38"):
        transient.function_figures(function_table(CASES / "function_unsettled.txt"))


def test_function_needs_the_powerup_code_first():
    with pytest.raises(RecordError, match="first code out of reset is 0"):
        transient.function_figures(function_table(CASES / "step_exponential.txt"))


def test_truncated_clocked_record_fails(tmp_path):
    lines = (CASES / "step_exponential.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(RecordError):
        transient.step_figures(read_table(cut, transient.BENCHES["step"][0]))
    done = run("transient", "step", cut)
    assert done.returncode != 0


# supply and temperature

def test_supply_spread():
    table = read_table(CASES / "supply_spread.txt", ["scale", "iout"])
    assert spreads.supply_shift(table["scale"], table["iout"]) == pytest.approx(0.3, abs=1e-6)


def test_supply_record_must_reach_both_ends():
    vdd = np.array([1.62, 1.71, 1.80])
    with pytest.raises(RecordError, match="supply 1.98"):
        spreads.supply_shift(vdd, np.zeros(3))


def test_tempco_drift():
    done = run("spreads", "tempco", CASES / "tempco_code0.txt", CASES / "tempco_code255.txt")
    assert done.returncode == 0
    assert printed(done.stdout)["ratio_drift_pct"] == pytest.approx(0.8, abs=1e-4)


def test_tempco_drift_between_the_named_temperatures():
    # 1.5 % of the 2.24 mA full scale at 10 C is 1.69 % of its 1.99 mA span above zero scale, on top of the
    # 0.8 % slope: 2.007 % in all, where the seven named temperatures alone would read 0.8 %
    done = run("spreads", "tempco", CASES / "tempco_code0.txt", CASES / "tempco_excursion_code255.txt")
    assert done.returncode == 0
    assert printed(done.stdout)["ratio_drift_pct"] == pytest.approx(2.007, abs=2e-3)


def test_tempco_without_25_c_fails():
    done = run("spreads", "tempco", CASES / "tempco_no25_code0.txt", CASES / "tempco_no25_code255.txt")
    assert done.returncode != 0
    assert "temperature 25" in done.stderr
