"""Figures of the clocked benches: function, step and glitch."""

import sys

import numpy as np

from .records import RecordError, read_table, report
from .waveforms import crossing, crossings, glitch_area, half_swing_time, settling_time, window_mean

LSB = 7.8125e-6
LOAD = 200.0
SETTLED = 2e-9
GLITCH_WINDOW = 10e-9
EARLY = 5e-9
SEGMENT_SWING = 100e-6
STEP_MOVE = 240

# function bench sequence
POWERUP_CODE = 128
SEQUENCE = (0, 255, 127, 128, 31, 32, 15, 16)
HOLD = 3
DRIFT_PERIODS = 5
SETTLED_DRIFT = 0.05


def clock_edges(time, clock):
    """Times of the rising 50 % crossings of the clock."""
    edges = crossings(time, clock, (clock.min() + clock.max()) / 2, rising=True)
    if len(edges) < 2:
        raise RecordError("fewer than two clock edges in the record")
    return edges


def periods(table):
    """(edge, next edge, captured code) for every clock edge taken out of reset."""
    time = table["scale"]
    edges = clock_edges(time, table["clk"])
    period = np.median(np.diff(edges))
    held = []
    for index, edge in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else edge + period
        if stop > time[-1] or np.interp(edge, time, table["rst_n"]) < table["rst_n"].max() / 2:
            continue
        code = float(np.interp(edge, time, table["code"]))
        if abs(code - round(code)) > 0.01:
            raise RecordError(f"the code at the edge at {edge:.4g} s is {code:.4g}, between two codes")
        held.append((edge, stop, int(round(code))))
    if not held:
        raise RecordError("no clock edge out of reset")
    return held


def runs(held):
    """[code, periods, first edge] for each run of one code in the held periods."""
    found = []
    for edge, _, code in held:
        if found and found[-1][0] == code:
            found[-1][1] += 1
        else:
            found.append([code, 1, edge])
    return found


def split_sequence(held):
    """The periods of the power-up code, and those of the code sequence after it, checked against the deck's."""
    if held[0][2] != POWERUP_CODE:
        raise RecordError(f"the first code out of reset is {held[0][2]}, where the bench powers up at code {POWERUP_CODE}")
    end = next((index for index, (_, _, code) in enumerate(held) if code != POWERUP_CODE), len(held))
    powerup, sequence = held[:end], held[end:]
    found = runs(sequence)
    expected = " ".join(map(str, SEQUENCE))
    for index, code in enumerate(SEQUENCE):
        if index >= len(found):
            raise RecordError(f"the record stops after {len(sequence)} of the {len(SEQUENCE) * HOLD} periods of the sequence {expected}")
        held_code, length, edge = found[index]
        if held_code != code:
            raise RecordError(f"code {held_code} at the edge at {edge:.4g} s, where the sequence {expected} holds code {code}")
        if length != HOLD:
            if index == len(found) - 1 and length < HOLD:
                raise RecordError(f"the record stops after {len(sequence)} of the {len(SEQUENCE) * HOLD} periods of the sequence {expected}")
            raise RecordError(f"code {code} is held {length} periods from the edge at {edge:.4g} s, where each code is held {HOLD}")
    if len(found) > len(SEQUENCE):
        raise RecordError(f"code {found[len(SEQUENCE)][0]} at the edge at {found[len(SEQUENCE)][2]:.4g} s follows the end of the sequence")
    return powerup, sequence


def function_figures(table):
    powerup, sequence = split_sequence(periods(table))
    time, current = table["scale"], table["iload"]
    samples = [(code, window_mean(time, current, stop - SETTLED, stop)) for _, stop, code in sequence]
    zero = np.mean([value for code, value in samples if code == 0])
    full = np.mean([value for code, value in samples if code == 255])
    lsb = (full - zero) / 255
    if not lsb > 0:
        raise RecordError("full scale is not above zero scale")
    errors = [abs(value - zero - code * lsb) / lsb for code, value in samples]
    peak, peak_time = powerup_peak(table, time <= powerup[-1][1])
    held = table["rst_n"] < table["rst_n"].max() / 2
    if not held.any():
        raise RecordError("rst_n is never low")
    return {"error_lsb": max(errors), "full_scale_ma": 256 * lsb * 1e3, "zero_scale_ma": zero * 1e3,
            "powerup_ns": powerup_time(table, powerup) * 1e9, "powerup_peak_ma": peak * 1e3,
            "powerup_peak_ns": peak_time * 1e9, "reset_peak_ma": powerup_peak(table, held)[0] * 1e3, "samples": len(samples)}


def powerup_peak(table, inside):
    """The largest output current where inside is true (from the start of the supply ramp to the end of the power-up
    code's hold, or while rst_n is low), and its time."""
    time, current = table["scale"][inside], table["iload"][inside]
    index = int(np.argmax(current))
    return float(current[index]), float(time[index])


