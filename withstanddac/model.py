"""Behavioural model of the converter, built from parameters measured on its own transistors.

The output current of code c = 32 t + b is

    I(c) = Is + gb (Vo - Vo0) + gs (Vout - Vs) + sum(k < t) [Ik + gk (Vout - Vu)] + sum(k >= t) Lk + Iladder(b)
    Vout = Vsupply - Rload I(c)

where Iladder is the current that the ladder draws from the out bus. It is solved from the arm,
series and terminator resistances and the on-resistances of the switches and dummies, with unit 8
sinking Iu from the ladder input. The dump bus potential Vd follows the dump cascode's current and
its drain, Vd = Vd0 + p Iladder + q Ithermometer, and every on-resistance moves with it. The out
bus sits Vos above the dump bus, Vos = V0 + a Iladder + v (Vout - Vs), the boost amplifier's offset
and what its finite gain leaves, and the out bus's standing sink follows Vo = Vd + Vos.

The load current is the sum of the segments' steps, each delayed by its own switch delay (rising
and falling apart), the ladder's with the loop's settling after it, all through the load pole.
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

from .linearity import CODES, endpoint, worst
from .records import RecordError, report

UNITS = 7
BITS = 5
FORMAT = "withstanddac model parameters"
SETTLE_PASSES = 8

# field lengths: 0 for one number, None for a list of any length
FIELDS = {
    "units": {"current_a": UNITS, "conductance_s": UNITS, "leakage_a": UNITS, "reference_v": 0},
    "ladder": {"unit_a": 0, "unit_conductance_s": 0, "reference_v": 0, "arm_ohm": BITS, "series_ohm": BITS - 1,
               "terminator_ohm": 0, "out_switch_ohm": BITS, "out_switch_ohm_per_v": BITS, "dump_switch_ohm": BITS,
               "dump_switch_ohm_per_v": BITS, "dummy_ohm": BITS - 1, "dummy_ohm_per_v": BITS - 1,
               "terminator_switch_ohm": 0, "terminator_switch_ohm_per_v": 0},
    "buses": {"dump_v": 0, "dump_v_per_ladder_a": 0, "dump_v_per_thermometer_a": 0, "offset_v": 0,
              "offset_v_per_ladder_a": 0, "offset_v_per_output_v": 0, "amplifier_gain": 0},
    "output": {"standing_a": 0, "standing_bus_conductance_s": 0, "standing_conductance_s": 0, "reference_v": 0,
               "supply_v": 0, "load_ohm": 0},
    "timing": {"thermometer_delay_s": 2, "ladder_delay_s": 2, "loop_area_s": 2, "loop_tau_s": 0, "load_tau_s": 0},
    "noise": {"frequency_hz": None, "density_a_rthz": None},
}

# 1 MHz at 50 MS/s is exactly 50 samples a period, so one period is a coherent record and the
# quantisation error falls on the harmonics of the tone, as it does on the chip
SAMPLE_RATE = 50e6
TONE = 1e6
SAMPLES = round(SAMPLE_RATE / TONE)
POINTS_PER_SAMPLE = 40
SPECTRUM_HARMONICS = 100


# parameter record

def check(parameters, where="parameters"):
    """The record as floats and arrays, or RecordError naming the first field that is missing or wrong."""
    if not isinstance(parameters, dict) or parameters.get("format") != FORMAT:
        raise RecordError(f"{where}: not a {FORMAT} record")
    about = parameters.get("about", {})
    if not isinstance(about, dict):
        raise RecordError(f"{where}: about is not a table")
    checked = {"format": FORMAT, "about": dict(about)}
    for section, fields in FIELDS.items():
        given = parameters.get(section)
        if not isinstance(given, dict):
            raise RecordError(f"{where}: no section {section}")
        checked[section] = {}
        for name, length in fields.items():
            if name not in given:
                raise RecordError(f"{where}: no {section}.{name}")
            value = given[name]
            try:
                array = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise RecordError(f"{where}: {section}.{name} is not numeric") from None
            wanted = () if length == 0 else (array.size,) if length is None else (length,)
            if array.shape != wanted or array.size == 0 and length is None:
                raise RecordError(f"{where}: {section}.{name} has shape {array.shape}, not {wanted or 'one number'}")
            if not np.all(np.isfinite(array)):
                raise RecordError(f"{where}: {section}.{name} is not finite")
            checked[section][name] = float(array) if length == 0 else array
    noise = checked["noise"]
    if noise["frequency_hz"].size != noise["density_a_rthz"].size:
        raise RecordError(f"{where}: noise.frequency_hz and noise.density_a_rthz differ in length")
    return checked


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such parameter record")
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: garbled or cut short ({error})") from None
    return check(parameters, str(path))


def write(parameters, path):
    plain = {key: value for key, value in parameters.items() if key not in FIELDS}
    for section in FIELDS:
        plain[section] = {name: value.tolist() if isinstance(value, np.ndarray) else value
                          for name, value in parameters[section].items()}
    Path(path).write_text(json.dumps(plain, indent=1) + "\n")


def ideal(dummies=True):
    """An exact converter: 250 uA units, a 300 ohm R, 200 ohm switches and, with dummies, an exact R'-2R' ladder."""
    switch = 200.0
    return check({
        "format": FORMAT,
        "about": {"source": "ideal"},
        "units": {"current_a": [250e-6] * UNITS, "conductance_s": [0.0] * UNITS, "leakage_a": [0.0] * UNITS,
                  "reference_v": 1.25},
        "ladder": {"unit_a": 250e-6, "unit_conductance_s": 0.0, "reference_v": 0.45, "arm_ohm": [600.0] * BITS,
                   "series_ohm": [300.0] * (BITS - 1), "terminator_ohm": 600.0,
                   "out_switch_ohm": [switch] * BITS, "out_switch_ohm_per_v": [0.0] * BITS,
                   "dump_switch_ohm": [switch] * BITS, "dump_switch_ohm_per_v": [0.0] * BITS,
                   "dummy_ohm": [switch / 2 if dummies else 0.0] * (BITS - 1), "dummy_ohm_per_v": [0.0] * (BITS - 1),
                   "terminator_switch_ohm": switch if dummies else 0.0, "terminator_switch_ohm_per_v": 0.0},
        "buses": {"dump_v": 0.6, "dump_v_per_ladder_a": 0.0, "dump_v_per_thermometer_a": 0.0, "offset_v": 0.0,
                  "offset_v_per_ladder_a": 0.0, "offset_v_per_output_v": 0.0, "amplifier_gain": 1e6},
        "output": {"standing_a": 750e-6, "standing_bus_conductance_s": 0.0, "standing_conductance_s": 0.0,
                   "reference_v": 1.65, "supply_v": 1.8, "load_ohm": 200.0},
        "timing": {"thermometer_delay_s": [0.0, 0.0], "ladder_delay_s": [0.0, 0.0], "loop_area_s": [0.0, 0.0],
                   "loop_tau_s": 0.0, "load_tau_s": 0.0},
        "noise": {"frequency_hz": [1e6], "density_a_rthz": [0.0]},
    })


# static transfer

def ladder_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def on_resistance(ladder, name, shift, index=None):
    """An on-resistance at a dump bus shift of shift volts from its reference.

    The conductance is taken as linear in the bus potential, as a triode channel's is in its gate
    drive; at ss_cold a resistance linear in the bus was 3 ohm off 20 mV from its fit.
    """
    value, slope = ladder[f"{name}_ohm"], ladder[f"{name}_ohm_per_v"]
    value, slope = (value, slope) if index is None else (value[index], slope[index])
    return value if value == 0 else value / (1 - slope / value * shift)


def ladder(parameters, bits, offset, unit, shift=0.0):
    """(current from the out bus, input node voltage) of the ladder, both taken from the dump bus.

    Node k is the top of arm k and node 4 the ladder input, into which unit 8 sinks unit. The out
    bus is offset above the dump bus, and shift is the dump bus's move from its reference.
    """
    ladder = parameters["ladder"]
    conductance = np.zeros((BITS, BITS))
    source = np.zeros(BITS)
    arms = np.empty(BITS)
    for bit in range(BITS):
        switch = on_resistance(ladder, "out_switch" if bits[bit] else "dump_switch", shift, bit)
        arms[bit] = 1 / (ladder["arm_ohm"][bit] + switch)
        conductance[bit, bit] += arms[bit]
        source[bit] += arms[bit] * offset * bits[bit]
    for bit in range(1, BITS):
        series = 1 / (ladder["series_ohm"][bit - 1] + on_resistance(ladder, "dummy", shift, bit - 1))
        conductance[bit, bit] += series
        conductance[bit - 1, bit - 1] += series
        conductance[bit, bit - 1] -= series
        conductance[bit - 1, bit] -= series
    conductance[0, 0] += 1 / (ladder["terminator_ohm"] + on_resistance(ladder, "terminator_switch", shift))
    source[BITS - 1] -= unit
    nodes = np.linalg.solve(conductance, source)
    out = sum(arms[bit] * (offset - nodes[bit]) for bit in range(BITS) if bits[bit])
    return out, nodes[BITS - 1]


def transfer(parameters):
    """{total, thermometer, ladder, offset, bus} by code; ladder holds everything that passes the out cascode."""
    units, ladder_record, buses, output = (parameters[name] for name in ("units", "ladder", "buses", "output"))
    found = {name: np.empty(CODES) for name in ("total", "thermometer", "ladder", "offset", "bus")}
    for code in range(CODES):
        on, bits = code >> BITS, ladder_bits(code)
        out_current = code % 2 ** BITS / 2 ** BITS * ladder_record["unit_a"]
        thermometer = units["current_a"][:on].sum()
        input_v = ladder_record["reference_v"] - buses["dump_v"]
        total = output["standing_a"] + thermometer + out_current
        for _ in range(SETTLE_PASSES):
            out_v = output["supply_v"] - output["load_ohm"] * total
            shift = buses["dump_v_per_ladder_a"] * out_current + buses["dump_v_per_thermometer_a"] * thermometer
            offset = (buses["offset_v"] + buses["offset_v_per_ladder_a"] * out_current
                      + buses["offset_v_per_output_v"] * (out_v - output["reference_v"]))
            unit = ladder_record["unit_a"] + ladder_record["unit_conductance_s"] * (buses["dump_v"] + shift + input_v - ladder_record["reference_v"])
            out_current, input_v = ladder(parameters, bits, offset, unit, shift)
            thermometer = (units["current_a"][:on] + units["conductance_s"][:on] * (out_v - units["reference_v"])).sum()
            thermometer += units["leakage_a"][on:].sum()
            standing = (output["standing_a"] + output["standing_bus_conductance_s"] * (shift + offset - buses["offset_v"])
                        + output["standing_conductance_s"] * (out_v - output["reference_v"]))
            total = standing + out_current + thermometer
        found["total"][code], found["thermometer"][code] = total, thermometer
        found["ladder"][code], found["offset"][code], found["bus"][code] = total - thermometer, offset, buses["dump_v"] + shift
    return found


def linearity(parameters):
    """Endpoint DNL and INL of the model, in LSB."""
    return endpoint(transfer(parameters)["total"])


# output waveform and spectrum

def sine_codes(samples=SAMPLES, cycles=1):
    """Full-scale sine codes, offset half a sample in phase so that the record is odd about mid-scale and reaches 0 and 255."""
    phase = 2 * np.pi * (cycles * np.arange(samples) + 0.5) / samples
    return np.clip(np.floor(127.5 + 127.5 * np.sin(phase) + 0.5), 0, CODES - 1).astype(int)


def harmonics(parameters, codes, sample_period, count):
    """Fourier coefficients c0 to c_count of the load current over one period of a repeating code sequence.

    Each step of a segment, of size D at time n T, adds D H(w) / (j w P) at harmonic w of the
    period P, with H the segment's delay, the loop's settling for the ladder, and the load pole.
    """
    static = transfer(parameters)
    timing = parameters["timing"]
    codes = np.asarray(codes, dtype=int)
    period = codes.size * sample_period
    omega = 2 * np.pi * np.arange(1, count + 1) / period
    times = np.arange(codes.size) * sample_period
    load = 1 / (1 + 1j * omega * timing["load_tau_s"])
    loop = 1j * omega / (1 + 1j * omega * timing["loop_tau_s"])
    coefficients = np.zeros(count + 1, dtype=complex)
    coefficients[0] = static["total"][codes].mean()
    for segment in ("thermometer", "ladder"):
        levels = static[segment][codes]
        steps = levels - np.roll(levels, 1)
        for direction, chosen in enumerate((steps > 0, steps < 0)):
            weight = np.exp(-1j * np.outer(omega, times[chosen])) @ steps[chosen]
            response = np.exp(-1j * omega * timing[f"{segment}_delay_s"][direction])
            if segment == "ladder":
                response = response * (1 + loop * timing["loop_area_s"][direction])
            coefficients[1:] += weight / (1j * omega * period) * response * load
    return coefficients


def waveform(parameters, codes, sample_period=1 / SAMPLE_RATE, points_per_sample=POINTS_PER_SAMPLE):
    """(time, load current) over one period of the repeating code sequence."""
    points = len(codes) * points_per_sample
    coefficients = harmonics(parameters, codes, sample_period, points // 2 - 1)
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:coefficients.size] = coefficients * points
    time = np.arange(points) * sample_period / points_per_sample
    return time, np.fft.irfft(spectrum, points)


def amplitudes(record):
    """One-sided amplitude of every bin of a record that holds a whole number of periods."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 4 or not np.all(np.isfinite(record)):
        raise RecordError("a spectrum needs a one-dimensional record of four finite points or more")
    found = np.abs(np.fft.rfft(record)) / record.size
    found[1:] *= 2
    if record.size % 2 == 0:
        found[-1] /= 2
    return found


