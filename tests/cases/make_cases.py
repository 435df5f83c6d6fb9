"""Writes the synthetic bench records that tests/test_extractors.py reads: python3 tests/cases/make_cases.py."""

import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
LSB = 7.8125e-6
ZERO = 250e-6
PERIOD = 20e-9
STEP = 10e-12


def write(name, columns, note):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    with open(HERE / name, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in rows:
            out.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    print(f"{name}: {note}")


def staircase(errors):
    """Currents of codes 0 to 255 with INL errors (in LSB) at chosen codes, endpoints exact."""
    currents = ZERO + np.arange(256) * LSB
    for code, error in errors.items():
        currents[code] += error * LSB
    return currents


def linearity(name, errors, note):
    margins = np.linspace(0.1, 0.2, 256)
    write(name, {"v-sweep": np.arange(256.0), "iout": staircase(errors), "source_margin": margins, "cascode_margin": margins / 2,
                 "bus_offset": np.full(256, 1e-3)}, note)


def edge(index):
    return 10e-9 + index * PERIOD


def ramp(time, changes, low, high):
    """A logic waveform with 100 ps edges centred on the given times, starting low."""
    level = np.full_like(time, low)
    for when, rising in changes:
        share = np.clip((time - when) / 100e-12 + 0.5, 0, 1)
        level = np.where(time >= when - 50e-12, (low + (high - low) * share) if rising else (high - (high - low) * share), level)
    return level


def clocked(codes, response, fine):
    """A clocked record: edges at 10 ns and every period after, codes changed on the falling edge, reset released at 5 ns.

    The time step is 10 ps for 12 ns after each edge in fine and 200 ps elsewhere.
    """
    stop = (len(codes) + 0.6) * PERIOD
    parts = [np.arange(0, stop, 200e-12)]
    parts += [np.arange(edge(index), edge(index) + 12e-9, STEP) for index in fine]
    parts += [edge(index) + offset for index in range(len(codes) + 1) for offset in (-50e-12, 50e-12)]
    parts += [edge(index) - PERIOD / 2 + offset for index in range(len(codes) + 1) for offset in (-50e-12, 50e-12)]
    time = np.unique(np.concatenate([np.ravel(part) for part in parts]))
    time = time[time < stop]
    changes = [(when, rising) for index in range(len(codes) + 1) for when, rising in ((edge(index), True), (edge(index) + PERIOD / 2, False))]
    clock = ramp(time, changes, 0.0, 1.8)
    reset = ramp(time, [(5e-9, True)], 0.0, 1.8)
    code = np.zeros_like(time)
    for index, value in enumerate(codes):
        code[time >= edge(index) - PERIOD / 2] = value
    return {"time": time, "iload": response(time), "clk": clock, "rst_n": reset, "code": code}


def segment_currents(time, up, down):
    """Thermometer and out-bus currents of a 127 to 128 step at edge 2 and back at edge 5.

    up and down give the delays of the thermometer and ladder edges after the clock edge.
    """
    thermo = ramp(time, [(edge(2) + up[0], True), (edge(5) + down[0], False)], 0.0, 250e-6)
    ladder = 750e-6 + 242e-6 - ramp(time, [(edge(2) + up[1], True), (edge(5) + down[1], False)], 0.0, 242e-6)
    return {"ithermo": thermo, "iladder": ladder}


def model_record():
    """An exact converter: 250 uA units, and a ladder of 600 ohm arms, 300 ohm series resistors and 200 ohm switches
    whose 100 ohm dummies and full-size terminator switch make it an exact R'-2R' ladder."""
    return {
        "format": "withstanddac model parameters",
        "about": {"source": "tests/cases/make_cases.py"},
        "units": {"current_a": [250e-6] * 7, "conductance_s": [0.0] * 7, "leakage_a": [0.0] * 7, "reference_v": 1.25},
        "ladder": {"unit_a": 250e-6, "unit_conductance_s": 0.0, "reference_v": 0.45, "arm_ohm": [600.0] * 5,
                   "series_ohm": [300.0] * 4, "terminator_ohm": 600.0, "out_switch_ohm": [200.0] * 5, "out_switch_ohm_per_v": [0.0] * 5,
                   "dump_switch_ohm": [200.0] * 5, "dump_switch_ohm_per_v": [0.0] * 5, "dummy_ohm": [100.0] * 4,
                   "dummy_ohm_per_v": [0.0] * 4, "terminator_switch_ohm": 200.0, "terminator_switch_ohm_per_v": 0.0},
        "buses": {"dump_v": 0.6, "dump_v_per_ladder_a": 0.0, "dump_v_per_thermometer_a": 0.0, "offset_v": 0.0,
                  "offset_v_per_ladder_a": 0.0, "offset_v_per_output_v": 0.0, "amplifier_gain": 1e6},
        "output": {"standing_a": 750e-6, "standing_bus_conductance_s": 0.0, "standing_conductance_s": 0.0, "reference_v": 1.65,
                   "supply_v": 1.8, "load_ohm": 200.0},
        "timing": {"thermometer_delay_s": [0.0, 0.0], "ladder_delay_s": [0.0, 0.0], "loop_area_s": [0.0, 0.0], "loop_tau_s": 0.0,
                   "load_tau_s": 0.0},
        "noise": {"frequency_hz": [1e4, 1e6, 1e8], "density_a_rthz": [1e-9, 1e-10, 1e-11]},
    }


def model_cases():
    text = json.dumps(model_record(), indent=1) + "\n"
    (HERE / "model_ideal.json").write_text(text)
    print("model_ideal.json: an exact converter, DNL and INL 0; noise 100 pA/rtHz at 1 MHz")
    (HERE / "model_truncated.json").write_text(text[:len(text) // 2])
    print("model_truncated.json: the same, cut short halfway")
    (HERE / "model_garbled.json").write_text(text.replace('"unit_a": 0.00025', '"unit_a": 0.000?5'))
    print("model_garbled.json: the same, with a number mangled")
    record = model_record()
    record["units"]["current_a"] = record["units"]["current_a"][:6]
    (HERE / "model_six_units.json").write_text(json.dumps(record, indent=1) + "\n")
    print("model_six_units.json: well-formed, but with six unit currents")

    # the model bench's transient: a thermometer current up 250 uA and a ladder current down 242 uA at 1.05 ns, back at
    # 8.05 ns, each a 50 ps ramp; the ladder overshoots after its ramp with a decay of 100 ps holding a known area
    time = np.arange(0, 15e-9 + 0.5e-12, 1e-12)
    up, down, tau = 1.05e-9, 8.05e-9, 100e-12

    def ramp(centre):
        return np.clip((time - centre) / 50e-12 + 0.5, 0, 1)

    def overshoot(start, area):
        return np.where(time >= start, area / tau * np.exp(-np.clip(time - start, 0, None) / tau), 0.0)

    thermometer = 745e-6 + 250e-6 * (ramp(up + 180e-12) - ramp(down + 160e-12))
    cascode = 988e-6 - 242e-6 * (ramp(up + 200e-12) + overshoot(up + 260e-12, 20e-12))
    cascode += 242e-6 * (ramp(down + 230e-12) + overshoot(down + 290e-12, 10e-12))
    pin = thermometer + cascode
    load = np.empty_like(pin)
    load[0], decay = pin[0], np.exp(-1e-12 / tau)
    for index in range(1, pin.size):
        load[index] = load[index - 1] * decay + pin[index] * (1 - decay)
    buses = -0.3e-3 + 27e-3 * np.where(time >= up + 300e-12, np.exp(-np.clip(time - up - 300e-12, 0, None) / 0.6e-9), 0.0)
    buses -= 20e-3 * np.where(time >= down + 300e-12, np.exp(-np.clip(time - down - 300e-12, 0, None) / 0.6e-9), 0.0)
    # 2 ps steps for 2.5 ns after each edge and 50 ps elsewhere
    index = np.arange(time.size)
    kept = (index % 50 == 0) | ((index % 2 == 0) & (((time > up - 0.2e-9) & (time < up + 2.5e-9)) | ((time > down - 0.2e-9) & (time < down + 2.5e-9))))
    columns = {"time": time, "pin": pin, "load": load, "cascode": cascode, "buses": buses}
    write("model_step.txt", {name: values[kept] for name, values in columns.items()},
          "thermometer delays 180 and 160 ps; ladder 230 ps up and 200 ps down with loop areas 10 and 20 ps; "
          "bus decay 0.6 ns; load pole 100 ps")


def main():
    model_cases()
    linearity("linearity_ideal.txt", {}, "perfect staircase, DNL and INL 0, LSB 7.8125 uA")
    linearity("linearity_inl_late.txt", {60: 0.3, 200: -0.5}, "INL +0.3 at 60 and -0.5 at 200; worst INL 0.5 at 200, worst DNL 0.5 at step 199")
    linearity("linearity_inl_early.txt", {60: 0.5, 200: -0.3}, "INL +0.5 at 60 and -0.3 at 200; worst INL 0.5 at 60, worst DNL 0.5 at step 59")
    down = staircase({})[::-1].copy()
    write("linearity_falling.txt", {"v-sweep": np.arange(256.0), "iout": down, "source_margin": np.ones(256), "cascode_margin": np.ones(256),
                                       "bus_offset": np.zeros(256)},
          "current falls with code, a swapped sign")

    # settling: exponential steps with tau 1 ns, so 0.5 LSB of a 255 LSB step is reached after ln(510) ns
    codes = [0, 0, 255, 255, 255, 0, 0, 0]

    def settle(tau_up, tau_down):
        def level_at(time):
            level = np.full_like(time, ZERO)
            up, down = edge(2), edge(5)
            rising = (time >= up) & (time < down)
            level[rising] = ZERO + 255 * LSB * (1 - np.exp(-(time[rising] - up) / tau_up))
            falling = time >= down
            start = ZERO + 255 * LSB * (1 - np.exp(-(down - up) / tau_up))
            level[falling] = ZERO + (start - ZERO) * np.exp(-(time[falling] - down) / tau_down)
            return level
        return level_at

    write("step_exponential.txt", clocked(codes, settle(1e-9, 1e-9), (2, 5)),
          "both steps settle in ln(510) = 6.2344 ns, 255 exp(-5) = 1.7181 LSB off at 5 ns")
    write("step_slow_up.txt", clocked(codes, settle(1e-9, 0.8e-9), (2, 5)),
          "tau 1 ns up and 0.8 ns down: 1.7181 LSB up and 255 exp(-6.25) = 0.4923 LSB down at 5 ns")
    write("step_slow_down.txt", clocked(codes, settle(0.8e-9, 1e-9), (2, 5)),
          "tau 0.8 ns up and 1 ns down: 0.4923 LSB up and 1.7181 LSB down at 5 ns")
    write("step_flat.txt", clocked(codes, lambda time: np.full_like(time, ZERO), (2, 5)),
          "the output held at 250 uA through both steps, a step that never moved")

    # glitch: 127 to 128 at edge 2, back at edge 5; t3 crosses 1.5 ns after each edge
    codes = [127, 127, 128, 128, 128, 127, 127, 127]
    delay = 1.5e-9

    def register(time):
        return ramp(time, [(edge(2) + delay, True), (edge(5) + delay, False)], 0.0, 1.8)

    def clean(time):
        current = np.full_like(time, ZERO + 127 * LSB)
        current[(time >= edge(2) + delay) & (time < edge(5) + delay)] = ZERO + 128 * LSB
        return current

    def triangle(time, current, index, height):
        # 2 ns wide, starting 3 ns after the edge; 50 uA high is 10 mV at the load and 10 pV s
        start = edge(index) + 3e-9
        inside = (time >= start) & (time <= start + 2e-9)
        current[inside] += height * (1 - np.abs(time[inside] - start - 1e-9) / 1e-9)
        return current

    def with_pulse(time):
        return triangle(time, clean(time), 2, 50e-6)

    def with_pulses(time):
        return triangle(time, triangle(time, clean(time), 2, 25e-6), 5, 50e-6)

    for name, response, note in (("glitch_clean.txt", clean, "a clean 1 LSB step at the register crossing, 1.5 ns after the clock: 0 pV s"),
                                 ("glitch_pulse.txt", with_pulse, "the same with a 10 pV s triangle after the up step"),
                                 ("glitch_pulse_down.txt", with_pulses,
                                  "the same with a 5 pV s triangle after the up step and a 10 pV s one after the down step")):
        record = clocked(codes, response, (2, 5))
        record["t3"] = register(record["time"])
        record["bus_diff"] = np.where(response(record["time"]) > ZERO + 128.5 * LSB, 2e-3, 0.0)
        record.update(segment_currents(record["time"], (1.9e-9, 1.8e-9), (1.6e-9, 1.75e-9)))
        write(name, record, note + "; skew +100 ps up and -150 ps down")

    # function: code 128 from reset, at zero scale until 50 ns and then rising to its settled value with a time
    # constant tau, then the sequence 0 255 127 128 31 32 15 16, each sample off the endpoint line by a known amount
    sequence = [0, 255, 127, 128, 31, 32, 15, 16]
    errors = {127: 0.25, 128: -0.4, 31: 0.1, 32: -0.2, 15: 0.3, 16: -0.1}

    def function_record(powerup_periods, tau, holds, first=-3):
        codes = [128] * powerup_periods + [code for code, hold in zip(sequence, holds) for _ in range(hold)]
        settled = ZERO + (128 + errors[128]) * LSB

        def response(time):
            current = np.where(time < 50e-9, ZERO * np.minimum(time / 20e-9, 1), settled + first * LSB * np.exp(-(time - 50e-9) / tau))
            for index in range(powerup_periods, len(codes)):
                current[time >= edge(index) + 1e-9] = ZERO + (codes[index] + errors.get(codes[index], 0)) * LSB
            return current

        return clocked(codes, response, ())

    write("function_sequence.txt", function_record(15, 20e-9, [3] * 8),
          "power-up at code 128 within 0.5 LSB after 50 + 20 ln 6 = 85.835 ns; worst error 0.4 LSB at code 128, "
          "full scale 2.0 mA, zero scale 0.25 mA, 24 samples")
    write("function_unsettled.txt", function_record(15, 100e-9, [3] * 8),
          "the same with a time constant of 100 ns, still moving by 0.38 LSB over the last 5 periods of code 128")
    write("function_short_hold.txt", function_record(15, 20e-9, [3, 3, 2, 3, 3, 3, 3, 3]), "the same with code 127 held two periods")
    write("function_overshoot.txt", function_record(15, 20e-9, [3] * 8, first=100),
          "the same, but the power-up code starts 100 LSB over its settled value at 50 ns: peak 0.25 mA + 227.6 LSB "
          "= 2.028 mA at 50 ns")

    # supply and temperature
    vdd = np.array([1.62, 1.71, 1.80, 1.89, 1.98])
    write("supply_spread.txt", {"v-sweep": vdd, "iout": 2.24e-3 + np.array([0, 0.1, 0.3, 0.2, 0.15]) * LSB}, "spread 0.3 LSB")
    temp = np.arange(-40.0, 86.0, 5.0)
    reference = np.full_like(temp, 50e-6)
    write("tempco_code0.txt", {"temp-sweep": temp, "iout": np.full_like(temp, ZERO), "iref": reference}, "zero scale, flat")
    full = ZERO + 255 * LSB * (1 + 0.008 * (temp - 25) / 125)
    write("tempco_code255.txt", {"temp-sweep": temp, "iout": full, "iref": reference}, "full scale drifting 0.8 % over 125 C")
    excursion = full * (1 + 0.015 * np.exp(-((temp - 10) / 2) ** 2))
    write("tempco_excursion_code255.txt", {"temp-sweep": temp, "iout": excursion, "iref": reference},
          "full scale as in tempco_code255.txt with a 1.5 % excursion at 10 C, between the named temperatures")
    keep = temp != 25
    write("tempco_no25_code0.txt", {"temp-sweep": temp[keep], "iout": np.full(keep.sum(), ZERO), "iref": reference[keep]}, "no 25 C point")
    write("tempco_no25_code255.txt", {"temp-sweep": temp[keep], "iout": full[keep], "iref": reference[keep]}, "no 25 C point")


if __name__ == "__main__":
    main()