def powerup_time(table, powerup):
    """Time from the start of the supply ramp (time 0) to the last exit of the output current from +- 0.5 LSB of its
    settled value at the power-up code, taken at the end of that code's hold."""
    time, current = table["scale"], table["iload"]
    if len(powerup) <= DRIFT_PERIODS:
        raise RecordError(f"the power-up code is held {len(powerup)} periods out of reset, too few to show it settled")
    stop = powerup[-1][1]
    final = window_mean(time, current, stop - SETTLED, stop)
    earlier = powerup[-1 - DRIFT_PERIODS][1]
    drift = abs(final - window_mean(time, current, earlier - SETTLED, earlier)) / LSB
    if drift > SETTLED_DRIFT:
        raise RecordError(f"the power-up code moves by {drift:.3g} LSB over the last {DRIFT_PERIODS} periods of its hold, "
                          "so its settled value is not known")
    start = max(0.0, float(time[0]))
    return start + settling_time(time, current, start, stop, final, LSB / 2)


def transitions(held, first, second):
    """Edges at which the captured code goes from first to second, each with the end of its hold."""
    found = []
    for index in range(1, len(held)):
        if held[index - 1][2] == first and held[index][2] == second:
            end = index
            while end + 1 < len(held) and held[end + 1][2] == second:
                end += 1
            found.append((held[index][0], held[end][1]))
    if not found:
        raise RecordError(f"no step from code {first} to code {second}")
    return found


def step_figures(table):
    held = periods(table)
    time, current = table["scale"], table["iload"]
    figures = {}
    for name, first, second in (("up", 0, 255), ("down", 255, 0)):
        settle, early = 0.0, 0.0
        for edge, stop in transitions(held, first, second):
            final = window_mean(time, current, stop - SETTLED, stop)
            moved = abs(final - window_mean(time, current, edge - SETTLED, edge)) / LSB
            if moved < STEP_MOVE:
                raise RecordError(f"the output moves by {moved:.4g} LSB at the step at {edge:.4g} s, less than {STEP_MOVE} LSB")
            settle = max(settle, settling_time(time, current, edge, stop, final, LSB / 2))
            early = max(early, abs(np.interp(edge + EARLY, time, current) - final) / LSB)
        figures[f"settle_{name}_ns"] = settle * 1e9
        figures[f"error_5ns_{name}_lsb"] = early
    figures["error_5ns_lsb"] = max(figures["error_5ns_up_lsb"], figures["error_5ns_down_lsb"])
    figures["settle_ns"] = max(figures["settle_up_ns"], figures["settle_down_ns"])
    return figures


def switching_time(time, current, edge, stop):
    """Time at which a segment current crosses halfway between its settled levels before the edge and at the end of the hold."""
    before = window_mean(time, current, edge - SETTLED, edge)
    after = window_mean(time, current, stop - SETTLED, stop)
    if abs(after - before) < SEGMENT_SWING:
        raise RecordError(f"a segment current moves by {abs(after - before) * 1e6:.3g} uA at the edge at {edge:.4g} s")
    return half_swing_time(time, current, edge, edge + GLITCH_WINDOW, before, after)


def segment_skew(table, edge, stop):
    """Switching time of the thermometer current (the pin current less the out cascode's) less that of the
    out cascode's current, which carries the ladder's share.

    Positive when the thermometer current switches after the ladder current, in either direction.
    """
    time = table["scale"]
    return switching_time(time, table["ithermo"], edge, stop) - switching_time(time, table["iladder"], edge, stop)


def glitch_figures(table, line):
    held = periods(table)
    time, load = table["scale"], table["iload"] * LOAD
    signal = table[line]
    middle = (signal.min() + signal.max()) / 2
    figures, skews, bus_peak = {}, {}, 0.0
    for name, first, second, rising in (("up", 127, 128, True), ("down", 128, 127, False)):
        worst, skew = 0.0, 0.0
        for edge, stop in transitions(held, first, second):
            before = window_mean(time, load, edge - SETTLED, edge)
            after = window_mean(time, load, stop - SETTLED, stop)
            step = crossing(time, signal, middle, edge, rising)
            worst = max(worst, glitch_area(time, load, edge, edge + GLITCH_WINDOW, step, before, after))
            window = (time >= edge) & (time <= edge + GLITCH_WINDOW)
            bus_peak = max(bus_peak, np.abs(table["bus_diff"][window]).max())
            found = segment_skew(table, edge, stop)
            skew = found if abs(found) > abs(skew) else skew
        figures[f"glitch_{name}_pvs"] = worst * 1e12
        skews[f"skew_{name}_ps"] = skew * 1e12
    figures["glitch_pvs"] = max(figures["glitch_up_pvs"], figures["glitch_down_pvs"])
    figures["bus_diff_peak_mv"] = bus_peak * 1e3
    figures.update(skews)
    return figures


BENCHES = {
    "function": (["scale", "iload", "clk", "rst_n", "code"], function_figures),
    "step": (["scale", "iload", "clk", "rst_n", "code"], step_figures),
    "glitch": (["scale", "iload", "clk", "rst_n", "code", "t3", "bus_diff", "ithermo", "iladder"], lambda table: glitch_figures(table, "t3")),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m withstanddac.transient {{{'|'.join(BENCHES)}}} RECORD")
    columns, extract = BENCHES[argv[0]]
    try:
        report(extract(read_table(argv[1], columns)))
    except RecordError as error:
        sys.exit(f"{argv[0]}: {error}")


if __name__ == "__main__":
    main()