def sfdr(record, fundamental, last):
    """(SFDR in dBc, bin of the largest spur) over bins 1 to last, DC left out."""
    levels = amplitudes(record)
    if not 1 <= fundamental <= last < levels.size:
        raise RecordError(f"bins 1 to {last} with the tone at {fundamental} do not fit a record of {levels.size} bins")
    spurs = levels[1:last + 1].copy()
    spurs[fundamental - 1] = 0
    spur = int(np.argmax(spurs)) + 1
    if not levels[spur] > 0:
        return math.inf, spur
    return 20 * math.log10(levels[fundamental] / levels[spur]), spur


def spectrum(parameters, codes=None):
    """(time, load current, harmonic levels in dBc from 1 to SPECTRUM_HARMONICS, SFDR in dBc) of the sine at TONE."""
    codes = sine_codes() if codes is None else codes
    time, current = waveform(parameters, codes)
    levels = amplitudes(current)
    harmonic_levels = 20 * np.log10(np.maximum(levels[1:SPECTRUM_HARMONICS + 1], 1e-30) / levels[1])
    found, _ = sfdr(current, 1, len(codes) // 2)
    return time, current, harmonic_levels, found


# noise

def noise_density(parameters, frequency):
    """Output current noise density in A/sqrt(Hz), interpolated in log-log from the .noise estimate."""
    noise = parameters["noise"]
    order = np.argsort(noise["frequency_hz"])
    frequencies, densities = noise["frequency_hz"][order], noise["density_a_rthz"][order]
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise RecordError(f"{frequency:g} Hz lies outside the noise estimate, {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(np.maximum(densities, 1e-30)))))


def figures(parameters):
    dnl, inl = linearity(parameters)
    return {"model_dnl_lsb": abs(worst(dnl)[0]), "model_inl_lsb": abs(worst(inl)[0]), "sfdr_dbc": spectrum(parameters)[3],
            "noise_pa_rthz": noise_density(parameters, TONE) * 1e12}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m withstanddac.model PARAMETERS")
    try:
        report(figures(read(argv[0])))
    except RecordError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
