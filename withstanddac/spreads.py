"""Full-scale spread over supply, and drift of the full-scale to reference ratio over temperature."""

import sys

import numpy as np

from .records import RecordError, read_table, report

LSB = 7.8125e-6
SUPPLY = (1.62, 1.98)
TEMPERATURES = (-40, -20, 0, 25, 45, 65, 85)


def at(scale, values, point, what):
    found = np.flatnonzero(np.abs(scale - point) < 1e-6)
    if found.size == 0:
        raise RecordError(f"the record has no point at {what} {point:g}")
    return values[found[0]]


def supply_shift(vdd, full_scale):
    """Spread of the full-scale current over the supply range, in nominal LSBs."""
    for end in SUPPLY:
        at(vdd, full_scale, end, "supply")
    inside = (vdd >= SUPPLY[0] - 1e-6) & (vdd <= SUPPLY[1] + 1e-6)
    return (full_scale[inside].max() - full_scale[inside].min()) / LSB


def ratio_drift(temp, zero, full, reference):
    """Spread of 256 endpoint LSBs over the reference current, from -40 to 85 C, in percent of its 25 C value."""
    ratio = 256 * (full - zero) / 255 / reference
    for point in TEMPERATURES:
        at(temp, ratio, point, "temperature")
    inside = (temp >= TEMPERATURES[0] - 1e-6) & (temp <= TEMPERATURES[-1] + 1e-6)
    return (ratio[inside].max() - ratio[inside].min()) / at(temp, ratio, 25, "temperature") * 100


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 2 and argv[0] == "supply":
            table = read_table(argv[1], ["scale", "iout"])
            report({"fs_shift_lsb": supply_shift(table["scale"], table["iout"])})
        elif len(argv) == 3 and argv[0] == "tempco":
            zero = read_table(argv[1], ["scale", "iout", "iref"])
            full = read_table(argv[2], ["scale", "iout", "iref"])
            if zero["scale"].size != full["scale"].size or np.abs(zero["scale"] - full["scale"]).max() > 1e-6:
                raise RecordError("the two codes were not taken at the same temperatures")
            report({"ratio_drift_pct": ratio_drift(zero["scale"], zero["iout"], full["iout"], (zero["iref"] + full["iref"]) / 2)})
        else:
            sys.exit("usage: python3 -m withstanddac.spreads supply RECORD | tempco RECORD_CODE0 RECORD_CODE255")
    except RecordError as error:
        sys.exit(f"spreads: {error}")


if __name__ == "__main__":
    main()
